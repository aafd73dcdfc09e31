"""Waveform measurements for the VCO benches."""

import math
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


class NoOscillation(MeasureError):
    pass


def read_columns(path, error=MeasureError):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no result file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise error(f"{path}: the first line names no columns (wr_vecnames unset?)")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise error(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(map(math.isfinite, values)):
            raise error(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise error(f"{path}: fewer than two rows")
    return columns


def read_waves(path):
    """Columns of a transient's wrdata file, time first."""
    columns = read_columns(path)
    if next(iter(columns)) != "time":
        raise MeasureError(f"{path}: the first column is not time")
    return columns


def column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name}; there are {', '.join(waves)}")


def crossings(time, values, level, edge):
    """Interpolated times at which values pass level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge}")
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before >= 0 > after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def rising_window(time, values, level, start, periods):
    edges = [t for t in crossings(time, values, level, "rise") if t >= start]
    if len(edges) < periods + 1:
        raise NoOscillation(f"{len(edges)} rising edges after {start * 1e9:.3g} ns, {periods + 1} needed")
    return edges[:periods + 1]


def frequency(time, values, level, start, periods=8):
    """Mean frequency over periods whole cycles after start, in Hz."""
    edges = rising_window(time, values, level, start, periods)
    return periods / (edges[-1] - edges[0])


def duty(time, values, level, start, periods=8):
    """Share of time above level over periods whole cycles after start, in percent."""
    edges = rising_window(time, values, level, start, periods)
    falls = [t for t in crossings(time, values, level, "fall") if edges[0] < t < edges[-1]]
    if len(falls) != periods:
        raise MeasureError(f"{len(falls)} falling edges inside {periods} periods")
    high = sum(fall - rise for rise, fall in zip(edges, falls))
    return 100 * high / (edges[-1] - edges[0])


def start_time(time, values, supply, enable, cycles=4):
    """Time from enable until the first of cycles full-swing periods begins.

    A full-swing period goes below 10% and above 90% of the supply."""
    low, high = 0.1 * supply, 0.9 * supply
    events, state = [], None
    for t, v in zip(time, values):
        if t < enable:
            continue
        if v < low and state != "low":
            state = "low"
        elif v > high and state == "low":
            state = "high"
            events.append(t)
    if len(events) < cycles:
        raise MeasureError(f"{len(events)} full-swing cycles after enable, {cycles} needed")
    first = [t for t in crossings(time, values, high, "rise") if t <= events[0]]
    return first[-1] - enable


def average(time, values, start, stop):
    """Time average of values between start and stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    total = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        span = time[k] - time[k - 1]
        at = lambda t: values[k - 1] + (values[k] - values[k - 1]) * (t - time[k - 1]) / span
        total += (at(left) + at(right)) / 2 * (right - left)
    return total / (stop - start)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Figures of each bench, from the waveforms its deck wrote

SETTLE = 5e-9
ENABLE = 0.2e-9
# The band ends are read 80 ns after enable, when the bias has recovered. One period keeps the run short
# enough for the lowest band at ss_cold (5.6 ns a period) and for the slow mode of a wrongly wired ring,
# and once settled it reads within 0.02% of four.
BAND_WINDOW = 80e-9
BAND_PERIODS = 1
# Two periods of each adjacent-band run keep the 155 runs of bands within CI's time. Against four
# periods on the waveforms of the CI run of 08ba5cc, each corner's worst overlap moved by 0.33
# percentage points at most, one code's overlap by 2.35, and a duty by 0.21.
ADJACENT_PERIODS = 2


def level_of(waves, supply_column):
    return average(waves["time"], column(waves, supply_column), waves["time"][0], waves["time"][-1]) / 2


def output_figures(waves, node, supply="v(vdd)", start=ENABLE + SETTLE, periods=8):
    time, values, level = waves["time"], column(waves, node), level_of(waves, supply)
    return frequency(time, values, level, start, periods) / 1e6, duty(time, values, level, start, periods)


def band_ends(waves):
    # Print each end on its own, because a ring that runs too slowly to measure at one end must not hide the
    # other end's figure. The missing figure then leaves its row unmeasured, which never passes it.
    measured = []
    for name, node in (("f_low_mhz", "v(fout_low)"), ("f_high_mhz", "v(fout_high)")):
        try:
            found, duty_found = output_figures(waves, node, start=ENABLE + BAND_WINDOW, periods=BAND_PERIODS)
        except NoOscillation as error:
            print(f"{name} not measured: {error}", flush=True)
            continue
        say(name, found)
        say("duty_pct", duty_found)
        measured.append(name)
    if not measured:
        raise MeasureError("neither band end oscillates")


def bands(waves):
    top, duty_top = output_figures(waves, "v(fout_top)", periods=ADJACENT_PERIODS)
    bottom, duty_bottom = output_figures(waves, "v(fout_bottom)", periods=ADJACENT_PERIODS)
    say("f_top_mhz", top)
    say("f_next_bottom_mhz", bottom)
    say("overlap_pct", 100 * (top / bottom - 1))
    say("duty_pct", duty_top)
    say("duty_pct", duty_bottom)


def startup(waves):
    for node in ("v(fout_low)", "v(fout_mid)"):
        supply = 2 * level_of(waves, "v(vdd)")
        say("t_start_ns", start_time(waves["time"], column(waves, node), supply, ENABLE) * 1e9)


def pushing(waves):
    low, _ = output_figures(waves, "v(fout_low)", "v(vdd_low)")
    high, _ = output_figures(waves, "v(fout_high)", "v(vdd_high)")
    supply_low, supply_high = (2 * level_of(waves, name) for name in ("v(vdd_low)", "v(vdd_high)"))
    step = 100 * (supply_high - supply_low) / ((supply_high + supply_low) / 2)
    say("f_low_supply_mhz", low)
    say("f_high_supply_mhz", high)
    say("pushing_ratio", abs(100 * (high - low) / ((high + low) / 2)) / step)


POWER_UP_WINDOWS = [0.25e-6, 0.5e-6, 0.75e-6, 1.0e-6]
ENABLE_WINDOWS = [5e-9, 20e-9, 40e-9, 80e-9, 160e-9, 280e-9]


def windows_after_enable(waves, delays, periods, tag):
    """Frequency over periods at each delay after en, and each one's distance from the last."""
    time = waves["time"]
    supply = max(column(waves, "v(vdd)"))
    enable = crossings(time, column(waves, "v(en)"), supply / 2, "rise")
    if not enable:
        raise MeasureError("en never rises")
    found = [frequency(time, column(waves, "v(fout)"), supply / 2, enable[0] + delay, periods) for delay in delays]
    for delay, value in zip(delays, found):
        say(f"f_{tag(delay)}_mhz", value / 1e6)
        say(f"f_{tag(delay)}_from_last_pct", 100 * (value / found[-1] - 1))
    return enable[0]


def power_up(waves):
    windows_after_enable(waves, POWER_UP_WINDOWS, 8, lambda delay: f"{delay * 1e6:.2f}".replace(".", "u"))


def enable_settling(waves):
    """The windows after en, and the dip of vcasd below its standby level."""
    enable = windows_after_enable(waves, ENABLE_WINDOWS, 4, lambda delay: f"{delay * 1e9:.0f}ns")
    time = waves["time"]
    bias = column(waves, "v(xs.xvco.vcasd)")
    say("vcasd_dip_pct", 100 * (1 - min(v for t, v in zip(time, bias) if t >= enable) / bias[0]))


TARGET = 750e6
FIRST_WINDOW = 200e-9
AFTER_DONE = 20e-9


def band_code(waves, at, level):
    """The band code on b4..b0 at one time."""
    code = 0
    for bit in range(5):
        code += (sample(waves["time"], column(waves, f"v(b{bit})"), at) > level) << bit
    return code


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.4g} ns is outside the run")
    for k in range(1, len(time)):
        if time[k] >= at:
            span = time[k] - time[k - 1]
            return values[k] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (at - time[k - 1]) / span
    return values[-1]


