# ----------------------------------------------------------------------------
# test_ce.py
# CE stage post script on written bench outputs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, k_from_z, printed_figures, raw_touchstone, run_module
from koulane.stage import gma_peak, k_min

GHZ = 1e9


def ce_figures(*arguments, signoff_dir=None):
    result = run_module("koulane.ce", *arguments, signoff_dir=signoff_dir)
    assert result.returncode == 0, result.stderr
    return printed_figures(result.stdout), result.stderr


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_matched_stage_gives_closed_form_k_and_mag():
    values, _ = ce_figures(CASES / "ce_matched" / "ce.s2p")

    # With S11 = S22 = 0, K = (1 + x^2) / (2 x) for x = |S12 S21| and MAG is |S21|^2
    assert values["k_min"] == pytest.approx(1.25, abs=1e-4)
    assert values["k_min_ghz"] == 173
    assert values["mag_130_db"] == pytest.approx(5.9946, abs=1e-3)
    assert values["mag_140_db"] == pytest.approx(5.8986, abs=1e-3)
    assert values["mag_150_db"] == pytest.approx(5.6826, abs=1e-3)
    assert values["gma_peak_ghz"] == 127
    assert values["gma_peak_db"] == pytest.approx(6.0, abs=1e-3)

    # The lower dip at 40 GHz lies outside the judged range
    assert values["k_low_min"] == pytest.approx(1.10, abs=1e-4)
    assert values["k_low_min_ghz"] == 40


def test_matched_stage_agrees_with_z_parameter_route():
    values, _ = ce_figures(CASES / "ce_matched" / "ce.s2p")
    frequency, s = raw_touchstone(CASES / "ce_matched" / "ce.s2p")
    k = k_from_z(s)
    judged = frequency >= 100 * GHZ

    assert values["k_min"] == pytest.approx(k[judged].min(), abs=1e-5)


def test_reflecting_stage_gives_msg_where_k_is_under_1():
    values, messages = ce_figures(CASES / "ce_reflecting" / "ce.s2p")

    # S11 = S22 = 0.8 and S12 S21 = 0.2 give K = -0.216, and MSG is |S21|^2 / 0.2
    assert "mag_150_db" not in values
    assert "K is under 1 at 150 GHz" in messages
    assert values["msg_150_db"] == pytest.approx(5.6826 + 10 * np.log10(5), abs=1e-3)
    assert values["k_min"] == pytest.approx(-0.216, abs=1e-4)
    assert 145 <= values["k_min_ghz"] <= 155
    assert values["mag_130_db"] == pytest.approx(5.9946, abs=1e-3)


def test_reads_signoff_dir_by_default():
    values, _ = ce_figures(signoff_dir=CASES / "ce_matched")
    assert values["k_min"] == pytest.approx(1.25, abs=1e-4)


# ----------------------------------------------------------------------------
# Worst points in both sweep orders
# ----------------------------------------------------------------------------

def two_dips():
    """K of 1.25 at 173 GHz and 1.30 at 260 GHz, from the matched case."""
    frequency, s = raw_touchstone(CASES / "ce_matched" / "ce.s2p")
    return frequency, s


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_k_min_is_found_in_both_orders(order):
    frequency, s = two_dips()

    value, at = k_min(frequency[order], s[order], 100 * GHZ, 300 * GHZ)
    assert value == pytest.approx(1.25, abs=1e-4)
    assert at == 173 * GHZ


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_k_min_of_the_higher_dip_alone(order):
    frequency, s = two_dips()

    value, at = k_min(frequency[order], s[order], 200 * GHZ, 300 * GHZ)
    assert value == pytest.approx(1.30, abs=1e-4)
    assert at == 260 * GHZ


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_gma_peak_is_found_in_both_orders(order):
    frequency, s = two_dips()

    # A second gain peak of 5.9 dB at 220 GHz, with |S12 S21| and so K kept
    s = s.copy()
    bump = np.abs(frequency - 220 * GHZ) < 0.5 * GHZ
    old = np.abs(s[bump, 1, 0])
    new = 10**(5.9 / 20)
    s[bump, 1, 0] *= new / old
    s[bump, 0, 1] *= old / new

    at, value = gma_peak(frequency[order], s[order], 100 * GHZ, 300 * GHZ)
    assert at == 127 * GHZ
    assert value == pytest.approx(6.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def matched_text():
    return (CASES / "ce_matched" / "ce.s2p").read_text()


def garbled(text):
    lines = text.splitlines()
    fields = lines[150].split()
    fields[3] = fields[3][:4] + "x" + fields[3][5:]
    lines[150] = " " + "  ".join(fields)
    return "\n".join(lines) + "\n"


def without_point(text, index):
    lines = text.splitlines()
    return "\n".join(lines[:4 + index] + lines[5 + index:]) + "\n"


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "empty file"),
    (matched_text()[:-60], "truncated"),
    (garbled(matched_text()), "not a finite number"),
    (without_point(matched_text(), 129), "uneven sweep"),
    (matched_text().replace("# Hz S RI R 50", "# Hz S MA R 50"), "option line"),
])
def test_fails_on_broken_input(tmp_path, text, message):
    path = tmp_path / "ce.s2p"
    if text is not None:
        path.write_text(text)
    result = run_module("koulane.ce", path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_fails_on_narrow_sweep():
    result = run_module("koulane.ce", CASES / "ce_narrow" / "ce.s2p")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover 1 to 300 GHz" in result.stderr


def test_fails_without_input():
    result = run_module("koulane.ce")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
