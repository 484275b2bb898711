# ----------------------------------------------------------------------------
# stage.py
# Stability and gain figures of one amplifier stage
# ----------------------------------------------------------------------------

import numpy as np

from koulane.inputs import point_index
from koulane.twoport import db10, mag, msg, rollett_k, worst_point

GHZ = 1e9


def gain_at(path, frequency, s, target):
    """MAG in dB at one frequency where K >= 1, else MSG, with the name of the figure."""
    index = point_index(path, frequency, target)
    k = rollett_k(s[index])
    if k >= 1:
        return "mag", float(db10(mag(s[index])))
    return "msg", float(db10(msg(s[index])))


def gma_peak(frequency, s, low, high):
    """Frequency and value (dB) of the highest MAG from low to high, over points with K >= 1.

    Returns None where K is under 1 at every point of the range.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low - 1e6) & (frequency <= high + 1e6)
    gains = mag(s[inside])
    if not np.any(np.isfinite(gains)):
        return None
    best = int(np.nanargmax(gains))
    return float(frequency[inside][best]), float(db10(gains[best]))


def k_min(frequency, s, low, high):
    """Lowest Rollett K from low to high, with its frequency."""
    return worst_point(frequency, rollett_k(s), low, high)


def report_stage(report, path, frequency, s, k_range, gain_points, peak_range):
    """Print k_min over k_range, the gain at each point and the Gma peak."""
    value, at = k_min(frequency, s, *k_range)
    report.figure("k_min", value)
    report.figure("k_min_ghz", at / GHZ)
    for target in gain_points:
        kind, gain = gain_at(path, frequency, s, target)
        if kind == "msg":
            report.note(f"K is under 1 at {target / GHZ:g} GHz, so MSG is given")
        report.figure(f"{kind}_{target / GHZ:g}_db", gain)
    peak = gma_peak(frequency, s, *peak_range)
    if peak is None:
        report.fail(f"K is under 1 at every point from {peak_range[0] / GHZ:g} "
                    f"to {peak_range[1] / GHZ:g} GHz, so there is no Gma peak")
        return
    report.figure("gma_peak_ghz", peak[0] / GHZ)
    report.figure("gma_peak_db", peak[1])
