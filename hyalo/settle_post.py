"""Figures of the settle bench: frequency at the first count window against its settled value."""
import os
import sys
from pathlib import Path

from hyalo.measure import MeasurementError, crossings, frequency, print_worst, read_wrdata

REFERENCE_PERIOD = 1 / 26e6
# the first window opens six reference cycles after en at the earliest
OPENS_AFTER = 6 * REFERENCE_PERIOD
OPENING = 10e-9
SETTLED = (150e-9, 164e-9)
EARLIER = (120e-9, 134e-9)
STARTS = ("1.0", "0.2")
COLUMNS = ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(vtune)", "v(en)", "v(xdut.xopen.vgn)", "v(xdut.xopen.tail_gate)",
           "v(xdut.xopen.xcore.gate_v1)", "v(xdut.xopen.xcore.gate_n1)"]
NODES = {"vgn": "v(xdut.xopen.vgn)", "tail_gate": "v(xdut.xopen.tail_gate)", "varactor_gate": "v(xdut.xopen.xcore.gate_v1)",
         "pair_gate": "v(xdut.xopen.xcore.gate_n1)"}


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no samples in [{start:.6g}, {stop:.6g}]")
    return float(values[inside].mean())


def one_start(data, vdd):
    """Frequency error and node offsets at the window's opening, against the settled values."""
    time = data["time"]
    enabled = crossings(time, data["v(en)"], vdd / 2, "rising")
    if not len(enabled):
        raise MeasurementError("en never rises")
    opens = enabled[0] + OPENS_AFTER
    differential = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    at_opening = frequency(time, differential, opens, opens + OPENING) / 1e6
    settled = frequency(time, differential, opens + SETTLED[0], opens + SETTLED[1]) / 1e6
    earlier = frequency(time, differential, opens + EARLIER[0], opens + EARLIER[1]) / 1e6
    offsets = {name: 1e3 * (mean_over(time, data[column], opens, opens + OPENING)
                            - mean_over(time, data[column], opens + SETTLED[0], opens + SETTLED[1]))
               for name, column in NODES.items()}
    vtune = mean_over(time, data["v(vtune)"], opens, opens + OPENING)
    return at_opening - settled, settled - earlier, offsets, vtune, settled


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    errors, drifts = {}, {}
    for start in STARTS:
        data = read_wrdata(folder / f"settle_{start}", COLUMNS)
        error, drift, offsets, vtune, settled = one_start(data, vdd)
        print(f"from {start} V: {error:+.2f} MHz at the opening against {settled:.1f} MHz settled, vtune {vtune:.4f} V, "
              + ", ".join(f"{name} {value:+.1f} mV" for name, value in offsets.items()))
        errors[f"{start} V"] = abs(error)
        drifts[f"{start} V"] = abs(drift)
    print_worst("settle_error_mhz", errors, "max", "largest error with vtune from")
    print_worst("settled_drift_mhz", drifts, "max", "largest drift with vtune from")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"settle: {error}")
