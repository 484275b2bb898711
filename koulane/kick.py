# ----------------------------------------------------------------------------
# kick.py
# Growth of every mode of the kicked amplifier
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy import signal

from koulane.inputs import InputError, read_waveform
from koulane.report import run

NS = 1e-9
GHZ = 1e9
PV = 1e-12
UV = 1e-6

# Timing of benches/kick.sp
STEP = 0.1e-12
KICK_AT = 20e-12
RUN_END = 2.2 * NS

# Envelope windows, 0.9 ns apart, and the window where the kick itself rings
EARLY = (0.8 * NS, 1.1 * NS)
LATE = (1.7 * NS, 2.0 * NS)
KICK_RING = (0.03 * NS, 0.13 * NS)
SPAN = LATE[0] - EARLY[0]

# Bands
DRIFT_EDGE = 1 * GHZ
SPLIT = 20 * GHZ
TOP = 1000 * GHZ

# Component fit of the low band, on samples 10 ps apart that are low-passed
# at 30 GHz by a Kaiser-windowed sinc over 0.1 ns either side
LOW_PASS = 30 * GHZ
KERNEL_SPAN = 0.1 * NS
KAISER_BETA = 8
FIT = (0.3 * NS, RUN_END - KERNEL_SPAN)
FIT_STEP = 10e-12

# Peak-to-peak floor of every envelope and component. Once the fitted low
# band is taken out, the subtracted runs of the amplifier at the four corners
# leave at most 1.3 pV above 20 GHz from 0.8 to 1.1 ns and 1.8 pV from 1.7 to
# 2.0 ns (b1 and cce at fast_cold), and 1.9 and 3.4 pV at fast_hot_high (cce).
# The low-band fit leaves at most 0.7 pV.
FLOOR = 10 * PV

# A node that stays under the floor is only read as settled if a growing mode
# excited 60 dB under its own peak response would have risen above the floor.
RANGE_DB = 60

NODES = {
    "v(rf_out)": "rf_out",
    "v(rf_in)": "rf_in",
    "v(xamp.b1)": "b1",
    "v(xamp.c1)": "c1",
    "v(xamp.b2)": "b2",
    "v(xamp.c2)": "c2",
    "v(xamp.b3)": "b3",
    "v(xamp.c3)": "c3",
    "v(xamp.cce)": "cce",
}

# The fitted low band is taken out before this filter, because its 20 GHz
# edge alone still passes about 1 percent of a ring at 15 GHz. The 1 THz edge
# removes the trapezoidal rule's own ringing near the Nyquist frequency of
# the 0.1 ps step, far above any frequency where the HBTs have gain. A
# steeper edge at 20 GHz rings long enough after the kick to reach the early
# window.
HIGH_BAND = signal.butter(8, [SPLIT, TOP], "bandpass", fs=1 / STEP, output="sos")

# Odd extension over 0.2 ns, so that the filter sees the drift go on past the
# ends of the run rather than stop. The run goes on 0.2 ns past the late
# window, so that the filter's transient at the end has died out there.
PAD = 2000


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_run(path):
    """One transient of the bench, covering the whole run."""
    time, values = read_waveform(path, list(NODES))
    if time[0] != 0 or time[-1] < RUN_END * (1 - 1e-6):
        raise InputError(f"{path}: run covers {time[0] / NS:g} to {time[-1] / NS:g} ns, "
                         f"not 0 to {RUN_END / NS:g} ns")
    return time, values


def kick_responses(folder):
    """Kicked less unkicked run of every node, on an even 0.1 ps grid."""
    kicked_time, kicked = read_run(folder / "kick.txt")
    still_time, still = read_run(folder / "kick_still.txt")
    grid = np.arange(0, RUN_END + STEP / 2, STEP)

    responses = {}
    for name, label in NODES.items():
        response = (np.interp(grid, kicked_time, kicked[name])
                    - np.interp(grid, still_time, still[name]))

        # Both runs must leave the same operating point
        before = response[grid < KICK_AT]
        if np.max(np.abs(before)) > FLOOR:
            raise InputError(f"{folder}: kicked and unkicked runs differ by "
                             f"{np.max(np.abs(before)) / PV:.4g} pV at {name} before the kick")
        responses[label] = response
    return grid, responses


