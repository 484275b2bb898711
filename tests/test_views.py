# ----------------------------------------------------------------------------
# test_views.py
# Touchstone summary and trim record readers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, k_from_z, raw_touchstone
from koulane.inputs import InputError
from koulane.views import (EXTRACTED_MARK, rise_text, rising_failures, touchstone_figures,
                           touchstone_table, trim_run)

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SLOW_HOT = {"name": "slow_hot", "process": "ss", "vdd": 1.14, "temp": 85,
            "res": "wcs", "cap": "wcs", "hbt": "wcs"}


# ----------------------------------------------------------------------------
# Touchstone figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, s21_ghz, k_ghz", [
    ("view_known_a.s2p", 133, 280),
    ("view_known_b.s2p", 146, 20),
])
def test_lowest_s21_and_k_of_known_cases(name, s21_ghz, k_ghz):
    values = touchstone_figures(CASES / name)

    # the 6 dB points at 120 and 160 GHz lie outside the band
    assert values["s21_min_db"] == pytest.approx(11.5, abs=1e-5)
    assert values["s21_min_ghz"] == s21_ghz
    assert values["k_min"] == pytest.approx(1.2, abs=1e-5)
    assert values["k_min_ghz"] == k_ghz


def test_figures_agree_with_an_independent_k():
    values = touchstone_figures(CASES / "amp.s2p")
    frequency, s = raw_touchstone(CASES / "amp.s2p")
    k = k_from_z(s)

    assert values["s21_min_db"] == pytest.approx(15.121320, abs=1e-5)
    assert values["s21_min_ghz"] == 150
    assert values["k_min"] == pytest.approx(k.min(), abs=1e-6)
    assert values["k_min_ghz"] == frequency[np.argmin(k)] / 1e9


@pytest.mark.parametrize("name, message", [
    ("absent.s2p", "cannot be read"),
    ("bad_truncated.s2p", "truncated"),
    ("amp_narrow.s2p", "does not cover 1 to 300 GHz"),
    ("amp_off_grid.s2p", "no point at 130 GHz"),
])
def test_figures_refuse_missing_and_broken_files(name, message):
    with pytest.raises(InputError, match=message):
        touchstone_figures(CASES / name)


def test_table_lists_every_failed_file():
    files = [(CASES / "view_known_a.s2p", "signoff/koulane.toml", None),
             (CASES / "absent.s2p", "signoff/koulane.toml", None),
             (CASES / "bad_truncated.s2p", "benches/crossed.toml", None),
             (CASES / "amp.s2p", "benches/crossed.toml", "no file from the run")]
    lines, failures = touchstone_table(files)

    assert len(lines) == 2 + len(files)
    assert lines[2] == "| view_known_a.s2p | signoff/koulane.toml | 11.50 | 133 | 1.200 | 280 |"
    assert all(line.endswith("| failed | failed | failed | failed |") for line in lines[3:])
    assert len(failures) == 3
    assert "cannot be read" in failures[0]
    assert "truncated" in failures[1]
    assert failures[2] == "amp.s2p: no file from the run"


# ----------------------------------------------------------------------------
# Trim runs
# ----------------------------------------------------------------------------

def write_run(out, bench, name, deck, log="vc_peak_v = 1.412\n", extracted=True):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(
        ("* The cells of bench\n" + (EXTRACTED_MARK if extracted else "* core") + "\n"))
    return folder


SWING_DECK = "* run at tt, 1.26 V, 27 C\n.param vdd=1.26\n.param trim_code=2.0\n.end\n" \
             ".param trim_code=2.0\n"


def test_trim_run_reads_its_figures(tmp_path):
    write_run(tmp_path, "swing", "tt_trim_code_2.0_vdd_1.26", SWING_DECK)
    assert trim_run(tmp_path, "swing", TT, 2, 1.26) == {"vc_peak_v": 1.412}


