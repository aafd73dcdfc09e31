"""Tests of the model sweeps' figures, parsers and reports."""

import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_sweeps as sweeps  # noqa: E402
import plot_model_curves  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_sweeps"
ALPHA = math.log(1.5) / math.log(2.0)
icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def round_table_mhz(code, control, iref_ua=10.0):
    """Frequency of the round-number table: f = 100 MHz (I / 100 uA)^alpha, G = 100 uA from 0.6 V."""
    current = (100.0 + 10.0 * code) * iref_ua / 10.0 + (100.0 if control >= 0.6 - 1e-9 else 0.0)
    return 100.0 * (current / 100.0) ** ALPHA


def linear_curves(slope_mhz_per_v=1000.0):
    """Curves f = 500 + 100 code + slope vctrl MHz, as the bench prints them."""
    lines = []
    for code in range(sweeps.CODES):
        for step in range(sweeps.STEPS + 1):
            control = step * sweeps.STEP_V
            lines.append(f"curve {code} {control:.2f} {(500 + 100 * code + slope_mhz_per_v * control) * 1e6:.9e}")
    lines.append(f"measured 16 0.60 {(500 + 1600 + slope_mhz_per_v * 0.6) * 1e6:.9e}")
    lines.append("model_curves: done")
    return "\n".join(lines) + "\n"


# Gain, step and overlap

def test_gain_known_answer():
    curves, _ = sweeps.parse_curves(linear_curves(1000.0))
    assert sweeps.gain_mhz_per_v(curves[5]) == pytest.approx(1000.0)
    curves, _ = sweeps.parse_curves(linear_curves(400.0))
    assert sweeps.gain_mhz_per_v(curves[5]) == pytest.approx(400.0)


def test_gain_falling_curve_is_negative():
    curve = {step: 1000.0 - 10.0 * step for step in range(sweeps.STEPS + 1)}
    assert sweeps.gain_mhz_per_v(curve) == pytest.approx(-200.0)


def test_gain_without_neighbours_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.gain_mhz_per_v({12: 700.0, 13: 720.0})


def test_off_grid_control_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.step_of(0.62)
    with pytest.raises(sweeps.SweepError):
        sweeps.step_of(1.25)


def test_band_steps_known_answer():
    assert sweeps.band_steps_pct([500.0, 550.0, 605.0]) == pytest.approx([10.0, 10.0])
    assert sweeps.band_steps_pct([605.0, 550.0]) == pytest.approx([-100 * 55 / 605])


def test_overlap_known_answer_and_edge_order():
    tops = [600.0, 700.0, 800.0]
    bottoms = [400.0, 500.0, 800.0]
    assert sweeps.overlaps_pct(tops, bottoms) == pytest.approx([20.0, -12.5])

    # Swapping the ends turns an overlap into a gap
    assert sweeps.overlaps_pct(bottoms, tops)[0] == pytest.approx(100 * (400 / 700 - 1))


def test_overlap_lengths_must_agree():
    with pytest.raises(sweeps.SweepError):
        sweeps.overlaps_pct([600.0, 700.0], [400.0])


# Worst-of picks

def test_lowest_and_highest_in_both_orders():
    assert sweeps.lowest([3.0, -1.0]) == (1, -1.0)
    assert sweeps.lowest([-1.0, 3.0]) == (0, -1.0)
    assert sweeps.highest([3.0, -1.0]) == (0, 3.0)
    assert sweeps.highest([-1.0, 3.0]) == (1, 3.0)
    with pytest.raises(sweeps.SweepError):
        sweeps.lowest([])


def test_nearest_in_both_orders_and_ties():
    assert sweeps.nearest([740.0, 765.0]) == 0
    assert sweeps.nearest([765.0, 740.0]) == 1
    assert sweeps.nearest([740.0, 760.0]) == 0
    assert sweeps.nearest([300.0, 500.0, 1500.0]) == 1


