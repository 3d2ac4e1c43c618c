import math

import numpy as np
import pytest

from hyalo import frequency, search
from hyalo.measure import MeasurementError

L = 3e-9
G_COIL = 1.5e-3
C_CORE = 1.5e-12
UNIT = 80e-15
VDD = 1.2
FREQS = np.linspace(1.5e9, 8e9, 131)


def coil():
    return frequency.Admittance(FREQS, G_COIL + 1 / (2j * np.pi * FREQS * L))


def bank():
    return {code: frequency.Admittance(FREQS, 2j * np.pi * FREQS * UNIT * code) for code in frequency.BANK_CODES}


def core_points(g_of_swing, i3=0j):
    """Drive results of a linear capacitor with a conductance that depends on the swing alone."""
    points = {}
    swings = [fraction * VDD for fraction in frequency.SWINGS]
    keys = [(frequency.CHARACTERISED_TUNE, swing, frequency.F_DRIVE) for swing in swings]
    keys += [(0.2, swings[1], frequency.F_DRIVE), (1.0, swings[1], frequency.F_DRIVE),
             (frequency.CHARACTERISED_TUNE, swings[1], frequency.F_SECOND)]
    for tune, swing, f in keys:
        admittance = g_of_swing(swing) + 2j * math.pi * f * C_CORE
        alone = {"admittance": admittance, "third_current": i3, "third": 0j, "frequency": f}
        third = {"admittance": admittance, "third_current": i3, "third": 0.01 + 0j, "frequency": f}
        points[tune, swing, f] = (alone, third)
    return points


def test_solves_a_linear_tank_in_every_band():
    model = frequency.Model(coil(), bank(), core_points(lambda swing: -3.3e-3 + 2e-3 * swing), VDD, 0j)
    for band in frequency.BANDS:
        mhz, swing = model.solve(band, 0.6)
        expected = 1 / (2 * math.pi * math.sqrt(L * (C_CORE + band * UNIT))) / 1e6
        assert mhz == pytest.approx(expected, rel=1e-6)
        assert swing == pytest.approx(0.9, abs=1e-6)


def test_quad_load_adds_in_quad_mode_alone():
    load = 2j * math.pi * frequency.F_DRIVE * 5e-15
    model = frequency.Model(coil(), bank(), core_points(lambda swing: -3.3e-3 + 2e-3 * swing), VDD, load)
    for band in (0, 7):
        plain, _ = model.solve(band, 0.6)
        quad, _ = model.solve(band, 0.6, quad=True)
        assert plain == pytest.approx(1 / (2 * math.pi * math.sqrt(L * (C_CORE + band * UNIT))) / 1e6, rel=1e-6)
        # 5 fF at the drive frequency, as a capacitor near it
        expected = 1 / (2 * math.pi * math.sqrt(L * (C_CORE + band * UNIT + 5e-15 * frequency.F_DRIVE / (quad * 1e6)))) / 1e6
        assert quad == pytest.approx(expected, rel=1e-5)
        step = plain * 5e-15 * frequency.F_DRIVE / (plain * 1e6) / (2 * (C_CORE + band * UNIT))
        assert plain - quad == pytest.approx(step, rel=0.02)


def test_a_third_harmonic_current_needs_a_driven_change():
    # with no change along V3, a third-harmonic current leaves the fundamental alone
    model = frequency.Model(coil(), bank(), core_points(lambda swing: -3.3e-3 + 2e-3 * swing, i3=1e-3 + 0j), VDD, 0j)
    mhz, _ = model.solve(0, 0.6)
    assert mhz == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C_CORE)) / 1e6, rel=1e-6)
    assert abs(model.third_harmonic(0, 0.6, 0.9, mhz * 1e6)) > 0


def test_a_swing_outside_the_driven_ones_fails():
    model = frequency.Model(coil(), bank(), core_points(lambda swing: -2.0e-3 + 1e-3 * swing), VDD, 0j)
    with pytest.raises(MeasurementError, match="outside the driven"):
        model.solve(0, 0.6)


def test_admittance_outside_the_ac_runs_fails():
    with pytest.raises(MeasurementError, match="outside the .ac runs"):
        coil()(9e9)


def test_search_ends_in_the_highest_band_that_reaches_the_target():
    # counts 170 to 163: bands 0 to 4 reach 165
    at_vcal = {band: 13.0 * (170 - 1.5 * band) + 1 for band in range(8)}
    band, trials = search.search(at_vcal)
    assert band == 3
    assert [trial for trial, _ in trials] == [4, 2, 3]


def test_search_counts_round_down():
    at_vcal = {band: 13.0 * 165 - 0.01 for band in range(8)}
    assert search.search(at_vcal)[0] == 0
    at_vcal = {band: 13.0 * 165 for band in range(8)}
    assert search.search(at_vcal)[0] == 7


def test_spares_are_measured_from_the_carrier():
    assert search.spares(2040.0, 2200.0) == (100.0, 60.0)


def test_calibrate_takes_the_chosen_band_s_ends():
    bands = {}
    for band in range(8):
        at_vcal = 13.0 * (170 - 1.5 * band) + 1
        bands[band, 0.2], bands[band, search.VCAL], bands[band, 1.0] = at_vcal - 100.0, at_vcal, at_vcal + 60.0
    band, trials, low, high = search.calibrate(bands)
    assert band == 3
    assert [trial for trial, _ in trials] == [4, 2, 3]
    assert (low, high) == pytest.approx(search.spares(bands[3, 0.2], bands[3, 1.0]))
