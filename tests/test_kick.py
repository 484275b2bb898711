# ----------------------------------------------------------------------------
# test_kick.py
# Envelope growth and ringing of known waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import printed_figures, run_module

STEP = 0.1e-12
TIME = np.arange(0, 2.0e-9 + STEP / 2, STEP)
RING = 170e9


def write(path, out, into, time=TIME, header=" time v(rf_out) v(rf_in)"):
    rows = "".join(f" {t:.10e} {a:.10e} {b:.10e}\n" for t, a, b in zip(time, out, into))
    path.write_text(header + "\n" + rows)
    return path


def ringing(growth_per_ns, amplitude, frequency=RING):
    rate = np.log(growth_per_ns) / 1e-9
    return amplitude * np.exp(rate * TIME) * np.sin(2 * np.pi * frequency * TIME)


def figures(path):
    result = run_module("koulane.kick", path)
    assert result.returncode == 0, result.stderr
    return printed_figures(result.stdout)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_growing_ring_gives_its_growth_and_frequency(tmp_path):
    # 0.9 ns apart, so a growth of 10 per 0.9 ns reads 10
    out = ringing(10 ** (1 / 0.9), 1e-5)
    values = figures(write(tmp_path / "kick.txt", out, 0.1 * out))

    assert values["growth"] == pytest.approx(10, rel=0.02)
    assert values["ring_ghz"] == pytest.approx(170, abs=0.5)
    assert values["ring_from_ns"] == pytest.approx(1.7)


def test_slow_decay_above_the_floor(tmp_path):
    out = ringing(0.5 ** (1 / 0.9), 1e-3, frequency=183e9)
    values = figures(write(tmp_path / "kick.txt", out, 0.5 * out))

    assert values["growth"] == pytest.approx(0.5, rel=0.02)
    assert values["ring_ghz"] == pytest.approx(183, abs=0.5)


def test_settled_ring_under_the_floor_reads_zero(tmp_path):
    out = ringing(1e-6, 1e-3, frequency=150e9)
    values = figures(write(tmp_path / "kick.txt", out, out))

    assert values["growth"] == 0
    assert values["late_uv_rf_out"] < 1
    assert values["ring_ghz"] == pytest.approx(150, abs=1)
    assert values["ring_from_ns"] == pytest.approx(0.03)


def test_drift_is_not_ringing(tmp_path):
    # A bias still settling by 20 uV a nanosecond, with no ringing at all
    drift = 20e-6 * TIME / 1e-9
    values = figures(write(tmp_path / "kick.txt", drift, drift))

    assert values["growth"] == 0
    assert values["late_uv_rf_out"] < 0.01


@pytest.mark.parametrize("growing", ["out", "in"])
def test_worst_node_in_either_order(tmp_path, growing):
    rising = ringing(3 ** (1 / 0.9), 1e-5)
    falling = ringing(0.2 ** (1 / 0.9), 1e-2, frequency=120e9)
    out, into = (rising, falling) if growing == "out" else (falling, rising)
    values = figures(write(tmp_path / "kick.txt", out, into))

    assert values["growth"] == pytest.approx(3, rel=0.02)
    assert values["ring_ghz"] == pytest.approx(170, abs=0.5)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run_module("koulane.kick", tmp_path / "kick.txt")
    assert result.returncode != 0
    assert "growth" not in result.stdout


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "kick.txt", ringing(1, 1e-5), ringing(1, 1e-5))
    path.write_text(path.read_text()[:-7])
    assert run_module("koulane.kick", path).returncode != 0


def test_short_run_fails(tmp_path):
    short = TIME < 1.5e-9
    path = write(tmp_path / "kick.txt", ringing(1, 1e-5)[short], ringing(1, 1e-5)[short],
                 time=TIME[short])
    assert run_module("koulane.kick", path).returncode != 0


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "kick.txt", ringing(1, 1e-5), ringing(1, 1e-5))
    lines = path.read_text().splitlines(keepends=True)
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("".join(lines))
    assert run_module("koulane.kick", path).returncode != 0


def test_wrong_nodes_fail(tmp_path):
    path = write(tmp_path / "kick.txt", ringing(1, 1e-5), ringing(1, 1e-5),
                 header=" time v(out) v(in)")
    assert run_module("koulane.kick", path).returncode != 0
