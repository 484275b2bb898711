# ----------------------------------------------------------------------------
# cell.py
# Figures of the RFBA cell bench
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np

from koulane.inputs import (FREQUENCY_TOLERANCE, InputError, point_index,
                            read_wrdata, require_cover)
from koulane.nodal import connect, eliminate, s_to_y, s_to_z, y_to_s
from koulane.report import run
from koulane.rfba import gmax_embeddings
from koulane.stage import report_stage
from koulane.twoport import db10, db20, gmax, mason_u, rollett_k, worst_point

GHZ = 1e9
BAND = (130 * GHZ, 150 * GHZ)
CENTER = 140 * GHZ
STABLE_RANGE = (100 * GHZ, 150 * GHZ)
PEAK_RANGE = (100 * GHZ, 300 * GHZ)
GAIN_POINTS = (130 * GHZ, 140 * GHZ, 150 * GHZ)

# Node order of bare.txt (first three) and passive.txt (all five). The outer
# nodes are the far ends of the collector and base lines.
BASE, COLLECTOR, EMITTER, OUTER_COLLECTOR, OUTER_BASE = range(5)
INNER = [BASE, COLLECTOR, EMITTER]

# file, ports
SWEEPS = (("cell.txt", 2), ("bare.txt", 3), ("passive.txt", 5), ("series.txt", 1))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_inputs(folder):
    sweeps = {name: read_wrdata(folder / name, ports) for name, ports in SWEEPS}
    sweeps["cell_area.txt"] = read_wrdata(folder / "cell_area.txt", 2)

    cell_frequency = sweeps["cell.txt"][0]
    require_cover(folder / "cell.txt", cell_frequency, *PEAK_RANGE)
    area_frequency = sweeps["cell_area.txt"][0]
    require_cover(folder / "cell_area.txt", area_frequency, *BAND)
    point_index(folder / "cell_area.txt", area_frequency, CENTER)

    # The nodal embedding is compared point by point with the simulated cell
    for name, _ in SWEEPS[1:]:
        frequency = sweeps[name][0]
        if (frequency.shape != cell_frequency.shape
                or np.max(np.abs(frequency - cell_frequency)) > FREQUENCY_TOLERANCE):
            raise InputError(f"{folder / name}: frequencies differ from cell.txt")
    return sweeps


def nodal_embedding(y_bare, y_passive, z_series):
    """Cell two-port (outer collector in, outer base out) from its measured parts."""
    y = np.array(y_passive, dtype=complex)
    y[..., :3, :3] += y_bare
    y = connect(y, 1 / z_series, EMITTER)
    return eliminate(y, INNER)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.cell")
    parser.add_argument("folder", nargs="?", help="bench output folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("no folder given and SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    sweeps = read_inputs(folder)

    frequency, s_cell = sweeps["cell.txt"]
    center = point_index(folder / "cell.txt", frequency, CENTER)
    area_frequency, s_area = sweeps["cell_area.txt"]
    area_center = point_index(folder / "cell_area.txt", area_frequency, CENTER)

    y_bare = s_to_y(sweeps["bare.txt"][1])
    y_passive = s_to_y(sweeps["passive.txt"][1])
    z_series = s_to_z(sweeps["series.txt"][1])[:, 0, 0]

    # Bare device, emitter grounded
    y_device = y_bare[center, :2, :2]
    u = mason_u(y_device)
    report.figure("u_db", db10(u))
    report.figure("gmax_db", db10(gmax(u)))

    # Simulated cell, stability and gain
    report_stage(report, folder / "cell.txt", frequency, s_cell,
                 STABLE_RANGE, GAIN_POINTS, PEAK_RANGE)
    k = rollett_k(s_cell)
    report.figure("k_140", k[center])
    report.figure("k_band_min", worst_point(frequency, k, *BAND)[0])

    # Equation (2) against the implemented embedding
    b_s = (-y_passive[center, COLLECTOR, EMITTER]).imag
    for suffix, exact in (("eq", False), ("exact", True)):
        solutions = gmax_embeddings(y_device, b_s, exact=exact)
        if not solutions:
            report.fail(f"no real {suffix} Gmax embedding at 140 GHz")
            continue
        x_s, b_p = min(solutions, key=lambda solution: abs(solution[0]))
        report.figure(f"xs_{suffix}_ohm", x_s)
        report.figure(f"bp_{suffix}_ms", b_p * 1e3)
    report.figure("xs_cell_ohm", z_series[center].imag)
    report.figure("bp_cell_ms", (-y_passive[center, BASE, COLLECTOR]).imag * 1e3)

    # Nodal embedding against the simulated cell
    s_nodal = y_to_s(nodal_embedding(y_bare, y_passive, z_series))
    difference = np.abs(db20(s_cell[:, 1, 0]) - db20(s_nodal[:, 1, 0]))
    report.figure("eq_error_db", worst_point(frequency, difference, *BAND, lowest=False)[0])

    # Area sensitivity
    report.figure("area_s21_db", db20(s_area[area_center, 1, 0]) - db20(s_cell[center, 1, 0]))


def main(argv=None):
    return run("koulane.cell", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
