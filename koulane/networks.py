# ----------------------------------------------------------------------------
# networks.py
# Search of the matching networks over every corner
# ----------------------------------------------------------------------------

# The stages come from the model's block runs at each corner and stay as
# simulated. The five networks, and optionally each cell's L_p and L_s, are
# rebuilt here from the kit's cap_cmim equation and the ind_q15 card, so
# that one candidate is judged at every corner in a few milliseconds.

import argparse
import concurrent.futures
import json
import pathlib
import sys
import tomllib

import numpy as np
from scipy.optimize import differential_evolution

from koulane.cascade import embed_stage, port_run_s, remove_series_capacitors
from koulane.nodal import connect, eliminate, s_to_z
from koulane.records import describe_run
from koulane.inputs import InputError
from koulane.model import (BLOCKING_CAPACITANCE, CHAIN, STAGE_BASE, STAGE_PORTS, STAGES,
                           read_blocks, read_runs)

ROOT = pathlib.Path(__file__).resolve().parent.parent
GHZ = 1e9
Z0 = 50.0
W0 = 2 * np.pi * 140 * GHZ
BAND = (130 * GHZ, 150 * GHZ)

# ----------------------------------------------------------------------------
# Kit elements
# ----------------------------------------------------------------------------

# cap_cmim: 1.5 fF/um2 times the corner's area factor, 40 aF/um of edge and
# 55 mohm in series (capacitors_mod.lib, cornerCAP.lib)
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_SERIES = 0.055
CAP_SCALE = {None: 1.0, "typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def cmim_capacitance(width_um, scale):
    return scale * CMIM_AREA * width_um**2 + CMIM_EDGE * 4 * width_um


def cmim_impedance(omega, width_um, scale):
    return CMIM_SERIES + 1 / (1j * omega * cmim_capacitance(width_um, scale))


def inductor_impedance(omega, inductance, q=15):
    """ind_q15: series w0 L / (10 q), then L in parallel with 16.7 / 15 q w0 L."""
    series = W0 * inductance / (10 * q)
    shunt = 16.7 / 15 * q * W0 * inductance
    core = 1j * omega * inductance
    return series + core * shunt / (core + shunt)


# ----------------------------------------------------------------------------
# ABCD algebra over corners and frequencies
# ----------------------------------------------------------------------------

def series(z):
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * one, one], -1)], -2)


def shunt(y):
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([y, one], -1)], -2)


