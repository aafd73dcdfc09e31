"""Tests of the phase-noise bench."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import noise  # noqa: E402

CASES = Path(__file__).parent / "cases" / "noise"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# Expression

def test_expression_reduces_to_leeson_for_a_tank():
    # A tank of R = 1 kohm, C = 1 pF at 1 V amplitude and 300 K, one node with the sinusoid's ISF (rms 1/sqrt 2):
    #   in^2/Hz = 4kT/R = 4 * 1.380649e-23 * 300 / 1e3 = 1.6568e-23 A^2/Hz, q_max = C V = 1e-12 C
    #   L = 0.5 * 1.6568e-23 / (2 * 1e-24 * (2 pi 1e6)^2) = 8.2839e-24 / 7.8957e-11 = 1.0492e-13, -129.79 dBc/Hz
    # Leeson at 1 GHz gives the same: P = V^2 / 2R = 0.5 mW, Q = 2 pi f R C = 6.2832,
    #   (2kT/P) (f / 2Q df)^2 = 1.6568e-17 * 79.577^2 = 1.0492e-13.
    current_density = 4 * noise.BOLTZMANN * 300 / 1e3
    found = noise.ring_phase_noise(current_density, 1e-12, 1 / math.sqrt(2), 1e6, stages=1)
    assert found == pytest.approx(-129.79, abs=0.02)


def test_expression_on_ring_numbers():
    # 5 stages of 5 pA/rtHz (2.5e-23 A^2/Hz), 30 fF at 1.1 V (3.3e-14 C), rms ISF 0.9, 1 MHz:
    #   5 * 0.81 * 2.5e-23 / (2 * 1.089e-27 * 3.9478e13) = 1.0125e-22 / 8.5984e-14 = 1.1775e-9, -89.29 dBc/Hz
    found = noise.ring_phase_noise(2.5e-23, 3.3e-14, 0.9, 1e6)
    assert found == pytest.approx(-89.29, abs=0.02)
    print(f"ring numbers give {found:.2f} dBc/Hz")


def test_expression_scales_with_each_term():
    base = noise.ring_phase_noise(2.5e-23, 3.3e-14, 0.9, 1e6)
    assert noise.ring_phase_noise(5e-23, 3.3e-14, 0.9, 1e6) - base == pytest.approx(3.0103, abs=1e-3)
    assert noise.ring_phase_noise(2.5e-23, 6.6e-14, 0.9, 1e6) - base == pytest.approx(-6.0206, abs=1e-3)
    assert noise.ring_phase_noise(2.5e-23, 3.3e-14, 0.9, 2e6) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("terms", [(0, 3.3e-14, 0.9, 1e6), (2.5e-23, 0, 0.9, 1e6), (float("nan"), 3.3e-14, 0.9, 1e6),
                                   (2.5e-23, 3.3e-14, -0.9, 1e6)])
def test_expression_refuses_a_missing_term(terms):
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(*terms)


def test_divider_lowers_phase_noise_by_six_db():
    assert noise.divided(-89.29) == pytest.approx(-95.31, abs=0.01)
    assert noise.divided(-89.29) < -89.29
    assert noise.divided(-89.29, ratio=4) == pytest.approx(-101.33, abs=0.01)


# Bias-noise expression

def test_bias_expression_on_hand_numbers():
    # 10 pA/rtHz (1e-22 A^2/Hz) through 2.6 MHz/uA (2.6e12 Hz/A) at 1 MHz:
    #   S_f = 6.76e24 * 1e-22 = 676 Hz^2/Hz, L = 676 / (2 * 1e12) = 3.38e-10, -94.71 dBc/Hz at the ring
    # and -100.73 dBc/Hz after the divider. Leaving out the 2 of the single sideband would read -91.70.
    found = noise.bias_phase_noise(1e-22, 2.6e12, 1e6)
    assert found == pytest.approx(-94.71, abs=0.01)
    assert noise.divided(found) == pytest.approx(-100.73, abs=0.01)
    print(f"hand numbers give {found:.2f} dBc/Hz at the ring")


def test_bias_expression_scales_with_each_term():
    base = noise.bias_phase_noise(1e-22, 2.6e12, 1e6)
    assert noise.bias_phase_noise(2e-22, 2.6e12, 1e6) - base == pytest.approx(3.0103, abs=1e-3)
    assert noise.bias_phase_noise(1e-22, 5.2e12, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert noise.bias_phase_noise(1e-22, 2.6e12, 1e7) - base == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("terms", [(0, 2.6e12, 1e6), (float("nan"), 2.6e12, 1e6), (1e-22, 0, 1e6),
                                   (1e-22, float("inf"), 1e6), (1e-22, 2.6e12, 0), (-1e-22, 2.6e12, 1e6)])
def test_bias_expression_refuses_a_missing_term(terms):
    with pytest.raises(noise.NoiseError):
        noise.bias_phase_noise(*terms)


def test_power_sum_of_unequal_terms_both_orders():
    # 10^-9.555 + 10^-8.471 = 2.7861e-10 + 3.3806e-9 = 3.6592e-9, -84.367 dB
    assert noise.power_sum(-95.55, -84.71) == pytest.approx(-84.367, abs=1e-3)
    assert noise.power_sum(-84.71, -95.55) == pytest.approx(-84.367, abs=1e-3)
    assert noise.power_sum(-90.0, -90.0) == pytest.approx(-86.990, abs=1e-3)


@pytest.mark.parametrize("levels", [(), (-90.0, float("nan")), (float("-inf"), -90.0)])
def test_power_sum_refuses_a_missing_level(levels):
    with pytest.raises(noise.NoiseError):
        noise.power_sum(*levels)


def test_mirror_slope_both_orders():
    assert noise.mirror_slope((350e-6, 1500e6), (360e-6, 1530e6)) == pytest.approx(3e12, rel=1e-9)
    assert noise.mirror_slope((360e-6, 1530e6), (350e-6, 1500e6)) == pytest.approx(3e12, rel=1e-9)


@pytest.mark.parametrize("second", [(350e-6, 1510e6), (360e-6, 1490e6), (0.0, 0.0)])
def test_mirror_slope_without_a_rising_slope_fails(second):
    with pytest.raises(noise.NoiseError):
        noise.mirror_slope((350e-6, 1500e6), second)


LINE_SLOPES = (-2.5e9, 11.4e9, 0.63e9)
LINE_CHANGES = ([-3.8e-3, 1.84e-3, 7e-6], [-1e-6, 1.84e-3, 2e-4], [1e-7, 1e-6, 1.59e-2])


def shifts_of(changes, slopes=LINE_SLOPES):
    return [sum(change * slope for change, slope in zip(row, slopes)) for row in changes]


def test_line_slopes_from_three_runs_in_any_order():
    for changes in (LINE_CHANGES, LINE_CHANGES[::-1], (LINE_CHANGES[1], LINE_CHANGES[2], LINE_CHANGES[0])):
        found = noise.solve_lines(changes, shifts_of(changes))
        assert found == pytest.approx(LINE_SLOPES, rel=1e-9)


@pytest.mark.parametrize("changes", [(LINE_CHANGES[0], LINE_CHANGES[0], LINE_CHANGES[2]),
                                     (LINE_CHANGES[0], LINE_CHANGES[1], [0.0, 0.0, 0.0]),
                                     (LINE_CHANGES[0], LINE_CHANGES[1], [1e-7, float("nan"), 1.59e-2]),
                                     (LINE_CHANGES[0], LINE_CHANGES[1])])
def test_line_slopes_from_runs_that_do_not_separate_the_lines_fail(changes):
    with pytest.raises(noise.NoiseError):
        noise.solve_lines(changes, [1e6, 2e6, 3e6])


def fake_lines(monkeypatch, made):
    """A ring whose frequency is linear in its three bias lines, with the test's line slopes."""
    def run(folder, header, netlist, current, index, bump=""):
        made.append(index)
        vbp = 0.57 - 380 * (current - 350e-6)
        vbn = 0.366 + 186 * (current - 350e-6) + (1.84e-3 if "vbn" in bump else 0.0)
        vcas = 0.91 + (15.9e-3 if "vcasd" in bump else 0.0)
        frequency = 1.5e9 + sum(slope * change for slope, change in zip(LINE_SLOPES, (vbp - 0.57, vbn - 0.366, vcas - 0.91)))
        return frequency, 1.1, (6.8e9, 6.8e9), (vbp, vbn, vcas)
    monkeypatch.setattr(noise, "run_ring", run)


