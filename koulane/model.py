# ----------------------------------------------------------------------------
# model.py
# Cascade model of Koulane from same-corner block runs
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from koulane.cascade import (DriveCurve, available_gain, bandwidth_3db,
                             cascaded_noise_factor, chain, chain_sweep, db_power,
                             embed_stage, impedance, input_reflection,
                             mismatch_factor, network, noise_factor_from_input_noise,
                             output_compression_point, output_reflection,
                             passive_noise_factor, port_run_s,
                             power_gain_into_match, remove_series_capacitors)
from koulane.inputs import (InputError, point_index, read_port_run, read_text,
                            read_touchstone, read_waveform, require_cover)
from koulane.report import run
from koulane.twoport import db10, db20

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
GHZ = 1e9
CENTER = 140 * GHZ
OMEGA = 2 * np.pi * CENTER
SWEEP = (1 * GHZ, 300 * GHZ)
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Blocks and their ports in the model's runs
# ----------------------------------------------------------------------------

# stages.sp: four ports a stage, in the order input, output, p, e
STAGE_PORTS = 16
STAGES = {"cell1": 0, "cell2": 4, "cell3": 8, "ce": 12}
BLOCKING_CAPACITANCE = 1e-9

# The parallel branch of an RFBA cell joins p to its base, which is the
# cell's output; the CE stage's base is its input.
STAGE_BASE = {"cell1": 1, "cell2": 1, "cell3": 1, "ce": 0}
STAGE_BRANCHES = {
    "cell1": ("rfba_parallel", "rfba_series"),
    "cell2": ("rfba_parallel", "rfba_series"),
    "cell3": ("rfba_parallel", "rfba_series"),
    "ce":    ("ce_parallel", "ce_series"),
}

# networks.sp: two-ports driven at their first port in run 1, their second
# in run 2, and one-port embedding branches driven in run 1
NETWORK_PORTS = 16
TWO_PORTS = {
    "match_in":  (0, 1),
    "match_12":  (2, 3),
    "match_23":  (4, 5),
    "match_3o":  (6, 7),
    "match_out": (8, 9),
    "line":      (10, 11),
}
BRANCHES = {"rfba_parallel": 12, "rfba_series": 13, "ce_parallel": 14, "ce_series": 15}

# signal path of koulane.spice
CHAIN = [
    "match_in", "line", "cell1", "line",
    "match_12", "line", "cell2", "line",
    "match_23", "line", "cell3", "line",
    "match_3o", "line", "ce", "line",
    "match_out",
]

# stage_140.sp: source amplitudes at 3 dB steps, and the stages that it drives
DRIVE_LEVELS = 13
DRIVEN_STAGES = ("cell3", "ce")
FOURIER_PERIODS = 10


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# ngspice goes on after a failed transient and writes what it has, so its
# messages are read as well as its exit status.
ERROR_LINE = re.compile(r"^\s*(internal\s+)?error\b|timestep too small|simulation\(s\) aborted",
                        re.IGNORECASE)


