"""Tests of the finger merge of extracted netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_fingers.parse_device(line)
        if device:
            found[device["name"]] = device
    return found


def test_four_fingers_become_one_device_with_their_areas():
    text, counts = merge_fingers.convert(CASE.read_text(), {"vdd", "vss"})
    merged = devices(text)
    assert counts["cell"] == (7, 1, 3)
    four = merged["X0"]
    assert four["fingers"] == 4
    assert four["numbers"]["w"] == pytest.approx(6e-6)
    # X0 and X2 put their drain on a, X1 and X3 their source
    assert (four["drain"], four["source"]) == ("a", "b")
    assert four["numbers"]["ad"] == pytest.approx((0.3 + 0.3 + 0.3 + 0.5) * 1e-12)
    assert four["numbers"]["as"] == pytest.approx((0.7 + 0.3 + 0.3 + 0.3) * 1e-12)
    assert four["numbers"]["pd"] == pytest.approx(9e-6)
    assert four["numbers"]["ps"] == pytest.approx(9e-6)


def test_other_gate_or_length_stays_apart_and_capacitors_stay():
    text, _ = merge_fingers.convert(CASE.read_text(), {"vdd", "vss"})
    merged = devices(text)
    assert merged["X5"]["gate"] == "vdd" and merged["X5"]["fingers"] == 1
    assert merged["X6"]["numbers"]["l"] == pytest.approx(0.5e-6)
    assert "X4" not in merged
    assert "C0 a vss 1.5e-15" in text


def test_device_on_one_signal_net_is_no_dummy():
    text = ".subckt cell a vss\nX0 a a a vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n.ends cell\n"
    _, counts = merge_fingers.convert(text, {"vdd", "vss"})
    assert counts["cell"] == (1, 0, 1)


def test_garbled_input_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.convert(".subckt cell a vss\nX0 a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends cell\n", {"vss"})
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.convert(".subckt cell a vss\nX0 a a vss vss sg13_lv_nmos ad=x pd=1u as=1p ps=1u w=1u l=1u\n.ends cell\n", {"vss"})
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.convert(".subckt cell a vss\nX0 a a vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n", {"vss"})
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.convert("* nothing here\n", {"vss"})


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
