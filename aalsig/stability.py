"""Rollett stability factors."""

import numpy as np


def rollett(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"s must have shape (n, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("s contains non-finite values")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    # A zero S12*S21 means an open port or a broken bench, not a unilateral amplifier.
    if np.any(loop == 0):
        raise ValueError(f"S12*S21 is zero at point(s) {np.flatnonzero(loop == 0).tolist()}, K is undefined")

    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    return k, b1
