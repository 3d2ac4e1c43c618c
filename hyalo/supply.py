"""The frequency's pushing by vdd at 1 MHz, from a step of vdd in run mode.

The VCO starts in calibrate mode, as it does in the IP, so that the varactor gates' charge
at start-up goes to vdd through the bypass rather than onto vvar's filter, and done rises
before the step. The bias filters (vvar near 2 kHz, the tail gate near 4 kHz, vgn near
32 kHz) hold their charge for the microsecond that follows a step, so over the next hundred
nanoseconds each carries the share of the step that it passes at 1 MHz: vvar its capacitive
fraction, the tail gate and vgn almost none. Every node that settles within about 20 ns
(the varactor gates, the bank's switch nodes, the buffer's input bias, the tank's common
mode) has followed the step by then.

To first order in 2 pi fm tau, the response at fm of a step response s(t) that settles to
s_inf is H = s_inf + j 2 pi fm * integral of (s(t) - s_inf) dt. s_inf is the change of
frequency between settled windows before and after the step. The integral is the phase,
in cycles, that the oscillator gains over the settled frequency after the step, which the
varactor gates' 17 ns settling makes large enough to count at 1 MHz. The pushing is |H|.
The filters' slow ramp after the step is left out; it adds about 1 MHz/V in quadrature.

The step runs as bench/supply_step.sp and the shares of vdd and vtune on vvar as
bench/supply_transfer.sp. Outside CI, bench/supply_sine.sp checks the step against a sine of
20 mV at 1 MHz on vdd at one band and vtune.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hyalo.decks import Corner, figures, simulate
from hyalo.design import band_bits
from hyalo.measure import MeasurementError, crossings, frequency, print_figure, read_wrdata

DONE_AT = 90e-9
OFFSET_HZ = 1e6
STEP_V = 0.04
STEP_AT = 140e-9
EDGE = 1e-9
BEFORE = (110e-9, 140e-9)
AFTER = (220e-9, 250e-9)
MAX_DRIFT_MHZ = 0.1


def measure_step(time, differential, step_v, before=BEFORE, after=AFTER, step_at=STEP_AT, offset_hz=OFFSET_HZ):
    """Frequencies before and after a supply step (MHz), the larger drift between a window's halves
    (MHz), and the response at offset_hz: in phase, in quadrature and its magnitude (Hz/V)."""
    if not step_v > 0:
        raise MeasurementError(f"supply step must be positive: {step_v}")
    if not before[1] <= step_at < after[0]:
        raise MeasurementError(f"the step at {step_at:.6g} s must lie between the windows")
    found = {}
    drifts = []
    for label, (begin, end) in (("before", before), ("after", after)):
        middle = (begin + end) / 2
        found[label] = frequency(time, differential, begin, end) / 1e6
        drifts.append((frequency(time, differential, middle, end) - frequency(time, differential, begin, middle)) / 1e6)
    found["drift"] = max(drifts, key=abs)

    # cycles gained over the settled frequency from the step to the last edge in the window after it
    edges = crossings(time, differential, 0.0, "rising")
    last = np.flatnonzero((edges >= after[0]) & (edges <= after[1]))
    if not (len(last) and edges[0] < step_at):
        raise MeasurementError("the record's edges do not span the step and the window after it")
    start = np.interp(step_at, edges, np.arange(len(edges)))
    excess = last[-1] - start - found["after"] * 1e6 * (edges[last[-1]] - step_at)

    found["in_phase"] = (found["after"] - found["before"]) * 1e6 / step_v
    found["quadrature"] = 2 * np.pi * offset_hz * excess / step_v
    found["pushing"] = float(np.hypot(found["in_phase"], found["quadrature"]))
    return found


STEP_COLUMNS = ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(xdut.xopen.xcore.gate_n1)", "v(xdut.xopen.xcore.gate_n2)",
                "v(xdut.xopen.tail_gate)"]


def step_record(corner, name, band, tune, delay=0.0):
    """The transient of a supply step, with done, the step and the end all delay later."""
    parameters = {"tune": tune, **band_bits(band), "done_at": DONE_AT + delay, "step_at": STEP_AT + delay,
                  "step": STEP_V, "edge": EDGE, "stop": AFTER[1] + delay}
    folder, _ = simulate(corner, name, "supply_step.sp", parameters, ["step.txt"])
    return read_wrdata(folder / "step.txt", STEP_COLUMNS)


def step_figures(name, data, delay=0.0):
    """Pushing figures of a step record; fails when a window has not settled."""
    windows = [(begin + delay, end + delay) for begin, end in (BEFORE, AFTER)]
    found = measure_step(data["time"], data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"], STEP_V, *windows, STEP_AT + delay)
    if not abs(found["drift"]) <= MAX_DRIFT_MHZ:
        raise MeasurementError(f"{name}: frequency still moves {found['drift']:.3f} MHz within a window")
    return found


def step_run(corner, name, band, tune):
    """Pushing by vdd in one band at one vtune, from its own transient."""
    return step_figures(name, step_record(corner, name, band, tune))


SHARES = ["vvar_per_vdd", "vvar_per_vtune"]


def transfer_run(corner, name, band, tune):
    """vvar's share of vdd at 1 MHz and of vtune at 100 kHz in run mode (.ac)."""
    _, log = simulate(corner, name, "supply_transfer.sp", {"tune": tune, **band_bits(band)})
    return figures(log, SHARES)


