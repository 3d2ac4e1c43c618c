"""Model of HYALO at one corner, from block simulations that it runs itself.

Frequency and swing: hyalo/frequency.py predicts every band at vtune 0.2, 0.6 and 1.0 V by
harmonic balance of the tank, from an .ac of the coil, an .ac of the bank in place and driven
runs of the core without its coil. The model's calibration is the logic's search on its own
frequencies at vcal.

Against the transistors: three transients of the analog top in calibrate mode, one for each
vtune, each stepping through the bands, give every band's settled frequency and swing. Calibrate
mode settles fastest, and its frequencies are those of run mode, since no bias filter resistor
carries DC current. freq_error_pct is the worst of the eight bands at 0.6 V.

Phase noise: the bands that the search can choose at this corner are then simulated near
2.14 GHz: their tuning slope from runs at the vtune of 2125, 2140 and 2155 MHz, and the
frequency's sensitivity to the pair's gate bias, the tail gate and the tail current from runs
with a small current injected into each. A run-mode .noise at the same point gives each node's
density at 1 MHz, the tail device's own noise from a lone kit device at the tail's voltages,
and the tank's loss, Q and noise factor.

L(1 MHz) is the power sum of Leeson's term for the tank and the FM term
(K d)^2 / (2 fm^2) of each node and of the supply, whose 10 nV/rtHz of white noise
acts through the pushing that a step of vdd gives in run mode (hyalo/supply.py). It is
an estimate: ngspice has no periodic noise analysis, so the pair's noise factor comes
from its devices' thermal noise at the operating point and the tail's noise at twice
the carrier from .noise.
"""
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hyalo import frequency as tank_model
from hyalo.frequency import BANDS, TUNES
from hyalo.decks import Corner, bit_levels, figures, fixture, pwl, simulate
from hyalo.measure import MeasurementError, amplitude, frequency, phasor, print_figure, read_wrdata, worst
from hyalo.phase_noise import BOLTZMANN, fm_term, leeson, power_sum, sensitivities
from hyalo.search import CARRIER_MHZ, VCAL, calibrate, choosable
from hyalo.supply import step_run

OFFSET = 1e6
# offsets of the spectrum for the datasheet, two a decade; 1 MHz is the third
SPECTRUM = (1e5, 10 ** 5.5, 1e6, 10 ** 6.5, 1e7)
FM_NODES = ("tail_gate", "pair_gates", "varactor_gates", "vgn", "tail_device")
# white noise on vdd that the phase noise is stated with, V/rtHz
SUPPLY_NOISE = 10e-9
SPARE_MHZ = 15.0

# table transients: a segment per band, the first one longer for start-up
START = 110e-9
SETTLE = 30e-9
WINDOW = 14e-9
MAX_DRIFT_MHZ = 0.5

# runs from the operating point, one per vtune or perturbation
POINT_WINDOW = (90e-9, 120e-9)

# injected currents: into vgn, into the tail gate and into the common source
PERTURBATIONS = {"vgn": 5e-6, "tail_gate": 3e-6, "common": 50e-6}

# lone kit devices of the core's sizes, biased at the core's node voltages; their currents are held
# to the tail current, as bench/core_copies.sp's are, so that a size that no longer matches fails
PAIR_NMOS = "sg13_lv_nmos w=64u l=0.13u ng=8"
PAIR_PMOS = "sg13_lv_pmos w=150u l=0.13u ng=20"
TAIL = "sg13_lv_nmos w=150u l=0.3u ng=15"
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
    """One transient at one vtune through the eight bands; {band: (MHz, drift MHz, amplitude V, fundamental V)}.

    vtune stays put within a run, because the varactor gates take about 80 ns to
    follow a step of 0.4 V to within 0.3 MHz, while a band switch settles in 30 ns.
    """
    ramp = 100e-12
    bit_points = [[] for _ in range(3)]
    for band in BANDS:
        start = segment_times(band)[0]
        levels = bit_levels(band, corner.vdd)
        for bit in range(3):
            if band:
                bit_points[bit].append((start, bit_points[bit][-1][1]))
            bit_points[bit].append((start + ramp, levels[bit]))
    stop = segment_times(BANDS[-1])[2]
    name = f"table_{int(round(tune * 10)):02d}"
    extra = "xnoise xdut.tank_p xdut.tank_n tank_noise delay=1n\n" + "\n".join([
        ".control",
        "save v(xdut.tank_p) v(xdut.tank_n)",
        f"tran 5p {stop:.6g} 0 5p",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata table.txt v(xdut.tank_p) v(xdut.tank_n)",
        ".endc", ".end"])
    text = fixture(corner, False, f"{tune:.6g}", [pwl(points) for points in bit_points], extra)
    folder, _ = simulate(corner, name, text, ["table.txt"])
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


