"""Tests of the model bench's fits and of the real-number model in Icarus."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


# DAC fit

def test_dac_fit_recovers_base_and_bits():
    base, bits = 70e-6, [13e-6, 27e-6, 53e-6, 107e-6, 213e-6]
    currents = {code: model.band_current(code, base, bits) for code in model.DAC_CODES}
    found_base, found_bits = model.fit_dac(currents)
    assert found_base == pytest.approx(base, rel=1e-9)
    assert found_bits == pytest.approx(bits, rel=1e-9)


def test_dac_fit_needs_enough_codes():
    with pytest.raises(model.FitError):
        model.fit_dac({0: 70e-6, 1: 83e-6, 2: 97e-6})


def test_band_current_sums_the_set_bits():
    bits = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6]
    assert model.band_current(0, 10e-6, bits) == pytest.approx(10e-6)
    assert model.band_current(5, 10e-6, bits) == pytest.approx(15e-6)
    assert model.band_current(16, 10e-6, bits) == pytest.approx(26e-6)
    assert model.band_current(31, 10e-6, bits) == pytest.approx(41e-6)


# Tables

def test_interpolate_known_answer_and_range():
    assert model.interpolate(1.5, [1.0, 2.0, 4.0], [10.0, 20.0, 60.0]) == pytest.approx(15.0)
    assert model.interpolate(3.0, [1.0, 2.0, 4.0], [10.0, 20.0, 60.0]) == pytest.approx(40.0)
    with pytest.raises(model.FitError):
        model.interpolate(4.5, [1.0, 2.0, 4.0], [10.0, 20.0, 60.0])


def test_diode_current_reads_a_falling_voltage():
    currents = [100e-6, 200e-6, 400e-6]
    voltages = [0.80, 0.70, 0.50]
    assert model.diode_current(0.75, currents, voltages) == pytest.approx(150e-6)
    assert model.diode_current(0.60, currents, voltages) == pytest.approx(300e-6)


def test_converter_current_bilinear_and_clamped():
    grid = [100e-6, 300e-6]
    table = [[k * 1e-6 for k in range(25)], [2 * k * 1e-6 for k in range(25)]]
    # 0.60 V is grid point 12; halfway between the rows gives 1.5 times the first row
    assert model.converter_current(0.60, 200e-6, grid, table) == pytest.approx(18e-6)
    assert model.converter_current(0.625, 100e-6, grid, table) == pytest.approx(12.5e-6)
    assert model.converter_current(0.60, 50e-6, grid, table) == pytest.approx(12e-6)
    assert model.converter_current(1.5, 400e-6, grid, table) == pytest.approx(48e-6)


# Law

LAW = [(100e-6, 100e6), (200e-6, 150e6), (400e-6, 225e6)]


def test_law_known_answer_between_and_beyond_points():
    slope = math.log(1.5) / math.log(2.0)
    assert model.law_frequency(LAW, 200e-6) == pytest.approx(150e6)
    assert model.law_frequency(LAW, 300e-6) == pytest.approx(150e6 * 1.5 ** slope)
    assert model.law_frequency(LAW, 50e-6) == pytest.approx(100e6 / 2.0 ** slope)
    assert model.law_frequency(LAW, 800e-6) == pytest.approx(337.5e6)


def test_law_with_falling_currents_fails():
    with pytest.raises(model.FitError):
        model.law_frequency(list(reversed(LAW)), 200e-6)


def test_local_slopes():
    assert model.local_slopes(LAW) == pytest.approx([math.log2(1.5)] * 2)


def test_law_settings_bracket_the_span_away_from_compared_controls():
    def mirror(code, control):
        return 70e-6 + code * 14e-6 + 300e-6 * max(0.0, control - 0.3)
    settings = model.law_settings(mirror)
    assert settings[0] == (0, model.LAW_CONTROLS[0]) and settings[-1] == (31, model.LAW_CONTROLS[-1])
    assert len(settings) == model.LAW_POINTS
    currents = [mirror(*setting) for setting in settings]
    assert currents == sorted(currents)
    assert mirror(0, 0.2) >= currents[0] and mirror(31, 1.0) <= currents[-1]
    assert not any(control in model.COMPARED_CONTROLS for _, control in settings)


def test_law_settings_with_a_flat_converter_fails():
    with pytest.raises(model.FitError):
        model.law_settings(lambda code, control: 70e-6)


# Worst point

def test_worst_error_in_both_orders():
    first = [("a", 100e6, 102e6), ("b", 100e6, 97e6)]
    assert model.worst_error(first) == (pytest.approx(3.0), "b")
    assert model.worst_error(list(reversed(first))) == (pytest.approx(3.0), "b")
    assert model.worst_error([("a", 100e6, 200e6)]) == (pytest.approx(100.0), "a")
    with pytest.raises(model.FitError):
        model.worst_error([])


# Frequency of a run

def square_waves(path, frequency, stop=30e-9, step=5e-12, delay=0.0):
    lines = ["time v(fout) v(vdd)"]
    for k in range(int(stop / step)):
        t = k * step
        phase = (t - delay) * frequency % 1.0
        high = t >= delay and phase < 0.5
        lines.append(f"{t:.6e} {1.2 if high else 0.0} 1.2")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fout_frequency_known_answer(tmp_path):
    path = square_waves(tmp_path / "w.txt", 400e6)
    assert model.fout_frequency(path, 400e6) == pytest.approx(400e6, rel=2e-3)
    path = square_waves(tmp_path / "w.txt", 800e6)
    assert model.fout_frequency(path, 800e6) == pytest.approx(800e6, rel=2e-3)


def test_fout_frequency_of_a_stopped_ring_fails(tmp_path):
    path = square_waves(tmp_path / "w.txt", 100e6, stop=12e-9)
    with pytest.raises(measure.NoOscillation):
        model.fout_frequency(path, 400e6)


def test_settle_waits_three_periods_of_a_slow_ring():
    assert model.settle_time(1e9) == pytest.approx(model.ENABLE + 5e-9)
    assert model.settle_time(200e6) == pytest.approx(model.ENABLE + 15e-9)
    assert model.stop_time(200e6) > model.settle_time(200e6) + 3 / 200e6


# ngspice output

def test_printed_reads_one_value():
    assert model.printed("i(vsense_c0) = 7.33e-05\n", "i(vsense_c0)") == pytest.approx(7.33e-5)


@pytest.mark.parametrize("log", ["", "i(vsense_c0) = 1e-5\ni(vsense_c0) = 2e-5\n", "i(vsense_c0) = nonsense\n"])
def test_printed_missing_twice_or_garbled_fails(log):
    with pytest.raises(model.FitError):
        model.printed(log, "i(vsense_c0)")


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(vbp_g0)\n 0.00 0.8\n 0.05 0.79\n")
    table = model.read_table(path)
    assert table["sweep"] == [0.0, 0.05] and table["v(vbp_g0)"] == [0.8, 0.79]


@pytest.mark.parametrize("text", [" v-sweep v(a)\n 0 x\n 1 2\n", " v-sweep v(a)\n 0 1 2\n 1 2\n", " v-sweep v(a)\n 0 1\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(model.FitError):
        model.read_table(path)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.read_table(tmp_path / "none.txt")


# The model in Icarus

def test_model_known_frequencies(tmp_path):
    points = [(0, 0.2), (1, 0.6), (16, 0.0), (31, 1.0)]
    found = model.run_model(tmp_path, CASES / "parameters.txt", "tt", points)
    slope = math.log(1.5) / math.log(2.0)
    assert found[(0, 0.2)] == pytest.approx(100e6, rel=1e-4)
    assert found[(1, 0.6)] == pytest.approx(150e6 * (210 / 200) ** slope, rel=1e-4)
    assert found[(16, 0.0)] == pytest.approx(150e6 * (260 / 200) ** slope, rel=1e-4)
    assert found[(31, 1.0)] == pytest.approx(225e6 * (510 / 400) ** slope, rel=1e-4)


def test_model_with_an_incomplete_corner_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.run_model(tmp_path, CASES / "parameters.txt", "ss_cold", [(0, 0.2)])


def test_model_with_no_such_corner_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.run_model(tmp_path, CASES / "parameters.txt", "ff_hot", [(0, 0.2)])
