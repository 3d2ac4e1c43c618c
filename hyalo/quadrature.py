"""Quadrature error, duty cycle and swing of the four quadrature outputs.

The phase of a differential output is that of its fundamental, the middle of each high half
between a rising and the next falling crossing of zero, so that unequal duty cycles do not
move it. The quadrature error is the mean of Q's phase after I's, less 90 degrees; Q leading I
reads 180 degrees out.
"""
import numpy as np

from hyalo.measure import MIN_PERIODS, MeasurementError, _arrays, _check_window, _inside, crossings

# I and Q must agree in frequency to this fraction, or the record is not one divided clock
MAX_FREQUENCY_MISMATCH = 1e-3


def _half_cycles(time, value, level, start, stop):
    """(rising, falling) crossing times of every whole high half of value within [start, stop]."""
    rising = _inside(crossings(time, value, level, "rising"), start, stop)
    falling = _inside(crossings(time, value, level, "falling"), start, stop)
    if len(rising) < MIN_PERIODS + 1:
        raise MeasurementError(f"{len(rising)} rising crossings in [{start:.6g}, {stop:.6g}], need {MIN_PERIODS + 1}")
    after = np.searchsorted(falling, rising)
    keep = after < len(falling)
    rising, fall = rising[keep], falling[after[keep]]
    if len(rising) > 1 and np.any(fall[:-1] > rising[1:]):
        raise MeasurementError("a high half holds a second rising crossing")
    return rising, fall


def period(time, value, level, start, stop):
    """Mean period between rising crossings of level within [start, stop]."""
    rising, _ = _half_cycles(time, value, level, start, stop)
    return float((rising[-1] - rising[0]) / (len(rising) - 1))


def duty_cycle(time, value, level, start, stop):
    """Mean fraction of each period between rising crossings that value spends above level."""
    time, value = _arrays(time, value)
    _check_window(time, start, stop)
    rising, falling = _half_cycles(time, value, level, start, stop)
    periods = np.diff(rising)
    return float(np.mean((falling[:-1] - rising[:-1]) / periods))


def phase_after(time, first, second, start, stop):
    """Mean phase in degrees, 0 to 360, of second's fundamental after first's, both differential around zero."""
    time, first = _arrays(time, first)
    _, second = _arrays(time, second)
    _check_window(time, start, stop)
    first_rising, first_falling = _half_cycles(time, first, 0.0, start, stop)
    second_rising, second_falling = _half_cycles(time, second, 0.0, start, stop)
    first_period = (first_rising[-1] - first_rising[0]) / (len(first_rising) - 1)
    second_period = (second_rising[-1] - second_rising[0]) / (len(second_rising) - 1)
    if abs(second_period / first_period - 1) > MAX_FREQUENCY_MISMATCH:
        raise MeasurementError(f"periods differ: {first_period:.6g} s and {second_period:.6g} s")
    first_middles = (first_rising + first_falling) / 2
    second_middles = (second_rising + second_falling) / 2

    # each of first's middles against the next of second's
    index = np.searchsorted(second_middles, first_middles)
    keep = index < len(second_middles)
    if np.count_nonzero(keep) < MIN_PERIODS:
        raise MeasurementError(f"{np.count_nonzero(keep)} cycles to compare, need {MIN_PERIODS}")
    delays = second_middles[index[keep]] - first_middles[keep]
    return float(np.mean(360.0 * delays / first_period) % 360.0)


def quadrature(time, outputs, vdd, start, stop):
    """Figures of lo_i_p, lo_i_n, lo_q_p and lo_q_n (outputs, keyed so) within [start, stop].

    Returns a dict: frequency (Hz), q_after_i (degrees), error (degrees from 90), in_order (I
    leads Q), duty (per output, percent) and swing (per output, peak-to-peak volts).
    """
    names = ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")
    missing = [name for name in names if name not in outputs]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    for name in names:
        _arrays(time, outputs[name])
    _check_window(time, start, stop)

    in_phase = outputs["lo_i_p"] - outputs["lo_i_n"]
    quadrature_phase = outputs["lo_q_p"] - outputs["lo_q_n"]
    q_after_i = phase_after(time, in_phase, quadrature_phase, start, stop)
    inside = (time >= start) & (time <= stop)
    return {
        "frequency": 1.0 / period(time, in_phase, 0.0, start, stop),
        "q_after_i": q_after_i,
        "error": q_after_i - 90.0,
        "in_order": 0.0 < q_after_i < 180.0,
        "duty": {name: 100.0 * duty_cycle(time, outputs[name], vdd / 2, start, stop) for name in names},
        "swing": {name: float(np.ptp(np.asarray(outputs[name])[inside])) for name in names},
    }
