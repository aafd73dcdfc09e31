#!/usr/bin/env python3
"""Calibration logic benches in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/vco_cal.sv"
MODEL = ROOT / "model/vco_model.sv"
PARAMETERS = ROOT / "model/parameters.txt"
MIN_CASES = 200
TIME_LIMIT = 600

BENCHES = {
    "bench": {"top": "tb_vco_cal", "sources": [RTL, MODEL, ROOT / "tests/logic/tb_vco_cal.sv"]},
    "reset": {"top": "tb_reset", "sources": [RTL, ROOT / "tests/logic/tb_reset.sv"]},
}

BENCH_FIGURES = ["cases", "failures", "worst_distance_counts", "worst_excess_counts"]
COUNT_FIGURES = {"cases", "failures", "unknown_outputs", "wrong_reset_values"}

RESULT = re.compile(r"^  (\S+): band (\d+), nearest (\d+), (.+), windows (\d+), done (\S+) ns after enable$")
DROP = re.compile(r"^  (\S+): en dropped in [A-Z]+, window \d+$")
POWER_DOWN = re.compile(r"^  (\S+): \d+ fout rises in 200 ns after pd fell$")
UNFINISHED = re.compile(r"^  error: (\S+) never finished$")
REACHED = re.compile(r"^distance (\S+), excess (\S+)$")
UNREACHED = re.compile(r"^unreachable, excess (\S+)$")


class LogicError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise LogicError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise LogicError(f"{name} = {text} is not finite")
    return value


def read_figures(text, names):
    """The named 'name = number' lines of a log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        found[name] = number(value, name)
        if name in COUNT_FIGURES and (found[name] != int(found[name]) or found[name] < 0):
            raise LogicError(f"{name} = {value} is not a count")
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no line for {', '.join(missing)}")
    return found


def case_results(text):
    """(name, distance or None, excess or None) of every finished calibration, and the number of cases seen."""
    results = []
    seen = 0
    for line in text.splitlines():
        if DROP.match(line) or POWER_DOWN.match(line) or UNFINISHED.match(line):
            seen += 1
            continue
        match = RESULT.match(line)
        if not match:
            continue
        seen += 1
        name, figures = match.group(1), match.group(4)
        reached, unreached = REACHED.match(figures), UNREACHED.match(figures)
        if reached:
            results.append((name, number(reached.group(1), name), number(reached.group(2), name)))
        elif unreached:
            results.append((name, None, number(unreached.group(1), name)))
        elif figures == "no fout":
            results.append((name, None, None))
        else:
            raise LogicError(f"case {name}: cannot read '{figures}'")
    return results, seen


def worst(values, name):
    if not values:
        raise LogicError(f"no case gives {name}")
    return max(values)


def bench_figures(text, min_cases=MIN_CASES):
    figures = read_figures(text, BENCH_FIGURES)
    cases = int(figures["cases"])
    if cases < min_cases:
        raise LogicError(f"{cases} cases ran, fewer than {min_cases}")

    # Recount the cases and take the worst figures from their own lines
    results, seen = case_results(text)
    if seen != cases:
        raise LogicError(f"the bench counted {cases} cases and printed {seen}")
    worsts = {
        "worst_distance_counts": worst([r[1] for r in results if r[1] is not None], "a distance"),
        "worst_excess_counts": worst([r[2] for r in results if r[2] is not None], "an excess"),
    }
    for name, value in worsts.items():
        if abs(value - figures[name]) > 1e-3:
            raise LogicError(f"{name}: the bench printed {figures[name]} and its cases give {value}")

    return {"failures": int(figures["failures"]), "cases": cases, **worsts}


def reset_figures(text):
    figures = read_figures(text, ["unknown_outputs", "wrong_reset_values"])
    if figures["wrong_reset_values"]:
        raise LogicError(f"{int(figures['wrong_reset_values'])} checks found wrong reset values")
    return {"unknown_outputs": int(figures["unknown_outputs"])}


def judged(mode, text, status, min_cases=MIN_CASES):
    """Figures of a run; a non-zero exit is a run that failed unless the bench reported a failure."""
    figures = bench_figures(text, min_cases) if mode == "bench" else reset_figures(text)
    failed = figures["failures"] if mode == "bench" else figures["unknown_outputs"]
    if status != 0 and not failed:
        raise LogicError(f"vvp exited with {status} and the bench reported no failure")
    return figures


def simulate(mode, folder, parameters):
    setup = BENCHES[mode]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{setup['top']}.vvp"
    log = folder / f"{setup['top']}.log"
    for source in setup["sources"]:
        if not source.is_file():
            raise LogicError(f"no source {source}")
    if mode == "bench" and not parameters.is_file():
        raise LogicError(f"no model parameters at {parameters}")

    # Compile
    print(f"compiling {setup['top']}", file=sys.stderr, flush=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", setup["top"], "-o", str(image)] + [str(s) for s in setup["sources"]]
    try:
        built = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("iverilog is not installed") from None
    for line in (built.stdout + built.stderr).splitlines():
        print(f"iverilog: {line}", file=sys.stderr)
    if built.returncode != 0:
        raise LogicError(f"iverilog failed on {setup['top']}")

    # Run, passing the log on as progress
    # Each line gets the bench's name in front, because the sign-off reads figures from stderr too.
    arguments = ["vvp", "-n", str(image)]
    if mode == "bench":
        arguments.append(f"+vco_parameters={parameters}")
    print(f"running {setup['top']}", file=sys.stderr, flush=True)
    lines = []
    expired = threading.Event()
    try:
        with subprocess.Popen(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
            timer = threading.Timer(TIME_LIMIT, lambda: (expired.set(), run.kill()))
            timer.start()
            try:
                for line in run.stdout:
                    lines.append(line)
                    sys.stderr.write(f"{setup['top']}: {line}")
            finally:
                timer.cancel()
            status = run.wait()
    except FileNotFoundError:
        raise LogicError("vvp is not installed") from None
    if expired.is_set():
        raise LogicError(f"{setup['top']} ran longer than {TIME_LIMIT} s")
    text = "".join(lines)
    log.write_text(text)
    return text, status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(BENCHES))
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter file")
    parser.add_argument("--check", action="store_true", help="also exit non-zero on a failed case or an unknown output")
    options = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        text, status = simulate(options.mode, folder, options.parameters.resolve())
        figures = judged(options.mode, text, status)
    except LogicError as error:
        print(f"logic {options.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if options.check and (figures.get("failures") or figures.get("unknown_outputs")):
        print(f"logic {options.mode}: failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
