# ----------------------------------------------------------------------------
# inputs.py
# Strict readers for ngspice S-parameter output
# ----------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import skrf

FREQUENCY_TOLERANCE = 1e6
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class InputError(Exception):
    """A missing, truncated or garbled input, or a sweep that misses a point."""


# ----------------------------------------------------------------------------
# Rows and sweeps
# ----------------------------------------------------------------------------

def read_text(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise InputError(f"{path}: empty file")

    # Every writer used here ends each row with a line end, so a file without
    # one was cut short, possibly inside a number.
    if not text.endswith("\n"):
        raise InputError(f"{path}: truncated, the last row has no line end")
    return text


def parse_row(path, line_number, fields, count):
    if len(fields) < count:
        raise InputError(f"{path}:{line_number}: truncated row, "
                         f"{len(fields)} of {count} numbers")
    if len(fields) > count:
        raise InputError(f"{path}:{line_number}: garbled row, "
                         f"{len(fields)} numbers where {count} belong")
    for field in fields:
        if not NUMBER.fullmatch(field):
            raise InputError(f"{path}:{line_number}: garbled row, "
                             f"'{field}' is not a finite number")
    return [float(field) for field in fields]


def check_sweep(path, frequency):
    """Refuse a sweep that is not increasing or has lost points."""
    step = np.diff(frequency)
    if np.any(step <= 0):
        raise InputError(f"{path}: frequencies are not strictly increasing")
    if len(frequency) < 3:
        return

    # A linear or a logarithmic sweep has even steps. Printed values carry 7
    # significant digits, which the slack allows for.
    typical_step = np.median(step)
    slack = 1e-3 * typical_step + 1e-6 * frequency[-1]
    linear = np.all(np.abs(step - typical_step) <= slack)
    logarithmic = False
    if frequency[0] > 0:
        ratio = frequency[1:] / frequency[:-1]
        logarithmic = np.all(np.abs(ratio / np.median(ratio) - 1) <= 1e-4)
    if not (linear or logarithmic):
        raise InputError(f"{path}: uneven sweep, points are missing")


def require_cover(path, frequency, low, high):
    if (frequency[0] > low + FREQUENCY_TOLERANCE
            or frequency[-1] < high - FREQUENCY_TOLERANCE):
        raise InputError(f"{path}: sweep from {frequency[0] / 1e9:g} to "
                         f"{frequency[-1] / 1e9:g} GHz does not cover "
                         f"{low / 1e9:g} to {high / 1e9:g} GHz")


def point_index(path, frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE:
        raise InputError(f"{path}: no point at {target / 1e9:g} GHz")
    return index


# ----------------------------------------------------------------------------
# Touchstone two-port
# ----------------------------------------------------------------------------

def read_touchstone(path):
    """Read a wrs2p file (# Hz S RI R 50) into a scikit-rf two-port."""
    text = read_text(path)
    option = None
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue

        if content.startswith("#"):
            if option is not None or rows:
                raise InputError(f"{path}:{line_number}: option line out of place")
            option = content[1:].upper().split()
            if option[:4] != ["HZ", "S", "RI", "R"] or option[4:] != ["50"]:
                raise InputError(f"{path}:{line_number}: option line "
                                 f"'{content}' is not '# Hz S RI R 50'")
            continue

        if option is None:
            raise InputError(f"{path}:{line_number}: data before the option line")
        rows.append(parse_row(path, line_number, content.split(), 9))

    if option is None:
        raise InputError(f"{path}: no option line")
    if not rows:
        raise InputError(f"{path}: no data rows")

    data = np.array(rows)
    frequency = data[:, 0]
    check_sweep(path, frequency)

    # Columns are S11 S21 S12 S22, so the reshaped matrix is transposed
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 2, 2).transpose(0, 2, 1)

    # scikit-rf reads the file itself, and must agree with the checked rows
    network = skrf.Network(str(path))
    if (network.f.shape != frequency.shape
            or not np.allclose(network.f, frequency, rtol=1e-12)
            or not np.allclose(network.s, s, rtol=1e-12, atol=0)
            or not np.allclose(network.z0, 50)):
        raise InputError(f"{path}: scikit-rf reads the file differently")
    return network


# ----------------------------------------------------------------------------
# wrdata n-port
# ----------------------------------------------------------------------------

def is_s_header(names, ports):
    """True for frequency and then S_i_j pairs of one port block in row-major order."""
    if len(names) != 1 + 2 * ports**2 or names[0] != "frequency" or names[1::2] != names[2::2]:
        return False
    matches = [re.fullmatch(r"s_(\d+)_(\d+)", name) for name in names[1::2]]
    if not all(matches):
        return False
    pairs = [(int(match[1]), int(match[2])) for match in matches]
    numbers = [column for _, column in pairs[:ports]]
    return (len(set(numbers)) == ports
            and pairs == [(row, column) for row in numbers for column in numbers])


def read_rows(path, header_ok, header_text, columns, least_rows=1):
    """Rows of a wrdata file (wr_singlescale, wr_vecnames) whose header header_ok accepts."""
    text = read_text(path)
    rows = []
    header_seen = False
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # SPICE comment lines ahead of the header name a generated file
        if not header_seen:
            if fields[0].startswith("*"):
                continue
            if not header_ok([field.lower() for field in fields]):
                raise InputError(f"{path}:{line_number}: header is not {header_text}")
            header_seen = True
            continue

        rows.append(parse_row(path, line_number, fields, columns))

    if not header_seen:
        raise InputError(f"{path}: no header line")
    if len(rows) < least_rows:
        raise InputError(f"{path}: no data rows")
    return np.array(rows)


def read_wrdata(path, ports):
    """Read wrdata output of S_i_j, row-major.

    The port numbers may be any block of a larger sweep (S_3_3 to S_5_5).
    Returns the frequencies and S with shape (points, ports, ports).
    """
    data = read_rows(path, lambda names: is_s_header(names, ports),
                     f"frequency and S_i_j pairs of {ports} ports in row-major order",
                     1 + 2 * ports**2)
    frequency = data[:, 0]
    check_sweep(path, frequency)
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, ports, ports)
    return frequency, s


# ----------------------------------------------------------------------------
# wrdata waveforms and port runs
# ----------------------------------------------------------------------------

def read_columns(path, expected):
    """Rows of a wrdata file whose header is exactly the expected names."""
    return read_rows(path, lambda names: names == expected, f"'{' '.join(expected)}'",
                     len(expected), least_rows=2)


def read_waveform(path, names):
    """Real vectors over time, with time strictly increasing."""
    data = read_columns(path, ["time", *names])
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: time is not strictly increasing")
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names, start=1)}


def read_port_run(path, ports):
    """Complex voltages v(port1) to v(portN) of one ac run, over frequency."""
    names = [f"v(port{port})" for port in range(1, ports + 1)]
    data = read_columns(path, ["frequency", *[name for name in names for _ in "ri"]])
    frequency = data[:, 0]
    check_sweep(path, frequency)
    return frequency, data[:, 1::2] + 1j * data[:, 2::2]