def search_run(folder, current, index):
    frequency, _, _, levels = noise.run_ring(folder, "", "", current, index)
    return current, frequency, levels


def test_ring_sensitivities_reuse_a_near_search_run(tmp_path, monkeypatch):
    made = []
    fake_lines(monkeypatch, made)
    runs = [search_run(tmp_path, 360e-6, 0), search_run(tmp_path, 350e-6, 1)]
    mirror, slopes = noise.ring_sensitivities(tmp_path, "", "", runs)
    # df/dI = -2.5e9 * -380 + 11.4e9 * 186 = 0.95e12 + 2.1204e12 = 3.0704e12 Hz/A
    assert mirror == pytest.approx(3.0704e12, rel=1e-6)
    assert slopes == pytest.approx(LINE_SLOPES, rel=1e-6)
    assert made == [0, 1, "vbn", "vcasd"]


def test_ring_sensitivities_run_a_mirror_step_when_the_search_hit_at_once(tmp_path, monkeypatch):
    made = []
    fake_lines(monkeypatch, made)
    runs = [search_run(tmp_path, 350e-6, 0)]
    mirror, slopes = noise.ring_sensitivities(tmp_path, "", "", runs)
    assert mirror == pytest.approx(3.0704e12, rel=1e-6)
    assert made == [0, "mirror", "vbn", "vcasd"]