def s_to_abcd(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def abcd_to_s(t):
    a, b, c, d = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    den = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / Z0 - c * Z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def product(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

FEED = 400e-12
BASE3_FEED = 1000.0
BASE3_DECOUPLING_UM = 15.0

# design variables: name, value the search starts from, lower and upper bound
# widths are of square cap_cmim in um, inductances in pH. The starting values
# are attempt 4's candidate, and the DC blocks' upper bounds are those of the
# networks before attempt 1.
VARIABLES = [
    ("in_c1",  13.86, 4.0, 14.09), ("in_l1",  51.73, 3.0, 150.0), ("in_c2",  2.41, 1.5, 20.0),
    ("m12_c1", 6.80,  2.0, 6.86),  ("m12_l1", 3.73,  3.0, 150.0), ("m12_c2", 2.58, 1.5, 20.0),
    ("m23_c1", 6.29,  2.0, 6.33),  ("m23_l1", 3.48,  3.0, 150.0), ("m23_c2", 2.06, 1.5, 20.0),
    ("m3o_l1", 340.71, 30.0, 1000.0), ("m3o_c1", 4.15, 2.0, 4.30),
    ("out_l1", 57.0,  20.0, 300.0), ("out_c1", 24.88, 4.0, 25.77),
]
FEED_VARIABLES = [
    ("in_l2", 400.0, 60.0, 400.0), ("m12_l2", 400.0, 60.0, 400.0), ("m23_l2", 400.0, 60.0, 400.0),
]
DC_BLOCKS = ("in_c1", "m12_c1", "m23_c1", "m3o_c1", "out_c1")
CELL_VARIABLES = [
    ("lp1", 37.5, 20.0, 60.0), ("ls1", 36.5, 15.0, 60.0),
    ("lp2", 37.5, 20.0, 60.0), ("ls2", 36.5, 15.0, 60.0),
    ("lp3", 37.5, 20.0, 60.0), ("ls3", 36.5, 15.0, 60.0),
]
COMMON_CELL_VARIABLES = [("lp", 37.5, 20.0, 60.0), ("ls", 36.5, 15.0, 60.0)]
LANDED_EMBEDDING = {"lp": 37.5, "ls": 36.5}
LEAD_RFBA = 3e-12


def l_section(omega, scale, c1, l1, c2, l2=FEED * 1e12):
    """Series C1 and L1 from a to b, shunt C2 and the feed choke at b."""
    y_b = 1 / cmim_impedance(omega, c2, scale) + 1 / inductor_impedance(omega, l2 * 1e-12)
    return series(cmim_impedance(omega, c1, scale) + inductor_impedance(omega, l1 * 1e-12)) \
        @ shunt(y_b)


def base3_section(omega, scale, l1, c1):
    """Shunt L1 at a, returned through the decoupled cell 3 base feed, then series C1."""
    decoupling = cmim_impedance(omega, BASE3_DECOUPLING_UM, scale)
    ground = decoupling * BASE3_FEED / (decoupling + BASE3_FEED)
    y_a = 1 / (inductor_impedance(omega, l1 * 1e-12) + ground)
    return shunt(y_a) @ series(cmim_impedance(omega, c1, scale))


def output_section(omega, scale, l1, c1):
    """Shunt L1 at a to the decoupled collector feed, then series C1."""
    return shunt(1 / inductor_impedance(omega, l1 * 1e-12)) \
        @ series(cmim_impedance(omega, c1, scale))


def networks(values, omega, scale):
    v = values
    return {
        "match_in":  l_section(omega, scale, v["in_c1"], v["in_l1"], v["in_c2"],
                               v.get("in_l2", 400.0)),
        "match_12":  l_section(omega, scale, v["m12_c1"], v["m12_l1"], v["m12_c2"],
                               v.get("m12_l2", 400.0)),
        "match_23":  l_section(omega, scale, v["m23_c1"], v["m23_l1"], v["m23_c2"],
                               v.get("m23_l2", 400.0)),
        "match_3o":  base3_section(omega, scale, v["m3o_l1"], v["m3o_c1"]),
        "match_out": output_section(omega, scale, v["out_l1"], v["out_c1"]),
    }


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corner_table():
    """Every corner of the sign-off and crossed configurations, with its cap and HBT keys."""
    corners = {}
    for path in ("signoff/koulane.limits.toml", "signoff/koulane.toml",
                 "benches/crossed_corners.toml"):
        with open(ROOT / path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                corners[corner["name"]] = corner
    return corners


class Corner:
    """One corner's stage four-ports, line and landed networks from the model's runs."""

    def __init__(self, name, folder, keys):
        self.name = name
        self.keys = keys
        self.scale = CAP_SCALE[keys.get("cap")]
        folder = pathlib.Path(folder)
        frequency, blocks, amplifier = read_blocks(folder)
        self.frequency = frequency
        self.omega = 2 * np.pi * frequency
        self.blocks = {name: block.s for name, block in blocks.items()}
        self.amplifier = amplifier.s
        self.line = s_to_abcd(self.blocks["line"])

        _, stage_runs = read_runs(folder, "stages_run", STAGE_PORTS, STAGE_PORTS)
        s_stages = port_run_s(stage_runs, [[port] for port in range(STAGE_PORTS)])
        self.four_ports = {}
        for stage, first in STAGES.items():
            ports = list(range(first, first + 4))
            self.four_ports[stage] = remove_series_capacitors(
                s_stages[:, ports][:, :, ports], frequency, BLOCKING_CAPACITANCE)
        self.stage_abcd = {stage: s_to_abcd(self.blocks[stage]) for stage in STAGES}

    def cell(self, index, lp, ls):
        """Cell two-port with its own L_p and L_s (pH), as in the amplifier."""
        stage = f"cell{index}"
        parallel = inductor_impedance(self.omega, lp * 1e-12)
        emitter = 1j * self.omega * LEAD_RFBA + inductor_impedance(self.omega, ls * 1e-12)
        return embed_stage(self.four_ports[stage], parallel, emitter, STAGE_BASE[stage])


def hot_slow(keys):
    """Slow HBTs at 85 C, where the cells lack the gain for the row."""
    return keys.get("hbt") == "wcs" and keys.get("temp", 27) >= 85


# ----------------------------------------------------------------------------
# Cascade and figures
# ----------------------------------------------------------------------------

def rollett(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11)**2 - np.abs(s22)**2 + np.abs(delta)**2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


def y_rollett(y):
    """K from Y: (2 Re y11 Re y22 - Re y12 y21) / |y12 y21|."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    return (2 * y11.real * y22.real - (y12 * y21).real) / np.abs(y12 * y21)


def y_to_abcd(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    determinant = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1),
                     np.stack([-determinant / y21, -y11 / y21], -1)], -2)


def db(value):
    return 20 * np.log10(np.abs(value))


class Evaluation:
    """Figures of one candidate at one corner."""

    def __init__(self, corner, values, cells=None, points=None):
        select = slice(None) if points is None else points
        omega = corner.omega[select]
        nets = networks(values, omega, corner.scale)
        line = corner.line[select]
        stages = {stage: corner.stage_abcd[stage][select] for stage in STAGES}
        if cells:
            for index in (1, 2, 3):
                s = corner.cell(index, cells[f"lp{index}"], cells[f"ls{index}"])[select]
                stages[f"cell{index}"] = s_to_abcd(s)
                self_k, _ = rollett(s)
                setattr(self, f"cell{index}_k", self_k)
        chain = []
        for name in CHAIN:
            chain.append(line if name == "line" else stages.get(name, nets.get(name)))
        self.chain = chain
        self.frequency = corner.frequency[select]
        self.s = abcd_to_s(product(chain))

    def collector_voltage(self, index, available_dbm=0.0):
        """Small-signal voltage at the input of CHAIN[index] for the given available power."""
        source = np.sqrt(8 * Z0 * 10**(available_dbm / 10) * 1e-3)
        front = product(self.chain[:index])
        rest = product(self.chain[index:])
        z_rest = (rest[..., 0, 0] * Z0 + rest[..., 0, 1]) / (rest[..., 1, 0] * Z0 + rest[..., 1, 1])
        a, b, c, d = front[..., 0, 0], front[..., 0, 1], front[..., 1, 0], front[..., 1, 1]
        return np.abs(source / (a + b / z_rest + Z0 * (c + d / z_rest)))


COLLECTORS = {"cell1": CHAIN.index("cell1"), "cell2": CHAIN.index("cell2"),
              "cell3": CHAIN.index("cell3"), "ce": CHAIN.index("ce") + 1}


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# s21_band targets at the sign-off corners and tt_hot; elsewhere s21_band is
# pulled toward the specification's 11 dB, except where slow HBTs run at 85 C
TARGETS = {"tt": 11.5, "tt_hot": 11.0, "slow_cold": 11.0, "fast_cold": 12.5, "slow_hot": 5.5}
CROSSED_TARGET = 11.0
MATCH_LIMIT_DB = {"signoff": -6.3, "crossed": -6.0}
K_LIMIT = 1.05
DELTA_LIMIT = 0.9995
CELL_K_LIMIT = {"signoff": 1.10, "crossed": 1.10}
S21_140_TT_MIN = 16.3

# the model reads 0.08 to 0.14 dB above the whole amplifier in the band, and
# the targets keep 0.1 dB more
MODEL_OPTIMISM = 0.25


class Search:
    """Every corner stacked, so that one candidate is one numpy pass."""

    def __init__(self, corners, embed_cells=False, crossed_weight=0.2, stride=3,
                 match_limit=MATCH_LIMIT_DB["signoff"], s21_140=S21_140_TT_MIN, rows_first=False,
                 feeds=False, dc_block_area=1.0, common_cells=False, fixed=None,
                 optimism=MODEL_OPTIMISM, cell_bounds=None, crossed_cell_k=None):
        self.corners = corners
        self.names = [corner.name for corner in corners]
        self.embed_cells = embed_cells
        self.crossed_weight = crossed_weight
        frequency = corners[0].frequency
        band = np.flatnonzero((frequency >= BAND[0] - 1e6) & (frequency <= BAND[1] + 1e6))
        sweep = np.arange(0, len(frequency), stride)
        self.points = np.union1d(band, sweep)
        self.band = np.searchsorted(self.points, band)
        self.center = int(np.searchsorted(self.points, np.argmin(np.abs(frequency - 140 * GHZ))))
        self.cell_points = np.flatnonzero((frequency[self.points] >= 100 * GHZ - 1e6)
                                          & (frequency[self.points] <= 150 * GHZ + 1e6))
        self.frequency = frequency[self.points]
        self.omega = 2 * np.pi * self.frequency
        self.scale = np.array([corner.scale for corner in corners])[:, None]
        self.line = np.stack([corner.line[self.points] for corner in corners])
        self.stages = {stage: np.stack([corner.stage_abcd[stage][self.points] for corner in corners])
                       for stage in STAGES}
        self.kind = ["signoff" if corner.name in TARGETS else "crossed" for corner in corners]
        self.targets = np.array([TARGETS.get(corner.name, CROSSED_TARGET) for corner in corners])
        self.pulled = np.array([corner.name not in TARGETS and not hot_slow(corner.keys)
                                for corner in corners])
        self.signoff = np.array([kind == "signoff" for kind in self.kind])
        self.hot = np.array([hot_slow(corner.keys) for corner in corners])
        self.rows_first = rows_first
        limits = dict(MATCH_LIMIT_DB, signoff=match_limit)
        self.match_limit = np.array([limits[kind] for kind in self.kind])
        self.s21_140_min = s21_140
        cell_k_limit = dict(CELL_K_LIMIT, crossed=crossed_cell_k or CELL_K_LIMIT["crossed"])
        self.cell_k_limit = np.array([cell_k_limit[kind] for kind in self.kind])
        self.optimism = optimism
        self.tt = self.names.index("tt")
        # a larger DC block is allowed as an area factor on the landed one
        widen = np.sqrt(dc_block_area)
        self.variables = [(name, value, low, high * widen if name in DC_BLOCKS else high)
                          for name, value, low, high in VARIABLES]
        self.variables += FEED_VARIABLES if feeds else []
        if embed_cells:
            cells = COMMON_CELL_VARIABLES if common_cells else CELL_VARIABLES
            bounds = cell_bounds or {}
            self.variables += [(name, value, *bounds.get(name, (low, high)))
                               for name, value, low, high in cells]
        # cells not searched keep the landed embedding, whatever embedding.spice holds
        self.four_port_y = {
            f"cell{index}": np.linalg.inv(s_to_z(np.stack(
                [corner.four_ports[f"cell{index}"][self.points] for corner in corners])))
            for index in (1, 2, 3)}
        self.landed_cells = {name: y_to_abcd(y) for name, y in self.cells(LANDED_EMBEDDING).items()}
        self.fixed = dict(fixed or {})
        self.variables = [variable for variable in self.variables if variable[0] not in self.fixed]

    def values(self, vector):
        values = {name: value for (name, *_), value in zip(self.variables, vector)}
        values.update(self.fixed)
        return values

    def cells(self, values):
        """Embedded cells at every corner as Y two-ports, (corners, points, 2, 2)."""
        result = {}
        omega = self.omega[None, :]
        for index in (1, 2, 3):
            stage = f"cell{index}"
            lp = values.get(f"lp{index}", values.get("lp"))
            ls = values.get(f"ls{index}", values.get("ls"))
            parallel = inductor_impedance(omega, lp * 1e-12)
            emitter = 1j * omega * LEAD_RFBA + inductor_impedance(omega, ls * 1e-12)
            y = connect(self.four_port_y[stage], 1 / parallel, 2, STAGE_BASE[stage])
            y = connect(y, 1 / emitter, 3)
            result[stage] = eliminate(y, [2, 3])
        return result

    def figures(self, vector):
        values = self.values(vector)
        nets = networks(values, self.omega[None, :], self.scale)
        stages = dict(self.stages)
        stages.update(self.landed_cells)
        cell_k = None
        if self.embed_cells:
            cells = self.cells(values)
            cell_k = np.stack([y_rollett(y)[:, self.cell_points].min(axis=1)
                               for y in cells.values()], axis=1)
            stages.update({name: y_to_abcd(y) for name, y in cells.items()})
        chain = [self.line if name == "line" else stages.get(name, nets.get(name))
                 for name in CHAIN]
        s = abcd_to_s(product(chain))
        with np.errstate(divide="ignore"):
            k, delta = rollett(s)
        band = s[:, self.band]
        return {
            "s21_band": db(band[..., 1, 0]).min(axis=1),
            "s21_band_ghz": self.frequency[self.band][np.argmin(db(band[..., 1, 0]), axis=1)] / GHZ,
            "s11_band": db(band[..., 0, 0]).max(axis=1),
            "s22_band": db(band[..., 1, 1]).max(axis=1),
            "s21_140": db(s[:, self.center, 1, 0]),
            "k_min": k.min(axis=1),
            "delta_max": delta.max(axis=1),
            "cell_k": cell_k,
        }

    def score(self, vector):
        """Margin to the targets at the sign-off corners, less penalties.

        With rows_first, tt, slow_cold and fast_cold must reach their targets
        and slow_hot's margin is what is left to maximise.
        """
        f = self.figures(vector)
        margin = f["s21_band"] - self.targets - self.optimism
        if self.rows_first:
            rows = margin[self.signoff & ~self.hot].min()
            score = 5 * min(0.0, rows) + 0.1 * min(rows, 0.5) + margin[self.hot & self.signoff].min()
        else:
            score = margin[self.signoff].min() + 0.1 * margin[self.signoff].mean()
        if self.pulled.any():
            score += self.crossed_weight * min(0.0, margin[self.pulled].min())

        penalty = np.sum(np.maximum(0, f["s11_band"] - self.match_limit))
        penalty += np.sum(np.maximum(0, f["s22_band"] - self.match_limit))
        penalty += np.sum(np.maximum(0, K_LIMIT - f["k_min"]))
        penalty += 100 * np.sum(np.maximum(0, f["delta_max"] - DELTA_LIMIT))
        penalty += max(0.0, self.s21_140_min - f["s21_140"][self.tt])
        if f["cell_k"] is not None:
            penalty += 10 * np.sum(np.maximum(0, self.cell_k_limit[:, None] - f["cell_k"]))
        return score - 10 * penalty

    def run(self, seed, generations, population=15):
        bounds = [(low, high) for _, _, low, high in self.variables]
        landed = np.array([value for _, value, _, _ in self.variables])
        # the landed design seeds one member, so the search never ends below it
        rng = np.random.default_rng(seed)
        lows, highs = np.array(bounds).T
        start = lows + (highs - lows) * rng.random((population * len(bounds), len(bounds)))
        start[0] = landed
        result = differential_evolution(lambda x: -self.score(x), bounds, init=start,
                                        maxiter=generations, seed=seed, tol=0, atol=0,
                                        polish=False, mutation=(0.5, 1.0), recombination=0.7,
                                        updating="deferred", workers=1)
        return result.x, -result.fun, result.nfev


def load_corners(folders):
    table = corner_table()
    corners = []
    for folder in folders:
        for path in sorted(pathlib.Path(folder).iterdir()):
            if path.name in table and (path / "stages_run1.txt").exists():
                if path.name not in [corner.name for corner in corners]:
                    corners.append(Corner(path.name, path, table[path.name]))
    return corners


def report(search, vector):
    f = search.figures(vector)
    lines = [f"{'corner':20s} {'s21_band':>9s} {'at':>5s} {'s11':>7s} {'s22':>7s} "
             f"{'s21_140':>8s} {'K':>7s} {'delta':>7s}" + ("  cell K" if f["cell_k"] is not None else "")]
    for i, name in enumerate(search.names):
        line = (f"{name:20s} {f['s21_band'][i]:9.2f} {f['s21_band_ghz'][i]:5.0f} "
                f"{f['s11_band'][i]:7.2f} {f['s22_band'][i]:7.2f} {f['s21_140'][i]:8.2f} "
                f"{f['k_min'][i]:7.2f} {f['delta_max'][i]:7.4f}")
        if f["cell_k"] is not None:
            line += "  " + " ".join(f"{k:.3f}" for k in f["cell_k"][i])
        lines.append(line)
    values = search.values(vector)
    lines.append("  ".join(f"{name}={value:.2f}" for name, value in values.items()))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Record of the attempts at slow_hot
# ----------------------------------------------------------------------------

# Each attempt keeps tt, slow_cold and fast_cold at their targets and lifts
# slow_hot as far as its freedom allows. The search runs on the sign-off
# corners, and its best candidate is then read at every corner.
ATTEMPTS = [
    ("the five L-sections, DC blocks no larger than the landed ones", {}),
    ("the five L-sections, the three feed chokes no larger than 400 pH, DC blocks of up to 1.5 times the area",
     {"feeds": True, "dc_block_area": 1.5}),
    ("the five L-sections and the cells' L_p and L_s, the same in all three cells, DC blocks no "
     "larger than the landed ones, the cells' K also held at fast_cold_slow_rc and "
     "slow_mos_fast_hbt",
     {"embed_cells": True, "common_cells": True,
      "crossed": ("fast_cold_slow_rc", "slow_mos_fast_hbt")}),
    ("as the third, with L_p and L_s held at 37.5 and 36.5 pH and the output shunt inductor at "
     "57 pH, where the swing testbenches keep every collector at fast_cold and 1.26 V under "
     "1.5 V",
     {"embed_cells": True, "common_cells": True,
      "fixed": {"lp": 37.5, "ls": 36.5, "out_l1": 57.0},
      "crossed": ("fast_cold_slow_rc", "slow_mos_fast_hbt")}),
    ("as the third, with L_p from 30 to 45 pH, L_s from 30 to 37 pH, a model margin of 0.15 dB "
     "over the targets, and the cells' K held at 1.0 at the two crossed corners",
     {"embed_cells": True, "common_cells": True,
      "cell_bounds": {"lp": (30.0, 45.0), "ls": (30.0, 37.0)},
      "optimism": 0.15, "crossed_cell_k": 1.0,
      "crossed": ("fast_cold_slow_rc", "slow_mos_fast_hbt")}),
]
RECORD_SEEDS = (1, 2)
RECORD_GENERATIONS = 200


def attempt(folders, options, seed, generations):
    options = dict(options)
    crossed = options.pop("crossed", ())
    corners = load_corners(folders)
    signoff = [corner for corner in corners if corner.name in TARGETS or corner.name in crossed]
    search = Search(signoff, crossed_weight=0.0, rows_first=True, **options)
    best, score, evaluations = search.run(seed, generations)
    everywhere = Search(corners, crossed_weight=0.0, rows_first=True, **options)
    return search.values(best), score, evaluations, everywhere.figures(best), everywhere.names


def figure_table(names, figures):
    cells = figures["cell_k"] is not None
    lines = ["| corner | s21_band (dB) | at (GHz) | S11 (dB) | S22 (dB) | S21 at 140 GHz (dB) | K |"
             + (" cell K |" if cells else ""),
             "|---|---|---|---|---|---|---|" + ("---|" if cells else "")]
    for i, name in enumerate(names):
        line = (f"| {name} | {figures['s21_band'][i]:.2f} | {figures['s21_band_ghz'][i]:.0f} | "
                f"{figures['s11_band'][i]:.2f} | {figures['s22_band'][i]:.2f} | "
                f"{figures['s21_140'][i]:.2f} | {figures['k_min'][i]:.1f} |")
        if cells:
            line += f" {figures['cell_k'][i].min():.3f} |"
        lines.append(line)
    return lines


def values_table(values):
    lines = ["| element | value |", "|---|---|"]
    for name, value in values.items():
        inductor = name.startswith(("lp", "ls")) or name.endswith(("_l1", "_l2"))
        lines.append(f"| {name} | {value:.2f} {'pH' if inductor else 'um square'} |")
    return lines


def record(folders, output, workers):
    jobs = [(index, seed) for index in range(len(ATTEMPTS)) for seed in RECORD_SEEDS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(attempt, folders, ATTEMPTS[job[0]][1], job[1],
                                    RECORD_GENERATIONS) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    corners = load_corners(folders)
    landed_search = Search(corners, crossed_weight=0.0, rows_first=True)
    landed = np.array([value for _, value, _, _ in landed_search.variables])

    lines = ["# Network search over the corners", "",
             "Generated by `make record-networks` (koulane/networks.py), run of "
             f"{describe_run()}, from the model's block runs in "
             f"{', '.join(str(folder) for folder in folders)}. The stages are the "
             "simulated ones (extracted core) and the networks are rebuilt from the kit's "
             "cap_cmim equation and the ind_q15 card. Every attempt holds tt, tt_hot, slow_cold "
             "and fast_cold at s21_band targets of 11.5, 11.0, 11.0 and 12.5 dB plus 0.25 dB "
             "(0.15 dB where its title says so) for the model's optimism and a margin, S11 and "
             "S22 at -6.3 dB at those corners and slow_hot, K of the whole amplifier at 1.05 from "
             "1 to 300 GHz, S21 at 140 GHz at tt at 16.3 dB and, where the cells' own embedding "
             "moves, each cell's K at 1.10 from 100 to 150 GHz, and then lifts s21_band at "
             "slow_hot. Differential evolution with fixed seeds and "
             f"{RECORD_GENERATIONS} generations runs on these five corners, with "
             "fast_cold_slow_rc and slow_mos_fast_hbt added where the cells' K is held there, and "
             "the best candidate is then read at every corner. Every search starts from the "
             "networks below, attempt 4's candidate. All figures are model figures.", "",
             "## Landed networks", ""]
    lines += figure_table(landed_search.names, landed_search.figures(landed))
    for index, (title, _) in enumerate(ATTEMPTS):
        lines += ["", f"## Attempt {index + 1}, {title}", ""]
        for seed in RECORD_SEEDS:
            values, score, evaluations, figures, names = results[index, seed]
            lines += [f"Seed {seed}, {evaluations} evaluations, score {score:.3f}.", ""]
            lines += figure_table(names, figures) + [""]
        values = max((results[index, seed] for seed in RECORD_SEEDS), key=lambda r: r[1])[0]
        lines += ["Best candidate:", ""] + values_table(values)
    pathlib.Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.networks")
    parser.add_argument("folders", nargs="+", help="model run folders holding one folder a corner")
    parser.add_argument("--record", help="run every attempt and write its markdown record here")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=200)
    parser.add_argument("--cells", action="store_true", help="search each cell's L_p and L_s too")
    parser.add_argument("--crossed-weight", type=float, default=0.2)
    parser.add_argument("--match-limit", type=float, default=MATCH_LIMIT_DB["signoff"],
                        help="highest S11 and S22 in the band at the sign-off corners (dB)")
    parser.add_argument("--s21-140", type=float, default=S21_140_TT_MIN,
                        help="lowest S21 at 140 GHz at tt (dB)")
    parser.add_argument("--rows-first", action="store_true",
                        help="hold tt, slow_cold and fast_cold at their targets, then lift slow_hot")
    parser.add_argument("--feeds", action="store_true", help="search the three feed chokes too")
    parser.add_argument("--common-cells", action="store_true",
                        help="with --cells, one L_p and one L_s for all three cells")
    parser.add_argument("--dc-block-area", type=float, default=1.0,
                        help="largest DC block as a multiple of the landed one's area")
    parser.add_argument("--fix", action="append", default=[], metavar="NAME=VALUE",
                        help="hold one variable at a value")
    parser.add_argument("--output", help="JSON file for the best candidate")
    arguments = parser.parse_args(argv)
    fixed = {name: float(value) for name, value in
             (item.split("=") for item in arguments.fix)}

    if arguments.record:
        record(arguments.folders, arguments.record, arguments.workers)
        return 0

    corners = load_corners(arguments.folders)
    search = Search(corners, embed_cells=arguments.cells, crossed_weight=arguments.crossed_weight,
                    match_limit=arguments.match_limit, s21_140=arguments.s21_140,
                    rows_first=arguments.rows_first, feeds=arguments.feeds,
                    dc_block_area=arguments.dc_block_area, common_cells=arguments.common_cells,
                    fixed=fixed)
    landed = np.array([value for _, value, _, _ in search.variables])
    print("landed, score", round(search.score(landed), 3))
    print(report(search, landed), flush=True)
    best, score, evaluations = search.run(arguments.seed, arguments.generations)
    print(f"best of {evaluations} evaluations, seed {arguments.seed}, score {score:.3f}")
    print(report(search, best))
    if arguments.output:
        pathlib.Path(arguments.output).write_text(json.dumps(search.values(best), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
