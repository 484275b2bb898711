# ----------------------------------------------------------------------------
# plots.py
# Datasheet plots from the testbench runs at every corner
# ----------------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

import numpy as np

from koulane.inputs import InputError, read_text, read_touchstone
from koulane.kick import kick_responses
from koulane.twoport import db20, rollett_k

GHZ = 1e9
PS = 1e-12
BAND = (130, 150)
CORNERS = ("tt", "tt_hot", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"tt": "black", "tt_hot": "tab:orange", "slow_hot": "tab:red",
           "slow_cold": "tab:blue", "fast_cold": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot().close(figure)


def run_folder(runs, bench, corner):
    folder = runs / "spec" / bench / corner
    if not folder.is_dir():
        raise InputError(f"{folder}: no run of {bench} at {corner}")
    return folder


def read_table(path, columns):
    text = read_text(path)
    data = np.loadtxt(text.splitlines(), comments="#", ndmin=2)
    if data.shape[1] != columns or len(data) < 2:
        raise InputError(f"{path}: not {columns} columns of data")
    return data


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def sparameters(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        network = read_touchstone(run_folder(runs, "sparam", corner) / "koulane.s2p")
        frequency = network.f / GHZ
        for panel, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            panel.plot(frequency, db20(network.s[:, row, column]), color=COLOURS[corner],
                       label=corner)
        model = read_table(run_folder(runs, "model", corner) / "model_s21.txt", 2)
        axes[0].plot(model[:, 0] / GHZ, model[:, 1], color=COLOURS[corner], linestyle="--",
                     linewidth=0.8)
    for panel, title in zip(axes, ("S21 (dashed: model)", "S11", "S22")):
        panel.axvspan(*BAND, color="0.9")
        panel.set_xlim(100, 200)
        panel.set_xlabel("frequency (GHz)")
        panel.set_ylabel("dB")
        panel.set_title(title)
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylim(-10, 25)
    axes[0].legend(fontsize=8)
    save(figure, path)


def stability(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.4))
    for corner in CORNERS:
        network = read_touchstone(run_folder(runs, "sparam", corner) / "koulane.s2p")
        axes[0].plot(network.f / GHZ, rollett_k(network.s), color=COLOURS[corner], label=corner)
        time, responses = kick_responses(run_folder(runs, "kick", corner))
        axes[1].plot(time / PS, 1e3 * responses["rf_out"], color=COLOURS[corner],
                     linewidth=0.6, label=corner)
    axes[0].axhline(1, color="0.5", linewidth=0.8)
    axes[0].set_yscale("log")
    axes[0].set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("Rollett K")
    axes[0].set_title("K from 1 to 300 GHz")
    axes[1].set_xlim(0, 300)
    axes[1].set_xlabel("time (ps)")
    axes[1].set_ylabel("rf_out less its unkicked run (mV)")
    axes[1].set_title("output after a 5 mV, 1 ps kick at 20 ps")
    for panel in axes:
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=8)
    save(figure, path)


def noise(runs, path):
    values = {}
    with open(runs / "spec" / "values.csv", newline="") as table:
        for entry in csv.DictReader(table):
            values[entry["row"], entry["where"]] = float(entry["value"])
    missing = [(row, corner) for row in ("nf_model", "nf_noise") for corner in CORNERS
               if (row, corner) not in values]
    if missing:
        raise InputError(f"{runs}/spec/values.csv: no {missing[0][0]} at {missing[0][1]}")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    position = np.arange(len(CORNERS))
    axes.bar(position - 0.2, [values["nf_model", corner] for corner in CORNERS], 0.4,
             label="model, cascade formula")
    axes.bar(position + 0.2, [values["nf_noise", corner] for corner in CORNERS], 0.4,
             label=".noise on the transistors")
    axes.set_xticks(position, CORNERS)
    axes.set_ylabel("noise figure at 140 GHz (dB)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def compression(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        curve = read_table(run_folder(runs, "model", corner) / "compression.txt", 2)
        axes.plot(curve[:, 0], curve[:, 1], color=COLOURS[corner], label=corner)
        linear = curve[0, 1] - curve[0, 0] + curve[:, 0]
        axes.plot(curve[:, 0], linear, color=COLOURS[corner], linestyle=":", linewidth=0.7)
    axes.set_xlabel("input power at 140 GHz (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.set_ylim(-25, 10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.plots")
    parser.add_argument("runs", help="output folder of signoff sim with sparam, kick, "
                                     "noise and model")
    parser.add_argument("output", help="folder for the PNG files")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    runs = pathlib.Path(arguments.runs)
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        sparameters(runs, output / "sparameters.png")
        stability(runs, output / "stability.png")
        noise(runs, output / "noise.png")
        compression(runs, output / "compression.png")
    except (InputError, ValueError, OSError) as error:
        print(f"koulane.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