def test_ring_sensitivities_fail_when_a_run_does_not_move_the_ring(tmp_path, monkeypatch):
    def run(folder, header, netlist, current, index, bump=""):
        return 1.5e9 + (0.0 if bump else 3e12 * (current - 350e-6)), 1.1, (6.8e9, 6.8e9), (0.57, 0.366, 0.91)
    monkeypatch.setattr(noise, "run_ring", run)
    with pytest.raises(noise.NoiseError):
        noise.ring_sensitivities(tmp_path, "", "", [(360e-6, 1.53e9, (0.566, 0.368, 0.91)),
                                                    (350e-6, 1.5e9, (0.57, 0.366, 0.91))])


def test_band_bits_split_each_code():
    sources = noise.band_bits().split("\n")
    assert len(sources) == 5
    for code in (0, 1, 13, 22, 31):
        bits = []
        for source in sources:
            expression = source.split("=", 1)[1].replace("{vddd}", "1.2").replace("v(band)", str(float(code)))
            bits.append(round(eval(expression, {"floor": math.floor}) / 1.2))
        assert bits == [(code >> bit) & 1 for bit in range(5)], code


def test_flicker_corner_of_a_known_spectrum():
    # flicker 1.155e-16 / f against a white 1e-22 meets at 1.155 MHz, between grid points
    frequencies = [100 * 10 ** (k / 10) for k in range(61)]
    flicker = [1.155e-16 / f for f in frequencies]
    white = [1e-22] * len(frequencies)
    assert noise.flicker_corner(frequencies, flicker, white) == pytest.approx(1.155e6, rel=1e-9)


@pytest.mark.parametrize("flicker, white", [([1e-20, 1e-21, 1e-22], [1e-19] * 3), ([1e-18, 1e-19, 1e-20], [1e-21] * 3),
                                            ([1e-18, 0.0, 1e-20], [1e-19] * 3), ([1e-18, 1e-19], [1e-19] * 3)])
def test_flicker_corner_outside_the_sweep_fails(flicker, white):
    with pytest.raises(noise.NoiseError):
        noise.flicker_corner([1e3, 1e4, 1e5], flicker, white)


# Impulse sensitivity

def test_isf_matches_ring_paper_at_eta_three_quarters():
    # eta 0.75 and 5 stages: 2 pi^2 / (3 * 0.421875 * 125) = 0.12477, rms 0.3532.
    # f' = eta N / pi, so the slope is eta N 2 f swing = 0.75 * 5 * 2 * 1.5e9 * 1 V = 1.125e10 V/s.
    assert noise.isf_rms(1.125e10, 1.125e10, 1.0, 1.5e9) == pytest.approx(0.3532, abs=1e-4)


def test_isf_of_unequal_edges_both_orders():
    # An edge at half the slope weighs 8 times, so the square is (1 + 8) / 2 times the equal case.
    expected = math.sqrt(4.5) * 0.35323
    assert noise.isf_rms(1.125e10, 0.5625e10, 1.0, 1.5e9) == pytest.approx(expected, rel=1e-3)
    assert noise.isf_rms(0.5625e10, 1.125e10, 1.0, 1.5e9) == pytest.approx(expected, rel=1e-3)


def test_isf_refuses_a_flat_waveform():
    with pytest.raises(noise.NoiseError):
        noise.isf_rms(0.0, 1e10, 1.0, 1.5e9)
    with pytest.raises(noise.NoiseError):
        noise.isf_rms(1e10, 1e10, 0.0, 1.5e9)


