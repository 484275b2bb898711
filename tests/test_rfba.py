# ----------------------------------------------------------------------------
# test_rfba.py
# RFBA cell equations against nodal reduction
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import s_of_y
from koulane.nodal import connect, eliminate, reorder
from koulane.rfba import (gain_plane, gmax_embeddings, gmax_point, pre_embedded,
                          reversed_matrix, rfba_matrix)
from koulane.twoport import gmax, mason_u, msg, rollett_k

BASE, COLLECTOR, EMITTER = 0, 1, 2
OMEGA = 2 * np.pi * 140e9

# Common-emitter Y of a hybrid-pi HBT near 6 mA at 140 GHz, in siemens
DEVICE = 1e-3 * np.array([[12.9678 + 26.4802j, -0.7791 - 2.8532j],
                          [48.7264 - 47.5049j, 2.8510 + 5.2470j]])


def indefinite(y):
    """Three-terminal Y (base, collector, emitter) whose rows and columns sum to zero."""
    points = y.shape[:-2]
    full = np.zeros(points + (3, 3), dtype=complex)
    full[..., :2, :2] = y
    full[..., :2, 2] = -y.sum(axis=-1)
    full[..., 2, :2] = -y.sum(axis=-2)
    full[..., 2, 2] = y.sum(axis=(-2, -1))
    return full


def random_device(seed, points=5):
    generator = np.random.default_rng(seed)
    shape = (points, 2, 2)
    return 1e-2 * (generator.normal(size=shape) + 1j * generator.normal(size=shape))


def nodal_cell(y3, x_s, b_s, b_p):
    y = connect(y3, 1j * b_s, COLLECTOR, EMITTER)
    y = connect(y, 1j * b_p, BASE, COLLECTOR)
    y = connect(y, 1 / (1j * x_s), EMITTER)
    return reorder(eliminate(y, [EMITTER]), [COLLECTOR, BASE])


# ----------------------------------------------------------------------------
# (14) to (17) against nodal reduction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_rfba_matrix_equals_nodal_reduction(seed):
    y = random_device(seed)
    generator = np.random.default_rng(100 + seed)
    x_s = generator.uniform(-80, 80, size=5)
    b_s = generator.uniform(-0.02, 0.02, size=5)
    b_p = generator.uniform(-0.05, 0.05, size=5)

    expected = nodal_cell(indefinite(y), x_s, b_s, b_p)
    np.testing.assert_allclose(rfba_matrix(y, x_s, b_s, b_p), expected, rtol=1e-11, atol=1e-15)


@pytest.mark.parametrize("seed", [5, 6])
def test_pre_embedded_and_reversed_equal_nodal_reduction(seed):
    y = random_device(seed)
    np.testing.assert_array_equal(reversed_matrix(y), reorder(y, [COLLECTOR, BASE]))

    expected = nodal_cell(indefinite(y), 35.0, 3e-3, 0.0)
    np.testing.assert_allclose(pre_embedded(y, 35.0, 3e-3), expected, rtol=1e-11, atol=1e-15)


def test_substrate_admittance_breaks_the_three_terminal_equations():
    y3 = indefinite(DEVICE[None])
    y3 = connect(y3, 1 / (800 + 1 / (1j * OMEGA * 3e-15)), COLLECTOR)
    device = y3[..., :2, :2]
    difference = rfba_matrix(device, 30.0, 1e-3, -0.03) - nodal_cell(y3, 30.0, 1e-3, -0.03)
    assert np.max(np.abs(difference)) > 1e-4


# ----------------------------------------------------------------------------
# Equation (2)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("b_s", [0.0, OMEGA * 10e-15])
def test_solutions_of_2_land_on_gmax_point(b_s):
    u = mason_u(DEVICE)
    solutions = gmax_embeddings(DEVICE, b_s)

    assert len(solutions) == 2
    assert solutions[0][0] < solutions[1][0]
    for x_s, b_p in solutions:
        assert gain_plane(DEVICE, x_s, b_s, b_p) == pytest.approx(gmax_point(u), abs=1e-12)

    # The practical solution is inductive in both branches for this device
    x_s, b_p = solutions[0]
    assert 20 < x_s < 35
    assert -0.04 < b_p < -0.03


@pytest.mark.parametrize("b_s", [0.0, OMEGA * 10e-15])
def test_exact_solutions_give_mag_equal_to_gmax(b_s):
    target = gmax(mason_u(DEVICE))
    solutions = gmax_embeddings(DEVICE, b_s, exact=True)

    # The second solution is a reactance of kilohms, so S is less well conditioned there
    assert len(solutions) == 2
    for x_s, b_p in solutions:
        embedded = rfba_matrix(DEVICE, x_s, b_s, b_p)
        s = s_of_y(embedded)
        k = rollett_k(s)
        assert k == pytest.approx(1, abs=1e-6)
        gain = msg(s) * (k - np.sqrt(max(k**2 - 1, 0)))
        assert gain == pytest.approx(target, rel=1e-6)
        assert mason_u(embedded) == pytest.approx(mason_u(DEVICE), rel=1e-9)


def test_approximation_of_1_stays_near_gmax():
    target = gmax(mason_u(DEVICE))
    for x_s, b_p in gmax_embeddings(DEVICE, OMEGA * 10e-15):
        s = s_of_y(rfba_matrix(DEVICE, x_s, OMEGA * 10e-15, b_p))
        assert abs(10 * np.log10(msg(s) / target)) < 0.5


def test_no_solution_below_unity_u():
    passive = np.array([[0.02 + 0.01j, -0.01j], [-0.01j, 0.02 + 0.01j]])
    assert mason_u(passive) < 1
    assert gmax_embeddings(passive, 0.0) == []
