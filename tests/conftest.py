# ----------------------------------------------------------------------------
# conftest.py
# Shared paths, command runner and reference formulas
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


# ----------------------------------------------------------------------------
# Post script runs
# ----------------------------------------------------------------------------

def run_module(module, *arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def printed_figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


# ----------------------------------------------------------------------------
# Reference formulas, kept apart from the package under test
# ----------------------------------------------------------------------------

def raw_touchstone(path):
    data = np.loadtxt(path, comments=["!", "#"])
    s = np.empty((len(data), 2, 2), dtype=complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return data[:, 0], s


def raw_wrdata(path, ports):
    data = np.loadtxt(path, comments="*", skiprows=2)
    return data[:, 0], (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, ports, ports)


def y_of_s(s):
    identity = np.eye(s.shape[-1])
    return np.linalg.solve(identity + s, identity - s) / 50


def s_of_y(y):
    identity = np.eye(y.shape[-1])
    return (identity - 50 * y) @ np.linalg.inv(identity + 50 * y)


def k_from_z(s):
    """Rollett K from Z-parameters, a route apart from the S form."""
    identity = np.eye(2)
    z = 50 * (identity + s) @ np.linalg.inv(identity - s)
    z11, z12, z21, z22 = z[..., 0, 0], z[..., 0, 1], z[..., 1, 0], z[..., 1, 1]
    return (2 * z11.real * z22.real - (z12 * z21).real) / np.abs(z12 * z21)


def u_from_k(s):
    """Mason U from the MSG ratio A = S21 / S12 and K."""
    ratio = s[..., 1, 0] / s[..., 0, 1]
    return np.abs(ratio - 1)**2 / (2 * (k_from_z(s) * np.abs(ratio) - ratio.real))
