import math

import numpy as np
import pytest
from scipy import signal

from hyalo.measure import MeasurementError
from hyalo.phase_noise import (frequency_noise, frequency_noise_term, fm_term, leeson, power_sum,
                               sensitivities)

DOUBLING_DB = 10 * math.log10(2)
RATE = 20e6
SAMPLES = 2**21
SEGMENT = 2**14
OFFSETS = [1e4, 3e4, 1e5, 3e5, 1e6]


def welch_phase_noise(s_f, seed):
    """L(fm) = S_phi / 2 in dBc/Hz at OFFSETS, estimated from a carrier with white frequency noise S_f."""
    # one-sided density of white samples of variance sigma^2 is 2 sigma^2 / rate
    deviation = np.random.default_rng(seed).normal(0.0, math.sqrt(s_f * RATE / 2), SAMPLES)
    phase = 2 * np.pi * np.cumsum(deviation) / RATE
    frequencies, s_phi = signal.welch(phase, RATE, nperseg=SEGMENT, detrend="linear")

    # s_phi falls as 1/f^2, so average s_phi f^2 over a band and refer it to the band's centre
    estimates = []
    for fm in OFFSETS:
        band = (frequencies > fm / 1.25) & (frequencies < fm * 1.25)
        flat = np.mean(s_phi[band] * frequencies[band] ** 2)
        estimates.append(10 * math.log10(flat / fm**2 / 2))
    return np.array(estimates)


# white frequency noise

@pytest.fixture(scope="module")
def white():
    s_f = 1e4
    return s_f, welch_phase_noise(s_f, seed=1), welch_phase_noise(2 * s_f, seed=2)


def test_white_frequency_noise_matches_welch(white):
    s_f, estimate, _ = white
    model = frequency_noise_term(np.array(OFFSETS), math.sqrt(s_f))
    assert np.all(np.abs(estimate - model) < 1.0)


def test_white_frequency_noise_doubled(white):
    s_f, single, double = white
    change = frequency_noise_term(1e5, math.sqrt(2 * s_f)) - frequency_noise_term(1e5, math.sqrt(s_f))
    assert change == pytest.approx(DOUBLING_DB)
    assert np.mean(double - single) == pytest.approx(DOUBLING_DB, abs=0.3)


def test_white_frequency_noise_slope(white):
    s_f, estimate, _ = white
    model = frequency_noise_term(np.array([1e4, 1e5, 1e6]), math.sqrt(s_f))
    assert np.diff(model) == pytest.approx([-20.0, -20.0])
    decades = estimate[[0, 2, 4]]
    assert np.diff(decades) == pytest.approx([-20.0, -20.0], abs=0.5)


# sinusoidal fm

@pytest.mark.parametrize("deviation, rate", [(500.0, 50e3), (2e3, 100e3)])
def test_sinusoidal_fm_sidebands(deviation, rate):
    # whole numbers of carrier and modulation cycles in the record, so each line falls in one bin
    samples, sample_rate, carrier = 10000, 10e6, 2.14e6
    time = np.arange(samples) / sample_rate
    wave = np.cos(2 * np.pi * carrier * time + deviation / rate * np.sin(2 * np.pi * rate * time))
    power = np.abs(np.fft.rfft(wave)) ** 2
    bin_width = sample_rate / samples
    centre, offset = round(carrier / bin_width), round(rate / bin_width)
    expected = (deviation / (2 * rate)) ** 2

    for sideband in (centre - offset, centre + offset):
        assert power[sideband] / power[centre] == pytest.approx(expected, rel=1e-3)

    # the tone's rms deviation in a 1 Hz bin, directly and from a node of amplitude a at K Hz per unit
    assert frequency_noise_term(rate, deviation / math.sqrt(2)) == pytest.approx(10 * math.log10(expected), abs=1e-3)
    sensitivity, amplitude = -150e6, deviation / 150e6
    assert fm_term(rate, amplitude / math.sqrt(2), sensitivity) == pytest.approx(10 * math.log10(expected), abs=1e-3)


def test_frequency_noise_of_a_node():
    assert frequency_noise(10e-9, 150e6) == pytest.approx(2.25)
    assert frequency_noise(10e-9, -150e6) == pytest.approx(2.25)
    assert frequency_noise(np.array([10e-9, 20e-9]), 150e6) == pytest.approx([2.25, 9.0])
    assert fm_term(1e6, 10e-9, 150e6) == pytest.approx(10 * math.log10(2.25 / 2e12))
    assert fm_term(1e6, 0.0, 150e6) == -math.inf


# leeson

LEESON = {"fm": 1e6, "f0": 2.14e9, "rp": 520.0, "amplitude": 0.91, "q": 13.0, "noise_factor": 2.2, "temperature": 300.0}


def test_leeson_against_tank_power():
    power = LEESON["amplitude"] ** 2 / (2 * LEESON["rp"])
    ratio = (2 * LEESON["noise_factor"] * 1.380649e-23 * 300 / power
             * (LEESON["f0"] / (2 * LEESON["q"] * LEESON["fm"])) ** 2)
    assert leeson(**LEESON) == pytest.approx(10 * math.log10(ratio), abs=1e-9)
    assert leeson(**LEESON) == pytest.approx(-128.1, abs=0.1)


