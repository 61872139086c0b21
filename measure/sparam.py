"""Two-port stability and gain from S-parameters."""

import numpy as np

from .data import MeasurementError


def _check(*arrays):
    arrays = [np.atleast_1d(np.asarray(a, dtype=complex)) for a in arrays]
    if len({a.shape for a in arrays}) != 1:
        raise MeasurementError("S-parameters of unequal length")
    if any(not np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("S-parameters hold nan or inf")
    return arrays


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from the input; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = _check(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined where S22 - D S11* and S12 S21 both vanish")
    return (1.0 - np.abs(s11) ** 2) / denominator


def transducer_gain_db(s21):
    (s21,) = _check(s21)
    if np.any(s21 == 0):
        raise MeasurementError("S21 of zero has no gain in dB")
    return 20.0 * np.log10(np.abs(s21))


def lowest(frequency, values, start=None, stop=None):
    """(least value, its frequency) within a band."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.shape != values.shape:
        raise MeasurementError("frequency and values differ in length")
    inside = np.ones(frequency.shape, bool)
    if start is not None:
        inside &= frequency >= start * (1 - 1e-9)
    if stop is not None:
        inside &= frequency <= stop * (1 + 1e-9)
    if not np.any(inside):
        raise MeasurementError("no frequency point lies in the band")
    index = np.argmin(np.where(inside, values, np.inf))
    return float(values[index]), float(frequency[index])


def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:.4g} Hz lies outside the sweep")
    return float(np.interp(target, frequency, np.asarray(values, dtype=float)))