def point_deck(corner, band, tune, injections, stop=POINT_WINDOW[1]):
    sources = "\n".join(f"i{node} 0 {target} dc {current:.6g}" for node, (target, current) in injections.items())
    extra = "\n".join([
        "xnoise xdut.tank_p xdut.tank_n tank_noise delay=1n",
        sources,
        ".control",
        "save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.gate_n1) v(xdut.xcore.gate_n2) v(xdut.tail_gate)",
        f"tran 5p {stop:.6g} 0 5p",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata point.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.gate_n1) v(xdut.xcore.gate_n2) v(xdut.tail_gate)",
        ".endc", ".end"])
    return fixture(corner, False, f"{tune:.6g}", bit_levels(band, corner.vdd), extra)


INJECTION_NODES = {"vgn": "xdut.vgn", "tail_gate": "xdut.tail_gate", "common": "xdut.xcore.common"}


def run_point(corner, name, band, tune, perturbation=None, window=POINT_WINDOW):
    """A settled point from the operating point: frequency, amplitude and the bias nodes' means."""
    injections = {}
    if perturbation:
        injections[perturbation] = (INJECTION_NODES[perturbation], PERTURBATIONS[perturbation])
    folder, _ = simulate(corner, name, point_deck(corner, band, tune, injections, window[1]), ["point.txt"])
    columns = ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(xdut.xcore.gate_n1)", "v(xdut.xcore.gate_n2)", "v(xdut.tail_gate)"]
    data = read_wrdata(folder / "point.txt", columns)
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
        "pair_gates": float(np.mean(data["v(xdut.xcore.gate_n1)"][inside] + data["v(xdut.xcore.gate_n2)"][inside]) / 2),
        "tail_gate": float(np.mean(data["v(xdut.tail_gate)"][inside])),
        "common": PERTURBATIONS["common"] if perturbation == "common" else 0.0,
    }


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


def candidate_bands(table):
    """Bands that the search can choose here and that cover the carrier with spare at 0.2 and 1.0 V."""
    chosen = [band for band in choosable({band: table[band, VCAL][0] for band in BANDS})
              if table[band, 0.2][0] <= CARRIER_MHZ - SPARE_MHZ and table[band, 1.0][0] >= CARRIER_MHZ + SPARE_MHZ]
    if not chosen:
        raise MeasurementError(f"no band can be calibrated to {CARRIER_MHZ} MHz with {SPARE_MHZ} MHz spare")
    return chosen