def trapezoid(rise, fall, step=5e-12, periods=5):
    """A differential wave between -0.5 and 0.5 V with the given edge slopes (V/s) and 0.25 ns flat tops."""
    corners = []
    t = 0.0
    for _ in range(periods):
        corners += [(t, -0.5), (t + 1 / rise, 0.5), (t + 1 / rise + 0.25e-9, 0.5),
                    (t + 1 / rise + 0.25e-9 + 1 / fall, -0.5)]
        t += 1 / rise + 1 / fall + 0.5e-9
    corners.append((t, -0.5))
    time = [k * step for k in range(int(t / step))]
    values = []
    segment = 0
    for at in time:
        while corners[segment + 1][0] < at:
            segment += 1
        (t0, v0), (t1, v1) = corners[segment], corners[segment + 1]
        values.append(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
    return time, values, t / periods


def test_edge_slopes_keep_rise_and_fall_apart():
    time, values, period = trapezoid(2e9, 1e9)
    rise, fall = noise.edge_slopes(time, values, period, 4 * period, period)
    assert rise == pytest.approx(2e9, rel=1e-3)
    assert fall == pytest.approx(1e9, rel=1e-3)

    time, values, period = trapezoid(1e9, 2e9)
    rise, fall = noise.edge_slopes(time, values, period, 4 * period, period)
    assert rise == pytest.approx(1e9, rel=1e-3)
    assert fall == pytest.approx(2e9, rel=1e-3)


def test_edge_slopes_of_a_flat_line_fail():
    time = [k * 5e-12 for k in range(1000)]
    with pytest.raises(noise.NoiseError):
        noise.edge_slopes(time, [0.3] * len(time), 0, time[-1], 1e-9)


# ngspice results

def test_noise_table_reads():
    table = noise.read_table(CASES / "stage_noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    assert table["frequency"] == [1e9, 2e9, 4e9]
    assert table["inoise_spectrum"][1] == pytest.approx(5e-12)


@pytest.mark.parametrize("name", ["garbled_noise.txt", "nan_noise.txt", "short_row_noise.txt", "no_inoise.txt",
                                  "missing_noise.txt"])
def test_bad_noise_table_fails(name):
    print(f"reading {name}")
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / name, ["onoise_spectrum", "inoise_spectrum"])


def test_empty_noise_table_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_table(tmp_path / "empty.txt", ["onoise_spectrum"])


def test_spectrum_interpolates_on_log_scales():
    table = noise.read_table(CASES / "stage_noise.txt", ["onoise_spectrum"])
    # the output density halves each octave, so at 1.5 GHz it is 2e-8 / 1.5
    assert noise.at_frequency(table["frequency"], table["onoise_spectrum"], 1.5e9) == pytest.approx(1.3333e-8, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.at_frequency(table["frequency"], table["onoise_spectrum"], 5e9)
    with pytest.raises(noise.NoiseError):
        noise.at_frequency([1e9, 2e9], [1e-8, 0.0], 1.5e9)


def test_raw_noise_plot_reads():
    vectors = noise.read_raw(CASES / "bias_noise_raw.txt")
    names = [name for name, _ in vectors]
    assert names.count("onoise_n.xm1.nsg13_lv_nmos_flicker") == 2
    assert "onoise_n.x5.nr1_body 1/f noise" in names
    assert dict(vectors)["frequency"] == [1e2, 1e3, 1e4, 1e5, 1e6, 1e7]


def test_noise_parts_of_case():
    # flicker 1e-10 / f, white 1e-15 + 0.5e-15 + 0.5e-15 = 2e-15, so they meet at 50 kHz; the input is
    # referred through 3e3 GHz/A.
    frequencies, total, flicker, referred = noise.noise_parts(noise.read_raw(CASES / "bias_noise_raw.txt"))
    assert total[4] == pytest.approx(2.1e-15, rel=1e-9)
    assert flicker[4] == pytest.approx(1e-16, rel=1e-9)
    assert referred[4] == pytest.approx(2.1e-15 / 9e6, rel=1e-9)
    white = [whole - part for whole, part in zip(total, flicker)]
    assert noise.flicker_corner(frequencies, flicker, white) == pytest.approx(5e4, rel=1e-6)


def test_device_shares_of_case():
    # at 1 MHz: the MOS 1.1e-15, rref and nr1 0.5e-15 each, of 2.1e-15
    found = noise.device_shares(noise.read_raw(CASES / "bias_noise_raw.txt"), 1e6)
    assert [name for name, _ in found][0] == "n.xm1.nsg13_lv_nmos"
    assert [share for _, share in found] == pytest.approx([1.1 / 2.1, 0.5 / 2.1, 0.5 / 2.1], rel=1e-9)


def device_plot(devices, frequencies=(1e5, 1e6, 1e7)):
    """A noise plot of device totals with no sources, each at its squared density (V^2/Hz) over the sweep."""
    count = len(frequencies)
    vectors = [("frequency", list(frequencies)), ("inoise_spectrum", [1e-12] * count)]
    vectors += [(f"onoise_{name}", [math.sqrt(density)] * count) for name, density in devices]
    vectors.append(("onoise_spectrum", [math.sqrt(sum(density for _, density in devices))] * count))
    return vectors


SHARES = [("n.xdac.xmr.nsg13_lv_nmos", 6e-16), ("n.xdac.xrf.nr1", 3e-16), ("rref", 0.95e-16),
          ("n.xload0.xm1.nsg13_lv_pmos", 0.05e-16)]


def test_device_shares_above_a_floor_in_both_orders():
    # of 1e-15: 60, 30, 9.5 and 0.5%, the last under the 1% floor
    for devices in (SHARES, SHARES[::-1]):
        found = noise.device_shares(device_plot(devices), 1e6, noise.SHARE_FLOOR)
        assert [name for name, _ in found] == ["n.xdac.xmr.nsg13_lv_nmos", "n.xdac.xrf.nr1", "rref"]
        assert [share for _, share in found] == pytest.approx([0.6, 0.3, 0.095], rel=1e-9)
    assert len(noise.device_shares(device_plot(SHARES), 1e6)) == 4


@pytest.mark.parametrize("change", ["off_grid", "no_output", "zero_output", "no_device"])
def test_device_shares_of_an_incomplete_plot_fail(change):
    vectors = device_plot(SHARES)
    frequency = 1e6
    if change == "off_grid":
        frequency = 3e6
    elif change == "no_output":
        vectors = drop_vector(vectors, "onoise_spectrum")
    elif change == "zero_output":
        vectors = [(name, [0.0] * len(values)) if name == "onoise_spectrum" else (name, values) for name, values in vectors]
    else:
        vectors = [(name, values) for name, values in vectors if not name.startswith("onoise_n.")
                   and name != "onoise_rref"]
    print(f"device shares with {change}")
    with pytest.raises(noise.NoiseError):
        noise.device_shares(vectors, frequency)


def test_filter_share_in_both_orders():
    for devices in (SHARES, SHARES[::-1]):
        assert noise.filter_share(device_plot(devices), 1e6, ["xrf"]) == pytest.approx(0.3, rel=1e-9)


def test_filter_share_counts_each_source_once():
    # the case's nr1 renamed into the DAC's filter, its total 0.5e-15 of 2.1e-15 at 1 MHz and its two sources
    # left out of the sum
    vectors = [(name.replace("onoise_n.x5.nr1", "onoise_n.xdac.xrf.nr1"), values)
               for name, values in noise.read_raw(CASES / "bias_noise_raw.txt")]
    assert noise.filter_share(vectors, 1e6, ["xrf"]) == pytest.approx(0.5 / 2.1, rel=1e-9)


def test_filter_share_adds_every_segment():
    # two segments under an extractor's names, 3e-16 and 1e-16 of 10e-16, and a third name that is not there
    devices = [("n.xdac.x39.nr1", 3e-16), ("n.xdac.x230.nr1", 1e-16), ("n.xdac.xmr.nsg13_lv_nmos", 6e-16)]
    for order in (devices, devices[::-1]):
        assert noise.filter_share(device_plot(order), 1e6, ["x39", "x230", "x305"]) == pytest.approx(0.4, rel=1e-9)
    assert noise.filter_share(device_plot(devices), 1e6, ["x230"]) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("renamed", ["n.xdac.xrfb.nr1", "n.xrf.nr1", "n.xv2i.xrf.nr1", None])
def test_filter_share_without_the_filter_fails(renamed):
    devices = [(renamed, density) if name == "n.xdac.xrf.nr1" else (name, density) for name, density in SHARES]
    devices = [(name, density) for name, density in devices if name]
    print(f"filter resistor named {renamed}")
    with pytest.raises(noise.NoiseError, match="xrf"):
        noise.filter_share(device_plot(devices), 1e6, ["xrf"])


def test_filter_share_of_a_silent_filter_fails():
    devices = [(name, 0.0 if name == "n.xdac.xrf.nr1" else density) for name, density in SHARES]
    with pytest.raises(noise.NoiseError, match="no noise"):
        noise.filter_share(device_plot(devices), 1e6, ["xrf"])


def test_noise_parts_without_mos_flicker_fail():
    with pytest.raises(noise.NoiseError, match="flicker"):
        noise.noise_parts(noise.read_raw(CASES / "no_flicker_raw.txt"))


def test_noise_parts_with_flat_flicker_fail():
    # a flicker source as flat as the white ones, with the device and output totals kept consistent
    vectors = noise.read_raw(CASES / "bias_noise_raw.txt")
    named = dict(vectors)
    flat = [1e-8] * len(named["frequency"])
    device = [math.sqrt(1e-16 + 1e-15)] * len(flat)
    output = [math.sqrt(1e-16 + 2e-15)] * len(flat)
    changed = []
    for name, values in vectors:
        if name == "onoise_n.xm1.nsg13_lv_nmos_flicker" and max(values) > 0:
            values = flat
        elif name == "onoise_n.xm1.nsg13_lv_nmos":
            values = device
        elif name == "onoise_spectrum":
            values = output
        changed.append((name, values))
    with pytest.raises(noise.NoiseError, match="1/f"):
        noise.noise_parts(changed)


def drop_vector(vectors, name):
    return [(found, values) for found, values in vectors if found != name and not found.startswith(name + "_")]


@pytest.mark.parametrize("change", ["no_device", "no_inoise", "no_flicker_source", "zero_noise"])
def test_noise_parts_of_an_incomplete_plot_fail(change):
    vectors = noise.read_raw(CASES / "bias_noise_raw.txt")
    if change == "no_device":
        vectors = drop_vector(vectors, "onoise_rref")
    elif change == "no_inoise":
        vectors = drop_vector(vectors, "inoise_spectrum")
    elif change == "no_flicker_source":
        vectors = [(name, values) for name, values in vectors if not name.endswith("nmos_flicker")]
    else:
        vectors = [(name, [0.0] * len(values)) if name in ("onoise_spectrum", "inoise_spectrum") else (name, values)
                   for name, values in vectors]
    print(f"noise plot with {change}")
    with pytest.raises(noise.NoiseError):
        noise.noise_parts(vectors)


def garble(text, change):
    lines = text.split("\n")
    values = lines.index("Values:")
    if change == "word":
        lines[values + 3] = "\tabc"
    elif change == "nan":
        lines[values + 3] = "\tnan"
    elif change == "short":
        lines = lines[:-3]
    elif change == "count":
        lines = [line.replace("No. Variables: 13", "No. Variables: 12") for line in lines]
    elif change == "complex":
        lines = [line.replace("Flags: real", "Flags: complex") for line in lines]
    elif change == "no_values":
        lines = lines[:values]
    return "\n".join(lines)


@pytest.mark.parametrize("change", ["word", "nan", "short", "count", "complex", "no_values"])
def test_garbled_raw_fails(tmp_path, change):
    (tmp_path / "bias_noise.raw").write_text(garble((CASES / "bias_noise_raw.txt").read_text(), change))
    print(f"raw file with a {change} fault")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "bias_noise.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "bias_noise.raw")


def test_printed_value():
    log = "nearest = 1.1000000000e+01\nv(vbp) = 5.70e-01\nv(vbn) = 3.66e-01\n"
    assert noise.printed(log, "nearest") == pytest.approx(11)
    assert noise.printed(log, "v(vbp)") == pytest.approx(0.57)


@pytest.mark.parametrize("log", ["", "v(vbp) = 5.7e-01\nv(vbp) = 5.7e-01\n", "v(vbp) = nan\n", "v(vbp) = abc\n"])
def test_printed_value_missing_or_doubled_fails(log):
    with pytest.raises(noise.NoiseError):
        noise.printed(log, "v(vbp)")


def fake_bias(monkeypatch, log, raw=True):
    def run(folder, name, text):
        assert "bfrequency frequency 0 v = -2.5 * v(vbp) + 11.4 * v(vbn) + 0.63 * v(vcas)" in text
        if raw:
            (folder / "bias_noise.raw").write_text((CASES / "bias_noise_raw.txt").read_text())
        return log
    monkeypatch.setattr(noise, "simulate", run)


def test_bias_run_at_the_target_level(tmp_path, monkeypatch):
    fake_bias(monkeypatch, "nearest = 1.1e+01\nv(vbp) = 5.7011e-01\nv(vctrl) = 5.93e-01\n")
    code, control, vectors = noise.run_bias(tmp_path, "", "cells.spice", 0.5701, LINE_SLOPES)
    assert (code, control) == (11, pytest.approx(0.593))
    assert len(vectors) == 13


@pytest.mark.parametrize("log, raw", [("nearest = 1.1e+01\nv(vbp) = 5.75e-01\nv(vctrl) = 5.93e-01\n", True),
                                      ("nearest = 3.2e+01\nv(vbp) = 5.701e-01\nv(vctrl) = 5.93e-01\n", True),
                                      ("nearest = 1.1e+01\nv(vctrl) = 5.93e-01\n", True),
                                      ("nearest = 1.1e+01\nv(vbp) = 5.701e-01\nv(vctrl) = 5.93e-01\n", False)])
def test_bias_run_off_target_or_without_results_fails(tmp_path, monkeypatch, log, raw):
    fake_bias(monkeypatch, log, raw)
    with pytest.raises(noise.NoiseError):
        noise.run_bias(tmp_path, "", "cells.spice", 0.5701, LINE_SLOPES)


def fake_ngspice(monkeypatch, code, log):
    def run(command, **options):
        return subprocess.CompletedProcess(command, code, log, "")
    monkeypatch.setattr(subprocess, "run", run)


@pytest.mark.parametrize("code, log", [(0, "Error: no such vector onoise_spectrum\n"), (1, "Note: Simulation executed\n"),
                                       (0, "Using KLU as Direct Linear Solver\n"),
                                       (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_simulate_fails_on_an_ngspice_error(tmp_path, monkeypatch, code, log):
    fake_ngspice(monkeypatch, code, log)
    with pytest.raises(noise.NoiseError):
        noise.simulate(tmp_path, "deck", "* deck\n.end\n")


def test_simulate_returns_a_clean_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 0, "Using SPARSE 1.3 as Direct Linear Solver\n")
    assert "SPARSE" in noise.simulate(tmp_path, "deck", "* deck\n.end\n")


# Resistor check

def fake_resistor(monkeypatch, density, resistance="19436.9", decks=None):
    def run(folder, name, text):
        if decks is not None:
            decks.append(text)
        (folder / f"{name}_noise.txt").write_text(
            f" frequency onoise_spectrum\n 1e5 {math.sqrt(density)}\n 1e7 {math.sqrt(density)}\n")
        return f"resistance = {resistance}\n"
    monkeypatch.setattr(noise, "simulate", run)


def test_resistor_at_4ktr_passes(tmp_path, monkeypatch):
    decks = []
    fake_resistor(monkeypatch, 4 * noise.BOLTZMANN * 300.15 * 19436.9, decks=decks)
    resistance, error = noise.check_resistor(tmp_path, "", 27)
    assert resistance == pytest.approx(19436.9)
    assert error == pytest.approx(0, abs=1e-6)
    assert "xr0 a 0 0 rppd w=5e-07 l=3.8e-05 b=0" in decks[0]


def test_filter_resistor_at_its_own_geometry(tmp_path, monkeypatch):
    # 4kTR of 49905.6 ohm at 27 C passes and half of it reads -50%, in a deck of its own
    decks = []
    fake_resistor(monkeypatch, 4 * noise.BOLTZMANN * 300.15 * 49905.6, resistance="49905.6", decks=decks)
    resistance, error = noise.check_resistor(tmp_path, "", 27, [(0.5e-6, 98e-6)], "filter_resistor")
    assert (resistance, error) == (pytest.approx(49905.6), pytest.approx(0, abs=1e-6))
    assert "xr0 a 0 0 rppd w=5e-07 l=9.8e-05 b=0" in decks[0]
    assert "wrdata filter_resistor_noise.txt" in decks[0]
    assert (tmp_path / "filter_resistor_noise.txt").is_file()

    fake_resistor(monkeypatch, 2 * noise.BOLTZMANN * 300.15 * 49905.6, resistance="49905.6")
    with pytest.raises(noise.NoiseError, match="98"):
        noise.check_resistor(tmp_path, "", 27, [(0.5e-6, 98e-6)], "filter_resistor")


def test_segmented_resistor_is_one_chain(tmp_path, monkeypatch):
    decks = []
    fake_resistor(monkeypatch, 4 * noise.BOLTZMANN * 300.15 * 49905.6, resistance="49905.6", decks=decks)
    noise.check_resistor(tmp_path, "", 27, [(0.5e-6, 12.25e-6)] * 3, "filter_resistor")
    assert "xr0 a s1 0 rppd w=5e-07 l=1.225e-05 b=0" in decks[0]
    assert "xr1 s1 s2 0 rppd" in decks[0] and "xr2 s2 0 0 rppd" in decks[0]
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(tmp_path, "", 27, [], "filter_resistor")


@pytest.mark.parametrize("share", [0.0, 0.5, 0.9, 1.1])
def test_resistor_off_4ktr_fails(tmp_path, monkeypatch, share):
    fake_resistor(monkeypatch, share * 4 * noise.BOLTZMANN * 300.15 * 19436.9)
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(tmp_path, "", 27)


def test_resistor_at_the_wrong_temperature_fails(tmp_path, monkeypatch):
    fake_resistor(monkeypatch, 4 * noise.BOLTZMANN * 300.15 * 19436.9)
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(tmp_path, "", 85)


def test_resistor_without_resistance_fails(tmp_path, monkeypatch):
    fake_resistor(monkeypatch, 1e-16, resistance="nan")
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(tmp_path, "", 27)


@pytest.mark.parametrize("geometry, low, high", [([(0.5e-6, 38e-6)], 15e3, 25e3), ([(0.5e-6, 98e-6)], 40e3, 60e3),
                                                 ([(0.5e-6, 12.25e-6)] * 8, 40e3, 60e3)])
def test_kit_rppd_makes_noise(tmp_path, monkeypatch, geometry, low, high):
    # A short live run of the kit's resistor, since a silent one would read as a quiet circuit.
    osdi = PDK / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = f".lib {PDK}/libs.tech/ngspice/models/cornerRES.lib res_typ\n.temp 27\n"
    resistance, error = noise.check_resistor(tmp_path, header, 27, geometry)
    print(f"rppd of {len(geometry)} by {geometry[0][1] * 1e6:g} um: {resistance:.1f} ohm, {error:+.3f}% from 4kTR")
    assert low < resistance < high
    assert abs(error) < 3


def test_kit_mos_flicker_shows_in_noise(tmp_path, monkeypatch):
    # A short live run of the kit's MOS, since a model without flicker noise would read as a quiet bias.
    osdi = PDK / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 27\n"
    noise.simulate(tmp_path, "mos", (CASES / "mos_flicker.sp").read_text().replace("{header}", header))
    frequencies, total, flicker, _ = noise.noise_parts(noise.read_raw(tmp_path / "mos_noise.raw"))
    corner = noise.flicker_corner(frequencies, flicker, [whole - part for whole, part in zip(total, flicker)])
    print(f"kit MOS flicker corner at {corner:.4g} Hz")
    assert flicker[0] > 0.9 * total[0]
    assert 10 < corner < 10e6


# Extracted wiring

def test_spice_values():
    assert noise.spice_value("2.5f") == pytest.approx(2.5e-15)
    assert noise.spice_value("0.011p") == pytest.approx(1.1e-14)
    assert noise.spice_value("8e-15") == pytest.approx(8e-15)
    assert noise.spice_value("1meg") == pytest.approx(1e6)
    assert noise.spice_value("1m") == pytest.approx(1e-3)
    with pytest.raises(noise.NoiseError):
        noise.spice_value("fF")


def test_wire_capacitance_of_case():
    # to other nets: 14, 8, 10, 12, 11, 11, 14, 14, 9, 13 fF, mean 11.6; pairs 2, 1.5, 2.5, 3, 1 fF, mean 2.0
    wire, pair = noise.wire_capacitance((CASES / "ring_caps.spice").read_text())
    assert wire == pytest.approx(11.6e-15, rel=1e-6)
    assert pair == pytest.approx(2.0e-15, rel=1e-6)


def test_wire_capacitance_without_a_net_fails():
    text = "\n".join(line for line in (CASES / "ring_caps.spice").read_text().split("\n") if "outn vss" not in line)
    with pytest.raises(noise.NoiseError):
        noise.wire_capacitance(text)


DAC_CELL = """.subckt vco_v2i vctrl vmid vss
XRF vctrl vmid vss rppd w=2u l=1u b=0
.ends vco_v2i
.subckt vco_dac b0 iref isum vss
XMR iref iref vss vss sg13_lv_nmos w=6u l=2u ng=3
XRF iref unit_gate vss rppd w=0.5u l=98u b=0 $ 50 kohm
XCF0 unit_gate vss cap_cmim w=55u l=55u
.ends vco_dac
"""


def test_filter_geometry_of_the_dac_alone():
    assert noise.filter_geometry(DAC_CELL) == pytest.approx((0.5e-6, 98e-6), rel=1e-9)
    swapped = DAC_CELL.replace("w=0.5u l=98u", "l=98u w=0.5u")
    assert noise.filter_geometry(swapped) == pytest.approx((0.5e-6, 98e-6), rel=1e-9)
    continued = DAC_CELL.replace("rppd w=0.5u l=98u", "rppd\n+ W=0.5e-6 L=98e-6")
    assert noise.filter_geometry(continued) == pytest.approx((0.5e-6, 98e-6), rel=1e-9)


@pytest.mark.parametrize("old, new", [("XRF iref unit_gate vss rppd w=0.5u l=98u b=0 $ 50 kohm\n", ""),
                                      ("XCF0", "XRF iref unit_gate vss rppd w=0.5u l=98u\nXCF0"),
                                      ("w=0.5u l=98u", "w=abc l=98u"), ("w=0.5u l=98u", "l=98u"),
                                      ("w=0.5u l=98u", "w={width} l=98u"), ("w=0.5u l=98u", "w=0 l=98u"),
                                      ("vss rppd w=0.5u", "vss rhigh w=0.5u"), ("vco_dac", "vco_dac_old")])
def test_filter_geometry_missing_or_garbled_fails(old, new):
    text = DAC_CELL.replace(old, new)
    print(f"filter resistor with '{old.strip()}' made '{new.strip()}'")
    with pytest.raises(noise.NoiseError):
        noise.filter_geometry(text)


# the filter resistor as an extraction gives it, eight segments under the extractor's names, out of order
SEGMENTS = [("X39", "n3", "n4"), ("X191", "n1", "n2"), ("X230", "n7", "unit_gate"), ("X281", "n4", "n5"),
            ("X305", "iref", "n1"), ("X386", "n5", "n6"), ("X469", "n6", "n7"), ("X495", "n2", "n3")]
EXTRACTED_CELL = ".subckt vco_dac b0 iref isum vss\nX0 vss unit_gate n9 vss sg13_lv_nmos w=2u l=2u\n" + "".join(
    f"{name} {first} {second} vss rppd l=12.25u w=0.5u b=0\n" for name, first, second in SEGMENTS) + ".ends\n"


def test_filter_segments_of_an_extraction():
    segments = noise.filter_segments(EXTRACTED_CELL)
    assert sorted(name for name, _, _ in segments) == sorted(name.lower() for name, _, _ in SEGMENTS)
    assert noise.filter_geometry(EXTRACTED_CELL) == pytest.approx((0.5e-6, 98e-6), rel=1e-9)
    assert noise.filter_segments(DAC_CELL) == [("xrf", pytest.approx(0.5e-6), pytest.approx(98e-6))]


@pytest.mark.parametrize("old, new", [("X230 n7 unit_gate", "X230 n7 stray"), ("X39 n3 n4", "X39 n3 n9"),
                                      ("X281 n4 n5 vss rppd l=12.25u w=0.5u", "X281 n4 n5 vss rppd l=12.25u w=1u"),
                                      ("X305 iref n1 vss", "X305 iref n1"), ("X191 n1 n2 vss rppd", "C191 n1 n2 1f")])
def test_filter_segments_broken_chain_fails(old, new):
    text = EXTRACTED_CELL.replace(old, new)
    print(f"segment '{old}' made '{new}'")
    assert text != EXTRACTED_CELL
    with pytest.raises(noise.NoiseError):
        noise.filter_segments(text)


def test_wire_capacitance_without_ring_fails():
    with pytest.raises(noise.NoiseError):
        noise.wire_capacitance(".subckt vco_v2i a b\nCx a b 1f\n.ends vco_v2i\n")


# Environment

def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "pn_1mhz_dbc" not in capsys.readouterr().out


def test_bench_without_filter_resistor_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(DAC_CELL.replace("vss rppd w=0.5u l=98u", "vss rhigh w=0.5u l=98u"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(noise, "check_resistor", lambda *arguments: (19436.9, 0.0))
    assert noise.main() == 1
    output = capsys.readouterr().out
    assert output.startswith("Error: the band DAC has no rppd filter resistor")
    assert "pn_1mhz_dbc" not in output


def test_bench_without_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    assert "pn_1mhz_dbc" not in capsys.readouterr().out
