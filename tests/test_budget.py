# ----------------------------------------------------------------------------
# test_budget.py
# Gain budget of the cascade on known chains
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from koulane.budget import band_minimum, budget, totals
from koulane.cascade import network
from koulane.inputs import InputError
from koulane.model import CHAIN, STAGES

GHZ = 1e9
FREQUENCY = np.array([120.0, 130.0, 140.0, 150.0, 160.0]) * GHZ


def two_port(s11=0, s21=1, s12=1e-7, s22=0):
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    return network(FREQUENCY, np.repeat(s[np.newaxis], len(FREQUENCY), axis=0), "block")


def attenuator(loss_db):
    return two_port(s21=10 ** (-loss_db / 20), s12=10 ** (-loss_db / 20))


def blocks_of(stages, networks):
    """Every block of the amplifier's chain: the given stages and sections, lossless lines."""
    blocks = {"line": two_port(s21=1, s12=1)}
    blocks.update(stages)
    blocks.update(networks)
    return blocks


SECTIONS = {"match_in": 1.0, "match_12": 0.5, "match_23": 0.25, "match_3o": 0.75, "match_out": 2.0}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_matched_chain_has_no_mismatch_loss():
    gains = {"cell1": 2.0, "cell2": 3.0, "cell3": 4.0, "ce": 5.0}
    stages = {name: two_port(s21=gain) for name, gain in gains.items()}
    shares = budget(blocks_of(stages, {name: attenuator(loss) for name, loss in SECTIONS.items()}), 2)
    total = totals(shares)

    # the stages' reverse gain of 1e-7 moves these by under 1e-4 dB
    assert total["mag"] == pytest.approx(sum(20 * np.log10(g) for g in gains.values()), abs=1e-4)
    assert total["dissipation"] == pytest.approx(-sum(SECTIONS.values()), abs=1e-4)
    assert total["mismatch"] == pytest.approx(0, abs=1e-4)
    assert total["s21"] == pytest.approx(total["mag"] + total["dissipation"], abs=1e-4)
    assert shares["network_loss"]["match_out"] == pytest.approx(-2.0, abs=1e-4)


@pytest.mark.parametrize("reflecting", sorted(STAGES))
def test_reflecting_stage_loses_its_mismatch_and_the_shares_add_up(reflecting):
    stages = {name: two_port(s21=3.0) for name in STAGES}

    # A unilateral stage with S11 = 0.6 and S22 = 0 behind a matched chain
    # gets 1 - 0.36 of its MAG, which is |S21|^2 / (1 - 0.36).
    stages[reflecting] = two_port(s11=0.6, s21=3.0)
    shares = budget(blocks_of(stages, {name: attenuator(loss) for name, loss in SECTIONS.items()}), 2)
    total = totals(shares)

    assert shares["stage_mag"][reflecting] == pytest.approx(20 * np.log10(3) - 10 * np.log10(0.64),
                                                            abs=1e-4)
    assert total["mismatch"] == pytest.approx(10 * np.log10(0.64), abs=1e-4)
    assert total["s21"] == pytest.approx(total["mag"] + total["mismatch"] + total["dissipation"],
                                         abs=1e-4)
    assert CHAIN.count("line") == 8


# ----------------------------------------------------------------------------
# Worst point of the band
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lowest_at", [130, 150])
def test_band_minimum_in_either_order(lowest_at):
    s21_db = np.array([1.0, 12.0, 14.0, 12.0, 2.0])
    s21_db[list(FREQUENCY / GHZ).index(lowest_at)] = 11.0
    assert FREQUENCY[band_minimum(FREQUENCY, s21_db)] == lowest_at * GHZ


def test_sweep_without_the_band_fails():
    with pytest.raises(InputError):
        band_minimum(np.array([100.0, 110.0]) * GHZ, np.array([1.0, 2.0]))
