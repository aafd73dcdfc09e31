"""Tests of the ring exponent fit and the measure reader of the characterisation scripts."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ring_alpha  # noqa: E402
import spice_run  # noqa: E402


def power_law(alpha, scale=1e9):
    return [(current, scale * (current / 100) ** alpha) for current in (100, 200, 400, 800)]


def test_alpha_known_answer_and_not_inverted():
    assert ring_alpha.alpha_near(power_law(0.67), 1.5e9) == pytest.approx(0.67, abs=1e-9)
    assert ring_alpha.alpha_near(power_law(0.5), 1.5e9) == pytest.approx(0.5, abs=1e-9)


def test_alpha_takes_points_in_either_order():
    points = power_law(0.7)
    assert ring_alpha.alpha_near(points[::-1], 1.5e9) == pytest.approx(0.7, abs=1e-9)


def test_current_for_known_answer():
    # f = 1 GHz (I / 100 uA)^0.5, so 1.5 GHz needs 225 uA
    assert ring_alpha.current_for(power_law(0.5), 1.5e9) == pytest.approx(225, rel=1e-9)


def test_target_outside_sweep_fails():
    with pytest.raises(SystemExit):
        ring_alpha.alpha_near(power_law(0.7), 5e9)
    assert math.isnan(ring_alpha.current_for(power_law(0.7), 5e9))


def test_read_measures_known_answer():
    text = "fring               =  1.451000e+09\niring = -1.5e-03 at= 2.5e-08\n"
    assert spice_run.read_measures(text, ["fring", "iring"]) == {"fring": 1.451e9, "iring": -1.5e-3}


def test_read_measures_missing_or_failed_fails():
    with pytest.raises(spice_run.MeasureError):
        spice_run.read_measures("fring = 1e9\n", ["fring", "iring"])
    with pytest.raises(spice_run.MeasureError):
        spice_run.read_measures("fring               =   failed\n", ["fring"])