def simulate(folder, name, includes):
    """Run one deck of benches/model in folder after the given includes; return its output."""
    deck = folder / f"{name}_run.sp"
    lines = [f"* Koulane model, {name}.sp at {os.environ.get('SIGNOFF_CORNER', 'no corner')}"]
    lines += [f".include {path}" for path in [*includes, DECKS / f"{name}.sp"]]
    deck.write_text("\n".join(lines) + "\n.end\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise InputError(f"{deck}: ngspice failed ({detail}), see {name}.log")
    return result.stdout


def printed(stdout, names, source):
    """Values that a deck echoed as 'name = number', every one of them required."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.strip().partition(" = ")
        if equals and name in names:
            if name in values:
                raise InputError(f"{source}: {name} printed twice")
            try:
                values[name] = float(number)
            except ValueError:
                raise InputError(f"{source}: {name} = {number} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{source}: {', '.join(missing)} not printed")
    return values


# ----------------------------------------------------------------------------
# Small-signal blocks
# ----------------------------------------------------------------------------

def read_runs(folder, prefix, count, ports):
    frequency = None
    voltages = []
    for index in range(1, count + 1):
        path = folder / f"{prefix}{index}.txt"
        run_frequency, values = read_port_run(path, ports)
        if frequency is None:
            frequency = run_frequency
        elif (run_frequency.shape != frequency.shape
              or not np.allclose(run_frequency, frequency, rtol=1e-9)):
            raise InputError(f"{path}: frequencies differ from {prefix}1.txt")
        voltages.append(values)
    return frequency, voltages


def read_blocks(folder):
    """Every block of the chain as a scikit-rf two-port, and the whole amplifier."""
    folder = pathlib.Path(folder)
    frequency, stage_runs = read_runs(folder, "stages_run", STAGE_PORTS, STAGE_PORTS)
    network_frequency, network_runs = read_runs(folder, "networks_run", 2, NETWORK_PORTS)
    amplifier = read_touchstone(folder / "amplifier.s2p")
    for path, other in ((folder / "networks_run1.txt", network_frequency),
                        (folder / "amplifier.s2p", amplifier.f)):
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
            raise InputError(f"{path}: frequencies differ from stages_run1.txt")
    require_cover(folder / "stages_run1.txt", frequency, *SWEEP)
    point_index(folder / "stages_run1.txt", frequency, CENTER)

    # passive blocks
    s_networks = port_run_s(network_runs, [
        [first for first, _ in TWO_PORTS.values()] + list(BRANCHES.values()),
        [second for _, second in TWO_PORTS.values()],
    ])
    blocks = {}
    for name, (first, second) in TWO_PORTS.items():
        pair = [first, second]
        blocks[name] = network(frequency, s_networks[:, pair][:, :, pair], name)
    branch = {name: impedance(s_networks[:, port, port]) for name, port in BRANCHES.items()}

    # stages, each embedded with its branches
    s_stages = port_run_s(stage_runs, [[port] for port in range(STAGE_PORTS)])
    for name, first in STAGES.items():
        ports = list(range(first, first + 4))
        s_four = remove_series_capacitors(s_stages[:, ports][:, :, ports], frequency,
                                          BLOCKING_CAPACITANCE)
        parallel, series = STAGE_BRANCHES[name]
        blocks[name] = network(frequency,
                               embed_stage(s_four, branch[parallel], branch[series],
                                           STAGE_BASE[name]),
                               name)
    return frequency, blocks, amplifier


def chain_of(blocks, names):
    return chain([blocks[name] for name in names])


# ----------------------------------------------------------------------------
# Terminations of each stage at 140 GHz
# ----------------------------------------------------------------------------

def terminations(blocks, index, at):
    """Source and load reflection that the chain presents to block CHAIN[index] at a point."""
    gamma_source = 0j
    if index > 0:
        gamma_source = output_reflection(chain_of(blocks, CHAIN[:index]).s[at], 0)
    gamma_load = 0j
    if index < len(CHAIN) - 1:
        gamma_load = input_reflection(chain_of(blocks, CHAIN[index + 1:]).s[at], 0)
    return complex(gamma_source), complex(gamma_load)


def series_elements(z):
    """Series R, L and C that present z at 140 GHz; the C also blocks DC."""
    if z.real <= 0:
        raise ValueError(f"the chain presents {z:.2f} ohm, which is not passive")
    if z.imag >= 0:
        capacitance = 1e-9
        inductance = (z.imag + 1 / (OMEGA * capacitance)) / OMEGA
    else:
        inductance = 1e-12
        capacitance = 1 / (OMEGA * (OMEGA * inductance - z.imag))
    return z.real, inductance, capacitance


def write_terminations(path, stage_terminations):
    lines = ["* Stage terminations at 140 GHz, written by koulane.model"]
    for stage, (gamma_source, gamma_load) in stage_terminations.items():
        rs, ls, cs = series_elements(impedance(gamma_source))
        rl, ll, cl = series_elements(impedance(gamma_load))
        lines.append(f".param rs_{stage}={rs:.9g} ls_{stage}={ls:.9g} cs_{stage}={cs:.9g}")
        lines.append(f".param rl_{stage}={rl:.9g} ll_{stage}={ll:.9g} cl_{stage}={cl:.9g}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Drive curves from the block transients
# ----------------------------------------------------------------------------

def fundamental(time, values, periods=FOURIER_PERIODS, harmonics=5):
    """Amplitude at 140 GHz over the last whole periods of a waveform.

    A least-squares fit of DC and the first harmonics to the samples
    themselves, so that the uneven time step of the transient adds no
    interpolation error.
    """
    start = time[-1] - periods / CENTER
    if start < time[0]:
        raise ValueError("the transient is shorter than the Fourier window")
    inside = time >= start
    phase = OMEGA * time[inside]
    columns = [np.ones_like(phase)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values[inside], rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def read_drive(folder, stage, source_resistance, load_resistance):
    available = []
    delivered = []
    names = [f"v(load_{stage})", f"v(src_{stage})"]
    for level in range(1, DRIVE_LEVELS + 1):
        path = folder / f"drive_{stage}_{level}.txt"
        time, values = read_waveform(path, names)
        source = fundamental(time, values[names[1]])
        load = fundamental(time, values[names[0]])
        available.append(source**2 / (8 * source_resistance))
        delivered.append(load**2 / (2 * load_resistance))
    return DriveCurve(db_power(available), db_power(delivered), stage)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def small_signal_figures(report, frequency, blocks, amplifier):
    model = chain_of(blocks, CHAIN)
    at = point_index("model", frequency, CENTER)
    model_db = db20(model.s[:, 1, 0])
    amplifier_db = db20(amplifier.s[:, 1, 0])
    report.figure("model_s21_140_db", model_db[at])
    report.figure("amplifier_s21_140_db", amplifier_db[at])
    report.figure("s21_error_db", abs(model_db[at] - amplifier_db[at]))

    band = (frequency >= 130 * GHZ - 1e6) & (frequency <= 150 * GHZ + 1e6)
    report.figure("band_error_max_db", np.max(np.abs(model_db - amplifier_db)[band]))

    width, lower, upper = bandwidth_3db(frequency, model_db)
    report.figure("bw3db_ghz", width / GHZ)
    report.figure("bw3db_low_ghz", lower / GHZ)
    report.figure("bw3db_high_ghz", upper / GHZ)
    return model, at


def noise_figure(blocks, at, stage_noise, temperature):
    """Cascaded noise factor at 140 GHz, each block at its own source impedance.

    The stages' noise comes from their .noise runs at that impedance, and a
    network's or line's from its available gain and the corner temperature.
    """
    stages = []
    for index, name in enumerate(CHAIN):
        gamma_source, _ = terminations(blocks, index, at)
        gain = float(available_gain(blocks[name].s[at], gamma_source))
        if name in stage_noise:
            factor = noise_factor_from_input_noise(stage_noise[name],
                                                   impedance(gamma_source).real)
        else:
            factor = passive_noise_factor(gain, temperature)
        stages.append((factor, gain))
    return cascaded_noise_factor(stages), stages


def compression(blocks, at, curves, stage_terminations):
    """Output 1-dB compression point of the chain at 140 GHz.

    Cells 1 and 2 and the networks are taken as linear, so the chain is the
    linear gain up to cell 3, cell 3's drive curve, the linear link to the CE
    stage, the CE stage's drive curve and the linear output network.
    """
    third = CHAIN.index("cell3")
    last = CHAIN.index("ce")

    front = chain_of(blocks, CHAIN[:third]).s[at]
    front_gain = available_gain(front, 0)

    gamma_cell3, gamma_load3 = stage_terminations["cell3"]
    gamma_out3 = output_reflection(blocks["cell3"].s[at], gamma_cell3)
    link = chain_of(blocks, CHAIN[third + 1:last]).s[at]
    link_gain = available_gain(link, gamma_out3) / mismatch_factor(gamma_out3, gamma_load3)

    back = chain_of(blocks, CHAIN[last + 1:]).s[at]
    back_gain = power_gain_into_match(back)

    gains_db = [db10(front_gain), db10(link_gain), db10(back_gain)]
    input_dbm, output_dbm = chain_sweep(gains_db, [curves["cell3"], curves["ce"]])
    small_signal_db = output_dbm[0] - input_dbm[0]
    return output_compression_point(input_dbm, output_dbm), small_signal_db, \
        (input_dbm, output_dbm)


def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.model")
    parser.add_argument("--blocks", help="folder of earlier block runs to reduce again, "
                                         "with no simulation")
    arguments = parser.parse_args(argv)

    if arguments.blocks:
        folder = pathlib.Path(arguments.blocks)
    else:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise InputError(f"{name} is not set")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        stdout = simulate(folder, "stages", includes)
        currents = printed(stdout, ["ie_cell1_ma", "ie_cell2_ma", "ie_cell3_ma", "ie_ce_ma"],
                           "stages.sp")
        for name, value in currents.items():
            report.figure(name, value)
        simulate(folder, "networks", includes)
        simulate(folder, "amplifier", includes)

    temperature_c = os.environ.get("SIGNOFF_TEMP")
    if temperature_c is None:
        raise InputError("SIGNOFF_TEMP is not set")
    temperature = float(temperature_c) + KELVIN

    frequency, blocks, amplifier = read_blocks(folder)
    model, at = small_signal_figures(report, frequency, blocks, amplifier)

    # stage terminations at 140 GHz for the noise and drive runs
    stage_terminations = {name: terminations(blocks, CHAIN.index(name), at) for name in STAGES}
    if not arguments.blocks:
        write_terminations(folder / "terminations.inc", stage_terminations)
        stdout = simulate(folder, "stage_140", [*includes, folder / "terminations.inc"])
        (folder / "stage_140.out").write_text(stdout)
    stdout = read_text(folder / "stage_140.out")
    stage_noise = printed(stdout, [f"inoise_{name}" for name in STAGES], "stage_140.out")
    stage_noise = {name: stage_noise[f"inoise_{name}"] for name in STAGES}

    # noise
    factor, stages = noise_figure(blocks, at, stage_noise, temperature)
    report.figure("nf_db", db10(factor))
    for name in STAGES:
        stage_factor, _ = stages[CHAIN.index(name)]
        report.figure(f"nf_{name}_db", db10(stage_factor))

    # compression
    curves = {}
    for name in DRIVEN_STAGES:
        gamma_source, gamma_load = stage_terminations[name]
        curves[name] = read_drive(folder, name, impedance(gamma_source).real,
                                  impedance(gamma_load).real)
    op1db, small_signal_db, (input_dbm, output_dbm) = compression(blocks, at, curves,
                                                                   stage_terminations)
    report.figure("op1db_dbm", op1db)
    report.figure("op1db_chain_gain_db", small_signal_db)

    # curves for the datasheet's plots
    np.savetxt(folder / "model_s21.txt", np.column_stack([frequency, db20(model.s[:, 1, 0])]),
               header="frequency_hz model_s21_db")
    np.savetxt(folder / "compression.txt", np.column_stack([input_dbm, output_dbm]),
               header="input_dbm output_dbm at 140 GHz")


def main(argv=None):
    return run("koulane.model", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
