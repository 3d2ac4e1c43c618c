"""The band-select logic's binary search, on band frequencies at vcal.

Each trial counts the divider's edges over eight cycles of the 26 MHz reference, f / 13 MHz of
them, against the target word 165. The logic sets each bit from the msb down and keeps it when
the count reaches the target, so it ends in the highest band whose count does, a band lower in
frequency being higher in number. The count's phase is not modelled: a count here is f / 13 MHz
rounded down, and the logic may count one edge more.
"""
import math

from hyalo.design import BITS, CARRIER_MHZ, TUNE_HIGH, TUNE_LOW, VCAL

COUNT_MHZ = 13.0
TARGET_WORD = 165


def count(mhz):
    return math.floor(mhz / COUNT_MHZ)


def search(at_vcal_mhz):
    """Chosen band and the trials (band, count) on {band: MHz at vcal}."""
    band = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = band | (1 << bit)
        counted = count(at_vcal_mhz[trial])
        trials.append((trial, counted))
        if counted >= TARGET_WORD:
            band = trial
    return band, trials


def choosable(at_vcal_mhz):
    """Bands that the search can choose, with a count one edge either way of f / 13 MHz.

    Band b is chosen when its count reaches the target and the next band's count does not.
    A count can reach the target when f exceeds 13 (T - 1) MHz, and can fall short when f
    is below 13 T MHz.
    """
    last = max(at_vcal_mhz)
    return [band for band, mhz in sorted(at_vcal_mhz.items())
            if mhz > COUNT_MHZ * (TARGET_WORD - 1)
            and (band == last or at_vcal_mhz[band + 1] < COUNT_MHZ * TARGET_WORD)]


def spares(low_mhz, high_mhz):
    """Spare below and above the carrier of a band whose ends at vtune 0.2 and 1.0 V are given."""
    return CARRIER_MHZ - low_mhz, high_mhz - CARRIER_MHZ


def calibrate(bands_mhz):
    """Band, trials and spares of the search on {(band, vtune): MHz} at vtune 0.2, vcal and 1.0 V."""
    band, trials = search({band: mhz for (band, tune), mhz in bands_mhz.items() if tune == VCAL})
    return (band, trials) + spares(bands_mhz[band, TUNE_LOW], bands_mhz[band, TUNE_HIGH])
