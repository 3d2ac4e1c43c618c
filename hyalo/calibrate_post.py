"""Figures of the calibrate benches: function, spare, calibration time and power.

usage: python3 -m hyalo.calibrate_post [quad]
With quad, the record is the calibrate_quad bench's: the VCO's frequency is read from lo_i_p at
half of it, the quadrature outputs must run in order, and lo_p must rest parked after done.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hyalo.design import CARRIER_MHZ
from hyalo.measure import MeasurementError, count_edges, crossings, frequency, print_figure, read_wrdata
from hyalo.quadrature import quadrature

# the charge pump's steps, from en's rise at 10 ns in the calibrate deck
HOLD_END = 1.44e-6
LOW_WINDOW = (1.48e-6, 1.508e-6)
HIGH_WINDOW = (1.55e-6, 1.578e-6)
COLUMNS = ["v(lo_p)", "v(done)", "v(en)", "v(vtune)", "v(band0)", "v(band1)", "v(band2)", "i(vdd)", "v(xlogic.div_clk_cell)"]
QUAD_OUTPUTS = ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")
QUAD_COLUMNS = COLUMNS + [f"v({name})" for name in QUAD_OUTPUTS]
# a parked output rests below this fraction of vdd
PARKED = 0.05
DIVIDED = "v(xlogic.div_clk_cell)"

# the logic's schedule in reference edges after en: the msb is set at edge 6, and trial n
# counts the divided clock from edge 7 + 10 n to edge 15 + 10 n
MSB_EDGE = 6
WINDOW_CYCLES = 8
TRIAL_CYCLES = 10
TRIALS = 3
# the logic's bridges switch high at 0.75 vdd; the windows open and close where the reference
# crosses it, and the divided clock is counted where it crosses it behind the logic's input buffer
LOGIC_LEVEL = 0.75

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)
REFERENCE_SOURCE = re.compile(r"^vref\s+\S+\s+\S+\s+pulse\s*\(?([^)\n]*)", re.IGNORECASE | re.MULTILINE)


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def reference_pulse(deck):
    """Delay, rise time and period of the reference source vref in the deck as run."""
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such file")
    match = REFERENCE_SOURCE.search(deck.read_text(errors="replace"))
    if not match:
        raise MeasurementError(f"{deck}: no pulse source vref for the reference")
    values = match[1].split()
    if len(values) < 7:
        raise MeasurementError(f"{deck}: vref's pulse has {len(values)} values, not 7")
    delay, rise, period = (spice_number(values[index]) for index in (2, 3, 6))
    if not period > 0:
        raise MeasurementError(f"{deck}: vref's period is {period:g}")
    return delay, rise, period


def reference_edges(enabled, pulse):
    """Times at which the reference's rising edges cross the logic's level, from the first after en's rise."""
    delay, rise, period = pulse
    start = delay + LOGIC_LEVEL * rise
    # en and the reference rise together in the calibrate deck. en crosses later behind its
    # 1 kohm, so the logic's first edge is the next one, as here
    first = max(math.floor((enabled - start) / period) + 1, 0)
    count = MSB_EDGE + (TRIALS - 1) * TRIAL_CYCLES + WINDOW_CYCLES + 1
    return start + (first + np.arange(count)) * period


def first_rise(time, signal, level, what):
    edges = crossings(time, signal, level, "rising")
    if not len(edges):
        raise MeasurementError(f"{what} never rises")
    return edges[0]


def band_at(data, index, vdd):
    return sum(int(data[f"v(band{bit})"][index] > vdd / 2) << bit for bit in range(3))


def trials(data, enabled, edges, vdd):
    """Band, count and the closest divider edge to a window's edge, for each trial."""
    time = data["time"]
    msb = crossings(time, data["v(band2)"], vdd / 2, "rising")
    msb = msb[msb > enabled]
    if not len(msb):
        raise MeasurementError("the msb is never set")
    if not edges[MSB_EDGE - 1] < msb[0] < edges[MSB_EDGE]:
        raise MeasurementError(f"the msb is set at {msb[0] * 1e6:.4f} us, not in the reference cycle after "
                               f"edge {MSB_EDGE} from en ({edges[MSB_EDGE - 1] * 1e6:.4f} us)")

    divided = crossings(time, data[DIVIDED], LOGIC_LEVEL * vdd, "rising")
    if not len(divided):
        raise MeasurementError("the divided clock never rises")
    results = []
    for trial in range(TRIALS):
        opens = edges[MSB_EDGE + trial * TRIAL_CYCLES]
        closes = edges[MSB_EDGE + trial * TRIAL_CYCLES + WINDOW_CYCLES]
        band = band_at(data, np.searchsorted(time, opens + 1e-9), vdd)
        count = count_edges(time, data[DIVIDED], [(opens, closes)], LOGIC_LEVEL * vdd)[0]
        closest = min(np.abs(divided - opens).min(), np.abs(divided - closes).min())
        results.append((band, count, closest))
    return results


