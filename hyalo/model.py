"""Model of HYALO at one corner, from block simulations that it runs itself, with the transistor
runs that judge it: its agreement, the phase noise and the frequency's pushing by vdd.

Frequency and swing: hyalo/frequency.py predicts every band at vtune 0.2, 0.6 and 1.0 V by
harmonic balance of the tank, from an .ac of the coil, an .ac of the bank in place and driven
runs of the core without its coil. The model's calibration is the logic's search on its own
frequencies at vcal.

Against the transistors: one transient of the analog top in calibrate mode at vcal, stepping
through the bands (bench/model_table.sp), gives every band's settled frequency and swing.
Calibrate mode settles fastest, and its frequencies are those of run mode, since no bias filter
resistor carries DC current. freq_error_pct is the worst of the eight bands.

Placing the points: the search can choose a band on the transistors' frequencies at vcal, and
every such band must reach 15 MHz past the carrier at both ends of the vtune range in the
model's prediction, or the bench fails. The vtunes of 2110, 2140 and 2170 MHz are
placed on the quadratic through the band's predicted frequencies, which lie within 0.2 % of the
transistors', and a run placed there that lands more than 15 MHz from its target fails.

Pushing: a step of vdd in run mode at the vtunes of 2110, 2140 and 2170 MHz (hyalo/supply.py)
gives the pushing at 1 MHz, and supply_pushing_mhz_per_v is its largest magnitude over the bands.
An .ac at each point gives vvar's share of vdd at 1 MHz and of vtune at 100 kHz, by which the
tuning gain above vvar's filter corner falls short of its DC value.

Quad mode: the bands with the running quadrature divider's load (hyalo/frequency.py), the step
that it makes in each band, and the model's calibration on them.

Phase noise: each supply step starts in calibrate mode from the operating point, and done
comes after a settled window, so the step's run also gives the band's frequency at its vtune
in calibrate mode. The three give the steepest tuning slope that the band uses over the
receive band. Runs at the carrier with a small current injected into the pair's gate bias,
the tail gate and the common source (bench/model_point.sp) give the frequency's sensitivity
to each against the carrier's step run. A run-mode .noise at the carrier (bench/model_noise.sp) gives each node's
density at 1 MHz, the tail device's own noise from a lone kit device at the tail's voltages, the
tank's loss, Q and noise factor, and vvar's shares there.

L(1 MHz) is the power sum of Leeson's term for the tank and the FM term (K d)^2 / (2 fm^2) of
each node and of the supply, whose 10 nV/rtHz of white noise acts through the pushing at
2140 MHz. It is an estimate: ngspice has no periodic noise analysis, so the pair's noise factor
comes from its devices' thermal noise at the operating point and the tail's noise at twice the
carrier from .noise.
"""
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hyalo import frequency as tank_model
from hyalo import ngspice
from hyalo.decks import Corner, figures, simulate
from hyalo.design import BANDS, CARRIER_MHZ, SPARE_MHZ, TUNE_HIGH, TUNE_LOW, TUNES, VCAL, band_bits
from hyalo.measure import MeasurementError, amplitude, frequency, phasor, print_figure, print_worst, read_wrdata, worst
from hyalo.phase_noise import BOLTZMANN, fm_term, leeson, power_sum, sensitivities
from hyalo.search import calibrate, choosable
from hyalo.supply import DONE_AT, OFFSET_HZ, SHARES, step_figures, step_record, transfer_run

OFFSET = OFFSET_HZ
# offsets of the spectrum for the datasheet, two a decade; 1 MHz is the third
SPECTRUM = (1e5, 10 ** 5.5, 1e6, 10 ** 6.5, 1e7)
FM_NODES = ("tail_gate", "pair_gates", "varactor_gates", "vgn", "tail_device")
# white noise on vdd that the phase noise is stated with, V/rtHz
SUPPLY_NOISE = 10e-9

# the supply steps, whose calibrate-mode starts are also the noise points
PUSHING_TARGETS_MHZ = (CARRIER_MHZ - 30.0, CARRIER_MHZ, CARRIER_MHZ + 30.0)
MAX_PLACEMENT_ERROR_MHZ = 15.0

# table transient: a segment per band, the first one longer for start-up
START = 110e-9
SETTLE = 30e-9
WINDOW = 14e-9
MAX_DRIFT_MHZ = 0.5

# runs from the operating point, one per step or perturbation
POINT_WINDOW = (90e-9, 120e-9)
POINT_DELAY = POINT_WINDOW[1] - DONE_AT

