# ----------------------------------------------------------------------------
# test_kick.py
# Mode growth of known kicked and unkicked waveforms
# ----------------------------------------------------------------------------

import contextlib
import io

import numpy as np
import pytest

from conftest import printed_figures, run_module
from koulane import kick

NS = 1e-9
GHZ = 1e9
STEP = 0.1e-12
KICK_AT = 20e-12
TIME = np.arange(0, 2.2 * NS + STEP / 2, STEP)
SINCE = np.clip(TIME - KICK_AT, 0, None)
EARLY = (0.8 * NS, 1.1 * NS)
LATE = (1.7 * NS, 2.0 * NS)

# Nodes with their operating points and a settling drift that the kicked and
# unkicked runs share, so that only the subtraction removes them.
NODES = {
    "v(rf_out)": 0.0,
    "v(rf_in)": 0.0,
    "v(xamp.b1)": 0.901171507968,
    "v(xamp.c1)": 0.903885038389,
    "v(xamp.b2)": 0.901171507967,
    "v(xamp.c2)": 0.903885038393,
    "v(xamp.b3)": 0.901145693472,
    "v(xamp.c3)": 0.903988837554,
    "v(xamp.cce)": 0.794365191969,
}
SHARED_DRIFT = 4e-9 * (1 - np.exp(-TIME / (3 * NS)))


def mode(growth, amplitude, frequency):
    """A ring from the kick on, growing by growth every 0.9 ns."""
    rate = np.log(growth) / (0.9 * NS)
    return amplitude * np.exp(rate * SINCE) * np.sin(2 * np.pi * frequency * SINCE)


# The amplifier's own in-band response, which has died long before 0.8 ns
IN_BAND = mode(1e-30, 1e-3, 146 * GHZ)


def write_runs(folder, responses=None, still_offset=0.0, nodes=NODES, time=TIME):
    """kick.txt and kick_still.txt, every node's response added to the kicked run."""
    responses = responses or {}
    kicked, still = [time], [time]
    for name, operating_point in nodes.items():
        base = operating_point + SHARED_DRIFT[:len(time)]
        kicked.append(base + responses.get(name, IN_BAND)[:len(time)])
        still.append(base + still_offset)

    header = " time " + " ".join(nodes)
    for name, columns in (("kick.txt", kicked), ("kick_still.txt", still)):
        np.savetxt(folder / name, np.column_stack(columns), fmt=" %.17e", header=header,
                   comments="", delimiter="")
    return folder


