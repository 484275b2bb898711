# ----------------------------------------------------------------------------
# test_twoport.py
# Gain, stability and worst-point figures on known two-ports
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from conftest import s_of_y
from koulane.twoport import figures, gmax, mag, rollett_k, worst_point

FREQUENCY = np.array([130e9, 140e9, 150e9])


def network(s):
    s = np.broadcast_to(s, (len(FREQUENCY), 2, 2))
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)


# ----------------------------------------------------------------------------
# Mason U
# ----------------------------------------------------------------------------

G1, GM, G2 = 2e-3, 0.1, 5e-3
UNILATERAL = np.array([[G1, 0], [GM, G2]], dtype=complex)


def test_unilateral_two_port_gives_known_u():
    values = figures(network(s_of_y(UNILATERAL)))

    # U = |gm|^2 / (4 g1 g2) = 250, and Gmax = 499 + 2 sqrt(250 * 249)
    assert values["u"] == pytest.approx(250, rel=1e-9)
    assert values["gmax"] == pytest.approx(997.998997994986, rel=1e-9)


def test_lossless_reciprocal_embedding_keeps_u():
    y = UNILATERAL + 4e-3j * np.array([[1, -1], [-1, 1]])
    y[1, 1] += -7e-3j
    z = np.linalg.inv(y)
    z[0, 0] += 25j
    s = s_of_y(np.linalg.inv(z))
    values = figures(network(s))

    assert np.all(np.abs(s[0, 1]) > 0.01)
    assert values["u"] == pytest.approx(250, rel=1e-9)


def test_lossy_embedding_changes_u():
    y = UNILATERAL + 1e-3 * np.array([[1, -1], [-1, 1]])
    values = figures(network(s_of_y(y)))

    assert np.all(np.abs(values["u"] / 250 - 1) > 0.1)


# ----------------------------------------------------------------------------
# Matched attenuator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loss_db", [6.0206, 3.0, 10.0])
def test_matched_attenuator_gives_closed_form_k(loss_db):
    a = 10**(-loss_db / 20)
    values = figures(network(np.array([[0, a], [a, 0]])))

    # Delta = -a^2, so K = (1 + a^4) / (2 a^2) and MAG = a^2
    assert values["k"] == pytest.approx((1 + a**4) / (2 * a**2), rel=1e-12)
    assert np.all(values["k"] > 1)
    assert values["delta"] == pytest.approx(a**2, rel=1e-12)
    assert values["mag"] == pytest.approx(a**2, rel=1e-9)


def test_six_db_attenuator_typed_values():
    values = figures(network(np.array([[0, 0.5], [0.5, 0]])))

    assert values["k"] == pytest.approx(2.125, rel=1e-12)
    assert values["mag"] == pytest.approx(0.25, rel=1e-9)


# ----------------------------------------------------------------------------
# Port order and undefined gains
# ----------------------------------------------------------------------------

def test_swapping_ports_swaps_s11_and_s22():
    s = np.array([[0.3 + 0.1j, 0.05j], [2 - 1j, -0.2 + 0.4j]])
    forward = figures(network(s))
    backward = figures(network(s).flipped())

    assert not np.allclose(forward["s11_db"], forward["s22_db"])
    np.testing.assert_allclose(backward["s11_db"], forward["s22_db"], rtol=1e-12)
    np.testing.assert_allclose(backward["s22_db"], forward["s11_db"], rtol=1e-12)
    np.testing.assert_allclose(backward["s21_db"], forward["s12_db"], rtol=1e-12)
    for name in ("k", "delta", "u"):
        np.testing.assert_allclose(backward[name], forward[name], rtol=1e-9)


def test_gains_undefined_outside_their_range():
    assert np.isnan(gmax(0.5))
    unstable = np.array([[0.9, 0.5], [3.0, 0.9]])
    assert rollett_k(unstable) < 1
    assert np.isnan(mag(unstable))


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

SWEEP = np.arange(125, 156) * 1e9

# Falls across the sweep, so the points just outside the band are the extremes
GAIN = 15 + 0.05 * (140 - SWEEP / 1e9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_point_same_in_both_sweep_orders(order):
    lowest = worst_point(SWEEP[order], GAIN[order], 130e9, 150e9)
    highest = worst_point(SWEEP[order], GAIN[order], 130e9, 150e9, lowest=False)

    assert lowest == (pytest.approx(14.5), 150e9)
    assert highest == (pytest.approx(15.5), 130e9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_point_inside_the_band(order):
    values = GAIN.copy()
    values[SWEEP == 141e9] = 14.0
    assert worst_point(SWEEP[order], values[order], 130e9, 150e9) == (
        pytest.approx(14.0), 141e9)


def test_worst_point_needs_a_point_in_the_band():
    with pytest.raises(ValueError):
        worst_point(SWEEP, GAIN, 200e9, 210e9)
