"""Figures of the tank bench: coverage, overlap, swing, tail margins and settling."""
import math
import os
import re
import sys
from pathlib import Path

from hyalo.measure import MeasurementError, amplitude, frequency, print_figure, print_worst, read_wrdata

# band schedule of bench/tank.sp: band 0 from the start, each later band settles after its switch
FIRST = 80e-9
WINDOW = 14e-9
SETTLE = 30e-9
# windows close before the next switch reaches the bank
GUARD = 0.2e-9
TUNES = (0.2, 0.6, 1.0)
BANDS = range(8)
COLUMNS = ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(xdut.xopen.xcore.common)", "v(xdut.xopen.tail_source)", "v(vtune)"]


def operating_point(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    log = path.read_text()
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(tail_vdsat_op|tail_vds_op)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasurementError(f"run.log: {match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"run.log: {match[1]} is {value}")
            values[match[1]] = value
    if len(values) != 2:
        raise MeasurementError("run.log lacks the tail's operating point")
    return values


def window(band):
    start = FIRST + band * (WINDOW + SETTLE)
    return start, start + WINDOW - GUARD


def segments(data, tune):
    """Frequency, its drift between the window's halves, swing and least tail drain-source voltage per band."""
    time = data["time"]
    differential = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    drain_source = data["v(xdut.xopen.xcore.common)"] - data["v(xdut.xopen.tail_source)"]
    results = {}
    for band in BANDS:
        start, stop = window(band)
        middle = 0.5 * (start + stop)
        inside = (time >= start) & (time <= stop)
        measured_tune = data["v(vtune)"][inside].mean() if inside.any() else math.nan
        if not abs(measured_tune - tune) <= 0.01:
            raise MeasurementError(f"band {band}: vtune is {measured_tune:.3f} V, not {tune} V, in its window")
        results[band] = {
            "frequency": frequency(time, differential, start, stop),
            "drift": frequency(time, differential, middle, stop) - frequency(time, differential, start, middle),
            "swing": amplitude(time, differential, start, stop),
            "vds_min": drain_source[inside].min(),
        }
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    operating = operating_point(folder / "run.log")
    results = {}
    for tune in TUNES:
        data = read_wrdata(folder / f"tank_{tune}.txt", COLUMNS)
        for band, values in segments(data, tune).items():
            results[band, tune] = values

    megahertz = {key: value["frequency"] / 1e6 for key, value in results.items()}
    for band in BANDS:
        print(f"band {band}: " + ", ".join(f"{megahertz[band, tune]:.1f} MHz at {tune} V" for tune in TUNES))
        for tune in TUNES:
            print_figure(f"f_band{band}_{int(round(tune * 10)):02d}_mhz", megahertz[band, tune])
    print_figure("cover_low_mhz", min(megahertz.values()))
    print_figure("cover_high_mhz", max(megahertz.values()))
    # a set bit adds capacitance, so band + 1 lies below band
    overlaps = {f"bands {band}/{band + 1}": megahertz[band + 1, 1.0] - megahertz[band, 0.2] for band in range(7)}
    print_worst("overlap_mhz", overlaps, "min", "least overlap at")
    for band in BANDS:
        print_figure(f"upper_half_mhz_band{band}", megahertz[band, 1.0] - megahertz[band, 0.6])
        print_figure(f"lower_half_mhz_band{band}", megahertz[band, 0.6] - megahertz[band, 0.2])
    swings = {f"band {band} at {tune} V": results[band, tune]["swing"] for band, tune in results}
    print_worst("swing_v", swings, "min", "least swing at")
    margins = {f"band {band} at {tune} V": 1000 * (results[band, tune]["vds_min"] - operating["tail_vdsat_op"])
               for band, tune in results}
    print_worst("tail_margin_mv", margins, "min", "least tail margin at")
    drifts = {f"band {band} at {tune} V": abs(results[band, tune]["drift"]) / 1e6 for band, tune in results}
    print_worst("drift_mhz", drifts, "max", "largest drift at")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tank: {error}")