# injected currents: into vgn, into the tail gate and into the common source
PERTURBATIONS = {"vgn": 5e-6, "tail_gate": 3e-6, "common": 50e-6}

# the noise deck's lone device copies must carry the core's currents within this
MAX_COPY_ERROR_PCT = 1.0

# a switching pair hands the tail's noise near twice the carrier to the tank through
# the fundamental of a square wave, (2 / pi)^2 of its power
TAIL_CONVERSION = (2 / math.pi) ** 2


def segment_times(index):
    """Start, window open and window close of a table segment."""
    if index == 0:
        return 0.0, START, START + WINDOW
    start = START + WINDOW + (index - 1) * (SETTLE + WINDOW)
    return start, start + SETTLE, start + SETTLE + WINDOW


def run_table(corner, tune):
    """One transient at one vtune through the eight bands; {band: (MHz, drift MHz, amplitude V, fundamental V)}."""
    name = f"table_{int(round(tune * 10)):02d}"
    parameters = {"tune": tune, "first": START, "window": WINDOW, "settle": SETTLE}
    folder, _ = simulate(corner, name, "model_table.sp", parameters, ["table.txt"])
    data = read_wrdata(folder / "table.txt", ["v(xdut.tank_p)", "v(xdut.tank_n)"])
    time = data["time"]
    differential = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    results = {}
    for band in BANDS:
        _, begin, end = segment_times(band)
        middle = (begin + end) / 2
        first = frequency(time, differential, begin, middle) / 1e6
        second = frequency(time, differential, middle, end) / 1e6
        mhz = frequency(time, differential, begin, end) / 1e6
        results[band] = (mhz, second - first, amplitude(time, differential, begin, end),
                         abs(phasor(time, differential, mhz * 1e6, begin, end)))
    return results


POINT_COLUMNS = ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(xdut.xopen.xcore.gate_n1)", "v(xdut.xopen.xcore.gate_n2)",
                 "v(xdut.xopen.tail_gate)"]


def settled_point(name, data, window=POINT_WINDOW, perturbation=None):
    """Frequency, amplitude and the bias nodes' means in a window of a record; fails when the frequency still moves."""
    time = data["time"]
    differential = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    begin, end = window
    middle = (begin + end) / 2
    drift = (frequency(time, differential, middle, end) - frequency(time, differential, begin, middle)) / 1e6
    if not abs(drift) <= MAX_DRIFT_MHZ:
        raise MeasurementError(f"{name}: frequency still moves {drift:.2f} MHz within its window")
    inside = (time >= begin) & (time <= end)
    return {
        "mhz": frequency(time, differential, begin, end) / 1e6,
        "amplitude": amplitude(time, differential, begin, end),
        "pair_gates": float(np.mean(data["v(xdut.xopen.xcore.gate_n1)"][inside] + data["v(xdut.xopen.xcore.gate_n2)"][inside]) / 2),
        "tail_gate": float(np.mean(data["v(xdut.xopen.tail_gate)"][inside])),
        "common": PERTURBATIONS["common"] if perturbation == "common" else 0.0,
    }


def run_point(corner, name, band, tune, perturbation=None):
    """A settled point from the operating point in calibrate mode, with a current injected or none."""
    parameters = {"tune": tune, **band_bits(band), "stop": POINT_WINDOW[1]}
    if perturbation:
        parameters[f"{perturbation}_current"] = PERTURBATIONS[perturbation]
    folder, _ = simulate(corner, name, "model_point.sp", parameters, ["point.txt"])
    return settled_point(name, read_wrdata(folder / "point.txt", POINT_COLUMNS), perturbation=perturbation)


def point_step_run(corner, name, band, tune):
    """A settled point in calibrate mode and the supply step after it, from one transient.

    done, the step and the windows come POINT_DELAY later than in hyalo/supply.py's own step, so
    that the calibrate-mode start holds the point's window.
    """
    data = step_record(corner, name, band, tune, POINT_DELAY)
    return settled_point(name, data), step_figures(name, data, POINT_DELAY)


def crossing_tune(points, target_mhz):
    """vtune at which a band reaches target_mhz, on the quadratic through its three points {vtune: MHz}."""
    tunes = np.array(sorted(points))
    if len(tunes) != 3:
        raise MeasurementError(f"need three points, got {len(tunes)}")
    values = np.array([points[tune] for tune in tunes]) - target_mhz
    roots = np.roots(np.polyfit(tunes, values, 2))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and tunes[0] <= root.real <= tunes[-1]]
    if len(inside) != 1:
        raise MeasurementError(f"no single vtune reaches {target_mhz} MHz: {roots}")
    return float(inside[0])