# ----------------------------------------------------------------------------
# High band: envelope growth
# ----------------------------------------------------------------------------

def in_window(grid, window):
    return (grid >= window[0] - STEP / 2) & (grid <= window[1] + STEP / 2)


def envelope(grid, values, window):
    return float(np.ptp(values[in_window(grid, window)]))


def ring_frequency(grid, values, window):
    """Strongest frequency in a window, by a Hann-windowed FFT with peak interpolation."""
    ringing = values[in_window(grid, window)]
    ringing = (ringing - ringing.mean()) * np.hanning(len(ringing))
    spectrum = np.abs(np.fft.rfft(ringing, n=8 * len(ringing)))
    frequency = np.fft.rfftfreq(8 * len(ringing), STEP)
    spectrum[frequency < SPLIT] = 0
    peak = int(np.argmax(spectrum))
    if 0 < peak < len(spectrum) - 1:
        left, centre, right = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
        shift = 0.5 * (left - right) / (left - 2 * centre + right)
        return float(frequency[peak] + shift * (frequency[1] - frequency[0]))
    return float(frequency[peak])


def high_band_growth(grid, response):
    """Late over early envelope above 20 GHz, with its judgment and ring frequency.

    The response comes with its fitted low band taken out where that fit holds.

    Under the floor an envelope is numerical noise. A late envelope over the
    floor after an early one under it is growth of at least late / floor.
    """
    high = signal.sosfiltfilt(HIGH_BAND, response, padlen=PAD)
    early = envelope(grid, high, EARLY)
    late = envelope(grid, high, LATE)

    if early >= FLOOR:
        growth, window = late / early, (LATE if late >= FLOOR else EARLY)
    elif late >= FLOOR:
        growth, window = late / FLOOR, LATE
    else:
        growth, window = 0.0, KICK_RING
    settled = early < FLOOR and late < FLOOR
    return {
        "early": early,
        "late": late,
        "growth": growth,
        "settled": settled,
        "window": window,
        "ring": ring_frequency(grid, high, window),
    }


# ----------------------------------------------------------------------------
# Low band: damped exponentials
# ----------------------------------------------------------------------------

def damped_exponentials(samples):
    """Poles z and amplitudes a with samples[n] = sum of a z**n (matrix pencil).

    The model order is the count of singular values of the Hankel matrix over
    a tenth of the floor, so every component that could reach the floor is
    fitted and the numerical noise under it is left out.
    """
    count = len(samples)
    pencil = count // 2
    hankel = sliding_window_view(samples, pencil + 1)
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    order = int(np.count_nonzero(singular > FLOOR / 10))
    if order == 0:
        return np.empty(0, complex), np.empty(0, complex), samples

    basis = right[:order].T
    poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    powers, amplitudes = fit_amplitudes(samples, poles)
    residue = samples - (powers @ amplitudes).real
    return poles, amplitudes, residue


def fit_amplitudes(samples, poles):
    """Powers of the poles over the samples and the least-squares amplitudes.

    Each column is scaled to unit norm before the solve. A pole that the
    model order admits from the noise under the floor can lie outside the
    unit circle, and its powers then span many decades over the fit.
    Unscaled, the solver's relative cutoff on singular values then removes
    what the smaller columns span, and the fit misses by far more than the
    floor.
    """
    powers = poles[np.newaxis, :] ** np.arange(len(samples))[:, np.newaxis]
    norms = np.linalg.norm(powers, axis=0)
    scaled = np.linalg.lstsq(powers / norms, samples.astype(complex), rcond=None)[0]
    return powers, scaled / norms


def low_pass_kernel():
    """Windowed sinc with unit gain at DC.

    Its span is finite, so the samples hold nothing from the kick itself or
    from the ends of the run, and a damped exponential passes with its own
    rate, only scaled.
    """
    half = int(round(KERNEL_SPAN / STEP))
    taps = np.arange(-half, half + 1)
    kernel = np.sinc(2 * LOW_PASS * STEP * taps) * np.kaiser(len(taps), KAISER_BETA)
    return kernel / kernel.sum()


LOW_BAND = low_pass_kernel()


