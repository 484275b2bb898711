# ----------------------------------------------------------------------------
# twoport.py
# Gain and stability figures of a two-port
# ----------------------------------------------------------------------------

# Gain definitions follow "A review of sub-terahertz CMOS power amplifiers with
# a focus on gain enhancement techniques", section II-A, equations (1) to (3).

import numpy as np
import skrf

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


def as_network(s):
    """scikit-rf two-port of one S matrix or a stack of them, with a 50 ohm reference.

    The frequencies are placeholders, because no figure here depends on them.
    """
    s = np.asarray(s, dtype=complex)
    stack = s.reshape(-1, 2, 2)
    frequency = skrf.Frequency.from_f(np.arange(1, len(stack) + 1), unit="Hz")
    return skrf.Network(frequency=frequency, s=stack, z0=50)


def shaped(values, s):
    return np.asarray(values).reshape(np.shape(s)[:-2])


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def determinant_magnitude(s):
    s11, s12, s21, s22 = entries(s)
    return np.abs(s11 * s22 - s12 * s21)


def rollett_k(s):
    with np.errstate(divide="ignore", invalid="ignore"):
        return shaped(as_network(s).stability, s)


# ----------------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------------

def mason_u(y):
    """Unilateral power gain of a two-port given by its Y-parameters.

    U does not depend on the reference impedance, so each point is converted
    at the level of its own port admittances, which keeps S well conditioned
    for embeddings of kilohms. scikit-rf's form divides by S12, so a device
    with no reverse transfer takes the Y form |Y21 - Y12|^2 / (4 (G11 G22 - G21 G12)).
    """
    y = np.asarray(y, dtype=complex)
    stack = y.reshape(-1, 2, 2)
    y11, y12, y21, y22 = entries(stack)
    with np.errstate(divide="ignore", invalid="ignore"):
        level = 1 / np.sqrt(np.abs(y11 * y22))
    level = np.where(np.isfinite(level) & (level > 0), level, 50.0)

    u = np.empty(len(stack))
    for index, (matrix, z0) in enumerate(zip(stack, level)):
        s = skrf.network.y2s(matrix[None], z0)
        if s[0, 0, 1] == 0:
            u[index] = (np.abs(matrix[1, 0] - matrix[0, 1])**2
                        / (4 * (matrix[0, 0].real * matrix[1, 1].real
                                - matrix[1, 0].real * matrix[0, 1].real)))
            continue
        frequency = skrf.Frequency.from_f([1], unit="Hz")
        with np.errstate(divide="ignore", invalid="ignore"):
            u[index] = skrf.Network(frequency=frequency, s=s, z0=z0).unilateral_gain[0]
    return u.reshape(y.shape[:-2])


def gmax(u):
    """Maximum achievable gain, (2U - 1) + 2 sqrt(U(U - 1)), defined for U >= 1."""
    u = np.asarray(u, dtype=float)
    with np.errstate(invalid="ignore"):
        return np.where(u >= 1, (2 * u - 1) + 2 * np.sqrt(u * (u - 1)), np.nan)


def msg(s):
    """Maximum stable gain |S21 / S12|."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return shaped(as_network(s).max_stable_gain, s)


def mag(s):
    """Maximum available gain, defined for K >= 1.

    scikit-rf's max_gain falls back to MSG under K of 1, which is kept apart here.
    """
    network = as_network(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = network.stability
        gain = network.max_gain
    return shaped(np.where(k >= 1, gain, np.nan), s)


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