def test_gaps_known_answers_in_both_orders():
    assert sweeps.gaps([(400.0, 700.0), (650.0, 1100.0)], 500.0, 1000.0) == []
    assert sweeps.gaps([(650.0, 1100.0), (400.0, 700.0)], 500.0, 1000.0) == []
    assert sweeps.gaps([(400.0, 600.0), (700.0, 1100.0)], 500.0, 1000.0) == [(600.0, 700.0)]
    assert sweeps.gaps([(700.0, 1100.0), (400.0, 600.0)], 500.0, 1000.0) == [(600.0, 700.0)]
    assert sweeps.gaps([(550.0, 900.0)], 500.0, 1000.0) == [(500.0, 550.0), (900.0, 1000.0)]


def test_span_takes_the_extremes_of_a_bent_curve():
    curve = {step: 600.0 for step in range(sweeps.STEPS + 1)}
    curve[8] = 900.0
    curve[16] = 450.0
    curve[22] = 100.0
    assert sweeps.span(curve) == (450.0, 900.0)


def test_error_and_its_sign():
    assert sweeps.error_pct(780.0) == pytest.approx(4.0)
    assert sweeps.error_pct(720.0) == pytest.approx(-4.0)
    assert sweeps.signed(-0.001) == "+0.00"
    assert sweeps.signed(-2.644) == "-2.64"


def test_worst_calibration_case_in_both_orders():
    small = {"error_pct": 1.0}
    large = {"error_pct": -3.0}
    failed = {"failure": "done never rose"}
    assert sweeps.worst_case([small, large]) == 1
    assert sweeps.worst_case([large, small]) == 0
    assert sweeps.worst_case([large, failed, small]) == 1


# Curve figures against the limits

def test_curve_figures_known_answers():
    limit, _ = sweeps.limits(CASES / "limits.toml")
    curves, _ = sweeps.parse_curves(linear_curves(1000.0))
    figures = sweeps.curve_figures(curves, limit)
    assert figures["low"][0] == pytest.approx(700.0)
    assert figures["high"][31] == pytest.approx(4600.0)
    assert figures["overlap"][0] == pytest.approx(100 * (1500 / 800 - 1))
    assert figures["worst_overlap"] == (30, pytest.approx(100 * (4500 / 3800 - 1)))
    assert figures["nearest"] == 0
    assert figures["checks"] == {"band_low": False, "band_high": True, "band_overlap": True, "coverage": False}
    assert figures["gaps"] == [(500.0, pytest.approx(700.0))]


# Parsing

def test_parse_curves_reads_every_point():
    curves, checked = sweeps.parse_curves(linear_curves())
    assert len(curves) == 32 and all(len(curve) == 25 for curve in curves.values())
    assert curves[31][24] == pytest.approx(500 + 3100 + 1200)
    assert checked == [(16, 0.6, pytest.approx(2700.0), pytest.approx(2700.0))]


