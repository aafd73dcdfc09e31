"""Tests of the logic bench's figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic  # noqa: E402

CASES = Path(__file__).parent / "cases" / "logic"


def known_bench():
    return (CASES / "bench_known.log").read_text()


def replace_line(text, start, new):
    lines = [new if line.startswith(start) else line for line in text.splitlines()]
    return "\n".join(line for line in lines if line is not None) + "\n"


def test_bench_known_answer():
    figures = logic.bench_figures(known_bench(), min_cases=8)
    assert figures == {"failures": 2, "cases": 9, "worst_distance_counts": 1.53, "worst_excess_counts": 1.25}


def test_bench_case_results_known_answer():
    results, seen = logic.case_results(known_bench())
    assert seen == 9
    assert ("ss_hot_all_fast", None, 1.25) in results
    assert ("tt_dead", None, None) in results
    assert ("ff_cold_scatter11", 1.53, 1.127) in results
    assert len(results) == 6


def test_worst_both_orders():
    assert logic.worst([1.53, 0.765], "x") == 1.53
    assert logic.worst([0.765, 1.53], "x") == 1.53
    assert logic.worst([0.0, 0.0], "x") == 0.0


def test_worst_of_nothing_fails():
    with pytest.raises(logic.LogicError):
        logic.worst([], "a distance")


def test_bench_worst_in_reversed_case_order():
    lines = known_bench().splitlines()
    body = [line for line in lines if line.startswith("  ")]
    others = [line for line in lines if not line.startswith("  ")]
    text = "\n".join(others[:2] + body[::-1] + others[2:]) + "\n"
    figures = logic.bench_figures(text, min_cases=8)
    assert figures["worst_distance_counts"] == 1.53
    assert figures["worst_excess_counts"] == 1.25


def test_bench_with_fewer_than_200_cases_fails():
    with pytest.raises(logic.LogicError, match="fewer than 200"):
        logic.bench_figures(known_bench())


@pytest.mark.parametrize("name", logic.BENCH_FIGURES)
def test_bench_missing_figure_fails(name):
    text = replace_line(known_bench(), f"{name} = ", None)
    with pytest.raises(logic.LogicError, match=name):
        logic.bench_figures(text, min_cases=8)


@pytest.mark.parametrize("line", ["failures = two", "failures = 2.5", "failures = ", "failures = nan",
                                  "failures = -1"])
def test_bench_garbled_figure_fails(line):
    with pytest.raises(logic.LogicError):
        logic.bench_figures(replace_line(known_bench(), "failures = ", line), min_cases=8)


def test_bench_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.bench_figures(known_bench() + "failures = 0\n", min_cases=8)


def test_bench_garbled_case_line_fails():
    text = known_bench().replace("distance 1.530, excess 1.127", "distance 1.5.3, excess 1.127")
    with pytest.raises(logic.LogicError):
        logic.bench_figures(text, min_cases=8)
    text = known_bench().replace("distance 1.530, excess 1.127", "spread 1.530")
    with pytest.raises(logic.LogicError, match="cannot read"):
        logic.bench_figures(text, min_cases=8)


def test_bench_case_count_differs_fails():
    text = replace_line(known_bench(), "  tt_drop_read:", None)
    with pytest.raises(logic.LogicError, match="printed 8"):
        logic.bench_figures(text, min_cases=7)


def test_bench_power_down_line_is_a_case():
    text = replace_line(known_bench(), "  tt_power_down:", None)
    with pytest.raises(logic.LogicError, match="counted 9 cases and printed 8"):
        logic.bench_figures(text, min_cases=7)


def test_bench_worst_differs_from_its_cases_fails():
    text = replace_line(known_bench(), "worst_distance_counts = ", "worst_distance_counts = 0.765")
    with pytest.raises(logic.LogicError, match="worst_distance_counts"):
        logic.bench_figures(text, min_cases=8)


def test_failed_cases_with_non_zero_exit_are_figures():
    assert logic.judged("bench", known_bench(), 1, min_cases=8)["failures"] == 2


def test_non_zero_exit_without_failures_fails():
    text = replace_line(known_bench(), "failures = ", "failures = 0")
    assert logic.judged("bench", text, 0, min_cases=8)["failures"] == 0
    with pytest.raises(logic.LogicError, match="exited"):
        logic.judged("bench", text, 1, min_cases=8)


def test_reset_known_answer():
    text = (CASES / "reset_known.log").read_text()
    assert logic.judged("reset", text, 1) == {"unknown_outputs": 2}


def test_reset_missing_or_garbled_fails():
    text = (CASES / "reset_known.log").read_text()
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.reset_figures(replace_line(text, "unknown_outputs = ", None))
    with pytest.raises(logic.LogicError):
        logic.reset_figures(replace_line(text, "unknown_outputs = ", "unknown_outputs = x"))


def test_reset_wrong_values_fail():
    text = (CASES / "reset_known.log").read_text()
    with pytest.raises(logic.LogicError, match="wrong reset"):
        logic.reset_figures(replace_line(text, "wrong_reset_values = ", "wrong_reset_values = 1"))


def test_missing_parameters_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench", "--parameters", str(tmp_path / "parameters.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_reset_run_prints_its_one_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    output = capsys.readouterr()
    assert output.out == "unknown_outputs = 0\n"
    assert "tb_reset: unknown_outputs = 0" in output.err
