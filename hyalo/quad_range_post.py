"""Figures of the quad_range bench: division by two and the I/Q order at each input frequency."""
import os
import sys
from pathlib import Path

from hyalo.measure import MeasurementError, print_figure, read_wrdata
from hyalo.quadrature import quadrature

# input frequencies of bench/quad_range.sp, as its loop writes them
INPUTS = ("1.8e9", "2.0e9", "2.25e9", "2.5e9")
# the divider and its converters settle within about 5 ns of the kick at tt and fast
WINDOW = (5e-9, 13e-9)
MAX_RATIO_ERROR = 1e-3
OUTPUTS = ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    divides = True
    for text in INPUTS:
        data = read_wrdata(folder / f"quad_range_{text}.txt", [f"v({name})" for name in OUTPUTS])
        outputs = {name: data[f"v({name})"] for name in OUTPUTS}
        try:
            found = quadrature(data["time"], outputs, vdd, *WINDOW)
        except MeasurementError as error:
            print(f"{float(text) / 1e9:g} GHz: no divided output ({error})")
            divides = False
            continue
        ratio = float(text) / found["frequency"]
        label = f"{round(float(text) / 1e6):d}"
        print(f"{float(text) / 1e9:g} GHz: ratio {ratio:.5f}, q after i {found['q_after_i']:.2f} degrees")
        print_figure(f"ratio_{label}", ratio)
        print_figure(f"q_after_i_{label}_deg", found["q_after_i"])
        print_figure(f"duty_min_{label}_pct", min(found["duty"].values()))
        print_figure(f"duty_max_{label}_pct", max(found["duty"].values()))
        divides &= abs(ratio - 2) <= 2 * MAX_RATIO_ERROR and found["in_order"]
    print_figure("divides", int(divides))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"quad_range: {error}")
