# ----------------------------------------------------------------------------
# rfba.py
# Reversed feedback amplifier cell equations
# ----------------------------------------------------------------------------

# Equations of "Wideband High-Gain Amplifiers in 45-nm CMOS SOI Operating at
# 0.56 fmax: An Analytical Approach on Reversed Feedback Amplifiers", section
# III-A and Appendix A. The device Y is the common-emitter two-port (port 1
# base, port 2 collector). X_S is the reactance in the emitter lead, B_S the
# pre-embedding susceptance from collector to emitter and B_P the parallel
# susceptance from collector to base. The RFBA ports are collector in, base out.

import numpy as np

from koulane.twoport import entries, gmax, mason_u

PARALLEL = np.array([[1, -1], [-1, 1]])


def reversed_matrix(y):
    """(14)"""
    y11, y12, y21, y22 = entries(y)
    return np.stack([np.stack([y22, y21], -1), np.stack([y12, y11], -1)], -2)


def delta_y(y, b_s):
    """(17a)"""
    y11, y12, y21, y22 = entries(y)
    return y11 * (y22 + 1j * b_s) - y12 * y21


def delta_z_s(y, x_s, b_s):
    """(17b)"""
    y11, y12, y21, y22 = entries(y)
    return (1 + 1j * x_s * (y11 + y22 + y12 + y21 + 1j * b_s)) / delta_y(y, b_s)


def pre_embedded(y, x_s, b_s):
    """(15): reversed device with pre-embedding and series embedding."""
    y11, y12, y21, y22 = entries(y)
    x_s = np.asarray(x_s)
    dy = delta_y(y, b_s)
    numerator = np.stack([
        np.stack([(y22 + 1j * b_s) / dy + 1j * x_s, y21 / dy - 1j * x_s], -1),
        np.stack([y12 / dy - 1j * x_s, y11 / dy + 1j * x_s], -1)], -2)
    return numerator / delta_z_s(y, x_s, b_s)[..., None, None]


def rfba_matrix(y, x_s, b_s, b_p):
    """(16): the RFBA cell, (15) with B_P from collector to base."""
    return pre_embedded(y, x_s, b_s) + 1j * np.asarray(b_p)[..., None, None] * PARALLEL


def gain_plane(y, x_s, b_s, b_p):
    """(1): coordinate 1/A of the RFBA, valid for |Z12| << |X_S + B_P dZ_S|."""
    y11, y12, y21, y22 = entries(y)
    w = x_s + b_p * delta_z_s(y, x_s, b_s)
    return 1 + 1j * (y21 / delta_y(y, b_s)) / w


def gmax_point(u):
    """Gain-plane coordinate of Gmax operation."""
    return -1 / gmax(u) + 0j


# ----------------------------------------------------------------------------
# Gmax embedding
# ----------------------------------------------------------------------------

def gmax_embeddings(y, b_s, exact=False):
    """Solutions (X_S, B_P) of (2a) and (2b) at one frequency, sorted by X_S.

    With exact=True the solutions put Y12 / Y21 of (16) itself on the Gmax
    point, without the |Z12| << |W| assumption of (1). Returns an empty list
    when U < 1 or no real solution exists.
    """
    y11, y12, y21, y22 = entries(np.asarray(y, dtype=complex))
    g = gmax(mason_u(y))
    if not np.isfinite(g):
        return []

    # (2) asks for (Y21 / dY) / W = j (1 + 1/Gmax), with W = X_S + B_P dZ_S
    dy = delta_y(y, b_s)
    if exact:
        w = (y21 + y12 / g) / dy / (1j * (1 + 1 / g))
    else:
        w = y21 / dy / (1j * (1 + 1 / g))

    # W = X_S + B_P p + j X_S B_P q is bilinear in the two real unknowns.
    # The imaginary part gives B_P from X_S, and the real part is then a
    # quadratic in X_S.
    p = 1 / dy
    q = (y11 + y22 + y12 + y21 + 1j * b_s) / dy
    coefficients = [q.real,
                    p.imag - w.real * q.real - w.imag * q.imag,
                    w.imag * p.real - w.real * p.imag]
    solutions = []
    for root in np.roots(coefficients):
        if abs(root.imag) > 1e-9 * max(abs(root), 1.0):
            continue
        x_s = float(root.real)
        b_p = float(w.imag / (p.imag + x_s * q.real))
        solutions.append((x_s, b_p))
    return sorted(solutions)
