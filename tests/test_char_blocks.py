"""Tests of the edge and duty arithmetic of the block characterisation."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import char_blocks  # noqa: E402


def test_period_matches_known_answer_not_double():
    assert char_blocks.period_matches(1.0e-9, 1.0e-9 + 8 * 0.75e-9, 8, 0.75e-9)
    assert not char_blocks.period_matches(1.0e-9, 1.0e-9 + 8 * 1.5e-9, 8, 0.75e-9)
    assert not char_blocks.period_matches(1.0e-9, 1.0e-9 + 8 * 0.375e-9, 8, 0.75e-9)


def test_duty_known_answer_and_swapped_edges():
    period = 1e-9
    assert char_blocks.duty_of(2.0e-9, 2.3e-9, period) == pytest.approx(0.3)
    # a falling edge that comes first gives the low fraction's complement, not the same figure
    assert char_blocks.duty_of(2.3e-9, 2.0e-9, period) == pytest.approx(0.7)


def test_duty_without_period_fails():
    with pytest.raises(char_blocks.SimulationError):
        char_blocks.duty_of(0.0, 0.5e-9, 0.0)


def test_require_fails_on_missing_or_failed_measure():
    assert char_blocks.require({"a": 1.0, "b": 2.0}, ["b", "a"], "case") == [2.0, 1.0]
    with pytest.raises(char_blocks.SimulationError):
        char_blocks.require({"a": 1.0}, ["a", "b"], "case")
    with pytest.raises(char_blocks.SimulationError):
        char_blocks.require({"a": math.nan}, ["a"], "case")
