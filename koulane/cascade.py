# ----------------------------------------------------------------------------
# cascade.py
# Gain, noise and compression of a chain of two-ports
# ----------------------------------------------------------------------------

# Reflections and gains of a terminated two-port follow "Microwave
# Engineering" (Pozar, 4th edition), section 12.1, and the noise figures of a
# cascade and of a passive block its section 10.2.

import numpy as np
import skrf

from koulane.nodal import connect, eliminate, s_to_z, y_to_s

Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# Block S-parameters from port runs
# ----------------------------------------------------------------------------

def port_run_s(voltages, driven):
    """S of ports driven one at a time by 1 V behind Z0: S_ij = 2 V_i(run j) - delta_ij.

    voltages[run] holds every port's voltage over frequency, (points, ports),
    and driven[run] lists the ports that the run drives, one per block.
    """
    points, ports = voltages[0].shape
    s = np.full((points, ports, ports), np.nan, dtype=complex)
    for run, columns in zip(voltages, driven):
        for port in columns:
            s[:, :, port] = 2 * run
            s[:, port, port] -= 1
    return s


def remove_series_capacitors(s, frequency, capacitance):
    """Take the bench's series blocking capacitor off every port, through Z."""
    z = s_to_z(s)
    ports = s.shape[-1]
    reactance = 1 / (1j * 2 * np.pi * frequency * capacitance)
    z = z - reactance[:, None, None] * np.eye(ports)
    return skrf.network.z2s(z, Z0)


def impedance(reflection):
    return Z0 * (1 + reflection) / (1 - reflection)


def embed_stage(s_four, z_parallel, z_series, base):
    """Two-port of a stage from its four-port (input, output, p, e).

    The parallel branch joins p to the base (the output of an RFBA cell, the
    input of the CE stage), the series branch takes the emitter to ground.
    Both inner nodes are then removed by Kron reduction.
    """
    input_node, output_node, p_node, e_node = range(4)
    y = np.linalg.inv(s_to_z(s_four))
    y = connect(y, 1 / z_parallel, p_node, base)
    y = connect(y, 1 / z_series, e_node)
    return y_to_s(eliminate(y, [p_node, e_node]))


def network(frequency, s, name):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=s, z0=Z0, name=name)


def chain(blocks):
    """Cascade of two-ports, first to last."""
    return skrf.network.cascade_list(blocks)


# ----------------------------------------------------------------------------
# Reflections and gains of a terminated two-port
# ----------------------------------------------------------------------------

def output_reflection(s, gamma_source):
    """Gamma_out = S22 + S12 S21 Gamma_S / (1 - S11 Gamma_S)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)


def input_reflection(s, gamma_load):
    """Gamma_in = S11 + S12 S21 Gamma_L / (1 - S22 Gamma_L)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def available_gain(s, gamma_source):
    """G_A = |S21|^2 (1 - |Gamma_S|^2) / (|1 - S11 Gamma_S|^2 (1 - |Gamma_out|^2))."""
    s11, s21 = s[..., 0, 0], s[..., 1, 0]
    gamma_out = output_reflection(s, gamma_source)
    return (np.abs(s21)**2 * (1 - np.abs(gamma_source)**2)
            / (np.abs(1 - s11 * gamma_source)**2 * (1 - np.abs(gamma_out)**2)))


def mismatch_factor(gamma_source, gamma_load):
    """Delivered over available power, (1 - |Gs|^2)(1 - |GL|^2) / |1 - Gs GL|^2."""
    return ((1 - np.abs(gamma_source)**2) * (1 - np.abs(gamma_load)**2)
            / np.abs(1 - gamma_source * gamma_load)**2)


def power_gain_into_match(s):
    """Power into a 50 ohm load over power into the input, |S21|^2 / (1 - |S11|^2)."""
    return np.abs(s[..., 1, 0])**2 / (1 - np.abs(s[..., 0, 0])**2)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_factor_from_input_noise(input_noise, source_resistance):
    """F = 1 + e_n^2 / (4 k T0 R_S), e_n referred to the source EMF."""
    return 1 + input_noise**2 / (4 * BOLTZMANN * T0 * source_resistance)


def passive_noise_factor(gain, temperature):
    """A passive block at temperature T: F = 1 + (T / T0)(1 / G_A - 1)."""
    return 1 + (temperature / T0) * (1 / gain - 1)