def run_kick(folder):
    """Exit status, figures and messages of the post script, run in this process."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = kick.main([str(folder)])
    return status, stdout.getvalue(), stderr.getvalue()


def figures(folder):
    status, stdout, stderr = run_kick(folder)
    assert status == 0, stderr
    return printed_figures(stdout)


def envelope(values, window):
    inside = (TIME >= window[0] - STEP / 2) & (TIME <= window[1] + STEP / 2)
    return np.ptp(values[inside])


def envelope_growth(values):
    return envelope(values, LATE) / envelope(values, EARLY)


# ----------------------------------------------------------------------------
# Above 20 GHz
# ----------------------------------------------------------------------------

def test_growing_ring_gives_its_growth_and_frequency(tmp_path):
    # 0.9 ns apart, so a growth of 10 per 0.9 ns reads 10
    out = IN_BAND + mode(10, 1e-8, 170 * GHZ)
    values = figures(write_runs(tmp_path, {"v(rf_out)": out, "v(rf_in)": IN_BAND + 0.1 * out}))

    assert values["growth"] == pytest.approx(10, rel=0.02)
    assert values["growth_rf_out"] == pytest.approx(10, rel=0.02)
    assert values["ring_ghz"] == pytest.approx(170, abs=0.5)
    assert values["ring_from_ns"] == pytest.approx(1.7)


def test_slow_decay_above_the_floor(tmp_path):
    out = mode(0.5, 1e-3, 183 * GHZ)
    values = figures(write_runs(tmp_path, {"v(rf_out)": out}))

    assert values["growth"] == pytest.approx(0.5, rel=0.02)
    assert values["early_pv_rf_out"] == pytest.approx(envelope(out, EARLY) / 1e-12, rel=0.01)
    assert values["ring_ghz"] == pytest.approx(183, abs=0.5)


def test_fast_decay_over_the_floor_reads_its_growth(tmp_path):
    out = mode(1e-6, 1e-3, 150 * GHZ)
    values = figures(write_runs(tmp_path, {"v(rf_out)": out}))

    assert values["early_pv_rf_out"] > 1000
    assert values["growth"] == pytest.approx(1e-6, abs=2e-7)


def test_settled_ring_under_the_floor_reads_zero(tmp_path):
    out = mode(1e-20, 1e-3, 150 * GHZ)
    values = figures(write_runs(tmp_path, {"v(rf_out)": out}))

    assert values["growth"] == 0
    assert values["late_pv_rf_out"] < 0.1
    assert values["peak_uv_b1"] == pytest.approx(np.max(np.abs(IN_BAND)) / 1e-6, rel=1e-3)
    assert values["ring_ghz_rf_out"] == pytest.approx(150, abs=1)
    assert values["ring_from_ns"] == pytest.approx(0.03)


def test_growing_mode_60_db_under_the_in_band_response(tmp_path):
    growing = mode(1.42, 1e-6, 150 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.c2)": IN_BAND + growing}))

    assert values["growth"] == pytest.approx(envelope_growth(growing), rel=0.02)
    assert values["growth"] == pytest.approx(1.42, rel=0.03)
    assert values["ring_ghz"] == pytest.approx(150, abs=0.5)


def test_growing_mode_10_db_under_a_slowly_decaying_one(tmp_path):
    # Equal to each other 10 dB apart at 0.8 ns
    decaying = mode(0.05, 1e-6 * 0.05 ** (-0.8 / 0.9), 150 * GHZ)
    growing = mode(1.2, 1e-6 / np.sqrt(10) * 1.2 ** (-0.8 / 0.9), 175 * GHZ)
    out = IN_BAND + decaying + growing
    values = figures(write_runs(tmp_path, {"v(rf_out)": out}))

    assert values["growth"] == pytest.approx(envelope_growth(decaying + growing), rel=0.02)
    assert values["growth"] > 0.1


def test_sagging_limit_cycle_fails_the_limit(tmp_path):
    # A 10 mV limit cycle that loses 1 percent of its swing every ns
    cycle = 10e-3 * (1 - 0.01 * SINCE / NS) * np.sin(2 * np.pi * 170 * GHZ * SINCE)
    values = figures(write_runs(tmp_path, {"v(xamp.cce)": cycle}))

    assert values["growth"] == pytest.approx(envelope_growth(cycle), rel=0.002)
    assert values["growth"] == pytest.approx(0.991, abs=0.002)
    assert values["growth"] > 0.1


def test_late_rise_from_under_the_floor_is_growth(tmp_path):
    # Under the floor at 0.8 to 1.1 ns and over it at 1.7 to 2.0 ns
    rising = mode(100, 1e-14, 160 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.b2)": IN_BAND + rising}))

    assert values["early_pv_b2"] < 10
    assert values["late_pv_b2"] > 10
    assert values["growth"] == pytest.approx(values["late_pv_b2"] / 10, rel=1e-6)
    assert values["growth"] > 1


def test_clipped_limit_cycle_with_a_bias_shift_reads_its_growth(tmp_path):
    # Grows 1e6-fold every 0.9 ns from 1 uV and clips at 0.4 V, pulling the
    # bias down, so that no few damped exponentials fit its low band
    linear = mode(1e6, 1e-6, 152 * GHZ)
    cycle = 0.4 * np.tanh(linear / 0.2) - 0.1 * np.tanh((linear / 0.2) ** 2)
    status, stdout, stderr = run_kick(write_runs(tmp_path, {"v(xamp.c2)": cycle}))
    values = printed_figures(stdout)

    assert status == 0, stderr
    assert values["growth"] == pytest.approx(envelope_growth(cycle), rel=0.01)
    assert values["growth"] > 0.1
    assert "above 20 GHz read at c2 with its low band left in" in stderr


@pytest.mark.parametrize("growing", ["v(rf_out)", "v(xamp.c2)"])
def test_worst_node_in_either_order(tmp_path, growing):
    rising = IN_BAND + mode(3, 1e-8, 170 * GHZ)
    falling = mode(0.2, 1e-2, 120 * GHZ)
    other = "v(xamp.c2)" if growing == "v(rf_out)" else "v(rf_out)"
    values = figures(write_runs(tmp_path, {growing: rising, other: falling}))

    assert values["growth"] == pytest.approx(3, rel=0.02)
    assert values["ring_ghz"] == pytest.approx(170, abs=0.5)


# Cell 3's collector at fast_hot_high: the supply ring, a bias drift and a
# 15.3 GHz ring that decays 800-fold every 0.9 ns. The 20 GHz edge passes
# about 1 percent of the 15.3 GHz ring, which is 12 pV in the early window.
CELL3_LOW_BAND = (mode(0.063, 40e-9, 1.12 * GHZ)
                  + 30e-9 * (np.exp(-SINCE / (1.5 * NS)) - np.exp(-SINCE / (0.2 * NS)))
                  + mode(1.26e-3, 0.18e-6, 15.26 * GHZ))
CELL3_NOISE = 0.5e-12 * np.random.default_rng(2).standard_normal(len(TIME))


def cell3_figures(tmp_path, extra=0.0, noise=CELL3_NOISE):
    """Figures of the kick with cell 3's collector low band, noise and an extra mode."""
    return figures(write_runs(tmp_path, {"v(xamp.c3)": IN_BAND + CELL3_LOW_BAND + noise + extra}))


