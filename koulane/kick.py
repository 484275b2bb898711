# ----------------------------------------------------------------------------
# kick.py
# Envelope growth and ringing frequency of the kick bench
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np

from koulane.inputs import InputError, read_waveform
from koulane.report import run

NS = 1e-9
GHZ = 1e9
EARLY = (0.8 * NS, 1.1 * NS)
LATE = (1.7 * NS, 2.0 * NS)
KICK_RING = (0.03 * NS, 0.13 * NS)
STEP = 0.1e-12

# A late envelope under the floor is numerical noise, not growth.
FLOOR = 1e-6


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_transient(path, names):
    """Read the kick's wrdata output, which must reach the end of the late window."""
    time, values = read_waveform(path, names)
    if time[-1] < LATE[1] * (1 - 1e-6):
        raise InputError(f"{path}: run ends at {time[-1] / NS:g} ns, "
                         f"before {LATE[1] / NS:g} ns")
    return time, values


# ----------------------------------------------------------------------------
# Envelope and spectrum
# ----------------------------------------------------------------------------

def resample(time, values, start, stop):
    """Values on an even 0.1 ps grid from start to stop, linearly interpolated."""
    grid = np.arange(start, stop + STEP / 2, STEP)
    return grid, np.interp(grid, time, values)


def envelope(time, values, start, stop):
    """Peak-to-peak value in a window, after removing a straight-line drift."""
    grid, window = resample(time, values, start, stop)
    slope, offset = np.polyfit(grid - start, window, 1)
    ringing = window - (offset + slope * (grid - start))
    return float(ringing.max() - ringing.min())


def growth(early, late):
    """Late over early envelope, 0 where the late envelope is under the floor."""
    if late < FLOOR:
        return 0.0
    return late / early


def ring_frequency(time, values, start, stop):
    """Strongest frequency in a window, by a Hann-windowed FFT with peak interpolation."""
    grid, window = resample(time, values, start, stop)
    window = (window - window.mean()) * np.hanning(len(window))
    spectrum = np.abs(np.fft.rfft(window, n=8 * len(window)))
    frequency = np.fft.rfftfreq(8 * len(window), STEP)
    spectrum[frequency < 1 * GHZ] = 0
    peak = int(np.argmax(spectrum))
    if 0 < peak < len(spectrum) - 1:
        left, centre, right = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
        shift = 0.5 * (left - right) / (left - 2 * centre + right)
        return float(frequency[peak] + shift * (frequency[1] - frequency[0]))
    return float(frequency[peak])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.kick")
    parser.add_argument("file", nargs="?", help="wrdata file, $SIGNOFF_DIR/kick.txt by default")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise InputError("no file given and SIGNOFF_DIR is not set")
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "kick.txt"

    time, nodes = read_transient(path, ["v(rf_out)", "v(rf_in)"])

    worst = None
    for name, values in nodes.items():
        early = envelope(time, values, *EARLY)
        late = envelope(time, values, *LATE)
        label = name[2:-1]
        report.figure(f"early_uv_{label}", early * 1e6)
        report.figure(f"late_uv_{label}", late * 1e6)
        ratio = growth(early, late)
        if worst is None or ratio > worst[0]:
            worst = (ratio, name, early, late)

    ratio, name, early, late = worst
    report.figure("growth", ratio)

    # Ringing of the worst node, from the late window where it still rings
    values = nodes[name]
    if late >= FLOOR:
        window = LATE
    elif early >= FLOOR:
        window = EARLY
    else:
        window = KICK_RING
    report.figure("ring_ghz", ring_frequency(time, values, *window) / GHZ)
    report.figure("ring_from_ns", window[0] / NS)


def main(argv=None):
    return run("koulane.kick", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
