#!/usr/bin/env python3
"""Long sweeps on the VCO model"""

import argparse
import csv
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model" / "parameters.txt"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
MODEL = ROOT / "model" / "vco_model.sv"
CURVES_BENCH = ROOT / "model" / "model_curves.sv"
RECORD_BENCH = ROOT / "tests" / "logic" / "tb_calibration_record.sv"
RTL = ROOT / "rtl" / "vco_cal.sv"

CODES = 32
STEP_V = 0.05
STEPS = 24
LOW_V = 0.2
MID_V = 0.6
HIGH_V = 1.0
TARGET_MHZ = 750.0
COVERED_MHZ = (500.0, 1000.0)
IREF_UA = (9.0, 10.0, 11.0)
CLOCK_MHZ = (99.0, 100.0, 101.0)
TIME_LIMIT = 300

# The fout timing agrees with the frequency function to rounding of each half period to 1 fs
AGREEMENT = 1e-4


class SweepError(Exception):
    pass


# Figures of the curves

def step_of(control):
    step = round(control / STEP_V)
    if abs(step * STEP_V - control) > 1e-6 or not 0 <= step <= STEPS:
        raise SweepError(f"control {control} V is off the {STEP_V} V grid")
    return step


def at(curve, control):
    try:
        return curve[step_of(control)]
    except KeyError:
        raise SweepError(f"no point at {control:.2f} V") from None


def gain_mhz_per_v(curve, control=MID_V):
    """Kvco from the points one step either side of control."""
    return (at(curve, control + STEP_V) - at(curve, control - STEP_V)) / (2 * STEP_V)


def band_steps_pct(frequencies):
    """Step from each code to the next, in per cent of the lower code's frequency."""
    return [100 * (frequencies[code + 1] / frequencies[code] - 1) for code in range(len(frequencies) - 1)]


def overlaps_pct(tops, bottoms):
    """Top of code k against bottom of code k + 1, in per cent of the bottom."""
    if len(tops) != len(bottoms):
        raise SweepError("tops and bottoms differ in length")
    return [100 * (tops[code] / bottoms[code + 1] - 1) for code in range(len(tops) - 1)]


