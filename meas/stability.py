"""Rollett stability factor and |delta| of a two-port from its S-parameters."""

import numpy as np


def _as_complex(*arrays):
    arrays = [np.atleast_1d(np.asarray(array, dtype=complex)) for array in arrays]
    shape = arrays[0].shape
    for array in arrays:
        if array.shape != shape:
            raise ValueError(f"S-parameter arrays differ in shape: {[a.shape for a in arrays]}")
        if array.size == 0:
            raise ValueError("empty S-parameter array")
        if not np.all(np.isfinite(array)):
            raise ValueError("S-parameters hold NaN or infinity")
    return arrays


def delta_mag(s11, s12, s21, s22):
    s11, s12, s21, s22 = _as_complex(s11, s12, s21, s22)
    return np.abs(s11 * s22 - s12 * s21)


def rollett_k(s11, s12, s21, s22):
    """K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|), infinite where S12 S21 = 0."""
    s11, s12, s21, s22 = _as_complex(s11, s12, s21, s22)
    delta = delta_mag(s11, s12, s21, s22)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


def stability(freq, s11, s12, s21, s22):
    """Least K and greatest |delta| over a sweep, with the frequencies where they occur.

    A point with S12 S21 = 0 raises, because K is undefined there and an open
    or a broken netlist would otherwise read as unconditionally stable.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s11, s12, s21, s22 = _as_complex(s11, s12, s21, s22)
    if freq.shape != s11.shape:
        raise ValueError(f"frequency has shape {freq.shape}, S-parameters {s11.shape}")
    if not np.all(np.isfinite(freq)):
        raise ValueError("frequency holds NaN or infinity")
    if np.any(s12 * s21 == 0):
        bad = freq[s12 * s21 == 0][0]
        raise ValueError(f"S12*S21 is zero at {bad:g} Hz, so K is undefined")

    k = rollett_k(s11, s12, s21, s22)
    delta = delta_mag(s11, s12, s21, s22)
    k_index = int(np.argmin(k))
    delta_index = int(np.argmax(delta))
    return {
        "k_min": float(k[k_index]),
        "k_min_freq": float(freq[k_index]),
        "delta_max": float(delta[delta_index]),
        "delta_max_freq": float(freq[delta_index]),
    }
