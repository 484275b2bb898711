# ----------------------------------------------------------------------------
# twoport.py
# Gain and stability figures of a two-port
# ----------------------------------------------------------------------------

# Gain definitions follow "A review of sub-terahertz CMOS power amplifiers with
# a focus on gain enhancement techniques", section II-A, equations (1) to (3).

import numpy as np

from koulane.inputs import FREQUENCY_TOLERANCE
from koulane.nodal import s_to_y


def db10(power_ratio):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10 * np.log10(power_ratio)


def db20(amplitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(amplitude))


def entries(matrix):
    return matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def determinant_magnitude(s):
    s11, s12, s21, s22 = entries(s)
    return np.abs(s11 * s22 - s12 * s21)


def rollett_k(s):
    s11, s12, s21, s22 = entries(s)
    delta = determinant_magnitude(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11)**2 - np.abs(s22)**2 + delta**2) / (2 * np.abs(s12 * s21))


# ----------------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------------

def mason_u(y):
    """Unilateral power gain from Y-parameters."""
    y11, y12, y21, y22 = entries(y)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.abs(y21 - y12)**2 / (
            4 * (y11.real * y22.real - y21.real * y12.real))


def gmax(u):
    """Maximum achievable gain, (2U - 1) + 2 sqrt(U(U - 1)), defined for U >= 1."""
    u = np.asarray(u, dtype=float)
    with np.errstate(invalid="ignore"):
        return np.where(u >= 1, (2 * u - 1) + 2 * np.sqrt(u * (u - 1)), np.nan)


def msg(s):
    """Maximum stable gain |S21 / S12|."""
    s11, s12, s21, s22 = entries(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.abs(s21 / s12)


def mag(s):
    """Maximum available gain |A| (K - sqrt(K^2 - 1)), defined for K >= 1."""
    k = rollett_k(s)
    with np.errstate(invalid="ignore"):
        return np.where(k >= 1, msg(s) * (k - np.sqrt(k**2 - 1)), np.nan)


def figures(network):
    """Per-frequency figures of a scikit-rf two-port."""
    s = network.s
    u = mason_u(s_to_y(s, network.z0[0, 0].real))
    return {
        "s11_db": db20(s[:, 0, 0]),
        "s12_db": db20(s[:, 0, 1]),
        "s21_db": db20(s[:, 1, 0]),
        "s22_db": db20(s[:, 1, 1]),
        "k": rollett_k(s),
        "delta": determinant_magnitude(s),
        "u": u,
        "gmax": gmax(u),
        "msg": msg(s),
        "mag": mag(s),
    }


# ----------------------------------------------------------------------------
# Worst point of a band
# ----------------------------------------------------------------------------

def worst_point(frequency, values, low, high, lowest=True):
    """Lowest (or highest) value between low and high inclusive, with its frequency.

    Among equal values the lowest frequency is returned, whatever the sweep order.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = ((frequency >= low - FREQUENCY_TOLERANCE)
              & (frequency <= high + FREQUENCY_TOLERANCE))
    if not np.any(inside):
        raise ValueError(f"no point from {low / 1e9:g} to {high / 1e9:g} GHz")
    band_values = values[inside]
    band_frequency = frequency[inside]
    if not np.all(np.isfinite(band_values)):
        raise ValueError(f"undefined value from {low / 1e9:g} to {high / 1e9:g} GHz")

    worst = band_values.min() if lowest else band_values.max()
    at_worst = band_frequency[band_values == worst]
    return float(worst), float(at_worst.min())
