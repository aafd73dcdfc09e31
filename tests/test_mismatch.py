"""Tests of the mismatch bench's own arithmetic and header handling."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import mismatch  # noqa: E402

CASES = Path(__file__).parent / "cases"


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


def test_deviation_known_answer_both_orders():
    assert mismatch.deviation(720e6, 750e6) == pytest.approx(4.0)
    assert mismatch.deviation(780e6, 750e6) == pytest.approx(4.0)
    assert mismatch.deviation(750e6, 720e6) == pytest.approx(4.1667, abs=1e-3)
    assert mismatch.deviation(1500e6, 750e6) == pytest.approx(100.0)


def test_figures_of_dead_ring_is_not_started():
    time = [k * 5e-12 for k in range(5000)]
    waves = {"time": time, "v(fout)": [1.2] * len(time), "v(vdd)": [1.2] * len(time)}
    assert mismatch.figures(waves) == (0, None)
