# ----------------------------------------------------------------------------
# core_cell.py
# Figures of RFBA cell 1 in the drawn core
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from koulane.inputs import InputError, point_index, read_touchstone, require_cover
from koulane.report import run
from koulane.stage import report_stage
from koulane.twoport import rollett_k

GHZ = 1e9
STABLE_RANGE = (100 * GHZ, 150 * GHZ)
PEAK_RANGE = (100 * GHZ, 300 * GHZ)
GAIN_POINTS = (130 * GHZ, 140 * GHZ, 150 * GHZ)


def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.core_cell")
    parser.add_argument("file", nargs="?",
                        help="wrs2p file, $SIGNOFF_DIR/core_cell.s2p by default")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise InputError("no file given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "core_cell.s2p")

    network = read_touchstone(path)
    frequency = network.f
    require_cover(path, frequency, STABLE_RANGE[0], PEAK_RANGE[1])
    report_stage(report, path, frequency, network.s, STABLE_RANGE, GAIN_POINTS, PEAK_RANGE)
    report.figure("k_140", rollett_k(network.s)[point_index(path, frequency, 140 * GHZ)])


def main(argv=None):
    return run("koulane.core_cell", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
