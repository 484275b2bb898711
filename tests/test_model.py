# ----------------------------------------------------------------------------
# test_model.py
# Cascade, noise, compression and bandwidth of the model on known answers
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, s_of_y
from koulane.cascade import (BOLTZMANN, T0, DriveCurve, bandwidth_3db,
                             cascaded_noise_factor, chain, chain_sweep, db_power,
                             embed_stage, noise_factor_from_input_noise,
                             output_compression_point, passive_noise_factor,
                             port_run_s, remove_series_capacitors)
from koulane.inputs import InputError, read_port_run, read_touchstone
from koulane.model import fundamental

CHAIN = CASES / "model_chain"
GHZ = 1e9


def run_model(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "koulane.model", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

def test_matched_attenuators_cascade_to_the_sum_of_their_losses():
    first = read_touchstone(CHAIN / "attenuator_3db.s2p")
    second = read_touchstone(CHAIN / "attenuator_6db.s2p")
    for blocks in ([first, second], [second, first]):
        s = chain(blocks).s
        assert 20 * np.log10(np.abs(s[:, 1, 0])) == pytest.approx(-9.0, abs=1e-6)
        assert np.abs(s[:, 0, 0]) == pytest.approx(0, abs=1e-9)

        # delays of 2 and 5 ps add up too, which a swapped sign would not
        phase = np.exp(-2j * np.pi * first.f * 7e-12)
        assert s[:, 1, 0] / np.abs(s[:, 1, 0]) == pytest.approx(phase, abs=1e-6)


@pytest.mark.parametrize("order", [("stage_a", "stage_b"), ("stage_b", "stage_a")])
def test_two_stage_amplifier_gives_its_closed_form_s21(order):
    first, second = (read_touchstone(CHAIN / f"{name}.s2p") for name in order)
    s21 = chain([first, second]).s[:, 1, 0]

    # unilateral stages: S21 = S21a S21b / (1 - S22a S11b)
    expected = (first.s[:, 1, 0] * second.s[:, 1, 0]
                / (1 - first.s[:, 1, 1] * second.s[:, 0, 0]))
    assert s21 == pytest.approx(expected, rel=1e-9)


def test_port_runs_give_back_the_s_matrix():
    s = np.array([[[0.2 + 0.1j, 0.05], [1.5 - 2j, -0.3j]]])
    runs = [(s[:, :, column] + np.eye(2)[column]) / 2 for column in range(2)]
    assert port_run_s(runs, [[0], [1]]) == pytest.approx(s, abs=1e-12)


def test_series_capacitor_comes_off_a_port():
    frequency = np.array([140 * GHZ])
    capacitance = 1e-12
    z = np.array([[[30 + 5j, 10 - 2j], [80 + 40j, 45 - 10j]]])
    with_capacitor = z + np.diag([1, 1]) / (1j * 2 * np.pi * frequency[0] * capacitance)
    identity = np.eye(2)
    s_with = (with_capacitor - 50 * identity) @ np.linalg.inv(with_capacitor + 50 * identity)
    s_without = (z - 50 * identity) @ np.linalg.inv(z + 50 * identity)
    assert remove_series_capacitors(s_with, frequency, capacitance) == pytest.approx(
        s_without, abs=1e-9)


def test_stage_embedding_matches_the_open_circuit_z_of_the_whole_network():
    # A four-node active network, input, output, p and e, with unequal entries
    y_four = np.array([[[0.02 + 0.01j, -0.001j, -0.004, -0.01],
                        [0.08 - 0.03j, 0.015 + 0.02j, -0.002j, -0.03],
                        [-0.004, -0.002j, 0.006 + 0.012j, -0.001],
                        [-0.03, -0.02, -0.001, 0.05 + 0.01j]]])
    z_parallel = np.array([3 + 30j])
    z_series = np.array([0.5 + 25j])

    # route apart: add the branches by hand and keep the ports' Z entries
    y_whole = y_four.copy()
    y_whole[0, 2, 2] += 1 / z_parallel[0]
    y_whole[0, 1, 1] += 1 / z_parallel[0]
    y_whole[0, 1, 2] -= 1 / z_parallel[0]
    y_whole[0, 2, 1] -= 1 / z_parallel[0]
    y_whole[0, 3, 3] += 1 / z_series[0]
    z_ports = np.linalg.inv(y_whole)[:, :2, :2]
    expected = s_of_y(np.linalg.inv(z_ports))

    s_four = s_of_y(y_four)
    assert embed_stage(s_four, z_parallel, z_series, base=1) == pytest.approx(expected, abs=1e-9)

    # the branch on the other node gives another answer
    assert not np.allclose(embed_stage(s_four, z_parallel, z_series, base=0), expected,
                           atol=1e-3)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_cascaded_noise_figure_of_two_stages_in_both_orders():
    quiet = (10**(1.5 / 10), 10**(12 / 10))
    loud = (10**(6 / 10), 10**(4 / 10))
    assert cascaded_noise_factor([quiet, loud]) == pytest.approx(
        quiet[0] + (loud[0] - 1) / quiet[1], rel=1e-12)
    assert cascaded_noise_factor([loud, quiet]) == pytest.approx(
        loud[0] + (quiet[0] - 1) / loud[1], rel=1e-12)
    assert 10 * np.log10(cascaded_noise_factor([quiet, loud])) == pytest.approx(2.0429, abs=1e-3)
    assert 10 * np.log10(cascaded_noise_factor([loud, quiet])) == pytest.approx(6.1756, abs=1e-3)


def test_attenuator_at_290_kelvin_has_its_loss_as_noise_factor():
    assert passive_noise_factor(0.5, T0) == pytest.approx(2.0, rel=1e-12)
    assert passive_noise_factor(0.5, 2 * T0) == pytest.approx(3.0, rel=1e-12)


def test_input_noise_of_the_source_resistor_doubles_the_noise_factor():
    resistance = 73.0
    density = np.sqrt(4 * BOLTZMANN * T0 * resistance)
    assert noise_factor_from_input_noise(density, resistance) == pytest.approx(2.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

A1 = 4.0
A3 = 2.5
R = 50.0


def cubic_curve(name, source_resistance=R, load_resistance=R):
    """Drive curve of y = a1 x - a3 x^3, its fundamental taken from waveforms."""
    time = np.arange(0, 20 / (140 * GHZ), 0.2e-12)
    available, delivered = [], []
    for amplitude in 0.01 * 10**(np.arange(0, 87) * 0.5 / 20):
        source = amplitude * np.sin(2 * np.pi * 140 * GHZ * time)
        drive = source / 2
        output = A1 * drive - A3 * drive**3
        available.append(fundamental(time, source)**2 / (8 * source_resistance))
        delivered.append(fundamental(time, output)**2 / (2 * load_resistance))
    return DriveCurve(db_power(available), db_power(delivered), name)


def cubic_output_p1db():
    """Closed form: a1 - 3/4 a3 A^2 = a1 10^(-1/20) at the stage input amplitude A."""
    drop = 10**(-1 / 20)
    amplitude = np.sqrt((1 - drop) * A1 / (0.75 * A3))
    return float(db_power((A1 * amplitude * drop)**2 / (2 * R)))


def test_fundamental_of_a_cubic_is_its_closed_form():
    time = np.arange(0, 20 / (140 * GHZ), 0.2e-12)
    x = 0.3 * np.sin(2 * np.pi * 140 * GHZ * time + 0.4)
    assert fundamental(time, A1 * x - A3 * x**3) == pytest.approx(
        A1 * 0.3 - 0.75 * A3 * 0.3**3, rel=1e-4)


def test_compression_point_of_a_cubic_stage():
    input_dbm, output_dbm = chain_sweep([0.0, 0.0], [cubic_curve("cubic")])
    assert output_compression_point(input_dbm, output_dbm) == pytest.approx(
        cubic_output_p1db(), abs=0.05)


@pytest.mark.parametrize("compressing_first", [True, False])
def test_chain_compresses_where_its_compressing_stage_does(compressing_first):
    linear = DriveCurve([-60.0, -30.0, 30.0], [-50.0, -20.0, 40.0], "linear")
    cubic = cubic_curve("cubic")
    gains = [7.0, -3.0, 2.0]
    curves = [cubic, linear] if compressing_first else [linear, cubic]
    input_dbm, output_dbm = chain_sweep(gains, curves)
    after = (-3.0 + 10.0 + 2.0) if compressing_first else 2.0
    assert output_compression_point(input_dbm, output_dbm) == pytest.approx(
        cubic_output_p1db() + after, abs=0.05)


def test_chain_that_never_compresses_fails():
    linear = DriveCurve([-60.0, -30.0, 30.0], [-50.0, -20.0, 40.0], "linear")
    input_dbm, output_dbm = chain_sweep([0.0, 0.0], [linear])
    with pytest.raises(ValueError, match="does not compress"):
        output_compression_point(input_dbm, output_dbm)


def test_drive_outside_the_driven_range_fails():
    with pytest.raises(ValueError, match="outside"):
        cubic_curve("cubic")(40.0)


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def tuned_gain_db(frequency, center, quality, peak_db):
    detuning = quality * (frequency / center - center / frequency)
    return peak_db - 10 * np.log10(1 + detuning**2)


def test_bandwidth_of_a_single_tuned_response_is_f0_over_q():
    frequency = np.arange(1, 301) * GHZ
    width, lower, upper = bandwidth_3db(frequency, tuned_gain_db(frequency, 140 * GHZ, 5, 16))
    assert width / GHZ == pytest.approx(28.0, abs=0.1)
    assert np.sqrt(lower * upper) / GHZ == pytest.approx(140.0, abs=0.2)


def test_bandwidth_follows_the_highest_of_two_peaks():
    frequency = np.arange(1, 301) * GHZ
    low_peak = tuned_gain_db(frequency, 80 * GHZ, 8, 10)
    high_peak = tuned_gain_db(frequency, 200 * GHZ, 4, 14)
    for gain in (np.maximum(low_peak, high_peak), np.maximum(low_peak + 6, high_peak)):
        width, lower, upper = bandwidth_3db(frequency, gain)
        expected = (50.0, 200.0) if gain[199] > gain[79] else (10.0, 80.0)
        assert width / GHZ == pytest.approx(expected[0], abs=0.3)
        assert np.sqrt(lower * upper) / GHZ == pytest.approx(expected[1], abs=0.5)


def test_bandwidth_that_reaches_the_sweep_end_fails():
    frequency = np.arange(100, 151) * GHZ
    with pytest.raises(ValueError, match="end of the sweep"):
        bandwidth_3db(frequency, tuned_gain_db(frequency, 140 * GHZ, 2, 16))


# ----------------------------------------------------------------------------
# Missing and garbled blocks
# ----------------------------------------------------------------------------

def test_garbled_port_run_fails():
    with pytest.raises(InputError, match="truncated row"):
        read_port_run(CASES / "model_garbled" / "stages_run1.txt", 2)


def test_model_on_a_garbled_block_folder_exits_with_an_error():
    result = run_model("--blocks", CASES / "model_garbled")
    assert result.returncode == 1
    assert "stages_run1.txt" in result.stderr
    assert result.stdout == ""


def test_model_on_a_folder_with_missing_blocks_exits_with_an_error():
    result = run_model("--blocks", CHAIN)
    assert result.returncode == 1
    assert "stages_run1.txt: cannot be read" in result.stderr


def test_model_outside_signoff_without_a_block_folder_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "koulane.model"], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
