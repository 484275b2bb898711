# ----------------------------------------------------------------------------
# report.py
# Figure printing and exit handling for the post scripts
# ----------------------------------------------------------------------------

import math
import sys

from koulane.inputs import InputError


class Report:
    """Prints `name = number` lines and remembers any figure it could not give."""

    def __init__(self, program):
        self.program = program
        self.failed = False

    def figure(self, name, value):
        if not math.isfinite(value):
            self.fail(f"{name} is not defined")
        else:
            print(f"{name} = {value:.6f}")

    def note(self, message):
        print(f"{self.program}: {message}", file=sys.stderr)

    def fail(self, message):
        self.note(f"error: {message}")
        self.failed = True


def run(program, measure, argv):
    """Run measure(report, argv) and turn input errors into exit status 1."""
    report = Report(program)
    try:
        measure(report, argv)
    except (InputError, ValueError) as error:
        report.fail(str(error))
    return 1 if report.failed else 0