def test_skirt_of_a_decaying_low_band_ring_is_no_mode(tmp_path):
    values = cell3_figures(tmp_path)

    assert values["early_pv_c3"] < 10 and values["late_pv_c3"] < 10
    assert values["growth"] == 0
    assert values["lf_growth"] == pytest.approx(0.063, rel=0.01)
    assert values["lf_ghz"] == pytest.approx(1.12, abs=0.01)


def test_growing_mode_at_21_ghz_60_db_under_the_in_band_response(tmp_path):
    growing = mode(1.42, 1e-6, 21 * GHZ)
    values = cell3_figures(tmp_path, growing)

    assert values["growth"] == pytest.approx(envelope_growth(growing), rel=0.02)
    assert values["growth"] == pytest.approx(1.42, rel=0.03)
    assert values["ring_ghz"] == pytest.approx(21, abs=0.5)


def test_21_ghz_mode_rising_from_under_the_floor_is_growth(tmp_path):
    values = cell3_figures(tmp_path, mode(100, 1e-14, 21 * GHZ))

    assert values["early_pv_c3"] < 10
    assert values["late_pv_c3"] > 10
    assert values["growth"] == pytest.approx(values["late_pv_c3"] / 10, rel=1e-6)
    assert values["growth"] > 1


@pytest.mark.parametrize("growth, amplitude", [(0.05, 20e-9), (1e-3, 1e-6)])
def test_decaying_mode_at_21_ghz_reads_its_growth(tmp_path, growth, amplitude):
    values = cell3_figures(tmp_path, mode(growth, amplitude, 21 * GHZ), noise=0.0)

    assert values["early_pv_c3"] > 100
    assert values["growth"] == pytest.approx(growth, rel=0.1)
    assert values["ring_ghz"] == pytest.approx(21, abs=0.5)


def test_growing_mode_at_19_ghz_reads_in_the_low_band(tmp_path):
    values = cell3_figures(tmp_path, mode(1.42, 1e-6, 19 * GHZ), noise=0.0)

    assert values["lf_growth"] == pytest.approx(1.42, rel=0.01)
    assert values["lf_ghz"] == pytest.approx(19, abs=0.01)


# ----------------------------------------------------------------------------
# From 1 to 20 GHz
# ----------------------------------------------------------------------------

