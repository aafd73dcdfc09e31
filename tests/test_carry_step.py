"""Tests of the band DAC's major-carry figure."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "carry_step.py"
sys.path.insert(0, str(ROOT / "bench"))
import carry_step  # noqa: E402


def log_text(currents):
    return "".join(f"i_code{code}_ua = {value:.6e}\n" for code, value in currents.items())


def run(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_ideal_dac_steps_one_lsb():
    print("an ideal DAC of 13.33 uA steps over a 66.67 uA base")
    currents = {code: 200 / 3 + code * 40 / 3 for code in carry_step.CODES}
    assert carry_step.carry_step(currents) == pytest.approx(1.0, abs=1e-9)


def test_short_and_long_carries_are_read_as_such():
    print("a carry of half an LSB, and one of two LSB")
    lsb = 10.0
    short = {0: 100.0, 15: 100.0 + 15.25 * lsb, 16: 100.0 + 15.75 * lsb, 31: 100.0 + 31 * lsb}
    long = {0: 100.0, 15: 100.0 + 14.5 * lsb, 16: 100.0 + 16.5 * lsb, 31: 100.0 + 31 * lsb}
    assert carry_step.carry_step(short) == pytest.approx(0.5, abs=1e-9)
    assert carry_step.carry_step(long) == pytest.approx(2.0, abs=1e-9)


def test_swapped_codes_give_a_negative_step():
    print("code 15 and 16 swapped")
    currents = {0: 100.0, 15: 260.0, 16: 250.0, 31: 410.0}
    assert carry_step.carry_step(currents) == pytest.approx(-1.0, abs=1e-9)


def test_the_script_prints_the_figure(tmp_path):
    print("the script on a log of an ideal DAC")
    currents = {code: 50.0 + code * 20.0 for code in carry_step.CODES}
    result = run(tmp_path, "Circuit: dac\n" + log_text(currents))
    assert result.returncode == 0, result.stderr
    assert "carry_step_lsb = 1\n" in result.stdout
    assert "lsb_ua = 20\n" in result.stdout


def test_a_missing_current_fails(tmp_path):
    print("a log without code 16")
    currents = {code: 50.0 + code * 20.0 for code in carry_step.CODES}
    del currents[16]
    result = run(tmp_path, log_text(currents))
    assert result.returncode != 0
    assert "i_code16_ua 0 times" in result.stderr


def test_a_garbled_or_repeated_current_fails(tmp_path):
    print("a garbled current, a repeated one and a nan")
    currents = {code: 50.0 + code * 20.0 for code in carry_step.CODES}
    garbled = log_text(currents).replace("i_code15_ua = 3.500000e+02", "i_code15_ua = 3.5e+0x")
    assert run(tmp_path, garbled).returncode != 0
    assert run(tmp_path, log_text(currents) + "i_code31_ua = 1.0e+02\n").returncode != 0
    assert run(tmp_path, log_text(currents).replace("6.700000e+02", "nan")).returncode != 0


def test_a_flat_dac_and_a_missing_log_fail(tmp_path):
    print("no rise from code 0 to 31, and no log")
    with pytest.raises(carry_step.StepError):
        carry_step.carry_step({0: 100.0, 15: 100.0, 16: 100.0, 31: 100.0})
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.log")], capture_output=True, text=True)
    assert result.returncode != 0 and "no log" in result.stderr
