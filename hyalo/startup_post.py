"""Figure of the startup bench: enable to full LO swing."""
import os
import sys
from pathlib import Path

from hyalo.measure import MeasurementError, crossings, first_time_above, print_figure, read_wrdata

FULL_SWING = 0.9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    data = read_wrdata(folder / "startup.txt", ["v(lo_p)", "v(en)", "v(xdut.tank_p)", "v(xdut.tank_n)"])
    time = data["time"]
    enabled = crossings(time, data["v(en)"], vdd / 2, "rising")
    if not len(enabled):
        raise MeasurementError("en never rises")
    # half of peak to peak, so full swing is 0.45 vdd
    full = first_time_above(time, data["v(lo_p)"], FULL_SWING * vdd / 2, enabled[0], level=vdd / 2)
    tank = first_time_above(time, data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"], 0.25, enabled[0])
    print_figure("tank_start_ns", (tank - enabled[0]) * 1e9)
    print_figure("start_ns", (full - enabled[0]) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup: {error}")