def noise_deck(corner, band, tune, f0):
    """Run mode at the operating point: node densities at 1 MHz, the devices' noise near f0 and 2 f0, the tank's admittance."""
    lone = "\n".join([
        "* lone kit devices at the core's voltages",
        "vln_d ln_d 0 0", "vln_g ln_g 0 dc 0 ac 1", "vln_s ln_s 0 0", "vln_sense ln_d ln_dd 0",
        f"xln ln_dd ln_g ln_s 0 {PAIR_NMOS}", "hln ln_out 0 vln_sense 1",
        "vlp_d lp_d 0 0", "vlp_g lp_g 0 dc 0 ac 1", "vlp_sense lp_d lp_dd 0",
        f"xlp lp_dd lp_g vdd vdd {PAIR_PMOS}", "hlp lp_out 0 vlp_sense 1",
        "vlt_d lt_d 0 0", "vlt_g lt_g 0 dc 0 ac 1", "vlt_s lt_s 0 0", "vlt_sense lt_d lt_dd 0",
        f"xlt lt_dd lt_g lt_s 0 {TAIL}", "hlt lt_out 0 vlt_sense 1",
    ])
    probes = "\n".join([
        "* common modes of the gate pairs",
        "epair pair_gates 0 value={(v(xdut.xcore.gate_n1) + v(xdut.xcore.gate_n2)) / 2}",
        "evaractor varactor_gates 0 value={(v(xdut.xcore.gate_v1) + v(xdut.xcore.gate_v2)) / 2}",
        "* differential probe of the tank and a common-source probe",
        "itank xdut.tank_n xdut.tank_p dc 0 ac 0",
    ])
    tail_copy = "\n".join([
        "* the tail alone near twice the carrier, as the tailnoise bench holds it: a second core",
        "* and bias with the pair's gates at vss and the common source held at the first one's voltage",
        "itn_ref vdd tn_iref 50u",
        "xtn_bias vdd 0 tn_iref en done tn_tail_gate tn_vgn tn_vvar bias",
        "vtn_off tn_off 0 0",
        "vtn_offn tn_offn 0 {vdd}",
        "xtn_core vdd 0 tn_tank_p tn_tank_n vtune tn_off tn_off tn_off tn_offn tn_offn tn_offn 0 0 tn_tail_gate tn_tail_source tn_vvar core",
        "xtn_tank tn_tank_p tn_tank_n 0 tank_coil",
        "xtn_degen tn_tail_source 0 0 tail_coil",
        "vtn_common xtn_core.common 0 dc 0.3 ac 1",
        "htn_sense tn_out 0 vtn_common 1",
    ])
    f2 = 2 * f0
    control = [
        ".options sparse",
        ".control",
        "op",
        "let vgate_n = v(xdut.xcore.gate_n1)",
        "let vtank_p = v(xdut.tank_p)",
        "let vtank_n = v(xdut.tank_n)",
        "let vcommon = v(xdut.xcore.common)",
        "let vtail_gate = v(xdut.tail_gate)",
        "let vtail_source = v(xdut.tail_source)",
        "alter vtn_common dc = vcommon",
        "alter vln_d dc = vtank_p", "alter vln_g dc = vgate_n", "alter vln_s dc = vcommon",
        "alter vlp_d dc = vtank_p", "alter vlp_g dc = vtank_n",
        "alter vlt_d dc = vcommon", "alter vlt_g dc = vtail_gate", "alter vlt_s dc = vtail_source",
        "op",
        "let gm_n = @n.xln.nsg13_lv_nmos[gm]",
        "let gm_p = @n.xlp.nsg13_lv_pmos[gm]",
        "let id_tail = i(vlt_sense)",
        "let id_nmos = abs(i(vln_sense))",
        "let id_pmos = abs(i(vlp_sense))",
        "* the tail current through the degeneration coil, which stays a schematic",
        "let coil_current = i(l.xdut.xdegen.l1) + @r.xdut.xdegen.rp[i]",
        "echo \"gm_n = $&gm_n\"",
        "echo \"gm_p = $&gm_p\"",
        "echo \"id_tail = $&id_tail\"",
        "echo \"id_nmos = $&id_nmos\"",
        "echo \"id_pmos = $&id_pmos\"",
        "echo \"coil_current = $&coil_current\"",
    ]
    # a single-point noise run leaves its spectrum as the current plot
    runs = [("tail_gate", "v(xdut.tail_gate)", "vtune_src", OFFSET),
            ("pair_gates", "v(pair_gates)", "vtune_src", OFFSET),
            ("varactor_gates", "v(varactor_gates)", "vtune_src", OFFSET),
            ("vgn", "v(xdut.vgn)", "vtune_src", OFFSET),
            ("tail_device", "v(lt_out)", "vlt_g", OFFSET),
            ("nmos_f0", "v(ln_out)", "vln_g", f0),
            ("pmos_f0", "v(lp_out)", "vlp_g", f0),
            ("tail_2f0", "v(tn_out)", "vtn_common", f2)]
    for label, output, source, at in runs:
        control += [f"noise {output} {source} lin 1 {at:.9g} {at:.9g}",
                    "let density = onoise_spectrum",
                    f"echo \"density_{label} = $&density\""]
    # the same nodes over the spectrum's offsets, for the datasheet's plot
    # a sweep ends in its integrated noise, one plot after its spectrum
    for label, output, source, _ in runs[:len(FM_NODES)]:
        control += [f"noise {output} {source} dec 2 {SPECTRUM[0]:.9g} {SPECTRUM[-1]:.9g}",
                    "setplot previous",
                    "let spectrum = onoise_spectrum",
                    "let offsets = frequency"]
        for index in range(len(SPECTRUM)):
            control += [f"let point = spectrum[{index}]", f"echo \"spectrum_{label}_{index} = $&point\""]
    for index in range(len(SPECTRUM)):
        control += [f"let point = offsets[{index}]", f"echo \"spectrum_offset_{index} = $&point\""]
    control += [
        "* tank admittance near f0",
        "alter @vtune_src[acmag] = 0",
        "alter @itank[acmag] = 1",
        f"ac lin 201 {0.9 * f0:.9g} {1.1 * f0:.9g}",
        "let admittance = 1 / (v(xdut.tank_p) - v(xdut.tank_n))",
        "let susceptance = imag(admittance)",
        "let conductance = real(admittance)",
        "let coupling = real(v(xdut.xcore.gate_n2) / v(xdut.tank_p))",
        "meas ac f_zero when susceptance = 0",
        "meas ac g_total find conductance at = f_zero",
        "meas ac coupling_f0 find coupling at = f_zero",
        "let slope = deriv(susceptance) / (2 * pi)",
        "meas ac db_dw find slope at = f_zero",
        "echo \"f_small_signal = $&f_zero\"",
        "echo \"g_total = $&g_total\"",
        "echo \"coupling = $&coupling_f0\"",
        "echo \"db_dw = $&db_dw\"",
        ".endc", ".end",
    ]
    extra = "\n".join([lone, probes, tail_copy] + control)
    # vtune_src needs an ac value to act as the noise runs' nominal input; its density is not used
    text = fixture(corner, True, f"dc {tune:.6g} ac 1", bit_levels(band, corner.vdd), extra)
    return text


