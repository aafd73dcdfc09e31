"""Tests of the bench waveform measurements."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def square(frequency, duty, supply=1.2, stop=30e-9, edge=30e-12, delay=0.0, step=5e-12):
    """A trapezoid of known frequency and duty, sampled like a transient."""
    period, time, values = 1 / frequency, [], []
    t = 0.0
    while t <= stop:
        phase = ((t - delay) % period) / period * period
        high = duty / 100 * period
        if phase < edge:
            v = supply * phase / edge
        elif phase < high:
            v = supply
        elif phase < high + edge:
            v = supply * (1 - (phase - high) / edge)
        else:
            v = 0.0
        time.append(t)
        values.append(v if t >= delay else 0.0)
        t += step
    return time, values


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_frequency_known_answer():
    time, values = square(750e6, 50)
    assert measure.frequency(time, values, 0.6, 5.2e-9) == pytest.approx(750e6, rel=1e-3)


def test_frequency_not_half_or_double():
    time, values = square(500e6, 50)
    found = measure.frequency(time, values, 0.6, 5.2e-9)
    assert abs(found / 500e6 - 1) < 0.01
    assert abs(found / 1000e6 - 1) > 0.4 and abs(found / 250e6 - 1) > 0.4


def test_duty_known_answer_both_phases():
    for delay in (0.0, 0.37e-9):
        time, values = square(600e6, 30, delay=delay)
        assert measure.duty(time, values, 0.6, 5.2e-9) == pytest.approx(30, abs=0.3)


def test_duty_swapped_edges_differ():
    time, values = square(600e6, 30)
    inverted = [1.2 - value for value in values]
    assert measure.duty(time, inverted, 0.6, 5.2e-9) == pytest.approx(70, abs=0.3)


def test_too_few_periods_fails():
    time, values = square(200e6, 50, stop=20e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, values, 0.6, 5.2e-9)


def test_flat_output_fails():
    time = [k * 5e-12 for k in range(4000)]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, [0.6] * len(time), 0.6, 5.2e-9)


def test_start_time_known_answer():
    time, values = square(750e6, 50, delay=7.2e-9)
    found = measure.start_time(time, values, 1.2, 0.2e-9)
    assert found == pytest.approx(7.0e-9 + 0.9 * 30e-12, abs=5e-12)


def test_start_time_half_swing_is_not_started():
    time, values = square(750e6, 50)
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, [0.3 + 0.5 * value for value in values], 1.2, 0.2e-9)


def test_average_known_answer():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.average(time, [0.0, 2.0, 2.0, 0.0], 0.0, 3.0) == pytest.approx(4 / 3)
    assert measure.average(time, [0.0, 2.0, 2.0, 0.0], 0.5, 1.5) == pytest.approx(1.75)


def test_average_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_bands_overlap_sign_and_order(tmp_path, capsys):
    time, top = square(800e6, 50)
    _, bottom = square(700e6, 50)
    path = write(tmp_path / "waves.txt", {"time": time, "v(fout_top)": top, "v(fout_bottom)": bottom, "v(vdd)": [1.2] * len(time)})
    assert measure.main(["measure.py", "bands", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "overlap_pct = 14.28" in printed
    path = write(tmp_path / "swapped.txt", {"time": time, "v(fout_top)": bottom, "v(fout_bottom)": top, "v(vdd)": [1.2] * len(time)})
    assert measure.main(["measure.py", "bands", str(path)]) == 0
    assert "overlap_pct = -12.5" in capsys.readouterr().out


def test_pushing_known_answer(tmp_path, capsys):
    time, low = square(740e6, 50)
    _, high = square(760e6, 50)
    columns = {"time": time, "v(fout_low)": low, "v(fout_high)": high, "v(vdd_low)": [1.14] * len(time), "v(vdd_high)": [1.26] * len(time)}
    assert measure.main(["measure.py", "pushing", str(write(tmp_path / "waves.txt", columns))]) == 0
    assert "pushing_ratio = 0.2666" in capsys.readouterr().out
    columns["v(fout_low)"], columns["v(fout_high)"] = high, low
    assert measure.main(["measure.py", "pushing", str(write(tmp_path / "swapped.txt", columns))]) == 0
    assert "pushing_ratio = 0.2666" in capsys.readouterr().out


def settling_ring(early, late, switch, stop=95e-9, step=5e-12):
    """Clipped sine waves at early until switch and at late after it, as the bias recovery after enable."""
    time = [k * step for k in range(int(stop / step) + 1)]
    phase, values = 0.0, []
    for t in time:
        values.append(0.6 + 0.6 * max(-1.0, min(1.0, 4 * math.sin(2 * math.pi * phase))))
        phase += (early if t < switch else late) * step
    return time, values


def test_band_ends_reads_after_the_recovery_both_orders(tmp_path, capsys):
    time, low = settling_ring(170e6, 180e6, 60e-9)
    _, high = settling_ring(1060e6, 1100e6, 60e-9)
    columns = {"time": time, "v(fout_low)": low, "v(fout_high)": high, "v(vdd)": [1.2] * len(time)}
    assert measure.main(["measure.py", "band_ends", str(write(tmp_path / "waves.txt", columns))]) == 0
    found = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    assert [name for name, _ in found] == ["f_low_mhz", "duty_pct", "f_high_mhz", "duty_pct"]
    assert float(found[0][1]) == pytest.approx(180, rel=1e-3)
    assert float(found[2][1]) == pytest.approx(1100, rel=1e-3)
    assert float(found[1][1]) == pytest.approx(50, abs=0.5) and float(found[3][1]) == pytest.approx(50, abs=0.5)
    columns["v(fout_low)"], columns["v(fout_high)"] = high, low
    assert measure.main(["measure.py", "band_ends", str(write(tmp_path / "swapped.txt", columns))]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if "duty" not in line)
    assert float(found["f_low_mhz"]) == pytest.approx(1100, rel=1e-3)
    assert float(found["f_high_mhz"]) == pytest.approx(180, rel=1e-3)


def test_band_ends_ring_that_stops_before_the_window_is_not_measured(tmp_path, capsys):
    time, high = settling_ring(1100e6, 1100e6, 0.0)
    _, low = settling_ring(180e6, 0.0, 60e-9)
    columns = {"time": time, "v(fout_low)": low, "v(fout_high)": high, "v(vdd)": [1.2] * len(time)}
    assert measure.main(["measure.py", "band_ends", str(write(tmp_path / "waves.txt", columns))]) == 0
    printed = capsys.readouterr().out
    assert "f_low_mhz not measured" in printed and "f_low_mhz = " not in printed
    assert "f_high_mhz = 1100" in printed


def test_band_ends_reports_the_end_that_runs(tmp_path, capsys):
    time, high = square(1100e6, 50, stop=95e-9)
    columns = {"time": time, "v(fout_low)": [1.2] * len(time), "v(fout_high)": high, "v(vdd)": [1.2] * len(time)}
    assert measure.main(["measure.py", "band_ends", str(write(tmp_path / "waves.txt", columns))]) == 0
    printed = capsys.readouterr().out
    assert "f_high_mhz = 1100" in printed
    assert "f_low_mhz = " not in printed and "f_low_mhz not measured" in printed
    columns["v(fout_high)"] = [0.0] * len(time)
    assert measure.main(["measure.py", "band_ends", str(write(tmp_path / "stopped.txt", columns))]) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["measure.py", "band_ends", str(tmp_path / "absent.txt")]) == 1
    assert "Error:" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled_waves.txt", "short_row_waves.txt"])
def test_garbled_file_fails(name, capsys):
    assert measure.main(["measure.py", "band_ends", str(CASES / name)]) == 1
    assert "Error:" in capsys.readouterr().out


def test_missing_column_fails(tmp_path, capsys):
    time, values = square(750e6, 50)
    path = write(tmp_path / "waves.txt", {"time": time, "v(fout_low)": values, "v(vdd)": [1.2] * len(time)})
    assert measure.main(["measure.py", "band_ends", str(path)]) == 1


def calibration_waves(frequency, code, done_at=1.3e-6, supply=1.2, current=-1.5e-3):
    step, stop = 10e-12, done_at + 60e-9
    time = [k * step for k in range(int(stop / step) + 1)]
    _, fout = square(frequency, 50, stop=stop, step=step)
    fout = fout[:len(time)]
    columns = {"time": time, "v(fout)": fout, "v(vctrl)": [0.6] * len(time),
               "v(en)": [supply if t > 20e-9 else 0.0 for t in time],
               "v(done)": [supply if t > done_at else 0.0 for t in time], "v(hold)": [0.0] * len(time)}
    for bit in range(5):
        columns[f"v(b{bit})"] = [supply * ((code >> bit) & 1)] * len(time)
    columns.update({"v(vdd)": [supply] * len(time), "v(vddd)": [supply] * len(time), "i(vsupply)": [current] * len(time)})
    return columns


def figures(printed):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.split("\n") if " = " in line}


def test_calibration_known_answer(tmp_path, capsys):
    path = write(tmp_path / "waves.txt", calibration_waves(780e6, 13))
    assert measure.main(["measure.py", "calibration", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["band"] == 13
    assert found["f_mhz"] == pytest.approx(780, rel=1e-3)
    assert found["f_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert found["p_analog_mw"] == pytest.approx(1.8, rel=1e-3)
    assert found["t_done_ns"] == pytest.approx(1280, abs=0.1)


def test_calibration_error_is_a_magnitude_both_sides(tmp_path, capsys):
    low = write(tmp_path / "low.txt", calibration_waves(720e6, 18))
    high = write(tmp_path / "high.txt", calibration_waves(780e6, 18))
    assert measure.main(["measure.py", "calibration", str(low)]) == 0
    below = figures(capsys.readouterr().out)
    assert measure.main(["measure.py", "calibration", str(high)]) == 0
    above = figures(capsys.readouterr().out)
    assert below["f_error_pct"] == pytest.approx(4.0, abs=0.01) and above["f_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert below["band"] == above["band"] == 18


def test_calibration_without_done_fails(tmp_path, capsys):
    columns = calibration_waves(750e6, 16)
    columns["v(done)"] = [0.0] * len(columns["time"])
    assert measure.main(["measure.py", "calibration", str(write(tmp_path / "waves.txt", columns))]) == 1
    assert "done never rises" in capsys.readouterr().out


def test_calibration_reads_the_last_periods(tmp_path, capsys):
    # 700 MHz while the loop settles after done, then 750 MHz for the last 40 ns
    columns = calibration_waves(700e6, 16)
    time = columns["time"]
    settled = time[-1] - 40e-9
    _, late = square(750e6, 50, stop=time[-1], step=10e-12, delay=settled)
    columns["v(fout)"] = [b if t >= settled else a for t, a, b in zip(time, columns["v(fout)"], late[:len(time)])]
    assert measure.main(["measure.py", "calibration", str(write(tmp_path / "waves.txt", columns))]) == 0
    found = figures(capsys.readouterr().out)
    assert found["f_mhz"] == pytest.approx(750, rel=2e-3)
    assert found["f_error_pct"] < 0.2


# Power-up windows

def power_up_waves(path, early, late, switch):
    """en rises at 100 ns; fout runs at early until switch and at late after it."""
    step, stop = 50e-12, 1.2e-6
    time = [k * step for k in range(int(stop / step) + 1)]
    phase, fout, previous = 0.0, [], 0.0
    for t in time:
        if t >= 100e-9:
            phase += (early if t < switch else late) * (t - previous)
        previous = t
        fout.append(1.2 if t >= 100e-9 and phase % 1.0 < 0.5 else 0.0)
    enable = [1.2 if t >= 100e-9 else 0.0 for t in time]
    return write(path, {"time": time, "v(fout)": fout, "v(vdd)": [1.2] * len(time), "v(en)": enable})


def test_power_up_known_windows(tmp_path, capsys):
    path = power_up_waves(tmp_path / "w.txt", 600e6, 800e6, 500e-9)
    assert measure.main(["measure.py", "power_up", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["f_0u25_mhz"]) == pytest.approx(600, rel=5e-3)
    assert float(figures["f_0u50_mhz"]) == pytest.approx(800, rel=5e-3)
    assert float(figures["f_1u00_mhz"]) == pytest.approx(800, rel=5e-3)
    assert float(figures["f_0u25_from_last_pct"]) == pytest.approx(-25, abs=0.5)
    assert float(figures["f_0u75_from_last_pct"]) == pytest.approx(0, abs=0.5)


def test_power_up_without_enable_fails(tmp_path, capsys):
    path = power_up_waves(tmp_path / "w.txt", 600e6, 800e6, 500e-9)
    waves = measure.read_waves(path)
    waves["v(en)"] = [0.0] * len(waves["time"])
    write(path, waves)
    assert measure.main(["measure.py", "power_up", str(path)]) == 1
    assert "en never rises" in capsys.readouterr().out


def enable_waves(path, early, late, switch, dip):
    """en rises at 0.2 ns; fout runs at early until switch, then late; vcasd dips by dip at en."""
    step, stop = 20e-12, 300e-9
    time = [k * step for k in range(int(stop / step) + 1)]
    phase, fout, previous = 0.0, [], 0.0
    for t in time:
        phase += (early if t < switch else late) * (t - previous)
        previous = t
        fout.append(1.2 if phase % 1.0 < 0.5 else 0.0)
    enable = [1.2 if t >= 0.2e-9 else 0.0 for t in time]
    bias = [0.9 * (1 - dip) if 0.2e-9 <= t < 10e-9 else 0.9 for t in time]
    return write(path, {"time": time, "v(fout)": fout, "v(vdd)": [1.2] * len(time), "v(en)": enable,
                        "v(xs.xvco.vcasd)": bias})


def test_enable_settling_known_windows(tmp_path, capsys):
    path = enable_waves(tmp_path / "w.txt", 800e6, 860e6, 60e-9, 0.08)
    assert measure.main(["measure.py", "enable_settling", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["f_5ns_mhz"]) == pytest.approx(800, rel=5e-3)
    assert float(figures["f_280ns_mhz"]) == pytest.approx(860, rel=5e-3)
    assert float(figures["f_20ns_from_last_pct"]) == pytest.approx(100 * (800 / 860 - 1), abs=0.5)
    assert float(figures["f_80ns_from_last_pct"]) == pytest.approx(0, abs=0.5)
    assert float(figures["vcasd_dip_pct"]) == pytest.approx(8, abs=0.01)


def divider_waves(clock_frequency, out_frequency, low=0.0, high=1.2, supply=1.2):
    time, clock = square(clock_frequency, 50, stop=16e-9)
    _, out = square(out_frequency, 50, stop=16e-9, delay=40e-12)
    out = [low + (high - low) * v / 1.2 for v in out]
    return {"time": time, "v(clk)": clock, "v(out)": out, "v(vdd)": [supply] * len(time)}


def test_divider_known_answer(tmp_path, capsys):
    path = write(tmp_path / "waves.txt", divider_waves(2908e6, 1454e6))
    assert measure.main(["measure.py", "divider_block", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["f_clk_mhz"] == pytest.approx(2908, rel=1e-3)
    assert found["f_out_mhz"] == pytest.approx(1454, rel=1e-3)
    assert found["division_ratio"] == pytest.approx(2, abs=2e-3)
    assert found["out_duty_pct"] == pytest.approx(50, abs=0.5)
    assert found["out_rail_gap_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("out_frequency, ratio", [(2908e6, 1), (2908e6 / 3, 3)])
def test_divider_double_or_missed_toggle_reads_off_two(tmp_path, capsys, out_frequency, ratio):
    path = write(tmp_path / "waves.txt", divider_waves(2908e6, out_frequency))
    assert measure.main(["measure.py", "divider_block", str(path)]) == 0
    assert figures(capsys.readouterr().out)["division_ratio"] == pytest.approx(ratio, abs=3e-3)


def test_divider_swapped_clock_and_output(tmp_path, capsys):
    columns = divider_waves(2908e6, 1454e6)
    columns["v(clk)"], columns["v(out)"] = columns["v(out)"], columns["v(clk)"]
    assert measure.main(["measure.py", "divider_block", str(write(tmp_path / "waves.txt", columns))]) == 0
    assert figures(capsys.readouterr().out)["division_ratio"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("low, high, gap", [(0.12, 0.96, 20), (0.24, 1.08, 20), (0.0, 1.08, 10), (0.06, 1.2, 5)])
def test_divider_rail_gap_takes_the_worse_rail(tmp_path, capsys, low, high, gap):
    path = write(tmp_path / "waves.txt", divider_waves(2908e6, 1454e6, low, high))
    assert measure.main(["measure.py", "divider_block", str(path)]) == 0
    assert figures(capsys.readouterr().out)["out_rail_gap_pct"] == pytest.approx(gap, abs=0.1)


def test_divider_one_short_period_sets_the_level(tmp_path, capsys):
    columns = divider_waves(2908e6, 1454e6)
    columns["v(out)"] = [min(v, 0.9) if 6e-9 < t < 6.7e-9 else v for t, v in zip(columns["time"], columns["v(out)"])]
    assert measure.main(["measure.py", "divider_block", str(write(tmp_path / "waves.txt", columns))]) == 0
    found = figures(capsys.readouterr().out)
    assert found["out_high_v"] == pytest.approx(0.9, abs=1e-6)
    assert found["out_rail_gap_pct"] == pytest.approx(25, abs=0.1)


def test_divider_flat_output_fails(tmp_path, capsys):
    columns = divider_waves(2908e6, 1454e6)
    columns["v(out)"] = [0.0] * len(columns["time"])
    assert measure.main(["measure.py", "divider_block", str(write(tmp_path / "waves.txt", columns))]) == 1
    assert "Error:" in capsys.readouterr().out


def test_divider_missing_clock_fails(tmp_path, capsys):
    columns = divider_waves(2908e6, 1454e6)
    del columns["v(clk)"]
    assert measure.main(["measure.py", "divider_block", str(write(tmp_path / "waves.txt", columns))]) == 1
    assert "Error:" in capsys.readouterr().out
