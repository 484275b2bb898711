# ----------------------------------------------------------------------------
# test_sparam.py
# Touchstone reader and the sparam post script
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import (CASES, k_from_z, printed_figures, raw_touchstone, raw_wrdata,
                      run_module, u_from_k)
from koulane.inputs import InputError, read_touchstone, read_wrdata

BROKEN = {
    "bad_truncated.s2p": "truncated",
    "bad_short_row.s2p": "truncated row",
    "bad_extra_column.s2p": "garbled row",
    "bad_text.s2p": "not a finite number",
    "bad_nan.s2p": "not a finite number",
    "bad_order.s2p": "not strictly increasing",
    "bad_missing_point.s2p": "points are missing",
    "bad_no_option.s2p": "option line",
    "bad_option_ma.s2p": "option line",
    "bad_reference.s2p": "option line",
    "bad_no_rows.s2p": "no data rows",
}


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_keeps_touchstone_column_order():
    network = read_touchstone(CASES / "amp.s2p")
    frequency, s = raw_touchstone(CASES / "amp.s2p")

    assert len(network.f) == 300
    np.testing.assert_array_equal(network.s, s)
    at_150 = np.argmin(np.abs(network.f - 150e9))
    assert 20 * np.log10(abs(network.s[at_150, 1, 0])) == pytest.approx(15.121320, abs=1e-5)
    assert 20 * np.log10(abs(network.s[at_150, 0, 1])) == pytest.approx(-35, abs=1e-5)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_reader_refuses_broken_file(name):
    with pytest.raises(InputError, match=BROKEN[name]):
        read_touchstone(CASES / name)


def test_reader_refuses_missing_and_empty_files(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        read_touchstone(tmp_path / "absent.s2p")
    empty = tmp_path / "empty.s2p"
    empty.write_text("")
    with pytest.raises(InputError, match="empty"):
        read_touchstone(empty)


def test_wrdata_reader_matches_columns():
    frequency, s = read_wrdata(CASES / "cell_exact" / "bare.txt", 3)
    raw_frequency, raw_s = raw_wrdata(CASES / "cell_exact" / "bare.txt", 3)

    assert s.shape == (31, 3, 3)
    np.testing.assert_array_equal(frequency, raw_frequency)
    np.testing.assert_array_equal(s, raw_s)


def test_wrdata_reader_takes_a_block_of_a_larger_sweep(tmp_path):
    lines = (CASES / "cell_exact" / "bare.txt").read_text().splitlines()
    header = lines[1]
    for old, new in (("3", "5"), ("2", "4"), ("1", "3")):
        header = header.replace(old, new)
    block = tmp_path / "block.txt"
    block.write_text("\n".join([lines[0], header] + lines[2:]) + "\n")

    assert "S_3_3" in header and "S_5_5" in header
    np.testing.assert_array_equal(read_wrdata(block, 3)[1],
                                  read_wrdata(CASES / "cell_exact" / "bare.txt", 3)[1])


def test_wrdata_reader_refuses_broken_files(tmp_path):
    lines = (CASES / "cell_exact" / "bare.txt").read_text().splitlines()

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:100]]) + "\n")
    with pytest.raises(InputError, match="truncated row"):
        read_wrdata(cut, 3)

    with pytest.raises(InputError, match="header"):
        read_wrdata(CASES / "cell_exact" / "series.txt", 3)

    column_major = tmp_path / "column_major.txt"
    header = lines[1].replace("S_1_2", "S_x").replace("S_2_1", "S_1_2").replace("S_x", "S_2_1")
    column_major.write_text("\n".join([lines[0], header] + lines[2:]) + "\n")
    with pytest.raises(InputError, match="header"):
        read_wrdata(column_major, 3)

    garbled = tmp_path / "garbled.txt"
    bad_row = lines[5].replace("e-01", "e-0l", 1)
    garbled.write_text("\n".join(lines[:5] + [bad_row] + lines[6:]) + "\n")
    with pytest.raises(InputError, match="not a finite number"):
        read_wrdata(garbled, 3)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_sparam_figures_of_known_sweep():
    result = run_module("koulane.sparam", CASES / "amp.s2p")
    assert result.returncode == 0, result.stderr
    values = printed_figures(result.stdout)

    # Band extremes typed from the generator's formulas
    assert values["s21_min_db"] == pytest.approx(15.121320, abs=1e-5)
    assert values["s21_min_ghz"] == 150
    assert values["s21_140_db"] == pytest.approx(15.897777, abs=1e-5)
    assert values["s11_max_db"] == pytest.approx(-10.585786, abs=1e-5)
    assert values["s22_max_db"] == pytest.approx(-8.939340, abs=1e-5)

    frequency, s = raw_touchstone(CASES / "amp.s2p")
    k = k_from_z(s)
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    center = np.argmin(np.abs(frequency - 140e9))
    u = u_from_k(s[center])
    assert values["k_min"] == pytest.approx(k.min(), abs=1e-6)
    assert values["k_min_ghz"] == frequency[np.argmin(k)] / 1e9
    assert values["delta_max"] == pytest.approx(delta.max(), abs=1e-6)
    assert values["u_140_db"] == pytest.approx(10 * np.log10(u), abs=1e-6)
    assert values["gmax_140_db"] == pytest.approx(
        10 * np.log10(2 * u - 1 + 2 * np.sqrt(u * (u - 1))), abs=1e-6)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_sparam_fails_on_broken_file(name):
    result = run_module("koulane.sparam", CASES / name)

    assert result.returncode != 0
    assert result.stdout == ""
    assert BROKEN[name] in result.stderr


@pytest.mark.parametrize("name, message", [
    ("amp_narrow.s2p", "does not cover 1 to 300 GHz"),
    ("amp_off_grid.s2p", "no point at 130 GHz"),
    ("absent.s2p", "cannot be read"),
])
def test_sparam_fails_on_short_or_missing_sweep(name, message):
    result = run_module("koulane.sparam", CASES / name)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_sparam_reads_signoff_dir_by_default(tmp_path):
    shutil.copy(CASES / "amp.s2p", tmp_path / "koulane.s2p")
    result = run_module("koulane.sparam", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["s21_min_db"] == pytest.approx(15.121320, abs=1e-5)

    unset = run_module("koulane.sparam")
    assert unset.returncode != 0
    assert unset.stdout == ""


def test_sparam_writes_plot(tmp_path):
    picture = tmp_path / "sparam.png"
    result = run_module("koulane.sparam", CASES / "amp.s2p", "--plot", picture)

    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