NOISE_FIGURES = ["gm_n", "gm_p", "id_tail", "id_nmos", "id_pmos", "coil_current", "f_small_signal", "g_total", "coupling", "db_dw",
                 "density_tail_gate", "density_pair_gates", "density_varactor_gates",
                 "density_vgn", "density_tail_device", "density_nmos_f0", "density_pmos_f0", "density_tail_2f0"]
SPECTRUM_FIGURES = ([f"spectrum_{label}_{index}" for label in FM_NODES for index in range(len(SPECTRUM))]
                    + [f"spectrum_offset_{index}" for index in range(len(SPECTRUM))])


def copy_error_pct(values):
    """Largest error of the lone copies' drain currents against the tail current, or half of it for a pair device."""
    tail = values["coil_current"]
    return 100 * max(abs(values["id_tail"] / tail - 1), abs(2 * values["id_nmos"] / tail - 1),
                     abs(2 * values["id_pmos"] / tail - 1))


def band_terms(corner, band, table):
    """Every term at 1 MHz for one band at 2.14 GHz, in dBc/Hz, with the quantities behind them."""
    points = {tune: table[band, tune][0] for tune in TUNES}
    tunes = {mhz: crossing_tune(points, mhz) for mhz in (CARRIER_MHZ - SPARE_MHZ, CARRIER_MHZ, CARRIER_MHZ + SPARE_MHZ)}

    jobs = {f"tune_{mhz:.0f}": (tune, None) for mhz, tune in tunes.items()}
    jobs.update({f"push_{name}": (tunes[CARRIER_MHZ], name) for name in PERTURBATIONS})
    with ThreadPoolExecutor(2) as pool:
        futures = {label: pool.submit(run_point, corner, f"band{band}_{label}", band, tune, perturbation)
                   for label, (tune, perturbation) in jobs.items()}
        supply_step = pool.submit(step_run, corner, f"band{band}_supply", band, tunes[CARRIER_MHZ])
        runs = {label: future.result() for label, future in futures.items()}
        k_supply = supply_step.result()["pushing"]

    # steepest slope that the band can use, over 2125 to 2155 MHz
    ordered = sorted(tunes.values())
    mhz = [runs[f"tune_{key:.0f}"]["mhz"] for key in sorted(tunes, key=tunes.get)]
    slopes = [(mhz[index + 1] - mhz[index]) / (ordered[index + 1] - ordered[index]) for index in range(2)]
    tuning_slope = max(slopes, key=abs) * 1e6

    # partial sensitivities of frequency to the pair's gates, the tail gate and the tail current
    base = runs[f"tune_{CARRIER_MHZ:.0f}"]
    names = ["pair_gates", "tail_gate", "common"]
    changes = [[runs[f"push_{perturbation}"][name] - base[name] for name in names] for perturbation in PERTURBATIONS]
    shifts = [(runs[f"push_{perturbation}"]["mhz"] - base["mhz"]) * 1e6 for perturbation in PERTURBATIONS]
    k_pair, k_tail_gate, k_common = sensitivities(changes, shifts)

    # run-mode noise and the tank at the same point
    folder, log = simulate(corner, f"band{band}_noise", noise_deck(corner, band, tunes[CARRIER_MHZ], base["mhz"] * 1e6))
    values = figures(log, NOISE_FIGURES + SPECTRUM_FIGURES)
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
        "vtune_v": tunes[CARRIER_MHZ], "f0_mhz": base["mhz"], "amplitude_v": base["amplitude"], "rp_ohm": rp, "q": q,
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
    errors = {band: 100 * (prediction[band, 0.6][0] / table[band, 0.6][0] - 1) for band in BANDS}
    swing_errors = {band: 100 * (prediction[band, 0.6][1] / table[band, 0.6][3] - 1) for band in BANDS}
    for band in BANDS:
        print(f"band {band} at 0.6 V: model {prediction[band, 0.6][0]:.2f} MHz, {prediction[band, 0.6][1]:.3f} V; "
              f"transistors {table[band, 0.6][0]:.2f} MHz, {table[band, 0.6][3]:.3f} V; "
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


def main():
    corner = Corner()
    cpu_start = children_cpu()

    # table, one run for each vtune, all three at once, beside the model's own block simulations
    with ThreadPoolExecutor(len(TUNES) + 1) as pool:
        runs = {tune: pool.submit(run_table, corner, tune) for tune in TUNES}
        modelled = pool.submit(predict, corner)
        table = {(band, tune): value for tune, run in runs.items() for band, value in run.result().items()}
        model, prediction = modelled.result()
    drift = max(abs(value[1]) for value in table.values())
    if not drift <= MAX_DRIFT_MHZ:
        raise MeasurementError(f"the table's frequency still moves {drift:.2f} MHz within a window")
    for band in BANDS:
        for tune in TUNES:
            print_figure(f"f_band{band}_{int(round(tune * 10)):02d}_mhz", table[band, tune][0])
    print_figure("table_drift_mhz", drift)
    for bit in range(3):
        print_figure(f"bank_unit_bit{bit}_ff", model.unit_capacitance_ff(bit))
    middle = model.swings[1]
    for tune in TUNES:
        print_figure(f"core_c_{int(round(tune * 10)):02d}_ff", 1e15 * model.quantity("c_alone", tune, middle, tank_model.F_DRIVE))
    coil = model.coil(tank_model.F_DRIVE)
    print_figure("coil_q", -coil.imag / coil.real)
    compare(table, prediction)

    # phase noise of each band the search can choose
    results = {}
    for band in candidate_bands(table):
        terms, details, spectrum = band_terms(corner, band, table)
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
    print_figure("cpu_minutes", (children_cpu() - cpu_start) / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
