# ----------------------------------------------------------------------------
# test_networks.py
# Elements and algebra of the network search
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from koulane.networks import (W0, abcd_to_s, cmim_capacitance, cmim_impedance,
                              inductor_impedance, l_section, rollett, s_to_abcd, series,
                              shunt, y_rollett, y_to_abcd)

GHZ = 1e9
OMEGA = 2 * np.pi * np.array([100.0, 140.0, 200.0]) * GHZ


# ----------------------------------------------------------------------------
# Kit elements
# ----------------------------------------------------------------------------

def test_cmim_capacitance_of_a_10um_square():
    # 150 fF of area and 1.6 fF of edge at typical, the area scaled at a corner
    assert cmim_capacitance(10.0, 1.0) == pytest.approx(151.6e-15)
    assert cmim_capacitance(10.0, 1.1) == pytest.approx(166.6e-15)


def test_inductor_has_q_of_15_at_140_ghz():
    z = inductor_impedance(W0, 50e-12)
    assert z.imag / z.real == pytest.approx(15, rel=0.02)
    assert inductor_impedance(0.0, 50e-12) == pytest.approx(W0 * 50e-12 / 150)


# ----------------------------------------------------------------------------
# Two-port algebra
# ----------------------------------------------------------------------------

def test_series_resistor_of_z0():
    s = abcd_to_s(series(np.full(3, 50.0 + 0j)))
    assert np.allclose(s[:, 1, 0], 2 / 3)
    assert np.allclose(s[:, 0, 0], 1 / 3)


def test_shunt_conductance_of_one_over_z0():
    s = abcd_to_s(shunt(np.full(3, 1 / 50.0 + 0j)))
    assert np.allclose(s[:, 1, 0], 2 / 3)
    assert np.allclose(s[:, 0, 0], -1 / 3)


def test_abcd_round_trip_of_an_l_section():
    t = l_section(OMEGA, 1.0, 10.0, 40.0, 3.0)
    assert np.allclose(s_to_abcd(abcd_to_s(t)), t)


def test_l_section_matches_scikit_rf():
    frequency = skrf.Frequency.from_f(OMEGA / (2 * np.pi), unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency, z0=50)
    c1 = cmim_impedance(OMEGA, 10.0, 1.0)
    l1 = inductor_impedance(OMEGA, 40e-12)
    y2 = 1 / cmim_impedance(OMEGA, 3.0, 1.0) + 1 / inductor_impedance(OMEGA, 400e-12)
    feed = media.shunt(media.resistor(1 / y2) ** media.short())
    reference = (media.resistor(c1 + l1) ** feed).s
    assert np.allclose(abcd_to_s(l_section(OMEGA, 1.0, 10.0, 40.0, 3.0)), reference)


def test_rollett_k_agrees_from_s_and_y():
    s = np.array([[[0.3 + 0.2j, 0.05 - 0.02j], [2.0 + 1.0j, 0.4 - 0.1j]]])
    y = skrf.network.s2y(s, 50)
    k, delta = rollett(s)
    assert y_rollett(y) == pytest.approx(k)
    assert np.allclose(y_to_abcd(y), s_to_abcd(s))
    assert delta[0] == pytest.approx(abs(s[0, 0, 0] * s[0, 1, 1] - s[0, 0, 1] * s[0, 1, 0]))