def low_band_samples(grid, response):
    """The response under 30 GHz, every 10 ps of the fit window."""
    times = np.arange(FIT[0], FIT[1] + FIT_STEP / 2, FIT_STEP)
    centres = np.rint(times / STEP).astype(int)
    half = len(LOW_BAND) // 2
    spans = sliding_window_view(response, len(LOW_BAND))
    return spans[centres - half] @ LOW_BAND


def refit_residue(samples, poles):
    """Peak-to-peak residue of the samples fitted with these poles alone."""
    powers, amplitudes = fit_amplitudes(samples, poles)
    return float(np.ptp(samples - (powers @ amplitudes).real))


def needed(samples, poles, pole):
    """Whether the data need this pole and its conjugate.

    Without them the refit must miss by the floor and by 60 dB under the
    node's low-band swing. A drift of tens of nV is a sum of many slow poles
    that a short fit only approximates, and the last 0.1 percent of it can
    draw a pole of a few tens of pV near 1 GHz that no mode of the circuit
    has, growing or not (seen on a 278 nV drift of the CE collector).
    """
    others = poles[(np.abs(poles - pole) > 1e-12) & (np.abs(poles - np.conj(pole)) > 1e-12)]
    margin = max(FLOOR, np.ptp(samples) * 10 ** (-RANGE_DB / 20))
    return refit_residue(samples, others) > margin


def low_band_fit(grid, response):
    """Samples, poles, amplitudes and peak-to-peak residue of the low-band fit."""
    samples = low_band_samples(grid, response)
    poles, amplitudes, residue = damped_exponentials(samples)
    return samples, poles, amplitudes, float(np.ptp(residue))


