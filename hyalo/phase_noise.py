"""Arithmetic of the phase-noise model: Leeson's term, FM terms, their power sum and sensitivities."""

import numpy as np

from hyalo.measure import MeasurementError

BOLTZMANN = 1.380649e-23

# column-scaled condition number above which perturbation runs are refused as too nearly dependent
MAX_CONDITION = 1e3


def _array(name, value):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not an array of numbers: {value!r}") from None


def _values(name, value):
    value = _array(name, value)
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"{name} is not finite: {value}")
    return value


def _positive(name, value):
    value = _values(name, value)
    if not np.all(value > 0):
        raise MeasurementError(f"{name} must be above zero: {value}")
    return value


def _non_negative(name, value):
    value = _values(name, value)
    if not np.all(value >= 0):
        raise MeasurementError(f"{name} must not be negative: {value}")
    return value


def _decibels(ratio):
    with np.errstate(divide="ignore"):
        result = 10 * np.log10(ratio)
    return float(result) if np.ndim(result) == 0 else result


def leeson(fm, f0, rp, amplitude, q, noise_factor, temperature):
    """Leeson's 1/fm^2 term in dBc/Hz: L = F k T Rp f0^2 / (A^2 Q^2 fm^2).

    rp is the tank's differential parallel resistance, amplitude the
    differential peak voltage across it, q the loaded Q and noise_factor F,
    at least 1. This is 2 F k T / Ps (f0 / (2 Q fm))^2 with the tank's power
    Ps = A^2 / (2 Rp).
    """
    fm = _positive("offset", fm)
    f0 = _positive("carrier", f0)
    rp = _positive("rp", rp)
    amplitude = _positive("amplitude", amplitude)
    q = _positive("q", q)
    noise_factor = _values("noise factor", noise_factor)
    if not np.all(noise_factor >= 1):
        raise MeasurementError(f"noise factor must be at least 1: {noise_factor}")
    temperature = _positive("temperature", temperature)
    return _decibels(noise_factor * BOLTZMANN * temperature * rp * f0**2 / (amplitude**2 * q**2 * fm**2))


def frequency_noise(density, sensitivity):
    """One-sided frequency noise S_f = (K d)^2 in Hz^2/Hz of a density d (unit/sqrt(Hz)) at K Hz per unit."""
    density = _non_negative("density", density)
    sensitivity = _values("sensitivity", sensitivity)
    return (sensitivity * density) ** 2


def _phase_noise(fm, s_f):
    fm = _positive("offset", fm)
    return _decibels(s_f / (2 * fm**2))


def frequency_noise_term(fm, frequency_density):
    """Phase noise L = S_f / (2 fm^2) in dBc/Hz of a frequency noise density in Hz/sqrt(Hz)."""
    return _phase_noise(fm, _non_negative("frequency density", frequency_density) ** 2)


def fm_term(fm, density, sensitivity):
    """Phase noise L = (K d)^2 / (2 fm^2) in dBc/Hz of a density d (unit/sqrt(Hz)) at a node of K Hz per unit."""
    return _phase_noise(fm, frequency_noise(density, sensitivity))


def power_sum(terms):
    """Power sum in dBc/Hz of terms in dBc/Hz, each a number or an array over the same offsets; -inf adds nothing."""
    terms = _array("terms", terms)
    if terms.ndim == 0 or len(terms) == 0:
        raise MeasurementError("no terms to sum")
    if np.any(np.isnan(terms)) or np.any(terms == np.inf):
        raise MeasurementError(f"terms must be finite or -inf: {terms}")
    return _decibels(np.sum(10 ** (terms / 10), axis=0))


def sensitivities(variable_changes, frequency_changes, max_condition=MAX_CONDITION):
    """Partial sensitivities k (Hz per unit) from N perturbation runs of N variables: changes @ k = df.

    variable_changes[run][variable] holds the change of each variable in each
    run and frequency_changes[run] the change of frequency. The columns are
    scaled to unit length before the condition number is taken, so that the
    variables' units do not count against it.
    """
    changes = _values("variable changes", variable_changes)
    df = _values("frequency changes", frequency_changes)
    if changes.ndim != 2 or changes.shape[0] != changes.shape[1] or changes.shape[0] == 0:
        raise MeasurementError(f"need N runs of N variables, got {changes.shape}")
    if df.shape != (changes.shape[0],):
        raise MeasurementError(f"need {changes.shape[0]} frequency changes, got {df.shape}")

    scale = np.linalg.norm(changes, axis=0)
    if not np.all(scale > 0):
        raise MeasurementError(f"variables {np.flatnonzero(scale == 0).tolist()} change in no run")
    condition = np.linalg.cond(changes / scale)
    if not condition <= max_condition:
        raise MeasurementError(f"runs too nearly dependent: condition number {condition:.3g} above {max_condition:.3g}")
    return np.linalg.solve(changes / scale, df) / scale
