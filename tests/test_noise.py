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

def fake_resistor(monkeypatch, density, resistance="19436.9"):
    def run(folder, name, text):
        (folder / "resistor_noise.txt").write_text(
            f" frequency onoise_spectrum\n 1e5 {math.sqrt(density)}\n 1e7 {math.sqrt(density)}\n")
        return f"resistance = {resistance}\n"
    monkeypatch.setattr(noise, "simulate", run)


def test_resistor_at_4ktr_passes(tmp_path, monkeypatch):
    fake_resistor(monkeypatch, 4 * noise.BOLTZMANN * 300.15 * 19436.9)
    resistance, error = noise.check_resistor(tmp_path, "", 27)
    assert resistance == pytest.approx(19436.9)
    assert error == pytest.approx(0, abs=1e-6)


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


def test_kit_rppd_makes_noise(tmp_path, monkeypatch):
    # A short live run of the kit's resistor, since a silent one would read as a quiet circuit.
    osdi = PDK / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = f".lib {PDK}/libs.tech/ngspice/models/cornerRES.lib res_typ\n.temp 27\n"
    resistance, error = noise.check_resistor(tmp_path, header, 27)
    print(f"rppd {resistance:.1f} ohm, {error:+.3f}% from 4kTR")
    assert 15e3 < resistance < 25e3
    assert abs(error) < 3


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


def test_wire_capacitance_without_ring_fails():
    with pytest.raises(noise.NoiseError):
        noise.wire_capacitance(".subckt vco_v2i a b\nCx a b 1f\n.ends vco_v2i\n")


# Environment

def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "pn_1mhz_dbc" not in capsys.readouterr().out


def test_bench_without_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    assert "pn_1mhz_dbc" not in capsys.readouterr().out