def low_band_response(grid, poles, amplitudes):
    """The fitted components under 20 GHz on the 0.1 ps grid, from the fit's start on.

    Each amplitude is divided by the low-pass kernel's gain at its own pole,
    so that the sum follows the response rather than its low-passed samples.
    A pole where the kernel passes under half is left out, because dividing
    by its gain would magnify the fit's error there. The sum starts at 0.3 ns
    with a step, because no fit holds before it. The filter leaves under 4e-6
    of that step in the early window, 0.5 ns later.
    """
    start = int(round(FIT[0] / STEP))
    since = np.arange(len(grid) - start) * STEP
    taps = (np.arange(len(LOW_BAND)) - len(LOW_BAND) // 2) * STEP

    fitted = np.zeros(len(grid))
    for pole, amplitude in zip(poles, amplitudes):
        rate = np.log(complex(pole)) / FIT_STEP
        if abs(rate.imag) / (2 * np.pi) >= SPLIT:
            continue
        gain = LOW_BAND @ np.exp(rate * taps)
        if abs(gain) < 0.5:
            continue
        fitted[start:] += (amplitude / gain * np.exp(rate * since)).real
    if not np.all(np.isfinite(fitted)):
        raise InputError("low-band fit cannot be rebuilt on the 0.1 ps grid")
    return fitted


def low_band_components(samples, poles, amplitudes):
    """Frequency, growth per 0.9 ns and peak-to-peak size of each component under 20 GHz."""
    components = []
    for pole, amplitude in zip(poles, amplitudes):
        rate = np.log(complex(pole)) / FIT_STEP
        if rate.imag < 0:
            continue
        if not needed(samples, poles, pole):
            continue

        # A conjugate pair is one real ring of twice the amplitude
        pair = 2 if rate.imag > 0 else 1
        peak = pair * abs(amplitude) * max(1.0, abs(pole) ** (len(samples) - 1))
        components.append({
            "frequency": rate.imag / (2 * np.pi),
            "growth": float(np.exp(rate.real * SPAN)),
            "size": 2 * peak,
        })
    return components


def judged(components, low, high):
    return [component for component in components
            if low <= component["frequency"] < high and component["size"] >= FLOOR]


def slowest(components, low, high):
    """The component from low to high over the floor that decays least, or None."""
    return max(judged(components, low, high), key=lambda component: component["growth"],
               default=None)


def largest(components, low, high):
    """The component from low to high over the floor with the largest size, or None."""
    return max(judged(components, low, high), key=lambda component: component["size"],
               default=None)


# ----------------------------------------------------------------------------
# Judgment of one node
# ----------------------------------------------------------------------------

def judge_node(grid, response):
    """Both bands of one node, each with the reason it cannot be judged, if any."""
    peak = float(np.max(np.abs(response)))
    node_range = 20 * np.log10(peak / FLOOR) if peak > 0 else -np.inf
    samples, poles, amplitudes, residue = low_band_fit(grid, response)
    components = low_band_components(samples, poles, amplitudes)

    # The low band is only taken out where its fit holds. A limit cycle leaves
    # millivolts unfitted, and its fitted components are then meaningless.
    split = residue <= FLOOR
    if split:
        high = high_band_growth(grid, response - low_band_response(grid, poles, amplitudes))
    else:
        high = high_band_growth(grid, response)
    band = slowest(components, DRIFT_EDGE, SPLIT)

    # Nothing over the floor is only a judgment with the range behind it
    weak = f"peaks only {node_range:.1f} dB over the floor"
    high_doubt = weak if high["settled"] and node_range < RANGE_DB else None
    low_doubt = weak if band is None and node_range < RANGE_DB else None
    if residue > FLOOR:
        low_doubt = f"low band leaves {residue / PV:.4g} pV unfitted"

    return {
        "peak": peak,
        "range": node_range,
        "high": high,
        "high_doubt": high_doubt,
        "band": band,
        "growth_high": high["growth"],
        "low_growth": band["growth"] if band else 0.0,
        "low_doubt": low_doubt,
        "split": split,
        "drift": largest(components, 0.0, DRIFT_EDGE),
    }


def report_node(report, label, node):
    high, band, drift = node["high"], node["band"], node["drift"]
    if not node["split"]:
        report.note(f"above 20 GHz read at {label} with its low band left in")
    report.figure(f"peak_uv_{label}", node["peak"] / UV)
    report.figure(f"early_pv_{label}", high["early"] / PV)
    report.figure(f"late_pv_{label}", high["late"] / PV)
    report.figure(f"growth_{label}", high["growth"])
    report.figure(f"ring_ghz_{label}", high["ring"] / GHZ)
    report.figure(f"lf_growth_{label}", node["low_growth"])
    report.figure(f"lf_ghz_{label}", band["frequency"] / GHZ if band else 0.0)
    report.figure(f"lf_pv_{label}", band["size"] / PV if band else 0.0)
    report.figure(f"drift_growth_{label}", drift["growth"] if drift else 0.0)
    report.figure(f"drift_pv_{label}", drift["size"] / PV if drift else 0.0)


def worst_judged(report, nodes, growth_of, doubt_of, band_name):
    """The node that decays least, or None where a node that cannot be judged could be worse.

    A judged growth over 1 already fails every limit, so it stands whatever
    the other nodes hold.
    """
    judged = {label: node for label, node in nodes.items() if not node[doubt_of]}
    worst = max(judged, key=lambda label: nodes[label][growth_of], default=None)
    doubts = [f"{label} {node[doubt_of]}" for label, node in nodes.items() if node[doubt_of]]
    for doubt in doubts:
        report.note(f"{band_name} cannot be judged at {doubt}")
    if doubts and (worst is None or nodes[worst][growth_of] <= 1):
        report.note(f"{band_name} figure withheld")
        return None
    return worst


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(report, argv):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.kick")
    parser.add_argument("folder", nargs="?",
                        help="run folder with kick.txt and kick_still.txt, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("no folder given and SIGNOFF_DIR is not set")
    grid, responses = kick_responses(pathlib.Path(folder))

    nodes = {label: judge_node(grid, response) for label, response in responses.items()}
    for label, node in nodes.items():
        report_node(report, label, node)
    report.figure("range_db", min(node["range"] for node in nodes.values()))

    # A figure that rests on a node that cannot be judged is withheld, so that
    # its rows fail as not measured.
    worst = worst_judged(report, nodes, "growth_high", "high_doubt", "above 20 GHz")
    if worst is not None:
        high = nodes[worst]["high"]
        report.figure("growth", high["growth"])
        report.figure("ring_ghz", high["ring"] / GHZ)
        report.figure("ring_from_ns", high["window"][0] / NS)

    worst = worst_judged(report, nodes, "low_growth", "low_doubt", "1 to 20 GHz")
    if worst is not None:
        band = nodes[worst]["band"]
        report.figure("lf_growth", nodes[worst]["low_growth"])
        report.figure("lf_ghz", band["frequency"] / GHZ if band else 0.0)


def main(argv=None):
    return run("koulane.kick", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
