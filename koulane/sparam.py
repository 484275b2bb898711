# ----------------------------------------------------------------------------
# sparam.py
# Figures of the amplifier S-parameter sweep
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from koulane.inputs import InputError, point_index, read_touchstone, require_cover
from koulane.report import run
from koulane.twoport import db10, figures, worst_point

GHZ = 1e9
BAND = (130 * GHZ, 150 * GHZ)
SWEEP = (1 * GHZ, 300 * GHZ)
CENTER = 140 * GHZ


def plot(network, values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    frequency = network.f / GHZ
    axes.axvspan(BAND[0] / GHZ, BAND[1] / GHZ, color="0.9")
    for name, label in (("s21_db", "S21"), ("s11_db", "S11"), ("s22_db", "S22")):
        axes.plot(frequency, values[name], label=label)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.sparam")
    parser.add_argument("file", nargs="?", help="wrs2p file, $SIGNOFF_DIR/koulane.s2p by default")
    parser.add_argument("--plot", metavar="PNG")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise InputError("no file given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "koulane.s2p")

    # Input and sweep checks
    network = read_touchstone(path)
    frequency = network.f
    require_cover(path, frequency, *SWEEP)
    for edge in BAND:
        point_index(path, frequency, edge)
    center = point_index(path, frequency, CENTER)
    values = figures(network)

    # Band and sweep worst points
    s21_min, s21_min_at = worst_point(frequency, values["s21_db"], *BAND)
    s11_max, _ = worst_point(frequency, values["s11_db"], *BAND, lowest=False)
    s22_max, _ = worst_point(frequency, values["s22_db"], *BAND, lowest=False)
    k_min, k_min_at = worst_point(frequency, values["k"], *SWEEP)
    delta_max, _ = worst_point(frequency, values["delta"], *SWEEP, lowest=False)

    report.figure("s21_min_db", s21_min)
    report.figure("s21_min_ghz", s21_min_at / GHZ)
    report.figure("s21_140_db", values["s21_db"][center])
    report.figure("s11_max_db", s11_max)
    report.figure("s22_max_db", s22_max)
    report.figure("k_min", k_min)
    report.figure("k_min_ghz", k_min_at / GHZ)
    report.figure("delta_max", delta_max)
    report.figure("u_140_db", db10(values["u"][center]))
    report.figure("gmax_140_db", db10(values["gmax"][center]))

    if arguments.plot:
        plot(network, values, arguments.plot)


def main(argv=None):
    return run("koulane.sparam", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
