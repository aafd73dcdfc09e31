"""Tests of the mismatch bench's own arithmetic and header handling."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import mismatch  # noqa: E402

CASES = Path(__file__).parent / "cases"
# the clipped sine of ring_waves passes 90% of the supply at a phase of asin(0.2)
RISE_TO_90 = math.asin(0.2) / (2 * math.pi * 713e6)


def ring_waves(frequency, full_swing_at, later=None, change_at=10e-9, swing=1.2, supply=1.2):
    """fout after en at 0.2 ns: low until full_swing_at, then clipped sine waves at frequency, and at later from change_at."""
    step, stop = 5e-12, 20e-9
    time = [k * step for k in range(int(stop / step) + 1)]
    phase, fout, previous = 0.0, [], full_swing_at
    for t in time:
        if t < full_swing_at:
            fout.append((supply - swing) / 2)
            continue
        phase += (later if later and t >= change_at else frequency) * (t - previous)
        previous = t
        fout.append(supply / 2 + swing / 2 * max(-1.0, min(1.0, 4 * math.sin(2 * math.pi * phase))))
    return {"time": time, "v(fout)": fout, "v(vdd)": [supply] * len(time)}


# Header handling

def test_nominal_header_drops_every_mismatch_section():
    header = (CASES / "mismatch_header.spice").read_text()
    plain = mismatch.nominal(header)
    assert "_mismatch" not in plain
    assert "cornerMOSlv.lib mos_ss\n" in plain
    assert "cornerRES.lib res_wcs\n" in plain
    assert "cornerDIO.lib dio_ss\n" in plain
    assert ".option seed=70008" in plain and ".temp 85" in plain


def test_header_without_mismatch_fails():
    header = mismatch.nominal((CASES / "mismatch_header.spice").read_text())
    with pytest.raises(measure.MeasureError):
        mismatch.nominal(header)


# Figures of one run

def test_deviation_known_answer_both_orders():
    assert mismatch.deviation(720e6, 750e6) == pytest.approx(4.0)
    assert mismatch.deviation(780e6, 750e6) == pytest.approx(4.0)
    assert mismatch.deviation(750e6, 720e6) == pytest.approx(4.1667, abs=1e-3)
    assert mismatch.deviation(1500e6, 750e6) == pytest.approx(100.0)


def test_start_and_window_known_answer():
    waves = ring_waves(713e6, 2.3e-9)
    started_after = mismatch.start(waves)
    assert started_after == pytest.approx(2.1e-9 + RISE_TO_90, abs=5e-12)
    assert mismatch.window_frequency(waves, started_after) == pytest.approx(713e6, rel=1e-3)


def test_window_opens_at_the_same_time_after_enable():
    # the frequency steps at 8 ns, as the bias recovery would move it, so a window that followed each
    # run's own start would read the early and the late start differently
    early = ring_waves(700e6, 1.2e-9, later=720e6, change_at=8e-9)
    late = ring_waves(700e6, 5.2e-9, later=720e6, change_at=8e-9)
    for waves in (early, late):
        assert mismatch.window_frequency(waves, mismatch.start(waves)) == pytest.approx(720e6, rel=1e-3)


def test_start_after_window_opens_fails():
    waves = ring_waves(713e6, 9.2e-9)
    assert mismatch.start(waves) == pytest.approx(9.0e-9 + RISE_TO_90, abs=5e-12)
    with pytest.raises(measure.MeasureError):
        mismatch.window_frequency(waves, mismatch.start(waves))


def test_half_swing_and_stopped_rings_are_not_started():
    assert mismatch.start(ring_waves(713e6, 2.3e-9, swing=0.6)) is None
    time = [k * 5e-12 for k in range(4000)]
    assert mismatch.start({"time": time, "v(fout)": [1.2] * len(time), "v(vdd)": [1.2] * len(time)}) is None


def test_missing_column_fails():
    waves = ring_waves(713e6, 2.3e-9)
    del waves["v(fout)"]
    with pytest.raises(measure.MeasureError):
        mismatch.start(waves)


@pytest.mark.parametrize("name", ["garbled_waves.txt", "short_row_waves.txt"])
def test_garbled_waves_fail(name):
    with pytest.raises(measure.MeasureError):
        mismatch.start(measure.read_waves(CASES / name))


# Whole sample with the simulations replaced

def write_waves(path, waves):
    names = list(waves)
    rows = [" ".join(names)] + [" ".join(f"{waves[name][k]:.9e}" for name in names) for k in range(len(waves["time"]))]
    path.write_text("\n".join(rows) + "\n")


def fake_simulate(runs, calls):
    """A stand-in for ngspice that writes the waves of each named run into its folder."""
    def simulate(folder, name, header, netlist):
        calls.append((folder.name, name))
        write_waves(folder / f"{name}.txt", runs[name])
        return runs[name]
    return simulate


def run_sample(tmp_path, monkeypatch, capsys, nominal_waves, sample_waves, sample="sample_1", netlist_text="* cells\n", calls=None):
    folder = tmp_path / sample
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text((CASES / "mismatch_header.spice").read_text().replace("seed=70008", f"seed={len(sample)}"))
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(mismatch, "simulate", fake_simulate({"nominal": nominal_waves, "sample": sample_waves},
                                                            [] if calls is None else calls))
    status = mismatch.main()
    printed = capsys.readouterr().out
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.split("\n") if " = " in line}, printed


def test_sample_deviation_both_orders(tmp_path, monkeypatch, capsys):
    slow, fast = ring_waves(720e6, 2.3e-9), ring_waves(750e6, 3.1e-9)
    status, found, _ = run_sample(tmp_path, monkeypatch, capsys, fast, slow)
    assert status == 0 and found["started"] == 1
    assert found["f_dev_pct"] == pytest.approx(4.0, abs=0.02)
    status, found, _ = run_sample(tmp_path, monkeypatch, capsys, slow, fast, sample="sample_2",
                                  netlist_text="* other cells\n")
    assert status == 0 and found["f_nominal_mhz"] == pytest.approx(720, rel=1e-3)
    assert found["f_dev_pct"] == pytest.approx(4.1667, abs=0.02)


def test_sample_that_starts_late_has_no_deviation(tmp_path, monkeypatch, capsys):
    status, found, printed = run_sample(tmp_path, monkeypatch, capsys, ring_waves(713e6, 2.3e-9), ring_waves(713e6, 9.2e-9))
    assert status == 0 and found["started"] == 1
    assert "f_dev_pct" not in found and "f_dev_pct not measured" in printed


def test_sample_that_does_not_start(tmp_path, monkeypatch, capsys):
    stopped = ring_waves(713e6, 2.3e-9, swing=0.2)
    status, found, _ = run_sample(tmp_path, monkeypatch, capsys, ring_waves(713e6, 2.3e-9), stopped)
    assert status == 0 and found["started"] == 0
    assert "f_dev_pct" not in found and "t_start_ns" not in found


def test_nominal_that_does_not_start_fails(tmp_path, monkeypatch, capsys):
    stopped = ring_waves(713e6, 2.3e-9, swing=0.2)
    status, _, printed = run_sample(tmp_path, monkeypatch, capsys, stopped, ring_waves(713e6, 2.3e-9))
    assert status == 1 and "Error:" in printed and "started" not in printed


# Run without mismatch, shared by the samples

def test_samples_share_one_run_without_mismatch(tmp_path, monkeypatch, capsys):
    calls = []
    for sample in ("sample_1", "sample_12", "sample_7"):
        status, found, _ = run_sample(tmp_path, monkeypatch, capsys, ring_waves(750e6, 2.3e-9), ring_waves(720e6, 2.3e-9),
                                      sample=sample, calls=calls)
        assert status == 0 and found["f_dev_pct"] == pytest.approx(4.0, abs=0.02)
    assert [name for _, name in calls].count("nominal") == 1
    assert [name for _, name in calls].count("sample") == 3


def test_other_cells_get_their_own_run_without_mismatch(tmp_path, monkeypatch, capsys):
    calls = []
    run_sample(tmp_path, monkeypatch, capsys, ring_waves(750e6, 2.3e-9), ring_waves(720e6, 2.3e-9), sample="sample_1", calls=calls)
    status, found, _ = run_sample(tmp_path, monkeypatch, capsys, ring_waves(720e6, 2.3e-9), ring_waves(750e6, 2.3e-9),
                                  sample="sample_2", netlist_text="* other cells\n", calls=calls)
    assert [name for _, name in calls].count("nominal") == 2
    assert found["f_nominal_mhz"] == pytest.approx(720, rel=1e-3)
