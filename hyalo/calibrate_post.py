"""Figures of the calibrate bench: function, spare, calibration time and power."""
import os
import sys
from pathlib import Path

import numpy as np

from hyalo.measure import MeasurementError, count_edges, crossings, frequency, print_figure, read_wrdata

CARRIER_MHZ = 2140.0
# the charge pump's steps, from en's rise at 10 ns in the calibrate deck
HOLD_END = 1.44e-6
LOW_WINDOW = (1.48e-6, 1.508e-6)
HIGH_WINDOW = (1.55e-6, 1.578e-6)
COLUMNS = ["v(lo_p)", "v(done)", "v(en)", "v(vtune)", "v(band0)", "v(band1)", "v(band2)", "i(vdd)", "v(div_out)"]
REFERENCE_PERIOD = 1 / 26e6
# the msb is set one reference cycle before the first window; each trial takes ten cycles,
# eight of them counting
WINDOW_CYCLES = 8
TRIAL_CYCLES = 10


def first_rise(time, signal, level, what):
    edges = crossings(time, signal, level, "rising")
    if not len(edges):
        raise MeasurementError(f"{what} never rises")
    return edges[0]


def band_at(data, index, vdd):
    return sum(int(data[f"v(band{bit})"][index] > vdd / 2) << bit for bit in range(3))


def trials(data, enabled, vdd):
    """Band and count of each trial, counting the divider's rising edges in each window as the logic does."""
    time = data["time"]
    msb = crossings(time, data["v(band2)"], vdd / 2, "rising")
    msb = msb[msb > enabled]
    if not len(msb):
        raise MeasurementError("the msb is never set")
    results = []
    for trial in range(3):
        opens = msb[0] + (1 + trial * TRIAL_CYCLES) * REFERENCE_PERIOD
        closes = opens + WINDOW_CYCLES * REFERENCE_PERIOD
        band = band_at(data, np.searchsorted(time, opens + 1e-9), vdd)
        count = count_edges(time, data["v(div_out)"], [(opens, closes)], vdd / 2)[0]
        results.append((band, count))
    return results


def tuned_frequency(data, window, tune):
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    measured = data["v(vtune)"][inside].mean()
    if not abs(measured - tune) <= 0.01:
        raise MeasurementError(f"vtune is {measured:.3f} V, not {tune} V, in its window")
    return frequency(time, data["v(lo_p)"], *window, level=data["vdd"] / 2) / 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "calibrate.txt", COLUMNS)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    data["vdd"] = vdd
    time = data["time"]

    enabled = first_rise(time, data["v(en)"], vdd / 2, "en")
    done = first_rise(time, data["v(done)"], vdd / 2, "done")
    print_figure("cal_time_us", (done - enabled) * 1e6)
    for trial, (band, count) in enumerate(trials(data, enabled, vdd), 1):
        print(f"trial {trial}: band {band} counted {count}")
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
    calibrated = frequency(time, data["v(lo_p)"], *window, level=vdd / 2) / 1e6
    print_figure("f_cal_mhz", calibrated)
    print_figure("vtune_cal_v", data["v(vtune)"][inside].mean())
    span = time[inside][-1] - time[inside][0]
    print_figure("power_mw", -np.trapezoid(data["i(vdd)"][inside], time[inside]) / span * vdd * 1e3)
    lo = data["v(lo_p)"][inside]
    print_figure("lo_swing_v", lo.max() - lo.min())

    low = tuned_frequency(data, [enabled + edge for edge in LOW_WINDOW], 0.2)
    high = tuned_frequency(data, [enabled + edge for edge in HIGH_WINDOW], 1.0)
    print_figure("f_low_mhz", low)
    print_figure("f_high_mhz", high)
    print_figure("spare_low_mhz", CARRIER_MHZ - low)
    print_figure("spare_high_mhz", high - CARRIER_MHZ)
    working = low < CARRIER_MHZ < high and lo.max() - lo.min() > 0.9 * vdd
    print_figure("lo_ok", int(working))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"calibrate: {error}")