def test_drift_and_supply_ring_pass_both_rows(tmp_path):
    # A bias shift that the kick leaves behind for a while, and the supply
    # feed ringing
    drift = 30e-9 * (np.exp(-SINCE / (1.5 * NS)) - np.exp(-SINCE / (0.2 * NS)))
    supply = mode(0.75, 20e-9, 1.6 * GHZ)
    out = IN_BAND + drift + supply
    values = figures(write_runs(tmp_path, {"v(rf_out)": out, "v(xamp.cce)": out}))

    assert values["growth"] == 0
    assert values["lf_growth"] == pytest.approx(0.75, rel=0.01)
    assert values["lf_ghz"] == pytest.approx(1.6, abs=0.01)
    assert values["drift_growth_rf_out"] == pytest.approx(np.exp(-0.9 / 1.5), rel=0.01)
    assert values["drift_pv_rf_out"] > 1000
    assert values["drift_growth_cce"] == pytest.approx(np.exp(-0.9 / 1.5), rel=0.01)
    assert values["growth"] <= 0.1 and values["lf_growth"] < 1


# A settling that no few exponentials fit exactly, as the CE collector's
# thermal and bias settling after the kick
SLOW_SETTLING = 150e-9 * (1 - (1 + SINCE / (0.15 * NS)) ** -1.5)


def test_slow_settling_draws_no_growing_mode(tmp_path):
    supply = mode(0.07, 30e-9, 1.1 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.cce)": IN_BAND + SLOW_SETTLING + supply}))

    assert values["lf_growth_cce"] == pytest.approx(0.07, rel=0.05)
    assert values["lf_ghz_cce"] == pytest.approx(1.1, abs=0.01)
    assert values["lf_growth"] < 1


def test_growing_mode_over_the_slow_settling_is_kept(tmp_path):
    # 0.3 nV at the kick, 60 dB under the settling's 150 nV swing only at
    # its start, and growing past it
    growing = mode(1.5, 0.3e-9, 1.3 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.cce)": IN_BAND + SLOW_SETTLING + growing}))

    assert values["lf_growth"] == pytest.approx(1.5, rel=0.02)
    assert values["lf_ghz"] == pytest.approx(1.3, abs=0.01)


def test_growing_mode_10_db_under_the_supply_ring(tmp_path):
    supply = mode(0.75, 20e-9, 1.6 * GHZ)
    growing = mode(1.1, 20e-9 / np.sqrt(10), 4.3 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.b3)": IN_BAND + supply + growing}))

    assert values["lf_growth"] == pytest.approx(1.1, rel=0.01)
    assert values["lf_ghz"] == pytest.approx(4.3, abs=0.01)
    assert values["lf_growth_b3"] == pytest.approx(1.1, rel=0.01)
    assert values["growth"] == 0


def test_growing_low_mode_60_db_under_the_in_band_response(tmp_path):
    growing = mode(1.2, 1e-9, 7 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.c1)": IN_BAND + growing}))

    assert values["lf_growth"] == pytest.approx(1.2, rel=0.01)
    assert values["lf_ghz"] == pytest.approx(7, abs=0.01)


@pytest.mark.parametrize("worse", ["v(xamp.b1)", "v(xamp.c3)"])
def test_worst_low_mode_in_either_order(tmp_path, worse):
    other = "v(xamp.c3)" if worse == "v(xamp.b1)" else "v(xamp.b1)"
    responses = {worse: IN_BAND + mode(0.9, 5e-9, 3 * GHZ),
                 other: IN_BAND + mode(0.3, 5e-8, 12 * GHZ)}
    values = figures(write_runs(tmp_path, responses))

    assert values["lf_growth"] == pytest.approx(0.9, rel=0.01)
    assert values["lf_ghz"] == pytest.approx(3, abs=0.01)


def low_band_pole(frequency, growth):
    """Pole of a component on the 10 ps samples of the low-band fit."""
    rate = np.log(growth) / (0.9 * NS) + 2j * np.pi * frequency
    return np.exp(rate * kick.FIT_STEP)