def test_trim_run_reads_post_script_figures(tmp_path):
    deck = "* run at tt, 1.2 V, 27 C\n.param trim_code=1.0\n"
    folder = write_run(tmp_path, "sparam", "tt_trim_code_1.0", deck, log="vb_rf_v = 0.91\n")
    (folder / "post.log").write_text("s21_min_db = 11.8\ns21_min_ghz = 130\ns21_140_db = 16.2\n")

    assert trim_run(tmp_path, "sparam", TT, 1) == {
        "s21_min_db": 11.8, "s21_min_ghz": 130, "s21_140_db": 16.2}


@pytest.mark.parametrize("deck, log, extracted, message", [
    (SWING_DECK.replace("trim_code=2.0\n.end", "trim_code=0.0\n.end"), "vc_peak_v = 1.4\n", True,
     "trim_code is not set to 2"),
    (SWING_DECK.replace("1.26 V", "1.2 V"), "vc_peak_v = 1.4\n", True, "not 1.26 V"),
    (SWING_DECK, "vc_cell1_v = 1.4\n", True, "no vc_peak_v"),
    (SWING_DECK, "vc_peak_v = 1.4\n", False, "not the extracted one"),
])
def test_trim_run_refuses_a_wrong_or_empty_run(tmp_path, deck, log, extracted, message):
    write_run(tmp_path, "swing", "tt_trim_code_2.0_vdd_1.26", deck, log, extracted)
    with pytest.raises(InputError, match=message):
        trim_run(tmp_path, "swing", TT, 2, 1.26)


BIAS_LOG = "iref_ua = 55\nic_cell1_ma = 6\nic_cell2_ma = 6\nic_cell3_ma = 6\nic_ce_ma = 10\n" \
           "power_mw = 40\n"


@pytest.mark.parametrize("heading, message", [
    ("* run at ss, 1.14 V, 85 C, res wcs, cap wcs, hbt bcs", "not a run at slow_hot"),
    ("* run at ss, 1.14 V, -20 C, res wcs, cap wcs, hbt wcs", "not a run at slow_hot"),
    ("* run at ss, 1.14 V, 85 C", "not a run at slow_hot"),
    ("* run at ss, 1.26 V, 85 C, res wcs, cap wcs, hbt wcs", "not 1.14 V"),
    ("* bias deck", "no corner heading"),
])
def test_trim_run_knows_its_corner_from_the_heading(tmp_path, heading, message):
    good = write_run(tmp_path / "good", "bias", "slow_hot_trim_code_3.0",
                     "* run at ss, 1.14 V, 85 C, res wcs, cap wcs, hbt wcs\n.param trim_code=3.0\n",
                     BIAS_LOG)
    assert trim_run(good.parents[2], "bias", SLOW_HOT, 3)["iref_ua"] == 55

    write_run(tmp_path / "bad", "bias", "slow_hot_trim_code_3.0",
              f"{heading}\n.param trim_code=3.0\n", BIAS_LOG)
    with pytest.raises(InputError, match=message):
        trim_run(tmp_path / "bad", "bias", SLOW_HOT, 3)


def test_trim_run_fails_without_its_folder(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        trim_run(tmp_path, "bias", TT, 3)


def test_currents_must_rise_with_the_code():
    figures = ("iref_ua", "ic_cell1_ma", "ic_cell2_ma", "ic_cell3_ma", "ic_ce_ma")
    results = {("tt", code, "bias"): {name: 10.0 + code for name in figures}
               for code in range(4)}
    assert rising_failures(results, ["tt"]) == []

    assert rise_text(results, ["tt"])[0] == (
        "From code 00 to 11 the reference rises by 30.0 to 30.0 percent over the corners, "
        "and the stage currents by 30.0 to 30.0 percent.")

    results["tt", 2, "bias"]["ic_ce_ma"] = 11.0
    assert rising_failures(results, ["tt"]) == [
        "tt: ic_ce_ma does not rise from code 01 (11) to 10 (11)"]
