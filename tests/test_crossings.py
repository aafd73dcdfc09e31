"""Tests of the crossings report."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402


def write_logs(folder, printed):
    for name, *_ in crossings.CROSSINGS:
        for bench in crossings.BENCHES:
            log = folder / bench / name / "post.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(printed.get(bench, f"measuring {bench}\n"))


def test_verdict_known_answer_in_both_orders():
    row = {"min": 1000, "max": None}
    assert crossings.verdict([1100.0, 990.0], row) == "missed"
    assert crossings.verdict([990.0, 1100.0], row) == "missed"
    assert crossings.verdict([1100.0, 1001.0], row) == "met"
    assert crossings.verdict([499.0], {"max": 500}) == "met"
    assert crossings.verdict([501.0], {"max": 500}) == "missed"


def test_values_read_and_judged(tmp_path):
    write_logs(tmp_path, {"band_ends": "f_low_mhz = 250\nf_high_mhz = 950\nduty_pct = 50.1\n", "startup": "t_start_ns = 3\n"})
    found = crossings.read_values(tmp_path)
    name = crossings.CROSSINGS[0][0]
    assert found[(name, "band_ends.f_high_mhz")] == [950.0]
    text, misses = crossings.report(found, crossings.limits_by_figure())
    assert len(misses) == len(crossings.CROSSINGS)
    assert all("band_ends.f_high_mhz" in miss for miss in misses)
    assert "950, missed" in text


def test_failed_bench_is_a_miss(tmp_path):
    write_logs(tmp_path, {"band_ends": "Error: neither band end oscillates\n", "startup": "t_start_ns = 3\n"})
    found = crossings.read_values(tmp_path)
    assert math.isnan(found[(crossings.CROSSINGS[0][0], "band_ends error")][0])
    _, misses = crossings.report(found, crossings.limits_by_figure())
    assert len(misses) == len(crossings.CROSSINGS)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.read_values(tmp_path)
    write_logs(tmp_path, {"band_ends": "f_low_mhz = lots\n"})
    with pytest.raises(SystemExit):
        crossings.read_values(tmp_path)
