"""Clock duty and levels"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import duty  # noqa: E402


def square(duty_fraction, frequency, low=0.0, high=1.2, periods=12, steps=400, supply=1.2):
    """A square wave with 10 ps linear edges, starting low."""
    period = 1 / frequency
    edge = 10e-12
    times, values = [], []
    for index in range(periods * steps):
        time = index * period / steps
        phase = time % period
        rise, fall = 0.2 * period, 0.2 * period + duty_fraction * period
        if phase < rise:
            value = low
        elif phase < rise + edge:
            value = low + (high - low) * (phase - rise) / edge
        elif phase < fall:
            value = high
        elif phase < fall + edge:
            value = high - (high - low) * (phase - fall) / edge
        else:
            value = low
        times.append(time)
        values.append(value)
    return times, values, [supply] * len(times)


def write(path, times, values, supplies):
    lines = [" time            v(clk)          v(vdd)"]
    lines += [f" {t:.8e} {v:.8e} {s:.8e}" for t, v, s in zip(times, values, supplies)]
    path.write_text("\n".join(lines) + "\n")


def test_known_duty_and_period():
    print("measuring a 30% square wave at 2.5 GHz")
    figures = duty.measure(*square(0.30, 2.5e9))
    assert figures["duty_pct"] == pytest.approx(30.0, abs=0.2)
    assert figures["period_ps"] == pytest.approx(400.0, abs=0.5)
    assert figures["swing_error_pct"] == 0


def test_inverted_wave_reads_the_other_side():
    print("measuring the same wave inverted, whose duty is 70%")
    times, values, supplies = square(0.30, 2.5e9)
    figures = duty.measure(times, [1.2 - value for value in values], supplies)
    assert figures["duty_pct"] == pytest.approx(70.0, abs=0.2)


def test_shortfall_takes_the_worse_rail_in_both_orders():
    print("measuring a wave short of vdd, then one short of vss")
    short_high = duty.measure(*square(0.5, 2e9, low=0.06, high=1.02))
    assert short_high["swing_error_pct"] == pytest.approx(15.0, abs=0.1)
    short_low = duty.measure(*square(0.5, 2e9, low=0.18, high=1.14))
    assert short_low["swing_error_pct"] == pytest.approx(15.0, abs=0.1)
    assert short_low["low_v"] == pytest.approx(0.18)


def test_flat_wave_fails():
    print("measuring a wave that never crosses half the supply")
    times, _, supplies = square(0.5, 2e9)
    with pytest.raises(duty.WaveError):
        duty.measure(times, [1.1] * len(times), supplies)


def test_too_few_periods_fail():
    print("measuring four periods where eight are needed")
    with pytest.raises(duty.WaveError):
        duty.measure(*square(0.5, 2e9, periods=4))


def test_script_on_file_and_missing_file(tmp_path):
    print("running the script on a written wave and on a missing one")
    path = tmp_path / "waves.txt"
    write(path, *square(0.45, 3e9))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "duty.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "duty_pct = 45" in done.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "bench" / "duty.py"), str(tmp_path / "none.txt")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    assert "no waveform file" in missing.stderr


def test_garbled_file_fails(tmp_path):
    print("reading a file with a column missing")
    path = tmp_path / "waves.txt"
    path.write_text(" time v(clk)\n 0 0\n")
    with pytest.raises(duty.WaveError):
        duty.read_waves(path)