@pytest.mark.parametrize("name", ["curves_garbled.log", "curves_no_end.log"])
def test_garbled_or_unfinished_curves_fail(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_curves((CASES / name).read_text())


def test_curves_missing_a_point_fail():
    text = linear_curves().replace("curve 7 0.35 ", "skipped ")
    with pytest.raises(sweeps.SweepError, match="code 7"):
        sweeps.parse_curves(text)


def test_curves_with_a_nan_fail():
    text = linear_curves().replace("curve 7 0.35 1.550000000e+09", "curve 7 0.35 nan")
    assert "curve 7 0.35 nan" in text
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_curves(text)


def test_fout_away_from_the_function_fails():
    text = linear_curves().replace("measured 16 0.60 2.700000000e+09", "measured 16 0.60 2.701000000e+09")
    with pytest.raises(sweeps.SweepError, match="fout"):
        sweeps.parse_curves(text)


def test_parse_record_known():
    case = sweeps.parse_record((CASES / "record_known.log").read_text())
    assert case["band"] == 12 and case["nearest"] == 12
    assert case["done_ns"] == pytest.approx(1271.7)
    limit, _ = sweeps.limits(CASES / "limits.toml")
    sweeps.record_figures(case, limit)
    assert case["error_pct"] == pytest.approx(100 * (748.7978051 / 750 - 1))
    assert case["met"]


def test_record_without_done_is_a_miss():
    case = sweeps.parse_record((CASES / "record_no_done.log").read_text())
    limit, _ = sweeps.limits(CASES / "limits.toml")
    assert not sweeps.record_figures(case, limit)["met"]


@pytest.mark.parametrize("name", ["record_truncated.log", "record_garbled.log", "record_disagreeing.log"])
def test_garbled_record_fails(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_record((CASES / name).read_text())


def test_record_printed_twice_fails():
    text = (CASES / "record_known.log").read_text().replace("nearest 12\n", "band 13\nnearest 12\n")
    with pytest.raises(sweeps.SweepError, match="twice"):
        sweeps.parse_record(text)


def test_limits_read_and_missing(tmp_path):
    limit, corners = sweeps.limits(CASES / "limits.toml")
    assert limit == {"band_low": 500, "band_high": 1000, "band_overlap": 0, "cal_accuracy": 4}
    assert corners == ["tt"]
    with pytest.raises(sweeps.SweepError):
        sweeps.limits(CASES / "limits_without_calibration.toml")
    with pytest.raises(sweeps.SweepError):
        sweeps.limits(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = band_low\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.limits(tmp_path / "garbled.toml")


# Reports

def test_record_page_states_a_miss():
    limit, _ = sweeps.limits(CASES / "limits.toml")
    good = {"corner": "tt", "iref_ua": 10.0, "clock_mhz": 100.0, "band": 12, "measured_hz": 752e6,
            "nearest": 12, "nearest_hz": 752e6, "done_ns": 1271.7}
    bad = dict(good, iref_ua=11.0, measured_hz=715e6)
    cases = [sweeps.record_figures(case, limit) for case in (good, bad)]
    text, misses = sweeps.record_page(cases, limit, CASES / "parameters.txt")
    assert misses == [bad]
    assert "missed (by 0.67)" in text
    assert "The worst error is -4.67% at tt with iref 11 uA" in text
    assert "1 of 2 cases miss the limit" in text


# Icarus runs on the round-number table

@icarus
def test_curves_run_known_answers(tmp_path):
    output = tmp_path / "curves.md"
    status = sweeps.main(["curves", "--parameters", str(CASES / "parameters.txt"), "--limits",
                          str(CASES / "limits.toml"), "--run-dir", str(tmp_path), "--output", str(output), "--jobs", "1"])
    text = output.read_text()

    # The round table reaches 259 MHz at most, so the band top and the coverage are missed
    assert status == 1
    assert f"| {round_table_mhz(31, 1.0):.1f}, missed |" in text
    assert f"| {round_table_mhz(0, 0.2):.1f}, met |" in text
    worst = 100 * (round_table_mhz(30, 1.0) / round_table_mhz(31, 0.2) - 1)
    assert f"{worst:.1f} at code 30, met" in text
    curves = plot_model_curves.read_table(tmp_path / "curves.csv")
    assert dict(curves["tt"][0])[0.6] == pytest.approx(round_table_mhz(0, 0.6), rel=1e-6)
    assert dict(curves["tt"][0])[0.2] == pytest.approx(100.0, rel=1e-6)


@icarus
def test_calibration_run_scales_the_dac_with_iref(tmp_path):
    output = tmp_path / "record.md"
    status = sweeps.main(["calibration", "--parameters", str(CASES / "parameters.txt"), "--limits",
                          str(CASES / "limits.toml"), "--run-dir", str(tmp_path), "--output", str(output), "--jobs", "2"])
    text = output.read_text()

    # Every band is far below 750 MHz, so the search ends on code 31 and every case misses
    assert status == 1
    assert "9 of 9 cases miss the limit" in text
    for iref in (9, 10, 11):
        frequency = round_table_mhz(31, 0.6, iref)
        assert f"| tt | {iref} | 100 | 31 | {frequency:.1f} |" in text


def test_plot_table_missing_or_garbled_fails(tmp_path):
    assert plot_model_curves.main(["--table", str(tmp_path / "absent.csv"), "--output", str(tmp_path / "p.png")]) == 1
    (tmp_path / "garbled.csv").write_text("corner,code,control_v,frequency_mhz\ntt,0,0.00,fast\n")
    assert plot_model_curves.main(["--table", str(tmp_path / "garbled.csv"), "--output", str(tmp_path / "p.png")]) == 1
    (tmp_path / "short.csv").write_text("corner,code,control_v,frequency_mhz\ntt,0,0.00,100\n")
    assert plot_model_curves.main(["--table", str(tmp_path / "short.csv"), "--output", str(tmp_path / "p.png")]) == 1