def candidate_bands(at_vcal, prediction):
    """Bands that the search can choose on at_vcal {band: MHz}; each must cover the carrier with spare
    at both ends of the vtune range in prediction {(band, vtune): (MHz, V)}, or the bench fails."""
    chosen = choosable(at_vcal)
    if not chosen:
        raise MeasurementError("the search can choose no band")
    short = []
    for band in chosen:
        low, high = prediction[band, TUNE_LOW][0], prediction[band, TUNE_HIGH][0]
        if not (low <= CARRIER_MHZ - SPARE_MHZ and high >= CARRIER_MHZ + SPARE_MHZ):
            print(f"band {band} can be chosen but spans {low:.1f} to {high:.1f} MHz over vtune "
                  f"{TUNE_LOW} to {TUNE_HIGH} V, less than {SPARE_MHZ:.0f} MHz past {CARRIER_MHZ:.0f} MHz")
            short.append(band)
    if short:
        raise MeasurementError(f"bands {short} can be chosen without {SPARE_MHZ:.0f} MHz spare")
    return chosen


def place(prediction, bands):
    """{(band, MHz): vtune} of every noise point and supply step, on the model's prediction."""
    placed = {}
    for band in bands:
        points = {tune: prediction[band, tune][0] for tune in TUNES}
        for target in PUSHING_TARGETS_MHZ:
            placed[band, target] = crossing_tune(points, target)
    return placed


def check_placement(name, measured_mhz, target_mhz):
    if not abs(measured_mhz - target_mhz) <= MAX_PLACEMENT_ERROR_MHZ:
        raise MeasurementError(f"{name} runs at {measured_mhz:.2f} MHz, more than {MAX_PLACEMENT_ERROR_MHZ:.0f} MHz "
                               f"from its target {target_mhz:.0f} MHz")


NOISE_FIGURES = ["gm_n", "gm_p", "id_tail", "id_nmos", "id_pmos", "coil_current", "f_small_signal", "g_total", "coupling", "db_dw",
                 "density_tail_gate", "density_pair_gates", "density_varactor_gates",
                 "density_vgn", "density_tail_device", "density_nmos_f0", "density_pmos_f0", "density_tail_2f0"]
SPECTRUM_FIGURES = ([f"spectrum_{label}_{index}" for label in FM_NODES for index in range(len(SPECTRUM))]
                    + [f"spectrum_offset_{index}" for index in range(len(SPECTRUM))])


def noise_run(corner, band, tune, f0):
    """Run mode at the operating point: the noise deck's figures and vvar's shares."""
    parameters = {"tune": tune, **band_bits(band), "f0": f0 * 1e6}
    _, log = simulate(corner, f"band{band}_noise", "model_noise.sp", parameters)
    return figures(log, NOISE_FIGURES + SPECTRUM_FIGURES + SHARES)


def band_runs(corner, bands, tunes):
    """Every transistor run at the placed points: {(band, label): result}.

    Labels: point_MHz and step_MHz for the points and the supply steps, push_NAME for the
    perturbations, transfer_MHz for the shares and noise for the noise deck.
    """
    carrier = f"{CARRIER_MHZ:.0f}"
    others = [target for target in PUSHING_TARGETS_MHZ if target != CARRIER_MHZ]
    jobs = {}
    for band in bands:
        for target in PUSHING_TARGETS_MHZ:
            jobs[band, f"both_{target:.0f}"] = (point_step_run, f"band{band}_step_{target:.0f}", band, tunes[band, target])
    for band in bands:
        for name in PERTURBATIONS:
            jobs[band, f"push_{name}"] = (run_point, f"band{band}_push_{name}", band, tunes[band, CARRIER_MHZ], name)
    for band in bands:
        for target in others:
            jobs[band, f"transfer_{target:.0f}"] = (transfer_run, f"band{band}_transfer_{target:.0f}", band, tunes[band, target])

    # the longest runs go first; hyalo/ngspice.py holds how many run at once
    with ThreadPoolExecutor(len(jobs) + len(bands)) as pool:
        futures = {key: pool.submit(job[0], corner, *job[1:]) for key, job in jobs.items()}

        # the noise deck's f0 is the measured carrier point
        def noise(band):
            return noise_run(corner, band, tunes[band, CARRIER_MHZ], futures[band, f"both_{carrier}"].result()[0]["mhz"])

        for band in bands:
            futures[band, "noise"] = pool.submit(noise, band)
        runs = {key: future.result() for key, future in futures.items()}
    for band in bands:
        for target in PUSHING_TARGETS_MHZ:
            runs[band, f"point_{target:.0f}"], runs[band, f"step_{target:.0f}"] = runs.pop((band, f"both_{target:.0f}"))
    return runs