# a sine on vdd in run mode, to check the step against the pushing at 1 MHz itself
SINE_HZ = 1e6
SINE_V = 0.02
SINE_AT = 140e-9
SINE_WINDOW = (SINE_AT + 0.5e-6, SINE_AT + 2.5e-6)


def measure_sine(time, differential, amplitude, modulation_hz, start, window):
    """In-phase and quadrature pushing (Hz/V) of a sine of vdd, amplitude * sin(2 pi fm (t - start)).

    The frequency of each cycle inside the window is fitted with a constant, a linear drift
    and the sine and cosine of the modulation.
    """
    if not amplitude > 0:
        raise MeasurementError(f"supply sine amplitude must be positive: {amplitude}")
    edges = crossings(time, differential, 0.0, "rising")
    if window[0] < time[0] or window[1] > time[-1]:
        raise MeasurementError(f"window [{window[0]:.6g}, {window[1]:.6g}] lies outside the data")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    cycles = modulation_hz * (window[1] - window[0])
    if len(edges) < 100 or not cycles >= 1:
        raise MeasurementError(f"{len(edges)} edges over {cycles:.2f} periods of the modulation are too few")
    middle = (edges[1:] + edges[:-1]) / 2
    per_cycle = 1 / np.diff(edges)
    phase = 2 * np.pi * modulation_hz * (middle - start)
    basis = np.column_stack([np.ones_like(middle), middle - middle.mean(), np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, per_cycle, rcond=None)
    return fit[2] / amplitude, fit[3] / amplitude


def sine_run(corner, name, band, tune):
    parameters = {"tune": tune, **band_bits(band), "done_at": DONE_AT, "sine_at": SINE_AT, "amplitude": SINE_V,
                  "fm": SINE_HZ, "stop": SINE_WINDOW[1]}
    folder, _ = simulate(corner, name, "supply_sine.sp", parameters, ["sine.txt"])
    data = read_wrdata(folder / "sine.txt", ["v(xdut.tank_p)", "v(xdut.tank_n)"])
    return measure_sine(data["time"], data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"], SINE_V, SINE_HZ, SINE_AT, SINE_WINDOW)


def main():
    """The step against a 1 MHz sine on vdd at one band and vtune, given as arguments; outside CI."""
    if len(sys.argv) != 3:
        raise MeasurementError("usage: python3 -m hyalo.supply BAND VTUNE")
    corner = Corner()
    band, tune = int(sys.argv[1]), float(sys.argv[2])
    with ThreadPoolExecutor(2) as pool:
        step = pool.submit(step_run, corner, "step", band, tune)
        sine = pool.submit(sine_run, corner, "sine", band, tune)
        found = step.result()
        in_phase, quadrature = sine.result()
    print(f"band {band} at vtune {tune} V: {found['before']:.2f} MHz")
    print_figure("step_in_phase_mhz_per_v", found["in_phase"] / 1e6)
    print_figure("step_quadrature_mhz_per_v", found["quadrature"] / 1e6)
    print_figure("step_mhz_per_v", found["pushing"] / 1e6)
    print_figure("sine_in_phase_mhz_per_v", in_phase / 1e6)
    print_figure("sine_quadrature_mhz_per_v", quadrature / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"supply: {error}")
