#!/usr/bin/env python3
"""Settling of every search trial in a calibration run"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

# The logic opens a count window 40 ns after it applies a trial code and counts for 160 ns.
WAIT = 40e-9
WINDOW = 160e-9
FIRST_PERIODS = 4
LAST_PERIODS = 8
SKEW = 1e-9


def code_changes(waves, level):
    """(time, code before, code after) of every band change after en rises whose count window ends before hold falls.

    The band settles to 16 in reset before en rises, and the first trial's window is timed from en, not from a
    change, so only the later trials are taken."""
    time = waves["time"]
    rises = measure.crossings(time, measure.column(waves, "v(en)"), level, "rise")
    falls = measure.crossings(time, measure.column(waves, "v(hold)"), level, "fall")
    if not rises:
        raise measure.MeasureError("en never rises")
    if not falls:
        raise measure.MeasureError("hold never falls")
    bits = [measure.column(waves, f"v(b{bit})") for bit in range(5)]
    code = lambda k: sum((bits[bit][k] > level) << bit for bit in range(5))
    changes, last = [], code(0)
    for k in range(1, len(time)):
        now = code(k)
        if now != last and rises[0] < time[k] and time[k] + WAIT + WINDOW <= falls[-1]:
            # join the bits' edges of one step, which the output cells skew by a few ps
            if changes and time[k] - changes[-1][0] < SKEW:
                changes[-1] = (changes[-1][0], changes[-1][1], now)
            else:
                changes.append((time[k], last, now))
        last = now
    return [change for change in changes if change[1] != change[2]]


def trials(waves):
    """(code before, code after, frequency over the first periods of the window, over its last, error in %)."""
    time = waves["time"]
    logic, supply = (measure.level_of(waves, name) for name in ("v(vddd)", "v(vdd)"))
    edges = measure.crossings(time, measure.column(waves, "v(fout)"), supply, "rise")
    found = []
    for change, before, after in code_changes(waves, logic):
        inside = [t for t in edges if change + WAIT <= t <= change + WAIT + WINDOW]
        if len(inside) < FIRST_PERIODS + LAST_PERIODS + 1:
            raise measure.MeasureError(f"{len(inside)} rising edges in the window after the step from {before} to {after}")
        first = FIRST_PERIODS / (inside[FIRST_PERIODS] - inside[0])
        last = LAST_PERIODS / (inside[-1] - inside[-1 - LAST_PERIODS])
        found.append((before, after, first, last, 100 * (first / last - 1)))
    if not found:
        raise measure.MeasureError("no band change while hold is high")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, nargs="+", help="waves.txt of calibration runs")
    arguments = parser.parse_args()
    worst = 0.0
    for path in arguments.waves:
        print(f"reading {path}", flush=True)
        try:
            found = trials(measure.read_waves(path))
        except measure.MeasureError as error:
            sys.exit(f"error: {path}: {error}")
        for before, after, first, last, error in found:
            print(f"  {before:2d} to {after:2d}: {first / 1e6:8.2f} MHz over the first {FIRST_PERIODS} periods, "
                  f"{last / 1e6:8.2f} MHz over the last {LAST_PERIODS}, {error:+.3f}%")
            worst = max(worst, abs(error))
    print(f"worst_error_pct = {worst:.4g}")


if __name__ == "__main__":
    main()
