#!/usr/bin/env python3
"""Buffer, divider and DAC characterisation"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "characterise"
MODELS = spice_run.MODELS
STDCELLS = spice_run.STANDARD_CELLS

CORNERS = {name: (setting["mos"], setting["res"], setting["cap"], setting["vdd"], setting["temp"])
           for name, setting in spice_run.CORNERS.items()}

BUFFER_SWINGS = (0.3, 0.5)
BUFFER_FREQUENCIES = (1.0e9, 1.5e9, 2.0e9, 2.2e9, 2.66e9, 3.2e9, 4.0e9, 5.0e9)
BUFFER_REQUIRED_TOP = {"tt": 2.8e9, "ss_hot": 2.2e9, "ss_cold": 2.3e9, "ff_cold": 3.4e9, "ff_hot": 3.2e9}
BUFFER_POWER_LIMIT = 0.5e-3

# Bias each buffer point at the isum current that runs the ring there, since the
# buffer tail copies vbn. These are `make plan` figures on the extracted ring,
# isum current (uA) against divided output (MHz), and follow the ring.
RING_CURRENTS = (90, 150, 220, 330, 480, 680, 850)
RING_OUTPUTS = {
    "tt": (271, 394, 523, 704, 925, 1178, 1360),
    "ss_hot": (250, 367, 488, 654, 844, 1051, 1214),
    "ss_cold": (217, 328, 446, 612, 811, 1030, 1195),
    "ff_cold": (297, 429, 565, 755, 987, 1262, 1470),
    "ff_hot": (364, 506, 649, 845, 1076, 1330, 1506),
}

DIVIDER_FREQUENCIES = (0.001e9, 0.005e9, 0.02e9, 0.1e9, 0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.66e9, 4.0e9, 6.0e9, 8.0e9)
DIVIDER_REQUIRED = (1.0e9, 2.66e9)
DIVIDER_DUTY_LIMITS = (0.45, 0.55)
DIVIDER_POWER_LIMIT = 0.25e-3

DAC_LEVELS = ("0.45", "0.6", "0.8")
DAC_CODES = 32

PERIOD_TOLERANCE = 0.02
MEASURE_PATTERN = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)
DAC_PATTERN = re.compile(r"^dac_current (\S+) (\d+) (\S+)", re.M)


class SimulationError(RuntimeError):
    pass


class Runner:
    def __init__(self, run_directory, jobs):
        self.run_directory = run_directory
        self.jobs = jobs
        self.cpu_seconds = {}
        self.lock = threading.Lock()
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_directory))

        # Load the kit's compiled models and keep ngspice on one thread per run.
        spice_run.write_start_file(run_directory)

    def deck(self, bench, corner, parameters):
        mos, resistor, capacitor, supply, temperature = CORNERS[corner]
        values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
        tag = "_".join([bench, corner] + [f"{name}{value:.4g}" for name, value in parameters.items()])
        path = self.run_directory / f"{tag}.sp"
        path.write_text("\n".join([
            f"* {bench} at {corner}",
            f".lib {MODELS / 'cornerMOSlv.lib'} {mos}",
            f".lib {MODELS / 'cornerRES.lib'} {resistor}",
            f".lib {MODELS / 'cornerCAP.lib'} {capacitor}",
            f".include {STDCELLS}",
            f".temp {temperature}",
            f".param vsupply={supply} {values}",
            f".include {BENCH / (bench + '_char.sp')}",
            ".end",
            "",
        ]))
        return path

    def run(self, bench, corner, parameters):
        path = self.deck(bench, corner, parameters)
        log_path = path.with_suffix(".log")
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT,
                                       cwd=self.run_directory, env=self.environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        output = log_path.read_text()
        with self.lock:
            self.cpu_seconds.setdefault(bench, []).append(usage.ru_utime + usage.ru_stime)
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited with {process.returncode} on {path}, see {log_path}")
        print(f"  ran {path.name} in {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)
        measures = {name: float(value) for name, value in MEASURE_PATTERN.findall(output)
                    if _is_number(value)}
        return measures, output

    def map(self, function, cases):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(function, cases))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def require(measures, names, context):
    missing = [name for name in names if name not in measures or not math.isfinite(measures[name])]
    if missing:
        raise SimulationError(f"{context}: measure {', '.join(missing)} missing or failed")
    return [measures[name] for name in names]


def period_matches(first, last, count, expected):
    return abs((last - first) / count - expected) <= PERIOD_TOLERANCE * expected


def duty_of(rise, fall, period):
    """High fraction of a period from one rising edge and the next falling edge, in either order"""
    if not period > 0:
        raise SimulationError(f"period {period} is not positive")
    return ((fall - rise) % period) / period


# buffer

def ring_current(corner, frequency):
    """isum current that runs the ring at frequency, log-log between table points"""
    outputs = [math.log(output * 2e6) for output in RING_OUTPUTS[corner]]
    currents = [math.log(current * 1e-6) for current in RING_CURRENTS]
    target = math.log(frequency)
    index = 0 if target < outputs[1] else len(outputs) - 2
    for candidate in range(len(outputs) - 1):
        if outputs[candidate] <= target <= outputs[candidate + 1]:
            index = candidate
    slope = (currents[index + 1] - currents[index]) / (outputs[index + 1] - outputs[index])
    return math.exp(currents[index] + slope * (target - outputs[index]))


def buffer_case(runner, corner, swing, frequency):
    parameters = {"freq": frequency, "swing": swing, "ibias": ring_current(corner, frequency)}
    measures, _ = runner.run("buffer", corner, parameters)
    context = f"buffer {corner} swing {swing} V {frequency / 1e9:g} GHz"
    current, = require(measures, ["supply_current"], context)
    capacitance, = require(measures, ["input_capacitance"], context)
    edges = ["high_first", "high_last", "low_first", "low_last", "divided_first", "divided_last"]
    working = all(name in measures for name in edges)
    if working:
        high_first, high_last, low_first, low_last, divided_first, divided_last = require(measures, edges, context)
        working = (period_matches(high_first, high_last, 16, 1 / frequency)
                   and period_matches(low_first, low_last, 16, 1 / frequency)
                   and period_matches(divided_first, divided_last, 8, 2 / frequency))
    supply = CORNERS[corner][3]
    return {"working": working, "power": -current * supply, "capacitance": capacitance,
            "bias": parameters["ibias"]}


def characterise_buffer(runner, corners, failures):
    print("buffer: running", flush=True)
    cases = [(corner, swing, frequency) for corner in corners for swing in BUFFER_SWINGS
             for frequency in BUFFER_FREQUENCIES]
    results = dict(zip(cases, runner.map(lambda case: buffer_case(runner, *case), cases)))

    print("\nbuffer: highest working ring frequency (rail-to-rail, no pulse dropped)")
    print(f"{'corner':8} {'swing':>6} {'highest':>9} {'isum there':>11} {'power 1.5G':>11}")
    for corner in corners:
        for swing in BUFFER_SWINGS:
            highest = 0.0
            for frequency in BUFFER_FREQUENCIES:
                if not results[(corner, swing, frequency)]["working"]:
                    break
                highest = frequency
            power = results[(corner, swing, 1.5e9)]["power"]
            bias = results[(corner, swing, highest)]["bias"] if highest else float("nan")
            print(f"{corner:8} {swing:6.2f} {highest / 1e9:8.2f}G {bias * 1e6:9.1f}uA {power * 1e3:9.3f}mW")
            if highest < BUFFER_REQUIRED_TOP[corner]:
                failures.append(f"buffer {corner} swing {swing} V stops at {highest / 1e9:g} GHz, "
                                f"needs {BUFFER_REQUIRED_TOP[corner] / 1e9:g} GHz")
    if "tt" in corners:
        capacitance = results[("tt", 0.5, 1.5e9)]["capacitance"]
        power = max(results[("tt", swing, 1.5e9)]["power"] for swing in BUFFER_SWINGS)
        print(f"buffer: input capacitance {capacitance * 1e15:.2f} fF a side, power {power * 1e3:.3f} mW at tt 1.5 GHz")
        if power > BUFFER_POWER_LIMIT:
            failures.append(f"buffer power {power * 1e3:.3f} mW above {BUFFER_POWER_LIMIT * 1e3:g} mW")


# divider

def divider_case(runner, corner, frequency):
    measures, _ = runner.run("divider", corner, {"freq": frequency})
    context = f"divider {corner} {frequency / 1e9:g} GHz"
    current, low, high = require(measures, ["supply_current", "out_min", "out_max"], context)
    supply = CORNERS[corner][3]
    edges = ["out_rise_first", "out_rise_last", "out_fall_first", "clk_rise_first", "clk_rise_ninth"]
    duty = None
    working = all(name in measures for name in edges)
    if working:
        rise_first, rise_last, fall_first, clock_first, clock_ninth = require(measures, edges, context)
        period = (rise_last - rise_first) / 8
        working = (period_matches(rise_first, rise_last, 8, 2 / frequency)
                   and period_matches(clock_first, clock_ninth, 8, 1 / frequency)
                   and low < 0.1 * supply and high > 0.9 * supply)
        duty = duty_of(rise_first, fall_first, period)
    return {"working": working, "duty": duty, "power": -current * supply}


def characterise_divider(runner, corners, failures):
    print("divider: running", flush=True)
    cases = [(corner, frequency) for corner in corners for frequency in DIVIDER_FREQUENCIES]
    results = dict(zip(cases, runner.map(lambda case: divider_case(runner, *case), cases)))

    print("\ndivider: working input range and duty")
    print(f"{'corner':8} {'lowest':>9} {'highest':>9} {'duty 1.0G':>10} {'duty 1.5G':>10} {'duty 2.0G':>10} "
          f"{'duty 2.66G':>10} {'power 1.5G':>11}")
    for corner in corners:
        working = [frequency for frequency in DIVIDER_FREQUENCIES if results[(corner, frequency)]["working"]]
        band = [frequency for frequency in DIVIDER_FREQUENCIES
                if DIVIDER_REQUIRED[0] <= frequency <= DIVIDER_REQUIRED[1]]
        duties = []
        for frequency in band:
            result = results[(corner, frequency)]
            if not result["working"]:
                failures.append(f"divider {corner} fails at {frequency / 1e9:g} GHz")
                duties.append(float("nan"))
                continue
            duties.append(result["duty"])
            if not DIVIDER_DUTY_LIMITS[0] <= result["duty"] <= DIVIDER_DUTY_LIMITS[1]:
                failures.append(f"divider {corner} duty {result['duty'] * 100:.1f} % at {frequency / 1e9:g} GHz")
        lowest = min(working) if working else float("nan")
        highest = max(working) if working else float("nan")
        duty_text = " ".join(f"{duty * 100:9.2f}%" for duty in duties)
        power = results[(corner, 1.5e9)]["power"]
        print(f"{corner:8} {lowest / 1e9:8.3f}G {highest / 1e9:8.2f}G {duty_text} {power * 1e3:9.3f}mW")
        if corner == "tt" and power > DIVIDER_POWER_LIMIT:
            failures.append(f"divider power {power * 1e3:.3f} mW above {DIVIDER_POWER_LIMIT * 1e3:g} mW")


# DAC

def dac_case(runner, corner):
    _, output = runner.run("dac", corner, {})
    currents = {(level, int(code)): float(value) for level, code, value in DAC_PATTERN.findall(output)}
    missing = [(level, code) for level in DAC_LEVELS for code in range(DAC_CODES) if (level, code) not in currents]
    if missing:
        raise SimulationError(f"dac {corner}: {len(missing)} code currents missing, first {missing[0]}")
    return currents


def characterise_dac(runner, corners, failures):
    print("dac: running", flush=True)
    results = dict(zip(corners, runner.map(lambda corner: dac_case(runner, corner), corners)))

    print("\ndac: current per code in uA")
    print(f"{'code':>4} " + " ".join(f"{corner + ' ' + level:>13}" for corner in corners for level in DAC_LEVELS))
    for code in range(DAC_CODES):
        print(f"{code:4d} " + " ".join(f"{results[corner][(level, code)] * 1e6:13.3f}"
                                        for corner in corners for level in DAC_LEVELS))

    print(f"\n{'corner':8} {'isum':>5} {'I_b':>8} {'I_lsb':>8} {'min step':>9} {'max step':>9}")
    for corner in corners:
        for level in DAC_LEVELS:
            currents = [results[corner][(level, code)] for code in range(DAC_CODES)]
            steps = [later - earlier for earlier, later in zip(currents, currents[1:])]
            lsb = (currents[-1] - currents[0]) / (DAC_CODES - 1)
            print(f"{corner:8} {level:>5} {currents[0] * 1e6:7.3f}u {lsb * 1e6:7.4f}u "
                  f"{min(steps) * 1e6:8.4f}u {max(steps) * 1e6:8.4f}u")
            if min(steps) <= 0:
                failures.append(f"dac {corner} isum {level} V not monotonic, step {min(steps) * 1e6:.4f} uA")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help="buffer, divider or dac, all three if none")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--run-directory", type=Path, help="deck and log folder, a new temporary one if absent")
    arguments = parser.parse_args()

    characterise = {"buffer": characterise_buffer, "divider": characterise_divider, "dac": characterise_dac}
    blocks = arguments.blocks or list(characterise)
    unknown = [block for block in blocks if block not in characterise]
    if unknown:
        parser.error(f"unknown block {', '.join(unknown)}")
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    run_directory = arguments.run_directory or Path(tempfile.mkdtemp(prefix="char_blocks_"))
    run_directory.mkdir(parents=True, exist_ok=True)
    print(f"decks and logs in {run_directory}", flush=True)

    runner = Runner(run_directory, arguments.jobs)
    failures = []
    try:
        for block in blocks:
            characterise[block](runner, corners, failures)
            print()
    except SimulationError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 2

    for bench, seconds in runner.cpu_seconds.items():
        print(f"cpu {bench}: {len(seconds)} runs, longest {max(seconds):.1f} s, total {sum(seconds):.1f} s")
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
