"""Two-port stability factors"""

import numpy as np

from elavo import MeasurementError


def determinant(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett K for an array of 2x2 S-matrices."""
    loop = np.abs(s[..., 0, 1] * s[..., 1, 0])
    if np.any(loop == 0):
        raise MeasurementError("Rollett K is undefined where S12 S21 is zero")
    s11 = np.abs(s[..., 0, 0]) ** 2
    s22 = np.abs(s[..., 1, 1]) ** 2
    delta = np.abs(determinant(s)) ** 2
    return (1.0 - s11 - s22 + delta) / (2.0 * loop)


def mu(s):
    """Edwards-Sinsky mu at the input, above 1 where the two-port is unconditionally stable."""
    delta = determinant(s)
    numerator = 1.0 - np.abs(s[..., 0, 0]) ** 2
    denominator = np.abs(s[..., 1, 1] - delta * np.conj(s[..., 0, 0])) + np.abs(s[..., 0, 1] * s[..., 1, 0])
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined where S22 - delta S11* and S12 S21 are both zero")
    return numerator / denominator
