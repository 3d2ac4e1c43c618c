import numpy as np
import pytest

from hyalo import search, supply
from hyalo.measure import MeasurementError

STEP = 1e-12
STOP = 250e-9


def stepped_sine(before_hz, after_hz, at=supply.STEP_AT, ramp_hz_per_s=0.0, stop=STOP + 1e-9, dip_hz=0.0, dip_tau=10e-9):
    """A sine whose frequency jumps at a given time, with a decaying dip after the jump and a linear drift."""
    time = np.arange(0.0, stop, STEP)
    after = time >= at
    instantaneous = np.where(after, after_hz, before_hz) + ramp_hz_per_s * time
    instantaneous += np.where(after, dip_hz * np.exp(-(time - at) / dip_tau), 0.0)
    phase = 2 * np.pi * np.cumsum(instantaneous) * STEP
    return time, 0.8 * np.sin(phase)


def test_pushing_of_a_known_step():
    # 2140 MHz, then 1.6 MHz higher after a 40 mV step: +40 MHz/V, in phase alone
    time, wave = stepped_sine(2140e6, 2141.6e6)
    found = supply.measure_step(time, wave, 0.04)
    assert found["before"] == pytest.approx(2140.0, abs=0.005)
    assert found["after"] == pytest.approx(2141.6, abs=0.005)
    assert found["in_phase"] == pytest.approx(40e6, rel=0.01)
    assert abs(found["quadrature"]) < 0.2e6
    assert found["pushing"] == pytest.approx(40e6, rel=0.01)
    assert abs(found["drift"]) < 0.005


def test_pushing_keeps_its_sign():
    time, wave = stepped_sine(2141.6e6, 2140e6)
    found = supply.measure_step(time, wave, 0.04)
    assert found["in_phase"] == pytest.approx(-40e6, rel=0.01)
    assert found["pushing"] == pytest.approx(40e6, rel=0.01)


def test_pushing_scales_with_the_step():
    time, wave = stepped_sine(2140e6, 2141.6e6)
    assert supply.measure_step(time, wave, 0.02)["in_phase"] == pytest.approx(80e6, rel=0.01)


def test_quadrature_from_a_settling_dip():
    # a dip of 6.5 MHz settling with 10 ns after a step of -0.3 MHz: 0.065 cycles lost, which at
    # 1 MHz is 2 pi 1e6 * 0.065 / 0.04 = 10.2 MHz/V in quadrature, and -7.5 MHz/V in phase
    time, wave = stepped_sine(2140e6, 2139.7e6, dip_hz=-6.5e6)
    found = supply.measure_step(time, wave, 0.04)
    assert found["in_phase"] == pytest.approx(-7.5e6, rel=0.01)
    assert found["quadrature"] == pytest.approx(-2 * np.pi * 1e6 * 0.065 / 0.04, rel=0.02)
    assert found["pushing"] == pytest.approx(np.hypot(7.5e6, 2 * np.pi * 1e6 * 0.065 / 0.04), rel=0.02)


def test_quadrature_has_the_dip_sign():
    time, wave = stepped_sine(2140e6, 2139.7e6, dip_hz=6.5e6)
    assert supply.measure_step(time, wave, 0.04)["quadrature"] == pytest.approx(2 * np.pi * 1e6 * 0.065 / 0.04, rel=0.02)


def test_step_must_lie_between_the_windows():
    time, wave = stepped_sine(2140e6, 2141.6e6)
    with pytest.raises(MeasurementError, match="between the windows"):
        supply.measure_step(time, wave, 0.04, step_at=100e-9)


def test_drift_is_reported():
    # 1 MHz per microsecond moves a 30 ns window's halves 15 kHz apart
    time, wave = stepped_sine(2140e6, 2140e6, ramp_hz_per_s=1e12)
    found = supply.measure_step(time, wave, 0.04)
    assert found["drift"] == pytest.approx(0.015, abs=0.002)


def test_window_before_the_step_excludes_it():
    # a step at 130 ns falls inside the window before it and shows as drift
    time, wave = stepped_sine(2140e6, 2150e6, at=130e-9)
    assert abs(supply.measure_step(time, wave, 0.04)["drift"]) > 1.0


def test_truncated_record_fails():
    time, wave = stepped_sine(2140e6, 2141.6e6, stop=200e-9)
    with pytest.raises(MeasurementError):
        supply.measure_step(time, wave, 0.04)


def test_garbled_record_fails():
    time, wave = stepped_sine(2140e6, 2141.6e6)
    wave[len(wave) // 2] = np.nan
    with pytest.raises(MeasurementError):
        supply.measure_step(time, wave, 0.04)


def test_step_must_be_positive():
    time, wave = stepped_sine(2140e6, 2141.6e6)
    with pytest.raises(MeasurementError, match="positive"):
        supply.measure_step(time, wave, 0.0)


def test_choosable_bands_follow_the_count():
    # T - 1 counts are 2132 MHz and T counts 2145 MHz
    bands = dict(enumerate([2350, 2300, 2250, 2200, 2150, 2100, 2050, 2000]))
    assert search.choosable(bands) == [4]
    bands[4] = 2133
    assert search.choosable(bands) == [3, 4]
    bands[4] = 2131
    assert search.choosable(bands) == [3]


def test_choosable_last_band():
    bands = dict(enumerate([2400, 2390, 2380, 2370, 2360, 2350, 2340, 2330]))
    assert search.choosable(bands) == [7]


def modulated_sine(deviation_hz, phase_shift=0.0, stop=supply.SINE_WINDOW[1] + 1e-9, step=2e-12):
    """A 2.14 GHz sine whose frequency follows deviation * sin(2 pi fm (t - t0) + shift)."""
    time = np.arange(0.0, stop, step)
    argument = 2 * np.pi * supply.SINE_HZ * (time - supply.SINE_AT) + phase_shift
    instantaneous = 2140e6 + deviation_hz * np.sin(argument)
    phase = 2 * np.pi * np.cumsum(instantaneous) * step
    return time, 0.8 * np.sin(phase)


def test_sine_pushing_in_phase():
    # 0.6 MHz of deviation for 20 mV of supply: +30 MHz/V, in phase
    time, wave = modulated_sine(0.6e6)
    in_phase, quadrature = supply.measure_sine(time, wave, 0.02, supply.SINE_HZ, supply.SINE_AT, supply.SINE_WINDOW)
    assert in_phase == pytest.approx(30e6, rel=0.02)
    assert abs(quadrature) < 0.5e6


def test_sine_pushing_sign_and_quadrature():
    time, wave = modulated_sine(0.6e6, phase_shift=np.pi)
    in_phase, _ = supply.measure_sine(time, wave, 0.02, supply.SINE_HZ, supply.SINE_AT, supply.SINE_WINDOW)
    assert in_phase == pytest.approx(-30e6, rel=0.02)
    time, wave = modulated_sine(0.6e6, phase_shift=np.pi / 2)
    in_phase, quadrature = supply.measure_sine(time, wave, 0.02, supply.SINE_HZ, supply.SINE_AT, supply.SINE_WINDOW)
    assert quadrature == pytest.approx(30e6, rel=0.02)
    assert abs(in_phase) < 0.5e6


def test_sine_record_too_short_fails():
    time, wave = modulated_sine(0.6e6, stop=2e-6)
    with pytest.raises(MeasurementError, match="outside"):
        supply.measure_sine(time, wave, 0.02, supply.SINE_HZ, supply.SINE_AT, supply.SINE_WINDOW)