def copy_error_pct(values):
    """Largest error of the lone copies' drain currents against the tail current, or half of it for a pair device."""
    tail = values["coil_current"]
    return 100 * max(abs(values["id_tail"] / tail - 1), abs(2 * values["id_nmos"] / tail - 1),
                     abs(2 * values["id_pmos"] / tail - 1))


def band_terms(corner, band, tunes, runs):
    """Every term at 1 MHz for one band at 2.14 GHz, in dBc/Hz, with the quantities behind them."""
    values = runs[band, "noise"]
    k_supply = runs[band, f"step_{CARRIER_MHZ:.0f}"]["pushing"]

    # steepest slope that the band uses over the receive band
    ordered = [tunes[band, target] for target in PUSHING_TARGETS_MHZ]
    mhz = [runs[band, f"point_{target:.0f}"]["mhz"] for target in PUSHING_TARGETS_MHZ]
    slopes = [(mhz[index + 1] - mhz[index]) / (ordered[index + 1] - ordered[index]) for index in range(2)]
    tuning_slope = max(slopes, key=abs) * 1e6

    # partial sensitivities of frequency to the pair's gates, the tail gate and the tail current
    base = runs[band, f"point_{CARRIER_MHZ:.0f}"]
    names = ["pair_gates", "tail_gate", "common"]
    changes = [[runs[band, f"push_{perturbation}"][name] - base[name] for name in names] for perturbation in PERTURBATIONS]
    shifts = [(runs[band, f"push_{perturbation}"]["mhz"] - base["mhz"]) * 1e6 for perturbation in PERTURBATIONS]
    k_pair, k_tail_gate, k_common = sensitivities(changes, shifts)

    # run-mode noise and the tank at the same point
    for index, offset in enumerate(SPECTRUM):
        if not math.isclose(values[f"spectrum_offset_{index}"], offset, rel_tol=1e-5):
            raise MeasurementError(f"band {band}: the noise sweep's offset {index} is {values[f'spectrum_offset_{index}']:.6g} Hz")
    copy_error = copy_error_pct(values)
    if not copy_error <= MAX_COPY_ERROR_PCT:
        raise MeasurementError(f"band {band}: a lone device copy's current is {copy_error:.3g} % off the core's, "
                               "so its size no longer matches the core")
    f0 = base["mhz"] * 1e6
    g_negative = (values["gm_p"] + values["gm_n"] * values["coupling"]) / 2
    g_loss = values["g_total"] + g_negative
    if not g_loss > 0:
        raise MeasurementError(f"band {band}: tank loss {g_loss:.3g} S is not positive")
    rp = 1 / g_loss
    capacitance = values["db_dw"] / 2
    q = 2 * math.pi * values["f_small_signal"] * capacitance / g_loss
    thermal = 4 * BOLTZMANN * corner.kelvin
    gamma_n = values["density_nmos_f0"] ** 2 / (thermal * values["gm_n"])
    gamma_p = values["density_pmos_f0"] ** 2 / (thermal * values["gm_p"])
    tail_2f0 = values["density_tail_2f0"] ** 2
    noise_factor = 1 + (gamma_n + gamma_p) / 2 + TAIL_CONVERSION * tail_2f0 * rp / thermal

    # the injected current adds to the pair's current, so the tail's own noise acts with the opposite sign;
    # the sign drops out of the squared term
    gains = {"tail_device": k_common, "tail_gate": k_tail_gate, "pair_gates": k_pair, "varactor_gates": tuning_slope}

    def at_offset(offset, density):
        found = {"tank": leeson(offset, f0, rp, base["amplitude"], q, noise_factor, corner.kelvin)}
        found.update({node: fm_term(offset, density(node), gain) for node, gain in gains.items()})
        found["supply"] = fm_term(offset, SUPPLY_NOISE, k_supply)
        return found

    terms = at_offset(OFFSET, lambda node: values[f"density_{node}"])
    spectrum = {offset: at_offset(offset, lambda node: values[f"spectrum_{node}_{index}"])
                for index, offset in enumerate(SPECTRUM)}
    details = {
        "vtune_v": tunes[band, CARRIER_MHZ], "f0_mhz": base["mhz"], "amplitude_v": base["amplitude"], "rp_ohm": rp, "q": q,
        "noise_factor": noise_factor, "tuning_slope_mhz_per_v": tuning_slope / 1e6,
        "k_pair_gates_mhz_per_v": k_pair / 1e6, "k_tail_gate_mhz_per_v": k_tail_gate / 1e6,
        "k_tail_current_mhz_per_ma": k_common / 1e9, "k_supply_mhz_per_v": k_supply / 1e6, "tail_current_ma": values["coil_current"] * 1e3,
        "copy_error_pct": copy_error,
        "tail_device_pa": values["density_tail_device"] * 1e12,
        "tail_gate_nv": values["density_tail_gate"] * 1e9, "pair_gates_nv": values["density_pair_gates"] * 1e9,
        "varactor_gates_nv": values["density_varactor_gates"] * 1e9, "vgn_nv": values["density_vgn"] * 1e9,
    }
    return terms, details, spectrum


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def predict(corner):
    """The model's frequency and swing in every band at every vtune, from its block simulations."""
    model = tank_model.characterise(corner)
    return model, model.solve_all()


