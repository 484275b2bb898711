# ----------------------------------------------------------------------------
# nodal.py
# Nodal admittance matrices and Kron reduction
# ----------------------------------------------------------------------------

import numpy as np
import skrf

Z0 = 50.0


def stacked(matrix):
    """View (..., n, n) as (points, n, n), as scikit-rf expects."""
    matrix = np.asarray(matrix, dtype=complex)
    size = matrix.shape[-1]
    return matrix.reshape(-1, size, size), matrix.shape


def s_to_y(s, z0=Z0):
    flat, shape = stacked(s)
    return skrf.network.s2y(flat, z0).reshape(shape)


def y_to_s(y, z0=Z0):
    flat, shape = stacked(y)
    return skrf.network.y2s(flat, z0).reshape(shape)


def s_to_z(s, z0=Z0):
    flat, shape = stacked(s)
    return skrf.network.s2z(flat, z0).reshape(shape)


def connect(y, admittance, node, other=None):
    """Add an admittance from node to other, or to ground when other is None."""
    y = np.array(y, dtype=complex)
    admittance = np.asarray(admittance)
    y[..., node, node] += admittance
    if other is not None:
        y[..., other, other] += admittance
        y[..., node, other] -= admittance
        y[..., other, node] -= admittance
    return y


def eliminate(y, nodes):
    """Kron reduction: Y_kk - Y_ki Y_ii^-1 Y_ik for internal nodes i."""
    y = np.asarray(y, dtype=complex)
    internal = list(nodes)
    kept = [node for node in range(y.shape[-1]) if node not in internal]
    y_kk = y[..., kept, :][..., kept]
    y_ki = y[..., kept, :][..., internal]
    y_ik = y[..., internal, :][..., kept]
    y_ii = y[..., internal, :][..., internal]
    return y_kk - y_ki @ np.linalg.solve(y_ii, y_ik)


def reorder(y, nodes):
    """Keep the listed nodes as ports, in the listed order."""
    y = np.asarray(y)
    return y[..., nodes, :][..., nodes]
