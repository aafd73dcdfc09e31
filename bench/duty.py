#!/usr/bin/env python3
"""Duty and levels of a clock"""

import argparse
import sys
from pathlib import Path

PERIODS = 8


class WaveError(Exception):
    pass


def read_waves(path, column="v(clk)", supply="v(vdd)"):
    """Time, signal and supply columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise WaveError(f"no waveform file {path}")
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0].split()
    for name in (column, supply):
        if name not in names:
            raise WaveError(f"{path} has no column {name}")
    times, values, supplies = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path} line {number}: not a number") from None
        times.append(numbers[names.index("time")])
        values.append(numbers[names.index(column)])
        supplies.append(numbers[names.index(supply)])
    return times, values, supplies


def crossings(times, values, level):
    """Rising and falling crossing times of a level, linearly interpolated."""
    rises, falls = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
        (rises if after >= 0 else falls).append(time)
    return rises, falls


def measure(times, values, supplies, periods=PERIODS):
    """Duty at half the supply over the last whole periods, and the levels reached in them.
    Returns duty in %, period, low and high levels, and the larger shortfall from the rails in % of the supply."""
    supply = supplies[-1]
    if supply <= 0:
        raise WaveError(f"supply {supply} V")
    rises, falls = crossings(times, values, supply / 2)
    if len(rises) < periods + 1:
        raise WaveError(f"{len(rises)} rising edges at half the supply, {periods + 1} needed")
    window = rises[-(periods + 1):]
    high_time = 0.0
    for start, stop in zip(window, window[1:]):
        inside = [fall for fall in falls if start < fall < stop]
        if len(inside) != 1:
            raise WaveError(f"{len(inside)} falling edges between rising edges at {start:.4g} s and {stop:.4g} s")
        high_time += inside[0] - start
    span = window[-1] - window[0]
    levels = [value for time, value in zip(times, values) if window[0] <= time <= window[-1]]
    low, high = min(levels), max(levels)
    shortfall = max(0.0, low / supply, (supply - high) / supply) * 100
    return {"duty_pct": 100 * high_time / span, "period_ps": span / periods * 1e12, "low_v": low, "high_v": high,
            "swing_error_pct": shortfall}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with time, v(clk) and v(vdd)")
    parser.add_argument("--column", default="v(clk)")
    parser.add_argument("--periods", type=int, default=PERIODS)
    arguments = parser.parse_args()
    try:
        print(f"reading {arguments.waves}")
        figures = measure(*read_waves(arguments.waves, arguments.column), periods=arguments.periods)
    except WaveError as error:
        sys.exit(f"error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
