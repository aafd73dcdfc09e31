"""Run ngspice decks at the specification's corners and read their measures."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
REPO = pathlib.Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 85},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -20},
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": -20},
}

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def write_deck(path, bench, corner, params, mismatch=False, seed=None):
    """Write a top deck that loads the corner and includes a bench body."""
    setting = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {bench.stem} at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {setting['mos']}{suffix}",
        f".lib {MODELS}/cornerRES.lib {setting['res']}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {setting['cap']}{suffix}",
        f".temp {setting['temp']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    values = {"vsupply": setting["vdd"], **params}
    lines.append(".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    lines.append(f".include {bench}")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")


def read_measures(text, names):
    """Return the named measures printed by ngspice, failing on any missing one."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"measure {name} missing")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"measure {name} failed ({found[name]})") from None
    return values


def run_deck(deck, names):
    """Run one deck on one thread and return its measures and CPU seconds."""
    env = dict(os.environ, SPICE_USERINIT_DIR="/tmp/ns", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], capture_output=True, text=True, env=env, cwd=deck.parent
    )
    (deck.parent / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", result.stdout)
    try:
        values = read_measures(result.stdout, names)
    except MeasureError as error:
        raise MeasureError(f"{deck.name}: {error}") from None
    values["cpu_s"] = float(cpu.group(1)) if cpu else float("nan")
    return values


def run_all(jobs, names, workers=2):
    """Run (key, deck) jobs, at most workers at once, and exit non-zero after them if any failed."""
    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, deck, names): key for key, deck in jobs}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except MeasureError as error:
                errors.append(str(error))
                print(f"FAILED {key}: {error}", flush=True)
                continue
            print(f"done {key}: " + ", ".join(f"{k}={v:.4g}" for k, v in results[key].items()), flush=True)
    if errors:
        sys.exit("error: " + "; ".join(sorted(errors)))
    return results