def cascaded_noise_factor(stages):
    """F = F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ...

    stages lists (F, G_A) in signal order, each taken with the source
    impedance that the blocks before it present, which makes the sum exact.
    """
    total = 0.0
    gain = 1.0
    for index, (factor, available) in enumerate(stages):
        total += factor if index == 0 else (factor - 1) / gain
        gain *= available
    return total


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def bandwidth_3db(frequency, gain_db):
    """Width of the span around the highest gain that stays within 3 dB of it.

    Edges are interpolated linearly in dB. A span that reaches the end of
    the sweep has no edge there, which is an error.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies are not strictly increasing")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("undefined gain in the sweep")

    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3

    low = peak
    while low > 0 and gain_db[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(gain_db) - 1 and gain_db[high + 1] >= level:
        high += 1
    if low == 0 or high == len(gain_db) - 1:
        raise ValueError("the 3-dB span reaches the end of the sweep")

    lower = crossing(frequency[low - 1], gain_db[low - 1], frequency[low], gain_db[low], level)
    upper = crossing(frequency[high], gain_db[high], frequency[high + 1], gain_db[high + 1], level)
    return upper - lower, lower, upper


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def db_power(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


class DriveCurve:
    """Power into the load against available input power, from block transients.

    Both powers are in dBm, and values between the driven levels are
    interpolated linearly in dB. A level outside the driven range is an
    error, because extrapolation would invent the compression.
    """

    def __init__(self, available_dbm, load_dbm, name):
        order = np.argsort(available_dbm)
        self.available = np.asarray(available_dbm, dtype=float)[order]
        self.load = np.asarray(load_dbm, dtype=float)[order]
        self.name = name
        if len(self.available) < 3 or np.any(np.diff(self.available) <= 0):
            raise ValueError(f"{name}: drive levels are too few or repeated")
        if not np.all(np.isfinite(self.load)):
            raise ValueError(f"{name}: undefined load power")

    @property
    def small_signal_db(self):
        return self.load[0] - self.available[0]

    def __call__(self, available_dbm):
        available_dbm = np.asarray(available_dbm, dtype=float)
        if (np.any(available_dbm < self.available[0] - 1e-9)
                or np.any(available_dbm > self.available[-1] + 1e-9)):
            raise ValueError(f"{self.name}: drive of {np.max(available_dbm):.2f} dBm "
                             f"is outside {self.available[0]:.2f} to "
                             f"{self.available[-1]:.2f} dBm")
        return np.interp(available_dbm, self.available, self.load)


def chain_sweep(linear_gains_db, curves, step_db=0.05):
    """Output against input power of a chain of linear gains and drive curves, in dBm.

    linear_gains_db has one more entry than curves: the linear gain ahead of
    each curve, then the gain after the last. Each curve is driven by the
    power that the one before it delivers, scaled by the linear gain between
    them, so the chain compresses as its blocks do at their own levels. Any
    change of a block's impedances with drive is left out. The sweep covers
    the inputs at which every curve is inside its driven range, and each
    curve must still be within 0.05 dB of its small-signal gain at the start.
    """
    first = curves[0]
    input_dbm = np.arange(first.available[0], first.available[-1] + step_db / 2, step_db)
    input_dbm = input_dbm - linear_gains_db[0]

    power = input_dbm + linear_gains_db[0]
    inside = np.ones(len(input_dbm), dtype=bool)
    drives = []
    for curve, gain_db in zip(curves, linear_gains_db[1:]):
        inside &= (power >= curve.available[0] - 1e-9) & (power <= curve.available[-1] + 1e-9)
        drives.append(power)
        power = curve(np.clip(power, curve.available[0], curve.available[-1])) + gain_db
    if not np.any(inside):
        raise ValueError("no input drives every block inside its driven range")

    start = int(np.argmax(inside))
    stop = start + (int(np.argmin(inside[start:])) if not np.all(inside[start:])
                    else len(inside) - start)
    for curve, drive in zip(curves, drives):
        loss = curve.small_signal_db - (curve(drive[start]) - drive[start])
        if abs(loss) > 0.05:
            raise ValueError(f"{curve.name}: already {loss:.2f} dB off its small-signal "
                             f"gain at the lowest drive of the chain")
    return input_dbm[start:stop], power[start:stop]


def output_compression_point(input_dbm, output_dbm, compression_db=1.0):
    """Output power where the gain has fallen by compression_db from its lowest-drive value."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(output_dbm, dtype=float) - input_dbm
    target = gain[0] - compression_db
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise ValueError(f"the gain does not compress by {compression_db:g} dB "
                         f"up to {input_dbm[-1]:.2f} dBm in")
    index = int(below[0])
    if index == 0:
        raise ValueError("the gain is already compressed at the lowest drive")
    drive = crossing(input_dbm[index - 1], gain[index - 1], input_dbm[index], gain[index], target)
    return drive + target
