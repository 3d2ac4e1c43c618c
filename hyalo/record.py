"""One point of the calibration record: the logic's search on the model's bands at this corner.

The model's block simulations (hyalo/frequency.py) run at the corner, or mismatch sample, that
sign-off sets up, and the search of hyalo/search.py runs on the bands' frequencies at vcal. It
prints the chosen band, its spare on each side of 2.14 GHz, and every band's frequency.
"""
import sys

from hyalo import frequency
from hyalo.decks import Corner
from hyalo.design import BANDS, TUNES, VCAL
from hyalo.measure import MeasurementError, print_figure
from hyalo.search import calibrate, count


def main():
    corner = Corner()
    bands = {key: mhz for key, (mhz, _) in frequency.characterise(corner).solve_all().items()}
    for band in BANDS:
        print(f"band {band}: " + ", ".join(f"{bands[band, tune]:.1f}" for tune in TUNES)
              + f" MHz at {', '.join(str(tune) for tune in TUNES)} V, count {count(bands[band, VCAL])}")
    band, trials, low, high = calibrate(bands)
    print("search: " + ", ".join(f"band {trial} counts {counted}" for trial, counted in trials))
    print_figure("band", band)
    print_figure("spare_low_mhz", low)
    print_figure("spare_high_mhz", high)
    print_figure("f_vcal_mhz", bands[band, VCAL])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"record: {error}")
