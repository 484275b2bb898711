# ----------------------------------------------------------------------------
# views.py
# Touchstone files and trim table for the user
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

from koulane.inputs import InputError, point_index, read_text, read_touchstone, require_cover
from koulane.records import describe_run, printed_figures, row, toml_file
from koulane.sparam import BAND, GHZ, SWEEP
from koulane.twoport import db20, rollett_k, worst_point

ROOT = pathlib.Path(__file__).resolve().parent.parent
JOBS = 4
EXTRACTED_MARK = "* core, extracted by the project"

# The crossed configuration carries the sign-off corners as well, so its
# corners are read from the crossed corner file alone.
TOUCHSTONE_RUNS = (
    ("signoff/koulane.toml", "signoff/koulane.toml"),
    ("benches/crossed.toml", "benches/crossed_corners.toml"),
)

TRIM_CONFIG  = "signoff/koulane.toml"
TRIM_CODES   = (0, 1, 2, 3)
SWING_SUPPLY = 1.26
SWINGS       = ("swing_130", "swing", "swing_150")
PEAK_LIMIT   = 1.5
TRIM_FIGURES = {
    "sparam":    ("s21_min_db", "s21_min_ghz", "s21_140_db"),
    "bias":      ("iref_ua", "ic_cell1_ma", "ic_cell2_ma", "ic_cell3_ma", "ic_ce_ma", "power_mw"),
    "swing_130": ("vc_peak_v",),
    "swing":     ("vc_peak_v",),
    "swing_150": ("vc_peak_v",),
}
RISING = ("iref_ua", "ic_cell1_ma", "ic_cell2_ma", "ic_cell3_ma", "ic_ce_ma")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corners_of(path):
    """Corners of a configuration and of the files it includes, in order."""
    data = toml_file(path)
    included = data.get("include", [])
    corners = []
    for name in [included] if isinstance(included, str) else included:
        corners += corners_of(name)
    return corners + data.get("corner", [])


# signoff sim exits non-zero while a row is missed (s21_band at slow_hot), so
# its status is not used. Every figure is read from its run folder instead,
# and a run that left none fails there.
def signoff_sim(config, benches, corners, out, jobs, extra=()):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--samples", "0", *extra, "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".log").write_text(result.stdout + result.stderr)
    return " ".join(command)


def require_extracted(folder):
    cells = folder / "cells.spice"
    if EXTRACTED_MARK not in read_text(cells).splitlines():
        raise InputError(f"{cells}: the core is not the extracted one")


