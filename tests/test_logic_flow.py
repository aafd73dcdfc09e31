"""Tests of the logic flow's report reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_flow"


def corner(name, case):
    return logic_flow.read_corner_report(CASES / case, name)


def test_corner_reports_known_answers():
    slow = corner("slow", "timing_slow.rpt")
    fast = corner("fast", "timing_fast.rpt")
    assert slow == {"setup": pytest.approx(0.1146), "hold": pytest.approx(0.2941), "violators": 0}
    assert fast == {"setup": pytest.approx(0.4434), "hold": pytest.approx(0.1241), "violators": 0}


def test_limit_violators_counted_from_their_section_only():
    violated = corner("slow", "timing_slow_violated.rpt")
    assert violated["violators"] == 3
    assert violated["setup"] == pytest.approx(0.6)
    assert violated["hold"] == pytest.approx(0.05)


def test_worst_corner_picked_in_both_orders():
    clean = (0, (0, 0))

    # Setup worst at slow, hold worst at fast
    corners = {"slow": corner("slow", "timing_slow.rpt"), "fast": corner("fast", "timing_fast.rpt")}
    setup, hold, violations = logic_flow.figures(corners, *clean)
    assert (setup, hold, violations) == (pytest.approx(0.1146), pytest.approx(0.1241), 0)

    # Setup worst at fast, hold worst at slow
    corners = {"slow": corner("slow", "timing_slow_violated.rpt"), "fast": corner("fast", "timing_fast_negative.rpt")}
    setup, hold, violations = logic_flow.figures(corners, *clean)
    assert (setup, hold, violations) == (pytest.approx(-0.0873), pytest.approx(0.05), 3)


def test_violations_add_routing_antennas_and_limits():
    corners = {"slow": corner("slow", "timing_slow_violated.rpt"), "fast": corner("fast", "timing_fast.rpt")}
    markers = logic_flow.count_drc_markers(CASES / "drc_three.rpt")
    route_log = logic_flow.read_route_log(CASES / "route_dirty.log")
    assert markers == 3
    assert route_log == (3, 1)
    assert logic_flow.figures(corners, markers, route_log)[2] == 3 + 1 + 3


def test_clean_route_reads_the_last_iteration():
    assert logic_flow.count_drc_markers(CASES / "drc_empty.rpt") == 0
    assert logic_flow.read_route_log(CASES / "route_clean.log") == (0, 0)


def test_report_and_log_must_agree():
    corners = {"slow": corner("slow", "timing_slow.rpt"), "fast": corner("fast", "timing_fast.rpt")}
    with pytest.raises(logic_flow.FlowError, match="markers"):
        logic_flow.figures(corners, 0, logic_flow.read_route_log(CASES / "route_dirty.log"))


def test_both_corners_required():
    with pytest.raises(logic_flow.FlowError, match="corners"):
        logic_flow.figures({"slow": corner("slow", "timing_slow.rpt")}, 0, (0, 0))


@pytest.mark.parametrize(
    "case, message",
    [
        ("timing_missing.rpt", "is missing"),
        ("timing_no_limits.rpt", "section 'limit violators' is missing"),
        ("timing_truncated.rpt", "section 'end' is missing"),
        ("timing_no_hold.rpt", "worst min slack is missing"),
        ("timing_garbled.rpt", "not a number"),
        ("timing_infinite.rpt", "not a number"),
        ("timing_fast.rpt", "section 'corner slow' is missing"),
    ],
)
def test_bad_corner_report_fails(case, message):
    with pytest.raises(logic_flow.FlowError, match=message):
        corner("slow", case)


@pytest.mark.parametrize(
    "case, message",
    [
        ("route_missing.log", "is missing"),
        ("route_garbled.log", "not a number"),
        ("route_no_antenna.log", "no antenna check"),
        ("route_no_count.log", "no violation count"),
    ],
)
def test_bad_route_log_fails(case, message):
    with pytest.raises(logic_flow.FlowError, match=message):
        logic_flow.read_route_log(CASES / case)


def test_missing_drc_report_fails():
    with pytest.raises(logic_flow.FlowError, match="is missing"):
        logic_flow.count_drc_markers(CASES / "drc_missing.rpt")
