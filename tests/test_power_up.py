"""Tests of the power-up report."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_up  # noqa: E402


def figures(*offsets):
    found = {}
    for window, offset in zip(power_up.WINDOWS, offsets):
        found[f"f_{window}_mhz"] = 800 * (1 + offset / 100)
        found[f"f_{window}_from_last_pct"] = offset
    return found


def test_settled_window_is_the_first_after_which_all_stay_close():
    assert power_up.settled_window(figures(-2.0, -0.05, 0.02, 0.0)) == "0.50 us"
    assert power_up.settled_window(figures(-0.05, -2.0, 0.02, 0.0)) == "0.75 us"
    assert power_up.settled_window(figures(-0.05, 0.02, 0.03, 0.0)) == "0.25 us"
    assert power_up.settled_window(figures(-3.0, -1.0, -0.5, 0.0)) == "1.00 us"


def write_log(path, text):
    path.write_text(text)
    return path


def test_read_figures_known(tmp_path):
    text = "".join(f"f_{w}_mhz = 800\nf_{w}_from_last_pct = 0\n" for w in power_up.WINDOWS)
    found = power_up.read_figures(write_log(tmp_path / "post.log", text))
    assert found["f_0u25_mhz"] == pytest.approx(800)


@pytest.mark.parametrize("text", ["", "Error: en never rises\n", "f_0u25_mhz = nonsense\n"])
def test_read_figures_missing_error_or_garbled_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        power_up.read_figures(write_log(tmp_path / "post.log", text))


def test_read_figures_of_no_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        power_up.read_figures(tmp_path / "none.log")


def test_window_names():
    assert power_up.window_name("0u25") == "0.25 us"
    assert power_up.window_name("40ns") == "40 ns"


def test_settled_window_of_enable_windows():
    found = {f"f_{w}_from_last_pct": offset
             for w, offset in zip(power_up.ENABLE_WINDOWS, (-2.8, -1.5, -0.5, -0.05, 0.02, 0.0))}
    assert power_up.settled_window(found, power_up.ENABLE_WINDOWS) == "80 ns"
    found["f_40ns_from_last_pct"] = 0.05
    found["f_20ns_from_last_pct"] = 0.08
    assert power_up.settled_window(found, power_up.ENABLE_WINDOWS) == "20 ns"
