# ----------------------------------------------------------------------------
# test_cell.py
# Cell post script on written bench outputs
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import (CASES, k_from_z, printed_figures, raw_wrdata, run_module, s_of_y,
                      u_from_k, y_of_s)
from koulane.rfba import gmax_embeddings

OMEGA = 2 * np.pi * 140e9
FILES = ("bare.txt", "passive.txt", "series.txt", "cell.txt", "cell_area.txt")


def cell_figures(folder=None, signoff_dir=None):
    arguments = [] if folder is None else [folder]
    result = run_module("koulane.cell", *arguments, signoff_dir=signoff_dir)
    assert result.returncode == 0, result.stderr
    return printed_figures(result.stdout), result.stderr


def inductor(inductance):
    """Project Q = 15 inductor model at 140 GHz, where its shunt resistor is 16.7 omega L."""
    core = 1j * OMEGA * inductance
    shunt = 16.7 * OMEGA * inductance
    return OMEGA * inductance / 150 + core * shunt / (core + shunt)


# ----------------------------------------------------------------------------
# Figures of written cases
# ----------------------------------------------------------------------------

def test_exact_embedding_gives_zero_error():
    values, _ = cell_figures(CASES / "cell_exact")

    assert values["eq_error_db"] < 1e-3
    assert values["area_s21_db"] == pytest.approx(-0.3, abs=1e-4)
    assert not any(name.startswith("msg_") for name in values)


def test_implemented_embedding_figures():
    values, _ = cell_figures(CASES / "cell_exact")

    # L_s of 25 pH plus a 5 pH lead, and C_p of 200 fF in series with L_p of 40 pH
    x_s = (inductor(25e-12) + 1j * OMEGA * 5e-12).imag
    b_p = (1 / (1 / (1j * OMEGA * 200e-15) + inductor(40e-12))).imag
    assert values["xs_cell_ohm"] == pytest.approx(x_s, abs=1e-4)
    assert values["bp_cell_ms"] == pytest.approx(b_p * 1e3, abs=1e-4)


def test_device_and_equation_figures():
    values, _ = cell_figures(CASES / "cell_exact")
    frequency, bare = raw_wrdata(CASES / "cell_exact" / "bare.txt", 3)
    center = np.argmin(np.abs(frequency - 140e9))
    device = y_of_s(bare[center])[:2, :2]

    u = u_from_k(s_of_y(device))
    assert values["u_db"] == pytest.approx(10 * np.log10(u), abs=1e-5)
    assert values["gmax_db"] == pytest.approx(
        10 * np.log10(2 * u - 1 + 2 * np.sqrt(u * (u - 1))), abs=1e-5)

    # The case's only collector-emitter element is C_ce of 10 fF
    x_s, b_p = min(gmax_embeddings(device, OMEGA * 10e-15), key=lambda pair: abs(pair[0]))
    assert values["xs_eq_ohm"] == pytest.approx(x_s, abs=1e-3)
    assert values["bp_eq_ms"] == pytest.approx(b_p * 1e3, abs=1e-3)


def test_cell_stability_figures():
    values, _ = cell_figures(CASES / "cell_exact")
    frequency, s = raw_wrdata(CASES / "cell_exact" / "cell.txt", 2)
    k = k_from_z(s)
    stable_range = (frequency >= 100e9) & (frequency <= 150e9)
    band = (frequency >= 130e9) & (frequency <= 150e9)
    center = np.argmin(np.abs(frequency - 140e9))
    gain = np.abs(s[center, 1, 0] / s[center, 0, 1]) * (k[center] - np.sqrt(k[center]**2 - 1))

    assert values["k_min"] == pytest.approx(k[stable_range].min(), abs=1e-5)
    assert values["k_140"] == pytest.approx(k[center], abs=1e-5)
    assert values["k_band_min"] == pytest.approx(k[band].min(), abs=1e-5)
    assert values["mag_140_db"] == pytest.approx(10 * np.log10(gain), abs=1e-5)


