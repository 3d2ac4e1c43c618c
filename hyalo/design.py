"""Operating figures of HYALO that the benches, the model and the tools share."""

CARRIER_MHZ = 2140.0

# band 0 is the highest in frequency
BITS = 3
BANDS = range(1 << BITS)

# vtune range and the calibration voltage, vcal
TUNE_LOW = 0.2
VCAL = 0.6
TUNE_HIGH = 1.0
TUNES = (TUNE_LOW, VCAL, TUNE_HIGH)

# the chosen band must reach this far past the carrier at each end of the vtune range
SPARE_MHZ = 15.0


def band_bits(band):
    """.param values bit0 to bit2 of a band, each 0 or 1."""
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(BITS)}
