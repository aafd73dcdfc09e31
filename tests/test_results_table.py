"""Tests of the results table of a sign-off run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402


def test_cell_picks_the_worst_in_both_orders():
    lowest = {"min": 1000}
    highest = {"max": 500}
    assert results_table.cell(lowest, [1100.0, 1050.0]) == "1050"
    assert results_table.cell(lowest, [1050.0, 1100.0]) == "1050"
    assert results_table.cell(highest, [300.0, 450.0]) == "450"
    assert results_table.cell(highest, [450.0, 300.0]) == "450"


def test_cell_gives_a_range_for_two_sided_limits_and_counts_samples():
    assert results_table.cell({"min": 45, "max": 55}, [51.2, 49.8, 50.0]) == "49.8 to 51.2"
    assert results_table.cell({"min": 1, "samples": 40}, [1.0, 1.0, 0.0]) == "2 of 3"
    assert results_table.cell({"max": 4}, []) == ""


def test_limit_words():
    assert results_table.limit({"min": 45, "max": 55, "unit": "%"}) == "45 to 55 %"
    assert results_table.limit({"max": -85, "unit": "dBc/Hz"}) == "at most -85 dBc/Hz"
    assert results_table.limit({"min": 0}) == "at least 0"


def write(path, text):
    path.write_text(text)
    return path


def test_read_values_groups_by_corner(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nduty,tt code=3,50.1,%,schematic\n"
                                           "duty,tt code=4,49.9,%,schematic\nduty,ss_hot code=3,51,%,schematic\n")
    found = results_table.read_values(path)
    assert found["duty"]["tt"] == [50.1, 49.9] and found["duty"]["ss_hot"] == [51.0]


@pytest.mark.parametrize("text", ["row,where,value\nduty,tt,fifty\n", "name,corner\nduty,tt\n", ""])
def test_read_values_garbled_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        results_table.read_values(write(tmp_path / "values.csv", text))


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.read_values(tmp_path / "none.csv")