def test_pole_outside_the_unit_circle_leaves_the_fit_whole():
    # The CE collector's components under 20 GHz after a kick, with the two
    # slow settling poles, and one real pole at 1.18 that the model order
    # can admit from the noise under the floor. Its powers span 13 decades
    # over the 181 samples.
    rings = [(11.47 * GHZ, 1e-3, 5.6e-11), (7.16 * GHZ, 3e-15, 2.2e-11),
             (1.10 * GHZ, 0.066, 1.45e-8), (1.62 * GHZ, 0.005, 4.7e-10),
             (3.98 * GHZ, 0.69, 1e-13)]
    poles, amplitudes = [], []
    for frequency, growth, amplitude in rings:
        pole = low_band_pole(frequency, growth)
        poles += [pole, np.conj(pole)]
        amplitudes += [amplitude, amplitude]
    poles += [0.985769 + 0j, 0.854947 + 0j]
    amplitudes += [1.52e-7, 1.89e-9]
    count = 181
    samples = ((np.array(poles)[np.newaxis, :] ** np.arange(count)[:, np.newaxis])
               @ np.array(amplitudes)).real

    with_noise_pole = np.array(poles + [1.18 + 0j])
    powers, fitted = kick.fit_amplitudes(samples, with_noise_pole)
    assert np.ptp(samples - (powers @ fitted).real) < kick.FLOOR / 100
    assert abs(fitted[-1]) * 1.18 ** (count - 1) < kick.FLOOR / 100
    assert kick.refit_residue(samples, with_noise_pole) < kick.FLOOR / 100


def test_numerical_noise_under_the_floor_is_neither_growth_nor_a_mode(tmp_path):
    noise = 0.5e-12 * np.random.default_rng(1).standard_normal(len(TIME))
    values = figures(write_runs(tmp_path, {"v(rf_out)": IN_BAND + noise}))

    assert values["growth"] == 0
    assert values["lf_growth"] == 0
    assert 0.5 < values["late_pv_rf_out"] < 10


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def failed(folder):
    status, stdout, stderr = run_kick(folder)
    assert status != 0
    return stdout, stderr


@pytest.mark.parametrize("name", ["kick.txt", "kick_still.txt"])
def test_missing_file_fails(tmp_path, name):
    (write_runs(tmp_path) / name).unlink()
    result = run_module("koulane.kick", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "growth =" not in result.stdout
    assert name in result.stderr


def test_truncated_file_fails(tmp_path):
    path = write_runs(tmp_path) / "kick.txt"
    path.write_text(path.read_text()[:-7])
    failed(tmp_path)


def test_short_run_fails(tmp_path):
    short = TIME < 1.5 * NS
    write_runs(tmp_path, time=TIME[short])
    failed(tmp_path)


def test_garbled_row_fails(tmp_path):
    path = write_runs(tmp_path) / "kick_still.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("".join(lines))
    failed(tmp_path)


def test_missing_node_fails(tmp_path):
    nodes = {name: value for name, value in NODES.items() if name != "v(xamp.c3)"}
    write_runs(tmp_path, nodes=nodes)
    failed(tmp_path)


@pytest.mark.parametrize("offset", [1e-3, 50e-12])
def test_unkicked_twin_from_another_operating_point_fails(tmp_path, offset):
    write_runs(tmp_path, still_offset=offset)
    _, stderr = failed(tmp_path)
    assert "before the kick" in stderr


def test_node_too_weak_to_judge_withholds_both_figures(tmp_path):
    # Settled under the floor, but only 40 dB over it at its peak
    weak = mode(1e-30, 1e-9, 146 * GHZ)
    status, stdout, stderr = run_kick(write_runs(tmp_path, {"v(xamp.b2)": weak}))
    values = printed_figures(stdout)

    assert "growth" not in values and "lf_growth" not in values
    assert "above 20 GHz cannot be judged at b2" in stderr
    assert "1 to 20 GHz cannot be judged at b2" in stderr
    assert values["range_db"] == pytest.approx(20 * np.log10(np.max(np.abs(weak)) / 10e-12),
                                               abs=0.01)
    assert values["range_db"] < 40


def test_growth_over_one_stands_beside_a_node_too_weak_to_judge(tmp_path):
    weak = mode(1e-30, 1e-9, 146 * GHZ)
    growing = IN_BAND + mode(1.42, 1e-6, 150 * GHZ)
    values = figures(write_runs(tmp_path, {"v(xamp.b2)": weak, "v(rf_out)": growing}))

    assert values["growth"] == pytest.approx(1.42, rel=0.03)
    assert "lf_growth" not in values
