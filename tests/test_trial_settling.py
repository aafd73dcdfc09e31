"""Tests of the trial settling report."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trial_settling  # noqa: E402
import measure  # noqa: E402

STEP = 10e-12
SUPPLY = 1.2


def calibration_waves(steps, lag=0.0, droop=0.0, stop=1.2e-6, hold_fall=1.1e-6, enable=20e-9):
    """A calibration record: codes at times, fout whose frequency follows the code with an exponential lag.

    The frequency is 500 MHz + 10 MHz a code, and right after a step it starts droop % low and recovers
    with time constant lag."""
    time, phase, waves = 0.0, 0.0, {name: [] for name in ("time", "v(fout)", "v(en)", "v(hold)", "v(vdd)", "v(vddd)")}
    for bit in range(5):
        waves[f"v(b{bit})"] = []
    while time <= stop:
        started, code = max((entry for entry in steps if entry[0] <= time), key=lambda entry: entry[0])
        frequency = (500e6 + 10e6 * code) * (1 - droop / 100 * (math.exp(-(time - started) / lag) if lag else 0))
        phase += frequency * STEP
        waves["time"].append(time)
        waves["v(fout)"].append(SUPPLY if phase % 1 < 0.5 else 0.0)
        waves["v(en)"].append(SUPPLY if time >= enable else 0.0)
        waves["v(hold)"].append(SUPPLY if time < hold_fall else 0.0)
        waves["v(vdd)"].append(SUPPLY)
        waves["v(vddd)"].append(SUPPLY)
        for bit in range(5):
            waves[f"v(b{bit})"].append(SUPPLY * ((code >> bit) & 1))
        time += STEP
    return waves


def test_settled_steps_read_their_codes_and_no_error():
    print("two settled steps", flush=True)
    found = trial_settling.trials(calibration_waves([(0, 16), (300e-9, 8), (600e-9, 12)]))
    assert [(before, after) for before, after, *_ in found] == [(16, 8), (8, 12)]
    for before, after, first, last, error in found:
        assert first == pytest.approx(500e6 + 10e6 * after, rel=2e-3)
        assert last == pytest.approx(500e6 + 10e6 * after, rel=2e-3)
        assert abs(error) < 0.2


def test_a_slow_recovery_reads_low_and_a_fast_one_near_zero():
    print("a 2% droop with 50 ns and 10 ns recovery", flush=True)
    slow = trial_settling.trials(calibration_waves([(0, 16), (300e-9, 8)], lag=50e-9, droop=2.0))[0][4]
    fast = trial_settling.trials(calibration_waves([(0, 16), (300e-9, 8)], lag=10e-9, droop=2.0))[0][4]
    # 2% exp(-40 ns / 50 ns) is 0.9% at the window's opening, and about 0.7% over its first 4 periods
    assert -0.95 < slow < -0.5
    assert -0.2 < fast < 0.1


def test_a_window_cut_by_hold_falling_is_left_out():
    found = trial_settling.trials(calibration_waves([(0, 16), (300e-9, 8), (1000e-9, 9)]))
    assert [(before, after) for before, after, *_ in found] == [(16, 8)]


def test_the_reset_code_before_enable_is_no_trial():
    found = trial_settling.trials(calibration_waves([(0, 0), (3e-9, 16), (300e-9, 8)]))
    assert [(before, after) for before, after, *_ in found] == [(16, 8)]


def test_en_that_never_rises_fails():
    with pytest.raises(measure.MeasureError):
        trial_settling.trials(calibration_waves([(0, 16), (300e-9, 8)], enable=2e-6))


def test_no_step_fails():
    with pytest.raises(measure.MeasureError):
        trial_settling.trials(calibration_waves([(0, 16)]))


def test_hold_that_never_falls_fails():
    with pytest.raises(measure.MeasureError):
        trial_settling.trials(calibration_waves([(0, 16), (300e-9, 8)], hold_fall=2e-6))


def test_missing_column_fails():
    waves = calibration_waves([(0, 16), (300e-9, 8)])
    del waves["v(b3)"]
    with pytest.raises(measure.MeasureError):
        trial_settling.trials(waves)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "waves.txt")
    (tmp_path / "waves.txt").write_text("time v(fout)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "waves.txt")


def test_worst_of_unequal_errors_in_both_orders(tmp_path, capsys, monkeypatch):
    values = {"a": [(16, 8, 1, 1, -0.3)], "b": [(16, 24, 1, 1, 0.1)]}
    for order in (("a", "b"), ("b", "a")):
        for name in order:
            (tmp_path / name).write_text("time\n0\n1\n")
        monkeypatch.setattr(trial_settling.measure, "read_waves", lambda path: path.name)
        monkeypatch.setattr(trial_settling, "trials", lambda name: values[name])
        monkeypatch.setattr(sys, "argv", ["trial_settling.py", *(str(tmp_path / name) for name in order)])
        trial_settling.main()
        assert capsys.readouterr().out.strip().endswith("worst_error_pct = 0.3")
