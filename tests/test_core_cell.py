# ----------------------------------------------------------------------------
# test_core_cell.py
# Post script of the drawn-core cell testbench
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import CASES, k_from_z, printed_figures, raw_touchstone, run_module


def core_cell_figures(*arguments, signoff_dir=None):
    result = run_module("koulane.core_cell", *arguments, signoff_dir=signoff_dir)
    assert result.returncode == 0, result.stderr
    return printed_figures(result.stdout)


def test_figures_of_known_sweep():
    values = core_cell_figures(CASES / "amp.s2p")
    frequency, s = raw_touchstone(CASES / "amp.s2p")
    k = k_from_z(s)

    # lowest K from 100 to 150 GHz, and its place
    inside = (frequency >= 100e9) & (frequency <= 150e9)
    lowest = np.argmin(np.where(inside, k, np.inf))
    assert values["k_min"] == pytest.approx(k[lowest], abs=1e-6)
    assert values["k_min_ghz"] == frequency[lowest] / 1e9
    assert values["k_140"] == pytest.approx(k[np.argmin(np.abs(frequency - 140e9))], abs=1e-6)

    # MAG where K is at least 1, MSG where it is not
    for target in (130, 140, 150):
        index = np.argmin(np.abs(frequency - target * 1e9))
        ratio = np.abs(s[index, 1, 0] / s[index, 0, 1])
        if k[index] >= 1:
            expected = 10 * np.log10(ratio * (k[index] - np.sqrt(k[index]**2 - 1)))
            assert values[f"mag_{target}_db"] == pytest.approx(expected, abs=1e-5)
        else:
            assert values[f"msg_{target}_db"] == pytest.approx(10 * np.log10(ratio), abs=1e-5)


def write_attenuator(path, peak_ghz):
    """Matched reciprocal attenuator whose loss is least at peak_ghz, where K is lowest."""
    frequency = np.arange(1, 301) * 1e9
    gain = 0.5 + 0.3 * np.exp(-((frequency / 1e9 - peak_ghz) / 20)**2)
    lines = ["# Hz S RI R 50"]
    for point, value in zip(frequency, gain):
        lines.append(f"{point:.6e} 0 0 {value:.9f} 0 {value:.9f} 0 0 0")
    path.write_text("\n".join(lines) + "\n")
    return 0.5 + 0.3


@pytest.mark.parametrize("peak_ghz", [110, 145])
def test_lowest_k_is_found_at_either_end_of_the_range(tmp_path, peak_ghz):
    path = tmp_path / "attenuator.s2p"
    gain = write_attenuator(path, peak_ghz)
    values = core_cell_figures(path)

    # K of a matched attenuator is (1 + |S21|^4) / (2 |S21|^2)
    assert values["k_min"] == pytest.approx((1 + gain**4) / (2 * gain**2), abs=1e-6)
    assert values["k_min_ghz"] == peak_ghz
    assert values["mag_140_db"] < 0


@pytest.mark.parametrize("name, message", [
    ("amp_narrow.s2p", "does not cover 100 to 300 GHz"),
    ("bad_truncated.s2p", "truncated"),
    ("bad_nan.s2p", "not a finite number"),
    ("absent.s2p", "cannot be read"),
])
def test_fails_on_broken_or_short_sweep(name, message):
    result = run_module("koulane.core_cell", CASES / name)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_reads_signoff_dir_by_default(tmp_path):
    shutil.copy(CASES / "amp.s2p", tmp_path / "core_cell.s2p")
    values = core_cell_figures(signoff_dir=tmp_path)
    assert values == core_cell_figures(CASES / "amp.s2p")

    unset = run_module("koulane.core_cell")
    assert unset.returncode != 0
    assert unset.stdout == ""
