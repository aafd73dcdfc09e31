"""Characterisation runner on the specification's corners."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

REPO = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STANDARD_CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIMITS = REPO / "signoff" / "vco.limits.toml"
CORNER_SECTION = {"tt": "typ", "wcs": "wcs", "bcs": "bcs"}

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def load_corners(path=LIMITS):
    """Corners of the limits file, each as its model sections, supply, temperature and parameters."""
    corners = {}
    for corner in tomllib.loads(pathlib.Path(path).read_text())["corner"]:
        corners[corner["name"]] = corner_setting(corner)
    return corners


def corner_setting(corner):
    """Model sections of one [[corner]] table of the limits file."""
    process = corner["process"]
    return {
        "mos": f"mos_{process}",
        "res": f"res_{CORNER_SECTION[corner.get('res', 'tt')]}",
        "cap": f"cap_{CORNER_SECTION[corner.get('cap', 'tt')]}",
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "params": dict(corner.get("params", {})),
    }


CORNERS = load_corners()


def write_start_file(folder):
    """ngspice start file of a run folder: the kit's compiled models and one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {OSDI / model}" for model in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(path, bench, corner, params, mismatch=False, seed=None, corners=None):
    """Write a top deck that loads the corner and includes a bench body."""
    setting = (corners or CORNERS)[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {bench.stem} at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {setting['mos']}{suffix}",
        f".lib {MODELS}/cornerRES.lib {setting['res']}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {setting['cap']}{suffix}",
        f".include {STANDARD_CELLS}",
        f".temp {setting['temp']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    values = {"vsupply": setting["vdd"], **setting["params"], **params}
    lines.append(".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    lines.append(f".include {bench}")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")
    write_start_file(path.parent)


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
    """Run one deck on one thread in its own folder and return its measures and CPU seconds."""
    deck = pathlib.Path(deck).resolve()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent), OMP_NUM_THREADS="1")
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], stdout=log, stderr=subprocess.STDOUT,
                                   cwd=deck.parent, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {os.waitstatus_to_exitcode(status)}, see {log_path}")
    try:
        values = read_measures(text, names)
    except MeasureError as error:
        raise MeasureError(f"{deck.name}: {error}") from None
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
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