def lowest(values):
    """(index, value) of the smallest value, the first of equals."""
    if not values:
        raise SweepError("nothing to pick from")
    index = min(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def highest(values):
    """(index, value) of the largest value, the first of equals."""
    if not values:
        raise SweepError("nothing to pick from")
    index = max(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def nearest(frequencies, target=TARGET_MHZ):
    """Code whose frequency is nearest target, the lower of two equally near."""
    return lowest([abs(frequency - target) for frequency in frequencies])[0]


def span(curve, low=LOW_V, high=HIGH_V):
    """Lowest and highest frequency of a band between two control voltages."""
    inside = [curve[step] for step in range(step_of(low), step_of(high) + 1) if step in curve]
    if len(inside) != step_of(high) - step_of(low) + 1:
        raise SweepError(f"the curve lacks points between {low} and {high} V")
    return min(inside), max(inside)


def gaps(spans, low, high):
    """Parts of low to high that no span reaches."""
    missing = []
    reached = low
    for bottom, top in sorted(spans):
        if bottom > reached:
            missing.append((reached, min(bottom, high)))
        reached = max(reached, top)
        if reached >= high:
            break
    if reached < high:
        missing.append((reached, high))
    return [gap for gap in missing if gap[1] > gap[0]]


def error_pct(frequency_mhz, target=TARGET_MHZ):
    return 100 * (frequency_mhz / target - 1)


def signed(value, places=2):
    """Signed figure that never prints as -0.00."""
    return f"{round(value, places) + 0.0:+.{places}f}"


# Parsing the testbench output

NUMBER = r"([-+0-9.eE]+|nan|inf|-inf)"
CURVE = re.compile(rf"^curve (\d+) ([0-9.]+) {NUMBER}$")
MEASURED = re.compile(rf"^measured (\d+) ([0-9.]+) {NUMBER}$")


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SweepError(f"{name}: {text} is not a positive finite number")
    return value


def parse_curves(text):
    """({code: {step: MHz}}, [(code, control, function MHz, fout MHz)]) from a model_curves log."""
    curves = {}
    measured = []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("curve"):
            match = CURVE.match(line)
            if not match:
                raise SweepError(f"unparsed line: {line}")
            code, step = int(match[1]), step_of(float(match[2]))
            if code >= CODES:
                raise SweepError(f"code {code} is out of range")
            if step in curves.setdefault(code, {}):
                raise SweepError(f"code {code} at {match[2]} V is printed twice")
            curves[code][step] = number(match[3], f"code {code} at {match[2]} V") / 1e6
        elif line.startswith("measured"):
            match = MEASURED.match(line)
            if not match:
                raise SweepError(f"unparsed line: {line}")
            measured.append((int(match[1]), float(match[2]), number(match[3], "measured fout") / 1e6))
        elif line == "model_curves: done":
            finished = True
    if not finished:
        raise SweepError("the curves bench did not finish")
    for code in range(CODES):
        if len(curves.get(code, {})) != STEPS + 1:
            raise SweepError(f"code {code} has {len(curves.get(code, {}))} of {STEPS + 1} points")
    if not measured:
        raise SweepError("no fout was timed")
    checked = []
    for code, control, fout in measured:
        function = curves[code][step_of(control)]
        if abs(fout / function - 1) > AGREEMENT:
            raise SweepError(f"fout at code {code}, {control} V is {fout:.4f} MHz, the function gives {function:.4f}")
        checked.append((code, control, function, fout))
    return curves, checked


RECORD_NAMES = {"done_ns": float, "band": int, "measured_hz": float, "model_hz": float, "nearest": int,
                "nearest_hz": float}


def parse_record(text):
    """Figures of one calibration case, or {'failure': reason} where done never rose."""
    found = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "error: done never rose":
            return {"failure": "done never rose"}
        if line == "tb_calibration_record: done":
            finished = True
            continue
        match = re.match(r"^(\w+) (\S+)$", line)
        if not match or match[1] not in RECORD_NAMES:
            continue
        if match[1] in found:
            raise SweepError(f"{match[1]} is printed twice")
        if RECORD_NAMES[match[1]] is int:
            if not re.fullmatch(r"\d+", match[2]) or int(match[2]) >= CODES:
                raise SweepError(f"{match[1]} = {match[2]} is not a code")
            found[match[1]] = int(match[2])
        else:
            found[match[1]] = number(match[2], match[1])
    missing = [name for name in RECORD_NAMES if name not in found]
    if missing or not finished:
        raise SweepError(f"the case did not finish (no {', '.join(missing) or 'end line'})")
    if abs(found["measured_hz"] / found["model_hz"] - 1) > AGREEMENT:
        raise SweepError(f"fout {found['measured_hz']:.6e} Hz differs from the model's {found['model_hz']:.6e} Hz")
    return found


# Specification rows and corners

def limits(path=LIMITS):
    """The specification's band and calibration limits, by row name."""
    try:
        table = tomllib.loads(Path(path).read_text())
        rows = {row["name"]: row for row in table["spec"]}
        corners = [corner["name"] for corner in table["corner"]]
        found = {"band_low": rows["band_low"]["max"], "band_high": rows["band_high"]["min"],
                 "band_overlap": rows["band_overlap"]["min"], "cal_accuracy": rows["cal_accuracy"]["max"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the limits in {path}: {error!r}") from None
    return found, corners


def blob_id(path):
    """The file's git blob id, so that a record names the table it came from."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:10]


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Running Icarus

def compile_bench(image, sources, top):
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("iverilog is not installed") from None
    if done.returncode != 0:
        raise SweepError(f"iverilog failed on {top}: {done.stderr.strip()[:600]}")


def run_image(image, arguments, log):
    try:
        done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True,
                              cwd=image.parent, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise SweepError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"vvp ran past {TIME_LIMIT} s with {' '.join(arguments)}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"vvp exited with {done.returncode}; see {log}")
    return done.stdout


# Curves

def curve_figures(curves, limit):
    """Per-corner figures and the list of misses."""
    codes = range(CODES)
    low = [at(curves[code], LOW_V) for code in codes]
    middle = [at(curves[code], MID_V) for code in codes]
    high = [at(curves[code], HIGH_V) for code in codes]
    spans = [span(curves[code]) for code in codes]
    figures = {
        "low": low, "middle": middle, "high": high,
        "gain": [gain_mhz_per_v(curves[code]) for code in codes],
        "step": band_steps_pct(middle),
        "overlap": overlaps_pct(high, low),
        "lowest_end": min(bottom for bottom, _ in spans),
        "highest_end": max(top for _, top in spans),
        "gaps": gaps(spans, *COVERED_MHZ),
        "monotonic": all(curves[code][step + 1] >= curves[code][step] for code in codes for step in range(STEPS)),
    }
    figures["worst_overlap"] = lowest(figures["overlap"])
    figures["nearest"] = nearest(middle)
    figures["checks"] = {
        "band_low": low[0] <= limit["band_low"],
        "band_high": high[CODES - 1] >= limit["band_high"],
        "band_overlap": figures["worst_overlap"][1] >= limit["band_overlap"],
        "coverage": not figures["gaps"],
    }
    return figures


def curves_page(results, checked, limit, parameters):
    corners = list(results)
    header = "| " + " | ".join(corners) + " |"
    rule = "|---" * (len(corners) + 1) + "|"
    verdict = {True: "met", False: "missed"}
    lines = [
        "# Model frequency curves",
        "",
        f"This page is generated by `make model-curves` (scripts/model_sweeps.py with the testbench "
        f"model/model_curves.sv) from the parameter table {relative(parameters)} (git blob {blob_id(parameters)}). "
        "Every figure on it is from the real-number model, not from transistors. At each corner the testbench "
        "loads the table, calls the model's frequency function for all 32 bands at control voltages from 0 to "
        f"1.2 V in {STEP_V} V steps, and times 100 periods of fout at codes 0, 16 and 31 and at 0.2, 0.6 and "
        f"1.0 V as a check on the function. The {len(checked)} timed points agree with the function within "
        f"{max(abs(fout / function - 1) for _, _, function, fout in checked) * 100:.1e}%. "
        "The curves are plotted in doc/model_curves.png.",
        "",
        "## Specification rows",
        "",
        "The rows below are the specification's, evaluated on the model. The transistor figures of the same "
        "rows are the sign-off's.",
        "",
        "| Row | Limit " + header,
        "|---" + rule,
        f"| Lowest band at 0.2 V (band_low, MHz) | at most {limit['band_low']:g} MHz | "
        + " | ".join(f"{results[c]['low'][0]:.1f}, {verdict[results[c]['checks']['band_low']]}" for c in corners) + " |",
        f"| Highest band at 1.0 V (band_high, MHz) | at least {limit['band_high']:g} MHz | "
        + " | ".join(f"{results[c]['high'][-1]:.1f}, {verdict[results[c]['checks']['band_high']]}" for c in corners)
        + " |",
        f"| Band overlap, worst of codes 0 to 30 (band_overlap, %) | at least {limit['band_overlap']:g}% | "
        + " | ".join(f"{results[c]['worst_overlap'][1]:.1f} at code {results[c]['worst_overlap'][0]}, "
                     f"{verdict[results[c]['checks']['band_overlap']]}" for c in corners) + " |",
        "| Union of bands over 0.2 to 1.0 V (MHz) | covers 500 to 1000 MHz | "
        + " | ".join(f"{results[c]['lowest_end']:.0f} to {results[c]['highest_end']:.0f}, "
                     f"{verdict[results[c]['checks']['coverage']]}" for c in corners) + " |",
        "",
    ]
    misses = [f"{row} at {corner}" for corner in corners for row, met in results[corner]["checks"].items() if not met]
    if misses:
        lines += ["The model misses " + ", ".join(misses) + ".", ""]
    else:
        lines += ["The model meets every one of these rows at every corner.", ""]
    bent = [corner for corner in corners if not results[corner]["monotonic"]]
    if bent:
        lines += ["The frequency falls with rising control somewhere at " + ", ".join(bent) + ".", ""]

    # Gain and band step
    lines += [
        "## Gain and band step at 0.6 V",
        "",
        "Kvco is taken from the points at 0.55 and 0.65 V. The band step is the rise from a code to the next, "
        "in per cent of the lower code's frequency.",
        "",
        "| Figure " + header,
        rule,
        "| Kvco, smallest to largest over the bands (MHz/V) | "
        + " | ".join(f"{min(results[c]['gain']):.0f} to {max(results[c]['gain']):.0f}" for c in corners) + " |",
        "| Band step, smallest to largest (%) | "
        + " | ".join(f"{min(results[c]['step']):.2f} to {max(results[c]['step']):.2f}" for c in corners) + " |",
        "| Band nearest 750 MHz at 0.6 V (code, MHz) | "
        + " | ".join(f"{results[c]['nearest']}, {results[c]['middle'][results[c]['nearest']]:.1f}" for c in corners)
        + " |",
        "",
    ]

    # Per-band tables
    lines += [
        "## Every band",
        "",
        "Each cell gives the frequency in MHz at 0.2, 0.6 and 1.0 V control.",
        "",
        "| Code " + header,
        rule,
    ]
    for code in range(CODES):
        lines.append(f"| {code} | " + " | ".join(
            f"{results[c]['low'][code]:.0f} / {results[c]['middle'][code]:.0f} / {results[c]['high'][code]:.0f}"
            for c in corners) + " |")
    lines += [
        "",
        "Each cell gives Kvco at 0.6 V in MHz/V, the step to the next code at 0.6 V in per cent, and the "
        "overlap of the code's top at 1.0 V with the next code's bottom at 0.2 V in per cent.",
        "",
        "| Code " + header,
        rule,
    ]
    for code in range(CODES):
        cells = []
        for c in corners:
            if code < CODES - 1:
                cells.append(f"{results[c]['gain'][code]:.0f}, {results[c]['step'][code]:.2f}, "
                             f"{results[c]['overlap'][code]:.1f}")
            else:
                cells.append(f"{results[c]['gain'][code]:.0f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines.append("")
    return "\n".join(lines), misses


def write_curves_table(results_curves, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "control_v", "frequency_mhz"])
        for corner, curves in results_curves.items():
            for code in range(CODES):
                for step in range(STEPS + 1):
                    writer.writerow([corner, code, f"{step * STEP_V:.2f}", f"{curves[code][step]:.6f}"])


def run_curves(arguments):
    limit, corners = limits(arguments.limits)
    folder = arguments.run_dir
    image = folder / "model_curves.vvp"
    compile_bench(image, [MODEL, CURVES_BENCH], "model_curves")

    # Run one corner a job
    def corner_run(corner):
        text = run_image(image, [f"+parameters={arguments.parameters}", f"+corner={corner}"],
                         folder / f"{corner}.log")
        return parse_curves(text)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = dict(zip(corners, pool.map(corner_run, corners)))

    results = {}
    checked = []
    for corner in corners:
        curves, timed = runs[corner]
        checked += timed
        results[corner] = curve_figures(curves, limit)
        figures = results[corner]
        print(f"model_curves: {corner}: {figures['lowest_end']:.1f} to {figures['highest_end']:.1f} MHz, "
              f"worst overlap {figures['worst_overlap'][1]:.1f}% at code {figures['worst_overlap'][0]}, "
              f"nearest 750 MHz code {figures['nearest']}", flush=True)

    write_curves_table({corner: runs[corner][0] for corner in corners}, folder / "curves.csv")
    text, misses = curves_page(results, checked, limit, arguments.parameters)
    arguments.output.write_text(text)
    print(f"model_curves: wrote {relative(arguments.output)} and {relative(folder / 'curves.csv')}")
    for miss in misses:
        print(f"model_curves: missed {miss}")
    return 1 if misses else 0


# Calibration record

def record_figures(case, limit):
    """Add the error, the verdict and the nearest band's error to one case."""
    if "failure" in case:
        case["met"] = False
        return case
    case["frequency_mhz"] = case["measured_hz"] / 1e6
    case["error_pct"] = error_pct(case["frequency_mhz"])
    case["nearest_mhz"] = case["nearest_hz"] / 1e6
    case["nearest_error_pct"] = error_pct(case["nearest_mhz"])
    case["met"] = abs(case["error_pct"]) <= limit["cal_accuracy"]
    return case


def worst_case(cases):
    """The case with the largest error magnitude; a failed case is worse than any error."""
    def size(case):
        return math.inf if "failure" in case else abs(case["error_pct"])
    return highest([size(case) for case in cases])[0]


def verdict(case, bound):
    margin = bound - abs(case["error_pct"])
    return f"met ({margin:.2f} to spare)" if case["met"] else f"missed (by {-margin:.2f})"


def record_page(cases, limit, parameters):
    bound = limit["cal_accuracy"]
    lines = [
        "# Calibration record on the model",
        "",
        f"This page is generated by `make calibration-record` (scripts/model_sweeps.py with the testbench "
        f"tests/logic/tb_calibration_record.sv) from the parameter table {relative(parameters)} "
        f"(git blob {blob_id(parameters)}). Every figure on it is from the real-number model driven by the "
        "calibration logic rtl/vco_cal.sv in Icarus, not from transistors.",
        "",
        "Each case runs one calibration from enable, which rises 33.3 ns after the start, at a sign-off corner, with iref at 9, 10 or 11 uA and "
        "clk_ref at 99, 100 or 101 MHz. Both vmid and vctrl are 0.6 V. The DAC's base and bit currents are "
        "copies of iref, so they are scaled by iref / 10 uA, while the converter current G does not depend on "
        "iref and is left as fitted. The converter table is still looked up at the scaled band current. Once "
        "done has risen, hold is low and the model runs at vctrl, and fout is timed over 200 periods. The error "
        f"is taken from 750 MHz and held to the specification's calibration limit of {bound:g}% at 0.6 V "
        "control. Note that the logic counts against clk_ref, so a reference 1% slow aims the search 1% low "
        "(742.5 MHz), and a count can be one off with the phase of fout in the window. The nearest band is the model's band nearest 750 MHz at 0.6 V with the same iref, "
        "for comparison.",
        "",
        "## Cases",
        "",
        "| Corner | iref (uA) | clk_ref (MHz) | Band | f at 0.6 V (MHz) | Error (%) | Limit 4% | Done (ns) "
        "| Nearest band | Its f (MHz) | Its error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        head = f"| {case['corner']} | {case['iref_ua']:g} | {case['clock_mhz']:g} |"
        if "failure" in case:
            lines.append(f"{head} none | | | missed ({case['failure']}) | | | | |")
            continue
        lines.append(
            f"{head} {case['band']} | {case['frequency_mhz']:.1f} | {signed(case['error_pct'])} | "
            f"{verdict(case, bound)} | "
            f"{case['done_ns']:.1f} | {case['nearest']} | {case['nearest_mhz']:.1f} | {signed(case['nearest_error_pct'])} |")
    lines += ["", "## Worst cases", ""]

    worst = cases[worst_case(cases)]
    misses = [case for case in cases if not case["met"]]
    finished = [case for case in cases if "failure" not in case]
    if "failure" in worst:
        lines.append(f"The case at {worst['corner']}, {worst['iref_ua']:g} uA, {worst['clock_mhz']:g} MHz "
                     f"failed: {worst['failure']}.")
    else:
        lines.append(f"The worst error is {signed(worst['error_pct'])}% at {worst['corner']} with iref "
                     f"{worst['iref_ua']:g} uA and clk_ref {worst['clock_mhz']:g} MHz (band {worst['band']}), "
                     f"{bound - abs(worst['error_pct']):.2f} points inside the limit.")
    if finished:
        slowest = finished[highest([case["done_ns"] for case in finished])[0]]
        away = [case for case in finished if case["band"] != case["nearest"]]
        lines.append(f"The longest time from enable to done is {slowest['done_ns']:.1f} ns at {slowest['corner']} "
                     f"with clk_ref {slowest['clock_mhz']:g} MHz. The logic chose a band other than the model's "
                     f"nearest in {len(away)} of {len(finished)} cases.")
    lines.append("")
    corners = list(dict.fromkeys(case["corner"] for case in cases))
    lines += ["| Corner | Worst error (%) | Case |", "|---|---|---|"]
    for corner in corners:
        group = [case for case in cases if case["corner"] == corner]
        pick = group[worst_case(group)]
        figure = "none" if "failure" in pick else signed(pick["error_pct"])
        lines.append(f"| {corner} | {figure} | {pick['iref_ua']:g} uA, {pick['clock_mhz']:g} MHz |")
    lines.append("")
    if misses:
        lines.append(f"{len(misses)} of {len(cases)} cases miss the limit: "
                     + ", ".join(f"{case['corner']} at {case['iref_ua']:g} uA and {case['clock_mhz']:g} MHz"
                                 for case in misses) + ".")
    else:
        lines.append(f"Every one of the {len(cases)} cases meets the limit.")
    lines.append("")
    return "\n".join(lines), misses


def run_record(arguments):
    limit, corners = limits(arguments.limits)
    folder = arguments.run_dir
    image = folder / "tb_calibration_record.vvp"
    compile_bench(image, [RTL, MODEL, RECORD_BENCH], "tb_calibration_record")
    plan = [(corner, iref, clock) for corner in corners for iref in IREF_UA for clock in CLOCK_MHZ]

    # Run one case a job
    def case_run(entry):
        corner, iref, clock = entry
        name = f"{corner}_{iref:g}ua_{clock:g}mhz"
        text = run_image(image, [f"+parameters={arguments.parameters}", f"+corner={corner}",
                                 f"+iref_ua={iref}", f"+clock_mhz={clock}"], folder / f"{name}.log")
        case = {"corner": corner, "iref_ua": iref, "clock_mhz": clock, **parse_record(text)}
        record_figures(case, limit)
        if "failure" in case:
            print(f"calibration_record: {name}: {case['failure']}", flush=True)
        else:
            print(f"calibration_record: {name}: band {case['band']}, {case['frequency_mhz']:.1f} MHz, "
                  f"{case['error_pct']:+.2f}%, done at {case['done_ns']:.1f} ns", flush=True)
        return case

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        cases = list(pool.map(case_run, plan))

    text, misses = record_page(cases, limit, arguments.parameters)
    arguments.output.write_text(text)
    print(f"calibration_record: wrote {relative(arguments.output)}")
    for case in misses:
        print(f"calibration_record: missed at {case['corner']}, {case['iref_ua']:g} uA, {case['clock_mhz']:g} MHz")
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["curves", "calibration"])
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    arguments.parameters = arguments.parameters.resolve()
    if not arguments.parameters.is_file():
        print(f"model_sweeps: no parameter table {arguments.parameters}", file=sys.stderr)
        return 1
    arguments.run_dir.mkdir(parents=True, exist_ok=True)
    arguments.run_dir = arguments.run_dir.resolve()
    try:
        return run_curves(arguments) if arguments.sweep == "curves" else run_record(arguments)
    except SweepError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
