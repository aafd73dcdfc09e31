"""Tests of the band DAC netlist generator."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_dac.py"
sys.path.insert(0, str(ROOT / "scripts"))
import gen_dac  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split(" $ ")[0].split()
            assert fields[0] not in found, f"{fields[0]} written twice"
            numbers = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = {"drain": fields[1], "gate": fields[2], "source": fields[3], "numbers": numbers}
    return found


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


@pytest.fixture(scope="module")
def written():
    print("writing the DAC at the default I_b, I_lsb and finger current")
    return devices(gen_dac.netlist(200 / 3, 40 / 3, 10 / 3))


def test_every_unit_and_dummy_has_its_own_line(written):
    for bit in range(gen_dac.BITS):
        units = [name for name in written if name.startswith(f"XMUb{bit}u")]
        dummies = [name for name in written if name.startswith(f"XMDb{bit}u")]
        print(f"bit {bit}: {len(units)} units, {len(dummies)} dummies")
        assert len(units) == 2 ** bit
        assert sorted(dummies) == sorted(name.replace("XMU", "XMD") for name in units)
    assert not any("m" in device["numbers"] for device in written.values())


def test_dummy_drain_is_the_complement_of_its_own_bit(written):
    for bit in range(gen_dac.BITS):
        pull_down = written[f"XMNI{bit}"]
        pull_up = written[f"XMPI{bit}"]
        assert (pull_down["drain"], pull_down["gate"], pull_down["source"]) == (f"nb{bit}", f"b{bit}", "vss")
        assert (pull_up["drain"], pull_up["gate"], pull_up["source"]) == (f"nb{bit}", f"b{bit}", "vdd")
        for index in range(2 ** bit):
            unit = written[f"XMUb{bit}u{index}"]
            switch = written[f"XMSb{bit}u{index}"]
            dummy = written[f"XMDb{bit}u{index}"]
            assert switch["gate"] == f"b{bit}" and switch["source"] == unit["drain"]
            assert (dummy["drain"], dummy["gate"], dummy["source"]) == (f"nb{bit}", "unit_gate", "vss")


def test_units_take_their_gates_from_the_filtered_line(written):
    units = [device for name, device in written.items() if name.startswith(("XMU", "XMD"))]
    print(f"{len(units)} units and dummies on the unit gate line")
    assert units and all(device["gate"] == "unit_gate" for device in units)
    assert written["XMR"]["gate"] == written["XMR"]["drain"] == "iref"
    resistor = written["XRF"]
    assert (resistor["drain"], resistor["gate"]) == ("iref", "unit_gate")
    switch = written["XMFS"]
    assert {switch["drain"], switch["source"]} == {"unit_gate", "iref"} and switch["gate"] == "filter_short"
    capacitors = [device for name, device in written.items() if name.startswith("XCF")]
    assert len(capacitors) == gen_dac.FILTER_CAPACITORS
    assert all((device["drain"], device["gate"]) == ("unit_gate", "vss") for device in capacitors)


def test_power_down_takes_the_reference_and_the_cascode_low(written):
    for name, net in (("XMPD", "iref"), ("XMPC", "vcasd")):
        device = written[name]
        print(f"{name}: {device['drain']} to {device['source']} on {device['gate']}")
        assert (device["drain"], device["gate"], device["source"]) == (net, "pd", "vss")


def test_dummy_kick_matches_the_trimmed_unit(written):
    unit = written["XMUb0u0"]["numbers"]
    dummy = written["XMDb4u15"]["numbers"]
    unit_width, unit_length = microns(unit["w"]), microns(unit["l"])
    width, length = microns(dummy["w"]), microns(dummy["l"])
    print(f"dummy {width} um by {length} um against a unit of {unit_width} um by {unit_length} um")
    overlap = width * gen_dac.DUMMY_SWING / (unit_width * gen_dac.COMMON_SWING)
    assert overlap == pytest.approx(gen_dac.DUMMY_WIDTH_SHARE, rel=0.01)
    assert length * unit_width * gen_dac.COMMON_SWING / gen_dac.DUMMY_SWING == pytest.approx(
        unit_width * unit_length, rel=0.01)
    assert dummy["ng"] == "1"


def test_check_passes_on_the_written_file_and_fails_on_another(tmp_path):
    output = tmp_path / "vco_dac.sp"
    subprocess.run([sys.executable, SCRIPT, "--output", output], check=True)
    passed = subprocess.run([sys.executable, SCRIPT, "--check", "--output", output], capture_output=True, text=True)
    print(passed.stdout.strip())
    assert passed.returncode == 0
    output.write_text(output.read_text().replace("nb4 unit_gate", "nb3 unit_gate", 1))
    failed = subprocess.run([sys.executable, SCRIPT, "--check", "--output", output], capture_output=True, text=True)
    print(failed.stdout.strip())
    assert failed.returncode == 1


@pytest.mark.parametrize("arguments", [["--lsb", "0"], ["--base", "5", "--lsb", "10"], ["--lsb", "12"],
                                       ["--finger", "3"], ["--lsb", "many"]])
def test_wrong_argument_fails(tmp_path, arguments):
    output = tmp_path / "vco_dac.sp"
    result = subprocess.run([sys.executable, SCRIPT, "--output", output, *arguments], capture_output=True, text=True)
    print(f"{' '.join(arguments)}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert not output.exists()