# Both cases have K dips of 1.3 and 1.15 at 110 and 140 GHz and MAG bumps of
# 7 and 6 dB at 160 and 190 GHz, in swapped order. With S11 = S22 = 0, K is
# (1 + x^2) / 2x for x = |S12 S21| and MAG is |S21|^2.
@pytest.mark.parametrize("case, k_min_ghz, peak_ghz, k_140", [
    ("cell_known_a", 140, 160, 1.15),
    ("cell_known_b", 110, 190, 1.3),
])
def test_known_two_port(case, k_min_ghz, peak_ghz, k_140):
    values, messages = cell_figures(CASES / case)
    frequency, s = raw_wrdata(CASES / case / "cell.txt", 2)
    at = np.argmin(np.abs(frequency - k_min_ghz * 1e9))
    x = np.abs(s[at, 0, 1] * s[at, 1, 0])

    assert (1 + x**2) / (2 * x) == pytest.approx(1.15, abs=1e-6)
    assert values["k_min"] == pytest.approx(1.15, abs=1e-5)
    assert values["k_min_ghz"] == k_min_ghz
    assert values["k_140"] == pytest.approx(k_140, abs=1e-5)
    assert values["mag_130_db"] == pytest.approx(3.2, abs=1e-5)
    assert values["mag_140_db"] == pytest.approx(3.6, abs=1e-5)
    assert values["mag_150_db"] == pytest.approx(4.0, abs=1e-5)

    # The 19 dB MSG above 200 GHz, where K is under 1, is not a Gma peak
    assert values["gma_peak_ghz"] == peak_ghz
    assert values["gma_peak_db"] == pytest.approx(7.0, abs=1e-5)
    assert "MSG" not in messages


def test_offset_cell_gives_known_error():
    values, _ = cell_figures(CASES / "cell_offset")

    # -0.5 dB at 130 GHz in the band, +0.9 dB at 120 GHz outside it
    assert values["eq_error_db"] == pytest.approx(0.5, abs=1e-3)


def test_unstable_cell_gives_msg_instead_of_mag():
    values, messages = cell_figures(CASES / "cell_unstable")
    frequency, s = raw_wrdata(CASES / "cell_unstable" / "cell.txt", 2)
    center = np.argmin(np.abs(frequency - 140e9))

    assert "mag_140_db" not in values
    assert "K is under 1 at 140 GHz, so MSG is given" in messages
    assert values["k_140"] < 1
    assert values["k_min"] < 1
    assert values["msg_140_db"] == pytest.approx(
        10 * np.log10(abs(s[center, 1, 0] / s[center, 0, 1])), abs=1e-5)


def test_cell_without_stable_point_fails():
    result = run_module("koulane.cell", CASES / "cell_never_stable")

    assert result.returncode != 0
    assert "gma_peak_ghz" not in result.stdout
    assert "there is no Gma peak" in result.stderr


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def broken_copy(tmp_path, name, text=None):
    for file in FILES:
        shutil.copy(CASES / "cell_exact" / file, tmp_path / file)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    return tmp_path


def without_last_row(name):
    lines = (CASES / "cell_exact" / name).read_text().splitlines()
    return "\n".join(lines[:-1]) + "\n"


def cut_last_row(name):
    text = (CASES / "cell_exact" / name).read_text()
    return text[:len(text) - 40]


def garbled(name):
    lines = (CASES / "cell_exact" / name).read_text().splitlines()
    lines[11] = lines[11].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


# The passive file written with the header of a three-port
def header_of(name, ports):
    lines = (CASES / "cell_exact" / name).read_text().splitlines()
    names = ["frequency"] + [f"S_{row}_{column}" for row in range(1, ports + 1)
                             for column in range(1, ports + 1) for _ in (0, 1)]
    lines[1] = " ".join(names)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, text, message", [
    ("series.txt", None, "series.txt: cannot be read"),
    ("cell_area.txt", None, "cell_area.txt: cannot be read"),
    ("bare.txt", cut_last_row("bare.txt"), "bare.txt: truncated"),
    ("passive.txt", without_last_row("passive.txt"), "passive.txt: frequencies differ"),
    ("cell.txt", cut_last_row("cell.txt"), "cell.txt: truncated"),
    ("cell.txt", garbled("cell.txt"), "cell.txt:12: garbled row"),
    ("passive.txt", header_of("passive.txt", 3), "passive.txt:2: header is not"),
    ("series.txt", "", "series.txt: empty"),
])
def test_cell_fails_on_broken_input(tmp_path, name, text, message):
    result = run_module("koulane.cell", broken_copy(tmp_path, name, text))

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cell_fails_on_narrow_sweep():
    result = run_module("koulane.cell", CASES / "cell_narrow")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover 100 to 300 GHz" in result.stderr


def test_cell_reads_signoff_dir_by_default():
    values, _ = cell_figures(signoff_dir=CASES / "cell_offset")
    assert values["eq_error_db"] == pytest.approx(0.5, abs=1e-3)

    unset = run_module("koulane.cell")
    assert unset.returncode != 0
    assert unset.stdout == ""
