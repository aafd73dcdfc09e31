"""Band order figure of the analog top."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import dac_order  # noqa: E402


def log_of(levels):
    return "".join(f"dac_order code {code} supply {level:.9g}\n" for code, level in levels.items())


def linear(step=25e-6, start=720e-6, changes=None):
    """Supply currents rising by step a code, with the steps into the codes in changes replaced."""
    levels, level = {}, start
    for code in range(32):
        if code:
            level += (changes or {}).get(code, step)
        levels[code] = level
    return levels


def test_even_steps_read_one_lsb():
    ratio, code, mean = dac_order.smallest_step(linear())
    assert ratio == pytest.approx(1.0) and mean == pytest.approx(25e-6)


def test_smallest_step_known_answer_and_its_code():
    # a step into code 16 of 5 uA against 25 uA elsewhere: the mean is (30 * 25 + 5) / 31 uA
    ratio, code, mean = dac_order.smallest_step(linear(changes={16: 5e-6}))
    assert code == 15
    assert mean == pytest.approx(755e-6 / 31)
    assert ratio == pytest.approx(5 / (755 / 31))


def test_worst_step_in_both_orders():
    first = dac_order.smallest_step(linear(changes={4: 10e-6, 20: 15e-6}))
    second = dac_order.smallest_step(linear(changes={4: 15e-6, 20: 10e-6}))
    assert first[1] == 3 and second[1] == 19
    assert first[0] == pytest.approx(second[0])


def test_crossed_bits_read_negative():
    levels = linear()
    crossed = {code: levels[(code & 0b00111) | (code >> 4 & 1) << 3 | (code >> 3 & 1) << 4] for code in range(32)}
    ratio, code, _ = dac_order.smallest_step(crossed)
    assert ratio < 0 and code == 15


def test_falling_supply_fails():
    levels = linear()
    with pytest.raises(dac_order.OrderError):
        dac_order.smallest_step({code: levels[31 - code] for code in range(32)})


@pytest.mark.parametrize("change", ["drop", "twice", "garble", "nan", "extra", "letters"])
def test_missing_or_garbled_log_fails(change):
    text = log_of(linear())
    if change == "drop":
        text = "".join(line for line in text.splitlines(True) if not line.startswith("dac_order code 7 "))
    elif change == "twice":
        text += "dac_order code 7 supply 0.0009\n"
    elif change == "garble":
        text = text.replace("supply 0.000895", "supply 0.0008.95")
    elif change == "nan":
        text = text.replace("dac_order code 9 supply", "dac_order code 9 supply nan\ndac_order code 99 supply", 1)
    elif change == "extra":
        text += "dac_order code 32 supply 0.0009\n"
    elif change == "letters":
        text = text.replace("dac_order code 7 ", "dac_order code x7 ", 1)
    print(f"log with {change}")
    with pytest.raises(dac_order.OrderError):
        dac_order.smallest_step(dac_order.read_levels(text))


def test_command_prints_the_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice says\n" + log_of(linear(changes={16: 5e-6})))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "dac_order.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "worst_step_code = 15" in done.stdout
    assert f"order_step_lsb = {5 / (755 / 31):.6g}" in done.stdout


def test_command_without_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "dac_order.py"), str(tmp_path / "run.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no log" in done.stderr