def carrier_mhz(data, window, quad):
    """The VCO's frequency from lo_p, or in quad mode from lo_i_p at half of it."""
    if quad:
        return 2 * frequency(data["time"], data["v(lo_i_p)"], *window, level=data["vdd"] / 2) / 1e6
    return frequency(data["time"], data["v(lo_p)"], *window, level=data["vdd"] / 2) / 1e6


def tuned_frequency(data, window, tune, quad):
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    measured = data["v(vtune)"][inside].mean()
    if not abs(measured - tune) <= 0.01:
        raise MeasurementError(f"vtune is {measured:.3f} V, not {tune} V, in its window")
    return carrier_mhz(data, window, quad)


def quad_mode(arguments):
    if arguments not in ([], ["quad"]):
        raise MeasurementError(f"arguments {arguments}: none, or quad alone")
    return arguments == ["quad"]


def main(arguments=()):
    quad = quad_mode(list(arguments))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "calibrate.txt", QUAD_COLUMNS if quad else COLUMNS)
    pulse = reference_pulse(folder / "run.sp")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    data["vdd"] = vdd
    time = data["time"]

    enabled = first_rise(time, data["v(en)"], vdd / 2, "en")
    done = first_rise(time, data["v(done)"], vdd / 2, "done")
    print_figure("cal_time_us", (done - enabled) * 1e6)
    edges = reference_edges(enabled, pulse)
    for trial, (band, count, closest) in enumerate(trials(data, enabled, edges, vdd), 1):
        print(f"trial {trial}: band {band} counted {count}, closest divider edge {closest * 1e9:.3f} ns "
              f"from the window's ends")
        print_figure(f"trial{trial}_band", band)
        print_figure(f"trial{trial}_count", count)
    hold_end = enabled + HOLD_END
    if done + 30e-9 > hold_end:
        raise MeasurementError(f"done at {done * 1e6:.3f} us leaves no window before the charge pump returns")

    after = np.searchsorted(time, done + 10e-9)
    band = band_at(data, after, vdd)
    print(f"band {band} chosen")
    print_figure("band", band)

    window = (done + 20e-9, hold_end)
    inside = (time >= window[0]) & (time <= window[1])
    calibrated = carrier_mhz(data, window, quad)
    print_figure("f_cal_mhz", calibrated)
    print_figure("vtune_cal_v", data["v(vtune)"][inside].mean())
    span = time[inside][-1] - time[inside][0]
    print_figure("power_mw", -np.trapezoid(data["i(vdd)"][inside], time[inside]) / span * vdd * 1e3)

    # while the search runs, from the first trial's window to done
    searching = (time >= edges[MSB_EDGE]) & (time <= done)
    span = time[searching][-1] - time[searching][0]
    print_figure("cal_power_mw", -np.trapezoid(data["i(vdd)"][searching], time[searching]) / span * vdd * 1e3)
    lo = data["v(lo_p)"][inside]
    print_figure("lo_swing_v", lo.max() - lo.min())

    low = tuned_frequency(data, [enabled + edge for edge in LOW_WINDOW], 0.2, quad)
    high = tuned_frequency(data, [enabled + edge for edge in HIGH_WINDOW], 1.0, quad)
    print_figure("f_low_mhz", low)
    print_figure("f_high_mhz", high)
    print_figure("spare_low_mhz", CARRIER_MHZ - low)
    print_figure("spare_high_mhz", high - CARRIER_MHZ)

    # in quad mode the quadrature outputs run and lo_p rests parked after done
    if quad:
        outputs = {name: data[f"v({name})"] for name in QUAD_OUTPUTS}
        found = quadrature(time, outputs, vdd, *window)
        print(f"quadrature outputs: q after i {found['q_after_i']:.2f} degrees, duty "
              + ", ".join(f"{name} {value:.2f} %" for name, value in found["duty"].items()))
        print_figure("quad_swing_v", min(found["swing"].values()))
        print_figure("quad_in_order", int(found["in_order"]))
        driving = min(found["swing"].values()) > 0.9 * vdd and found["in_order"] and lo.max() < PARKED * vdd
    else:
        driving = lo.max() - lo.min() > 0.9 * vdd
    working = low < CARRIER_MHZ < high and driving
    print_figure("lo_ok", int(working))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"calibrate: {error}")