def calibration(waves):
    time = waves["time"]
    supply, logic = (2 * level_of(waves, name) for name in ("v(vdd)", "v(vddd)"))
    enable = crossings(time, column(waves, "v(en)"), logic / 2, "rise")
    done = crossings(time, column(waves, "v(done)"), logic / 2, "rise")
    if not enable:
        raise MeasureError("en never rises")
    if not done:
        raise MeasureError("done never rises")
    edges = [t for t in crossings(time, column(waves, "v(fout)"), supply / 2, "rise") if t >= done[0] + AFTER_DONE]
    if len(edges) < 9:
        raise MeasureError(f"{len(edges)} rising edges of fout after done, 9 needed")
    edges = edges[-9:]
    found = 8 / (edges[-1] - edges[0])
    current = average(time, column(waves, "i(vsupply)"), edges[0], edges[-1])
    say("band", band_code(waves, edges[-1], logic / 2))
    say("t_done_ns", (done[0] - enable[0]) * 1e9)
    say("vctrl_first_window_v", sample(time, column(waves, "v(vctrl)"), enable[0] + FIRST_WINDOW))
    say("vctrl_v", average(time, column(waves, "v(vctrl)"), edges[0], edges[-1]))
    say("f_mhz", found / 1e6)
    say("count_equivalent", found * 80e-9)
    say("f_error_pct", abs(100 * (found / TARGET - 1)))
    say("p_analog_mw", abs(current) * supply * 1e3)