@pytest.mark.parametrize("name, factor, change", [
    ("rp", 2, DOUBLING_DB),
    ("amplitude", 2, -2 * DOUBLING_DB),
    ("q", 2, -2 * DOUBLING_DB),
    ("noise_factor", 2, DOUBLING_DB),
    ("temperature", 2, DOUBLING_DB),
    ("f0", 2, 2 * DOUBLING_DB),
    ("fm", 10, -20.0),
])
def test_leeson_dependences(name, factor, change):
    moved = dict(LEESON, **{name: LEESON[name] * factor})
    assert leeson(**moved) - leeson(**LEESON) == pytest.approx(change, abs=1e-9)


# power sum

def test_power_sum():
    assert power_sum([-120.0, -120.0]) == pytest.approx(-120.0 + DOUBLING_DB)
    assert power_sum([-120.0]) == pytest.approx(-120.0)
    assert power_sum([-100.0, -130.0]) == pytest.approx(10 * math.log10(1e-10 + 1e-13))
    assert power_sum([-120.0, -math.inf]) == pytest.approx(-120.0)


def test_power_sum_order():
    terms = [-128.1, -131.5, -140.2]
    assert power_sum(terms) == pytest.approx(power_sum(terms[::-1]))
    assert power_sum(terms) == pytest.approx(power_sum([terms[1], terms[2], terms[0]]))


def test_power_sum_over_offsets():
    offsets = np.array([1e5, 1e6])
    total = power_sum([leeson(**dict(LEESON, fm=offsets)), frequency_noise_term(offsets, 1.0)])
    assert total.shape == (2,)
    assert total[1] == pytest.approx(power_sum([leeson(**LEESON), frequency_noise_term(1e6, 1.0)]))


# sensitivities

# vtune in V, tail current in A, supply in V: Hz per unit of each
KNOWN = np.array([150e6, -2e9, 40e6])
RUNS = np.array([[0.01, 1e-6, 0.0],
                 [0.002, -20e-6, 0.001],
                 [-0.001, 2e-6, 0.02]])


def test_sensitivities():
    assert sensitivities(RUNS, RUNS @ KNOWN) == pytest.approx(KNOWN, rel=1e-9)


def test_sensitivities_in_either_order():
    assert sensitivities(RUNS[::-1], (RUNS @ KNOWN)[::-1]) == pytest.approx(KNOWN, rel=1e-9)


def test_sensitivities_in_other_units():
    # the tail current in uA instead of A
    units = np.array([1.0, 1e6, 1.0])
    assert sensitivities(RUNS * units, RUNS @ KNOWN) == pytest.approx(KNOWN / units, rel=1e-9)


def test_sensitivities_single_variable():
    assert sensitivities([[0.01]], [1.5e6]) == pytest.approx([150e6])


@pytest.mark.parametrize("runs", [
    [[0.01, 1e-6], [0.02, 2e-6]],
    [[0.01, 1e-6], [0.01, 1e-6 * (1 + 1e-6)]],
    [[0.01, 0.0], [0.02, 0.0]],
])
def test_sensitivities_refuse_dependent_runs(runs):
    with pytest.raises(MeasurementError):
        sensitivities(runs, [1.0, 2.0])


@pytest.mark.parametrize("runs, changes", [
    (RUNS[:2], [1.0, 2.0]),
    (RUNS, [1.0, 2.0]),
    ([], []),
    (RUNS, [1.0, 2.0, math.nan]),
    ([[0.01, math.inf], [0.0, 1e-6]], [1.0, 2.0]),
    ([[0.01, 1e-6], [0.02]], [1.0, 2.0]),
    ([["a", 1e-6], [0.02, 0.0]], [1.0, 2.0]),
])
def test_sensitivities_refuse_garbled(runs, changes):
    with pytest.raises(MeasurementError):
        sensitivities(runs, changes)


# garbled inputs

@pytest.mark.parametrize("name, value", [
    ("fm", 0.0), ("fm", -1e6), ("fm", math.nan), ("fm", np.array([1e6, 0.0])),
    ("f0", 0.0), ("rp", 0.0), ("rp", -520.0), ("amplitude", 0.0), ("amplitude", -0.91), ("amplitude", math.inf),
    ("q", 0.0), ("q", -13.0), ("noise_factor", 0.8), ("noise_factor", math.nan), ("temperature", 0.0),
])
def test_leeson_refuses(name, value):
    with pytest.raises(MeasurementError):
        leeson(**dict(LEESON, **{name: value}))


@pytest.mark.parametrize("fm, density, sensitivity", [
    (1e6, -10e-9, 150e6), (1e6, math.nan, 150e6), (1e6, 10e-9, math.inf), (0.0, 10e-9, 150e6), (-1e6, 10e-9, 150e6),
    (math.inf, 10e-9, 150e6),
])
def test_fm_term_refuses(fm, density, sensitivity):
    with pytest.raises(MeasurementError):
        fm_term(fm, density, sensitivity)


@pytest.mark.parametrize("fm, density", [(1e6, -1.0), (1e6, math.nan), (0.0, 1.0), (1e6, math.inf)])
def test_frequency_noise_term_refuses(fm, density):
    with pytest.raises(MeasurementError):
        frequency_noise_term(fm, density)


@pytest.mark.parametrize("terms", [[], -120.0, [-120.0, math.nan], [-120.0, math.inf], [[-120.0, -121.0], [-122.0]], ["loud"]])
def test_power_sum_refuses(terms):
    with pytest.raises(MeasurementError):
        power_sum(terms)
