# ----------------------------------------------------------------------------
# budget.py
# Gain budget of the cascade at its band minimum
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

from koulane.cascade import available_gain, chain, output_reflection
from koulane.inputs import InputError
from koulane.model import CHAIN, STAGES, read_blocks
from koulane.twoport import db10, db20, mag

GHZ = 1e9
BAND = (130 * GHZ, 150 * GHZ)


def band_minimum(frequency, s21_db):
    """Index of the lowest S21 from 130 to 150 GHz."""
    inside = np.flatnonzero((frequency >= BAND[0] - 1e6) & (frequency <= BAND[1] + 1e6))
    if len(inside) == 0:
        raise InputError("the sweep has no point from 130 to 150 GHz")
    return int(inside[np.argmin(s21_db[inside])])


def block_label(index):
    """A line is named by the stage pin that it feeds or leaves."""
    name = CHAIN[index]
    if name != "line":
        return name
    if CHAIN[index + 1] in STAGES:
        return f"line into {CHAIN[index + 1]}"
    return f"line out of {CHAIN[index - 1]}"


def budget(blocks, at):
    """Each block's share of the model's S21 at one point, in dB.

    A cascade's transducer gain into 50 ohm is the product of every block's
    available gain from the source that the chain before it presents, times
    the output mismatch. A passive block's available gain is its dissipation.
    A stage's is its MAG less the loss to the mismatch at its input.
    """
    shares = {"stage_mag": {}, "stage_mismatch": {}, "network_loss": {}}
    gamma_source = 0j
    for index, name in enumerate(CHAIN):
        s = blocks[name].s[at]
        gain_db = float(db10(available_gain(s, gamma_source)))
        if name in STAGES:
            mag_db = float(db10(mag(s[np.newaxis])[0]))
            shares["stage_mag"][name] = mag_db
            shares["stage_mismatch"][name] = gain_db - mag_db
        else:
            shares["network_loss"][block_label(index)] = gain_db
        gamma_source = complex(output_reflection(s, gamma_source))

    shares["output_mismatch"] = float(db10(1 - abs(gamma_source)**2))
    shares["s21"] = float(db20(chain([blocks[name] for name in CHAIN]).s[at, 1, 0]))
    return shares


def totals(shares):
    return {
        "mag": sum(shares["stage_mag"].values()),
        "mismatch": sum(shares["stage_mismatch"].values()) + shares["output_mismatch"],
        "dissipation": sum(shares["network_loss"].values()),
        "s21": shares["s21"],
    }


def corner_budget(folder):
    frequency, blocks, amplifier = read_blocks(folder)
    at = band_minimum(frequency, db20(amplifier.s[:, 1, 0]))
    shares = budget(blocks, at)
    return frequency[at], float(db20(amplifier.s[at, 1, 0])), shares


def markdown(rows):
    """Table of corner budgets, one column a corner."""
    names = [name for name, _ in rows]
    lines = ["| item | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(names)]

    def line(label, values, digits=2):
        lines.append(f"| {label} | " + " | ".join(f"{value:.{digits}f}" for value in values) + " |")

    line("band minimum of the amplifier (GHz)", [result[0] / GHZ for _, result in rows], 1)
    line("S21 of the amplifier there (dB)", [result[1] for _, result in rows])
    line("S21 of the model there (dB)", [result[2]["s21"] for _, result in rows])
    line("four stages, MAG summed (dB)", [totals(result[2])["mag"] for _, result in rows])
    line("loss to mismatch (dB)", [totals(result[2])["mismatch"] for _, result in rows])
    line("dissipation in the sections and lines (dB)",
         [totals(result[2])["dissipation"] for _, result in rows])
    for stage in STAGES:
        line(f"MAG of {stage} (dB)", [result[2]["stage_mag"][stage] for _, result in rows])
        line(f"mismatch at {stage} (dB)", [result[2]["stage_mismatch"][stage] for _, result in rows])
    for block in rows[0][1][2]["network_loss"]:
        line(f"available gain of {block} (dB)",
             [result[2]["network_loss"][block] for _, result in rows])
    line("output mismatch (dB)", [result[2]["output_mismatch"] for _, result in rows])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.budget")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a model testbench run")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    rows = []
    try:
        for run in arguments.runs:
            corner, equals, folder = run.partition("=")
            if not equals:
                raise InputError(f"{run}: give CORNER=FOLDER")
            rows.append((corner, corner_budget(pathlib.Path(folder))))
    except (InputError, OSError, ValueError) as error:
        print(f"koulane.budget: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