def compare(table, prediction):
    """Print the prediction, its error against the settled transistor table at vcal, and its calibration."""
    for band in BANDS:
        for tune in TUNES:
            print_figure(f"f_model_band{band}_{int(round(tune * 10)):02d}_mhz", prediction[band, tune][0])
    errors = {band: 100 * (prediction[band, VCAL][0] / table[band][0] - 1) for band in BANDS}
    swing_errors = {band: 100 * (prediction[band, VCAL][1] / table[band][3] - 1) for band in BANDS}
    for band in BANDS:
        print(f"band {band} at {VCAL} V: model {prediction[band, VCAL][0]:.2f} MHz, {prediction[band, VCAL][1]:.3f} V; "
              f"transistors {table[band][0]:.2f} MHz, {table[band][3]:.3f} V; "
              f"error {errors[band]:+.3f} %, {swing_errors[band]:+.2f} %")
        print_figure(f"freq_error_band{band}_pct", errors[band])
    label, worst_error = worst({f"band {band}": abs(value) for band, value in errors.items()}, "max")
    print(f"worst frequency error at {label}")
    print_figure("freq_error_pct", worst_error)
    print_figure("swing_error_pct", max(abs(value) for value in swing_errors.values()))
    band, trials, low, high = calibrate({key: mhz for key, (mhz, _) in prediction.items()})
    print("model search: " + ", ".join(f"band {trial} counts {counted}" for trial, counted in trials))
    print_figure("model_band", band)
    print_figure("model_spare_low_mhz", low)
    print_figure("model_spare_high_mhz", high)


def compare_quad(model, prediction):
    """The bands with the running quadrature divider's load, and the model's calibration on them."""
    quad_prediction = model.solve_all(quad=True)
    print_figure("quad_load_ff", model.quad_load.imag / (2 * math.pi * tank_model.F_DRIVE) * 1e15)
    print_figure("quad_load_us", model.quad_load.real * 1e6)
    steps = {f"band {band} at {tune} V": abs(quad_prediction[band, tune][0] - prediction[band, tune][0])
             for band in BANDS for tune in TUNES}
    print_worst("quad_step_mhz", steps, "max", "largest step with quad at")
    band, trials, low, high = calibrate({key: mhz for key, (mhz, _) in quad_prediction.items()})
    print("model search in quad mode: " + ", ".join(f"band {trial} counts {counted}" for trial, counted in trials))
    print_figure("quad_model_band", band)
    print_figure("quad_spare_low_mhz", low)
    print_figure("quad_spare_high_mhz", high)