def number(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


# ----------------------------------------------------------------------------
# Touchstone files
# ----------------------------------------------------------------------------

def touchstone_figures(path):
    """Lowest S21 from 130 to 150 GHz and lowest K from 1 to 300 GHz, each with its frequency."""
    network = read_touchstone(path)
    frequency = network.f
    require_cover(path, frequency, *SWEEP)
    for edge in BAND:
        point_index(path, frequency, edge)

    s21_min, s21_at = worst_point(frequency, db20(network.s[:, 1, 0]), *BAND)
    k_min, k_at = worst_point(frequency, rollett_k(network.s), *SWEEP)
    return {"s21_min_db": s21_min, "s21_min_ghz": s21_at / GHZ,
            "k_min": k_min, "k_min_ghz": k_at / GHZ}


def touchstone_table(files):
    """Table rows and failures for (file, configuration, earlier error or None) entries."""
    lines = [row(["file", "configuration", "lowest S21, 130 to 150 GHz (dB)", "at (GHz)",
                  "lowest K, 1 to 300 GHz", "at (GHz)"]),
             row(["---"] * 6)]
    failures = []
    for path, config, error in files:
        try:
            if error is not None:
                raise InputError(error)
            values = touchstone_figures(path)
        except (InputError, ValueError) as failure:
            failures.append(f"{path.name}: {failure}")
            lines.append(row([path.name, config] + ["failed"] * 4))
            continue
        lines.append(row([path.name, config, number(values["s21_min_db"]),
                          f"{values['s21_min_ghz']:g}", f"{values['k_min']:.3f}",
                          f"{values['k_min_ghz']:g}"]))
    return lines, failures


def touchstone_view(folder, jobs):
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "runs").mkdir(parents=True)

    commands = []
    files = []
    for config, corner_file in TOUCHSTONE_RUNS:
        corners = [corner["name"] for corner in corners_of(corner_file)]
        out = folder / "runs" / pathlib.Path(config).stem
        commands.append(signoff_sim(config, ["sparam"], corners, out, jobs))
        for corner in corners:
            run = out / "spec" / "sparam" / corner
            target = folder / f"koulane_{corner}.s2p"
            error = None
            try:
                if not (run / "koulane.s2p").is_file():
                    raise InputError(f"signoff sim left no koulane.s2p in {run.relative_to(ROOT)}")
                require_extracted(run)
                shutil.copyfile(run / "koulane.s2p", target)
            except (InputError, OSError) as problem:
                error = str(problem)
            files.append((target, config, error))

    table, failures = touchstone_table(files)
    lines = ["# Touchstone files of Koulane", "",
             f"Generated by `make touchstone` (koulane/views.py), run of {describe_run()}. "
             "Each file is the sparam testbench's sweep from 1 to 300 GHz in 1 GHz steps at one "
             "corner, written by ngspice with a 50 ohm reference. The core is the extracted "
             "one, bias_gen, decap and the networks are schematics, and there is no mismatch. "
             "The sign-off corners are those of signoff/koulane.toml and the crossed ones those "
             "of benches/crossed_corners.toml. The figures below are read back from the files.",
             "", "The runs were made by the commands below.", "",
             *[f"    {command}" for command in commands], "", *table, "", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None of the files failed."]
    text = "\n".join(lines) + "\n"
    (folder / "summary.md").write_text(text)
    print(text, end="")
    return not failures


# ----------------------------------------------------------------------------
# Trim codes
# ----------------------------------------------------------------------------

def code_text(code):
    return f"{code:02b}"


def trim_run(out, bench, corner, code, supply=None):
    """Figures of one run, after checking that it ran at this corner, supply and code.

    A run at the corner's own supply has no supply in its folder name.
    """
    name = f"{corner['name']}_trim_code_{code:.1f}" + (f"_vdd_{supply:g}" if supply else "")
    folder = out / "spec" / bench / name
    deck = read_text(folder / "run.sp")

    heading = re.match(r"\* run at (\S+), (\S+) V, (\S+) C((?:, \w+ \w+)*)\n", deck)
    codes = re.findall(r"^\.param trim_code=(\S+)$", deck, re.MULTILINE)
    if heading is None:
        raise InputError(f"{folder}/run.sp: no corner heading")
    expected = supply or corner["vdd"]
    process, vdd, temp, libraries = heading.groups()
    settings = dict(pair.split() for pair in libraries.split(", ")[1:])
    wanted = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
    if (process != corner["process"] or abs(float(temp) - corner["temp"]) > 1e-9
            or settings != wanted):
        raise InputError(f"{folder}/run.sp: not a run at {corner['name']}")
    if abs(float(vdd) - expected) > 1e-9:
        raise InputError(f"{folder}/run.sp: run at {vdd} V, not {expected:g} V")
    if not codes or any(float(value) != code for value in codes):
        raise InputError(f"{folder}/run.sp: trim_code is not set to {code}")
    require_extracted(folder)

    try:
        values = printed_figures(read_text(folder / "run.log"))
        if (folder / "post.log").exists():
            values.update(printed_figures(read_text(folder / "post.log")))
    except ValueError as error:
        raise InputError(f"{folder}: unreadable figure ({error})") from None
    missing = [figure for figure in TRIM_FIGURES[bench] if figure not in values]
    if missing:
        raise InputError(f"{folder}: no {', '.join(missing)}")
    return {figure: values[figure] for figure in TRIM_FIGURES[bench]}


def rising_failures(results, corners):
    """Bias figures that do not rise from code to code as the trim steps shorten the PTAT resistor."""
    failures = []
    for corner in corners:
        for figure in RISING:
            series = [results.get((corner, code, "bias"), {}).get(figure) for code in TRIM_CODES]
            for low, high, below, above in zip(TRIM_CODES, TRIM_CODES[1:], series, series[1:]):
                if below is not None and above is not None and not above > below:
                    failures.append(f"{corner}: {figure} does not rise from code "
                                    f"{code_text(low)} ({below:g}) to {code_text(high)} ({above:g})")
    return failures


def rise_text(results, corners):
    """Rise of the reference and of the stage currents from the first code to the last."""
    rises = {figure: [] for figure in RISING}
    for corner in corners:
        for figure in RISING:
            first = results.get((corner, TRIM_CODES[0], "bias"), {}).get(figure)
            last = results.get((corner, TRIM_CODES[-1], "bias"), {}).get(figure)
            if first and last:
                rises[figure].append(100 * (last / first - 1))
    stages = [rise for figure in RISING[1:] for rise in rises[figure]]
    if not rises["iref_ua"] or not stages:
        return []
    return [f"From code {code_text(TRIM_CODES[0])} to {code_text(TRIM_CODES[-1])} the reference "
            f"rises by {min(rises['iref_ua']):.1f} to {max(rises['iref_ua']):.1f} percent over "
            f"the corners, and the stage currents by {min(stages):.1f} to {max(stages):.1f} "
            "percent.", ""]


def trim_tables(results, corners):
    def value(corner, code, bench, figure, digits=2):
        return number(results.get((corner, code, bench), {}).get(figure), digits)

    bias = [row(["corner", "code", "reference (uA)", "cell 1 (mA)", "cell 2 (mA)", "cell 3 (mA)",
                 "CE (mA)", "power (mW)"]), row(["---"] * 8)]
    gain = [row(["corner", "code", "lowest S21, 130 to 150 GHz (dB)", "at (GHz)",
                 "S21 at 140 GHz (dB)"]), row(["---"] * 5)]
    peaks = [row(["corner", "code", "130 GHz (V)", "140 GHz (V)", "150 GHz (V)", "highest (V)"]),
             row(["---"] * 6)]
    over = []
    for corner in corners:
        for code in TRIM_CODES:
            label = [corner, code_text(code)]
            bias.append(row(label + [value(corner, code, "bias", "iref_ua", 1)]
                            + [value(corner, code, "bias", figure) for figure in RISING[1:]]
                            + [value(corner, code, "bias", "power_mw", 1)]))
            gain.append(row(label + [value(corner, code, "sparam", "s21_min_db"),
                                     value(corner, code, "sparam", "s21_min_ghz", 0),
                                     value(corner, code, "sparam", "s21_140_db")]))
            swings = [results.get((corner, code, bench), {}).get("vc_peak_v")
                      for bench in SWINGS]
            highest = None if None in swings else max(swings)
            if highest is not None and highest >= PEAK_LIMIT:
                over.append(f"{code_text(code)} at {corner}")
            peaks.append(row(label + [number(peak, 3) for peak in swings]
                             + [number(highest, 3)]))
    return bias, gain, peaks, over


def trim_record(output, jobs):
    folder = ROOT / "build" / "records" / "trim"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corners = corners_of(TRIM_CONFIG)
    names = [corner["name"] for corner in corners]
    out = folder / "runs"
    at = "trim_code=" + ",".join(str(code) for code in TRIM_CODES)
    command = signoff_sim(TRIM_CONFIG, list(TRIM_FIGURES), names, out, jobs, ["--at", at])

    # bias and sparam at the corner's own supply, the swings at 1.26 V
    results = {}
    failures = []
    for corner in corners:
        for code in TRIM_CODES:
            for bench in TRIM_FIGURES:
                supply = SWING_SUPPLY if bench.startswith("swing") else None
                try:
                    results[corner["name"], code, bench] = trim_run(out, bench, corner, code,
                                                                    supply)
                except InputError as error:
                    failures.append(f"{bench} at {corner['name']}, code {code_text(code)}: "
                                    f"{error}")
    failures += rising_failures(results, names)

    bias, gain, peaks, over = trim_tables(results, names)
    supplies = ", ".join(f"{corner['vdd']:.2f} V at {corner['name']}" for corner in corners)
    lines = ["# Trim codes", "",
             f"Generated by `make record-trim` (koulane/views.py), run of {describe_run()}. "
             "The trim pins select the PTAT resistor of bias_gen. Code 00, both pins low through "
             "10 kohm, is the default at which every figure of the specification is taken. "
             "A high trim0 shorts RT0 and a high trim1 shorts RT1, so each step raises the PTAT "
             "current and every stage current with it. The code is written trim1 trim0. In these "
             "runs a high pin is tied through the same 10 kohm to the supply by the testbed's "
             "trim_code parameter, and the bias generator is unchanged. The sparam, bias and "
             "swing testbenches ran once for each code at every sign-off corner, with the "
             "extracted core and without mismatch, by the command below.", "",
             f"    {command}", "",
             "## Stage currents and power", "",
             "The currents and the power are the bias testbench's operating point at each "
             f"corner's own supply ({supplies}). The power is drawn from the supply source, the "
             "feed included. The reference is the collector current of the PTAT core's unit "
             "device. Each code must raise the reference and every stage current over the code "
             "before it, or the record lists a failure.", "", *bias, "",
             *rise_text(results, names),
             "## Gain", "",
             "The sparam testbench ran at each corner's own supply.", "", *gain, "",
             "## Collector peaks", "",
             f"The swing testbenches ran at {SWING_SUPPLY:.2f} V at every corner with 0 dBm "
             "available at 130, 140 and 150 GHz. Each figure is the highest collector voltage "
             "of any amplifier HBT over the last 0.5 ns.", "", *peaks, ""]
    if over:
        lines += [f"The highest peak reaches {PEAK_LIMIT:g} V or more with code "
                  f"{', '.join(over)}.", ""]
    else:
        lines += [f"Every peak stays under {PEAK_LIMIT:g} V in these runs.", ""]
    lines += ["These testbenches step at 0.2 ps with reltol 1e-4, which reads the clipping CE "
              "collector low at 130 GHz. At fast_cold, 1.26 V and code 00 the swing_resolved "
              "testbench reads that peak at 0.025 and 0.0125 ps with reltol 1e-6 and adds the "
              "spread between them, and at 150 GHz cell 2's peak is not shown under "
              f"{PEAK_LIMIT:g} V by more than that spread (Koulane design notes, section 4.15). "
              "The other codes raise every stage current, which lowers each collector's DC, and "
              "were not run at the finer steps.", ""]
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None of the runs failed."]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return not failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m koulane.views")
    parser.add_argument("view", choices=["touchstone", "trim"])
    parser.add_argument("--jobs", type=int, default=JOBS, help="cores for signoff sim")
    arguments = parser.parse_args(argv)

    if arguments.view == "touchstone":
        passed = touchstone_view(ROOT / "build" / "touchstone", arguments.jobs)
    else:
        passed = trim_record(ROOT / "doc" / "records" / "trim.md", arguments.jobs)

    # Failures are listed in the output, and the target fails too.
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
