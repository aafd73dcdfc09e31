#!/usr/bin/env python3
"""Calibration logic through the stock flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "vco_cal"
CONFIG = DESIGN / "config.mk"
CORNERS = ("slow", "fast")
FLOW_THREADS = 2
FLOW_MINUTES = 30
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")


class FlowError(Exception):
    pass


def progress(message):
    print(f"logic_flow: {message}", file=sys.stderr, flush=True)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def parse_number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{where}: '{text}' is not a number")
    return float(text)


def split_sections(text, path):
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise FlowError(f"{path}: section '{current}' appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise FlowError(f"{path}: text before the first section")
    return sections


def read_corner_report(path, corner):
    """Setup and hold slack in ns and the number of limit violators at one corner."""
    sections = split_sections(read_text(path, f"{corner} timing report"), path)
    for title in (f"corner {corner}", "slack", "limit violators", "end"):
        if title not in sections:
            raise FlowError(f"{path}: section '{title}' is missing")

    # Take each worst slack from its own line
    slacks = {}
    for line in sections["slack"]:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}: unread line in the slack section: '{line}'")
        side, value = match.groups()
        if side in slacks:
            raise FlowError(f"{path}: worst {side} slack appears twice")
        slacks[side] = parse_number(value, f"{path}, worst {side} slack")
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"{path}: worst {side} slack is missing")

    # Count slew, capacitance, fanout and pulse-width violators
    violators = sum(1 for line in sections["limit violators"] if re.search(r"\(VIOLATED\)\s*$", line))
    return {"setup": slacks["max"], "hold": slacks["min"], "violators": violators}


def count_drc_markers(path):
    """Markers in the detailed router's DRC report, which is empty when it is clean."""
    text = read_text(path, "detailed-routing DRC report")
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def read_route_log(path):
    """The router's last violation count and the last antenna check's net count."""
    text = read_text(path, "detailed-routing log")
    routed = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    antennas = re.findall(r"ANT-0002\] Found (\S+) net violations", text)
    if not routed:
        raise FlowError(f"{path}: no violation count of the detailed router")
    if not antennas:
        raise FlowError(f"{path}: no antenna check after routing")
    drc = parse_number(routed[-1], f"{path}, violation count")
    antenna = parse_number(antennas[-1], f"{path}, antenna violations")
    if drc != int(drc) or antenna != int(antenna) or drc < 0 or antenna < 0:
        raise FlowError(f"{path}: counts {routed[-1]} and {antennas[-1]} are not counts")
    return int(drc), int(antenna)


def figures(corners, drc_markers, route_log):
    """Worst setup and hold slack of the corners, and every violation after routing.

    violations counts the routing DRC markers, antenna nets, and slew, capacitance, fanout
    and pulse-width violators at each corner. Setup and hold are left out, because their
    slacks are figures of their own.
    """
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"corners {sorted(corners)} are not {sorted(CORNERS)}")
    routed, antennas = route_log
    if drc_markers != routed:
        raise FlowError(f"the DRC report holds {drc_markers} markers and the router counted {routed}")
    setup = min(result["setup"] for result in corners.values())
    hold = min(result["hold"] for result in corners.values())
    violations = routed + antennas + sum(result["violators"] for result in corners.values())
    return setup, hold, violations


def flow_command(work_home, *targets):
    return [
        "make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
        f"NUM_CORES={FLOW_THREADS}", *targets,
    ]


def flow_variables(work_home):
    names = [f"print-{name}" for name in FLOW_VARIABLES]
    result = subprocess.run(flow_command(work_home, *names), capture_output=True, text=True, timeout=120)
    if result.returncode:
        raise FlowError(f"the flow's variables cannot be read:\n{result.stderr}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            found[name] = value.split()
    for name in FLOW_VARIABLES:
        if not found.get(name):
            raise FlowError(f"the flow gives no {name}")
    return found


def run_flow(work_home, log_path):
    with open(log_path, "w") as log:
        process = subprocess.Popen(flow_command(work_home), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        started = time.monotonic()
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                progress(f"stage {stage.group(1)}")
            if time.monotonic() - started > FLOW_MINUTES * 60:
                process.kill()
                raise FlowError(f"the flow ran over {FLOW_MINUTES} minutes, see {log_path}")
        if process.wait():
            raise FlowError(f"the flow failed with exit code {process.returncode}, see {log_path}")


def run_corner(corner, libraries, results_dir, run_dir):
    report = run_dir / f"timing_{corner}.rpt"
    log_path = run_dir / f"timing_{corner}.log"
    report.unlink(missing_ok=True)
    environment = dict(
        os.environ,
        VCO_CAL_CORNER=corner,
        VCO_CAL_LIBERTY=" ".join(libraries),
        VCO_CAL_ODB=str(results_dir / "6_final.odb"),
        VCO_CAL_SPEF=str(results_dir / "6_final.spef"),
        VCO_CAL_SDC=str(DESIGN / "constraint.sdc"),
        VCO_CAL_REPORT=str(report),
    )
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["openroad", "-no_init", "-threads", "1", "-exit", str(DESIGN / "corner_timing.tcl")],
            stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=600,
        )
    if result.returncode:
        raise FlowError(f"timing at the {corner} corner failed with exit code {result.returncode}, see {log_path}")
    return read_corner_report(report, corner)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work_home = run_dir / "orfs"

    # Check the tools and the flow
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the PATH")
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow's folder")

    # Run the flow from a clean folder
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    progress(f"running the flow in {work_home}")
    started = time.monotonic()
    run_flow(work_home, run_dir / "flow.log")
    variables = flow_variables(work_home)
    results_dir = Path(variables["RESULTS_DIR"][0])
    reports_dir = Path(variables["REPORTS_DIR"][0])
    log_dir = Path(variables["LOG_DIR"][0])

    # Time the routed block at each corner alone
    # One session with both corners gives fout/2 the slow latency up to its divider at the
    # fast corner too, so each corner is timed in a session of its own on the final odb.
    # Both read the flow's one OpenRCX extraction, since the platform has a single RC model.
    corners = {}
    for corner in CORNERS:
        progress(f"timing at the {corner} corner")
        corners[corner] = run_corner(corner, variables[f"{corner.upper()}_LIB_FILES"], results_dir, run_dir)
        progress(
            f"{corner}: setup slack {corners[corner]['setup']:.4f} ns, hold slack {corners[corner]['hold']:.4f} ns, "
            f"{corners[corner]['violators']} limit violators"
        )

    # Count routing violations
    drc_markers = count_drc_markers(reports_dir / "5_route_drc.rpt")
    route_log = read_route_log(log_dir / "5_2_route.log")
    progress(f"routing: {route_log[0]} DRC markers, {route_log[1]} antenna nets")

    setup, hold, violations = figures(corners, drc_markers, route_log)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"done in {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