def print_pushing(bands, tunes, runs):
    pushing = {}
    for band in bands:
        for target in PUSHING_TARGETS_MHZ:
            found = runs[band, f"step_{target:.0f}"]
            label = f"band{band}_{target:.0f}"
            print(f"band {band} at vtune {tunes[band, target]:.3f} V: {found['before']:.2f} MHz, "
                  f"{found['in_phase'] / 1e6:+.1f} MHz/V in phase, {found['quadrature'] / 1e6:+.1f} in quadrature, "
                  f"drift {found['drift']:+.3f} MHz")
            print_figure(f"f_{label}_mhz", found["before"])
            print_figure(f"in_phase_{label}_mhz_per_v", found["in_phase"] / 1e6)
            print_figure(f"quadrature_{label}_mhz_per_v", found["quadrature"] / 1e6)
            print_figure(f"pushing_{label}_mhz_per_v", found["pushing"] / 1e6)
            pushing[f"band {band} at {target:.0f} MHz"] = found["pushing"] / 1e6
        for target in PUSHING_TARGETS_MHZ:
            shares = runs[band, "noise" if target == CARRIER_MHZ else f"transfer_{target:.0f}"]
            for name in SHARES:
                print_figure(f"{name}_band{band}_{target:.0f}", shares[name])
    print_figure("drift_mhz", max(abs(runs[band, f"step_{target:.0f}"]["drift"])
                                  for band in bands for target in PUSHING_TARGETS_MHZ))
    print_worst("supply_pushing_mhz_per_v", pushing, "max", "largest pushing at")


def main():
    corner = Corner()
    cpu_start = children_cpu()

    # the transistor table at vcal beside the model's own block simulations
    with ThreadPoolExecutor(1) as pool:
        measured = pool.submit(run_table, corner, VCAL)
        model, prediction = predict(corner)
        table = measured.result()
    drift = max(abs(value[1]) for value in table.values())
    if not drift <= MAX_DRIFT_MHZ:
        raise MeasurementError(f"the table's frequency still moves {drift:.2f} MHz within a window")
    for band in BANDS:
        print_figure(f"f_band{band}_{int(round(VCAL * 10)):02d}_mhz", table[band][0])
    print_figure("table_drift_mhz", drift)
    for bit in range(3):
        print_figure(f"bank_unit_bit{bit}_ff", model.unit_capacitance_ff(bit))
    middle = model.swings[1]
    for tune in TUNES:
        print_figure(f"core_c_{int(round(tune * 10)):02d}_ff", 1e15 * model.quantity("c_alone", tune, middle, tank_model.F_DRIVE))
    coil = model.coil(tank_model.F_DRIVE)
    print_figure("coil_q", -coil.imag / coil.real)
    compare(table, prediction)
    compare_quad(model, prediction)

    # every band that the search can choose, at the vtunes that the model places
    bands = candidate_bands({band: value[0] for band, value in table.items()}, prediction)
    print("bands the search can choose: " + ", ".join(str(band) for band in bands))
    tunes = place(prediction, bands)
    for (band, target), tune in tunes.items():
        print_figure(f"vtune_band{band}_{target:.0f}_v", tune)
    runs = band_runs(corner, bands, tunes)
    for band in bands:
        for target in PUSHING_TARGETS_MHZ:
            found = runs[band, f"point_{target:.0f}"]["mhz"]
            print_figure(f"f_point_band{band}_{target:.0f}_mhz", found)
            check_placement(f"band {band}'s point at {target:.0f} MHz", found, target)
        for target in PUSHING_TARGETS_MHZ:
            check_placement(f"band {band}'s supply step at {target:.0f} MHz", runs[band, f"step_{target:.0f}"]["before"], target)

    print_pushing(bands, tunes, runs)

    # phase noise of each band
    results = {}
    for band in bands:
        terms, details, spectrum = band_terms(corner, band, tunes, runs)
        total = power_sum(list(terms.values()))
        results[band] = (total, terms, details, spectrum)
        print(f"band {band}: " + ", ".join(f"{name} {value:.1f}" for name, value in terms.items())
              + f", total {total:.1f} dBc/Hz")
        print("  " + ", ".join(f"{name} {value:.4g}" for name, value in details.items()))

    label, total = worst({f"band {band}": value[0] for band, value in results.items()}, "max")
    band = int(label.split()[1])
    print(f"worst at {label}")
    print_figure("pn_band", band)
    for name, value in results[band][1].items():
        print_figure(f"pn_{name}_dbc", value)
    for name, value in results[band][2].items():
        print_figure(name, value)
    for index, (offset, terms) in enumerate(results[band][3].items()):
        print_figure(f"spectrum_{index}_offset_hz", offset)
        for name, value in terms.items():
            print_figure(f"spectrum_{index}_{name}_dbc", value)
        print_figure(f"spectrum_{index}_total_dbc", power_sum(list(terms.values())))
    print_figure("pn_1mhz_dbc", total)

    print("cpu seconds by deck: " + ", ".join(f"{deck} {len(seconds)} runs {sum(seconds):.0f}"
                                              for deck, seconds in sorted(ngspice.cpu_seconds.items())))
    print_figure("cpu_minutes", (children_cpu() - cpu_start) / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
