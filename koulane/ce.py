# ----------------------------------------------------------------------------
# ce.py
# Figures of the CE stage bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from koulane.inputs import InputError, read_touchstone, require_cover
from koulane.report import run
from koulane.stage import k_min, report_stage

GHZ = 1e9
SWEEP = (1 * GHZ, 300 * GHZ)
STABLE = (100 * GHZ, 300 * GHZ)
BELOW = (1 * GHZ, 100 * GHZ)
GAIN_POINTS = (130 * GHZ, 140 * GHZ, 150 * GHZ)


def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.ce")
    parser.add_argument("file", nargs="?", help="wrs2p file, $SIGNOFF_DIR/ce.s2p by default")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise InputError("no file given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "ce.s2p")

    network = read_touchstone(path)
    frequency = network.f
    require_cover(path, frequency, *SWEEP)

    # Stability and gain above 100 GHz
    report_stage(report, path, frequency, network.s, STABLE, GAIN_POINTS, STABLE)

    # Below 100 GHz the amplifier's shunt inductors short the stage's ports,
    # so K there is printed and not judged.
    value, at = k_min(frequency, network.s, *BELOW)
    report.figure("k_low_min", value)
    report.figure("k_low_min_ghz", at / GHZ)


def main(argv=None):
    return run("koulane.ce", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