# The divider's clock starts at 0.1 ns, and the output is read over eight periods from 3 ns, when the bench has
# left its operating point well behind.
DIVIDER_SETTLE = 3e-9
DIVIDER_PERIODS = 8


def divider_block(waves):
    """Output frequency and duty, the clock's frequency over it, and the output's levels in every period."""
    time = waves["time"]
    supply = 2 * level_of(waves, "v(vdd)")
    clock, output = column(waves, "v(clk)"), column(waves, "v(out)")

    # take the clock over the output's window, two clock periods to each output period
    edges = rising_window(time, output, supply / 2, DIVIDER_SETTLE, DIVIDER_PERIODS)
    found = DIVIDER_PERIODS / (edges[-1] - edges[0])
    clock_found = frequency(time, clock, supply / 2, edges[0], 2 * DIVIDER_PERIODS)

    # find the level reached in every output period
    lows, highs = [], []
    for start, stop in zip(edges, edges[1:]):
        inside = [v for t, v in zip(time, output) if start <= t <= stop]
        lows.append(min(inside))
        highs.append(max(inside))
    low, high = max(lows), min(highs)

    say("f_clk_mhz", clock_found / 1e6)
    say("f_out_mhz", found / 1e6)
    say("division_ratio", clock_found / found)
    say("out_duty_pct", duty(time, output, supply / 2, DIVIDER_SETTLE, DIVIDER_PERIODS))
    say("out_low_v", low)
    say("out_high_v", high)

    # Count a level past its rail as no gap, because an overshoot by coupling reaches the rail, not short of it.
    say("out_rail_gap_pct", 100 * max(low, supply - high, 0.0) / supply)


BENCHES = {"band_ends": band_ends, "bands": bands, "startup": startup, "pushing": pushing, "calibration": calibration,
           "power_up": power_up, "enable_settling": enable_settling, "divider_block": divider_block}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} WAVES", file=sys.stderr)
        return 2
    print(f"measuring {argv[1]} from {argv[2]}", file=sys.stderr)
    try:
        BENCHES[argv[1]](read_waves(argv[2]))
    except MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
