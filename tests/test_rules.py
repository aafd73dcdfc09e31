"""Tests of the own layout rule script"""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

# Layer numbers typed from the kit's layer table, apart from the script's own
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write_layout(path, boxes, child_boxes=None, child_offset=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_boxes:
        child = layout.create_cell("child")
        for layer, box in child_boxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_offset))))
    layout.write(str(path))
    return path


def tie(x, y, size=2.0, contact=True):
    boxes = [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]
    if contact:
        middle_x, middle_y = x + size / 2, y + size / 2
        boxes.append((CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    return boxes


def nplus(x, y, size=2.0):
    return [(ACTIV, (x, y, x + size, y + size))]


def line_pair(layer, width, space, run, length=None):
    length = length or run + 5.0
    first = (0.0, 0.0, length, width)
    second = (length - run, width + space, 2 * length - run, 2 * width + space)
    return [(layer, first), (layer, second)]


def run_script(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result, figures


def measure(path):
    return rules.check(str(path))


# Substrate tie distance
def test_clean_layout_has_no_violation(tmp_path):
    boxes = tie(0, 0) + nplus(5, 0)
    boxes += line_pair(METAL["Metal1"], 0.5, 0.23, 20.0)
    boxes += [(layer, (x + 40, y, x2 + 40, y2)) for layer, (x, y, x2, y2) in line_pair(METAL["Metal3"], 12.0, 0.61, 20.0)]
    result, figures = run_script(write_layout(tmp_path / "clean.gds", boxes))
    print(result.stdout)
    assert result.returncode == 0
    assert figures["lu_b_violations"] == [0]
    assert figures["metal_space_violations"] == [0]
    assert figures["lu_b_worst_um"][0] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("gap, worst, violations", [(30.0, 32.0, 1), (15.0, 17.0, 0)])
def test_nplus_distance_known_answer(tmp_path, gap, worst, violations):
    path = write_layout(tmp_path / "far.gds", tie(0, 0) + nplus(2.0 + gap, 0))
    result, figures = run_script(path)
    print(result.stdout)
    assert result.returncode == 0
    assert figures["lu_b_violations"] == [violations]
    assert figures["lu_b_worst_um"][0] == pytest.approx(worst, abs=0.01)


def test_nplus_distance_is_euclidean(tmp_path):
    # A square reach would put this corner at 16 um and pass it
    result, figures = run_script(write_layout(tmp_path / "diagonal.gds", tie(0, 0) + nplus(17, 17, size=1.0)))
    assert figures["lu_b_violations"] == [1]
    assert figures["lu_b_worst_um"][0] == pytest.approx(16 * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_nplus_in_both_orders(tmp_path, order):
    near, far = nplus(10, 0), nplus(-27, 0)
    boxes = tie(0, 0) + (near + far if order == "near first" else far + near)
    result, figures = run_script(write_layout(tmp_path / "two.gds", boxes))
    assert figures["lu_b_violations"] == [1]
    assert figures["lu_b_worst_um"][0] == pytest.approx(27.0, abs=0.01)


@pytest.mark.parametrize("order", [(30.0, 15.0), (15.0, 30.0)])
def test_files_sum_and_report_each_worst(tmp_path, order):
    paths = [write_layout(tmp_path / f"gap{index}.gds", tie(0, 0) + nplus(2.0 + gap, 0))
             for index, gap in enumerate(order)]
    result, figures = run_script(*paths)
    assert figures["lu_b_violations"] == [1]
    assert figures["lu_b_worst_um"] == pytest.approx([gap + 2.0 for gap in order], abs=0.01)


def test_nplus_strip_partly_out_of_reach(tmp_path):
    result, figures = run_script(write_layout(tmp_path / "strip.gds", tie(0, 0) + [(ACTIV, (5, 0, 25, 2))]))
    assert figures["lu_b_violations"] == [1]
    assert figures["lu_b_worst_um"][0] == pytest.approx(23.0, abs=0.01)


@pytest.mark.parametrize("size, worst, violations", [(60.0, 28.0, 1), (40.0, 18.0, 0)])
def test_nplus_inside_guard_ring(tmp_path, size, worst, violations):
    # The farthest point is the middle of the N+, which no vertex finds
    sides = [(0, 0, size, 2), (0, size - 2, size, size), (0, 0, 2, size), (size - 2, 0, size, size)]
    boxes = [(ACTIV, side) for side in sides] + [(PSD, side) for side in sides]
    boxes += [(CONT, (0.92, 0.92, 1.08, 1.08))] + nplus(size / 2 - 1, size / 2 - 1)
    result, figures = run_script(write_layout(tmp_path / "ring.gds", boxes))
    assert figures["lu_b_violations"] == [violations]
    assert figures["lu_b_worst_um"][0] == pytest.approx(worst, abs=0.01)


def test_tie_without_contact_ties_nothing(tmp_path):
    result, figures = run_script(write_layout(tmp_path / "bare.gds", tie(0, 0, contact=False) + nplus(5, 0)))
    assert figures["lu_b_violations"] == [1]
    assert "lu_b_worst_um" not in figures


def test_tie_inside_nwell_ties_nothing(tmp_path):
    boxes = tie(0, 0) + [(NWELL, (-1, -1, 3, 3))] + nplus(5, 0)
    lu_b, _ = measure(write_layout(tmp_path / "welltie.gds", boxes))
    assert lu_b == 1


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0) + [(NWELL, (39, -1, 43, 3))]
    lu_b, _ = measure(write_layout(tmp_path / "ntap.gds", boxes))
    assert lu_b == 0


def test_tie_in_subcell_is_flattened(tmp_path):
    path = write_layout(tmp_path / "child.gds", nplus(0, 0), child_boxes=tie(0, 0), child_offset=(15, 0))
    result, figures = run_script(path)
    assert figures["lu_b_violations"] == [0]
    assert figures["lu_b_worst_um"][0] == pytest.approx(15.0, abs=0.01)


# Wide-metal spacing
WIDE_CASES = [("M1.e", "Metal1", 0.4, 1.0, 0.22), ("M1.f", "Metal1", 10.5, 10.0, 0.60)]
WIDE_CASES += [(f"M{level}.e", f"Metal{level}", 0.5, 1.0, 0.24) for level in range(2, 6)]
WIDE_CASES += [(f"M{level}.f", f"Metal{level}", 10.5, 10.0, 0.60) for level in range(2, 6)]
WIDE_CASES += [("TM2.bR", "TopMetal2", 5.5, 50.0, 5.0)]


@pytest.mark.parametrize("rule, layer, width, run, space", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
@pytest.mark.parametrize("space_offset, run_offset, violations", [
    (-0.01, 0.01, 1),
    (0.01, 0.01, 0),
    (0.0, 0.01, 0),
    (-0.01, 0.0, 0),
    (-0.01, -0.01, 0),
], ids=["under", "over", "at limit", "run at threshold", "short run"])
def test_wide_line_pair(tmp_path, rule, layer, width, run, space, space_offset, run_offset, violations):
    boxes = line_pair(METAL[layer], width, space + space_offset, run + run_offset)
    _, metal_space = measure(write_layout(tmp_path / "pair.gds", boxes))
    assert metal_space == violations


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.3, 0.2), ("Metal2", 0.39, 0.22)])
def test_narrow_lines_at_tight_space(tmp_path, layer, width, space):
    _, metal_space = measure(write_layout(tmp_path / "narrow.gds", line_pair(METAL[layer], width, space, 20.0)))
    assert metal_space == 0


def test_wide_beside_narrow_line(tmp_path):
    boxes = [(METAL["Metal1"], (0, 0, 20, 0.5)), (METAL["Metal1"], (0, 0.7, 20, 0.9))]
    _, metal_space = measure(write_layout(tmp_path / "mixed.gds", boxes))
    assert metal_space == 1


def test_very_wide_rule_needs_both_width_and_run(tmp_path):
    _, metal_space = measure(write_layout(tmp_path / "nine.gds", line_pair(METAL["Metal2"], 9.9, 0.5, 30.0)))
    assert metal_space == 0


# Inputs that must fail
def assert_fails(result, figures, reason):
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "lu_b_violations" not in figures and "metal_space_violations" not in figures
    assert reason in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(*run_script(tmp_path / "absent.gds"), "no such file")


def test_missing_second_file_fails(tmp_path):
    path = write_layout(tmp_path / "ok.gds", tie(0, 0) + nplus(5, 0))
    assert_fails(*run_script(path, tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(*run_script(path), "not a GDS file")


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "records.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4096))
    assert_fails(*run_script(path), "unreadable GDS")


def test_oasis_file_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(write_layout(tmp_path / "source.gds", tie(0, 0) + nplus(5, 0))))
    path = tmp_path / "oasis.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    assert_fails(*run_script(path), "not a GDS file")


def test_truncated_gds_fails(tmp_path):
    whole = write_layout(tmp_path / "whole.gds", tie(0, 0) + nplus(5, 0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(*run_script(path), "unreadable GDS")


def test_layout_without_cell_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "nocell.gds"))
    assert_fails(*run_script(tmp_path / "nocell.gds"), "no top cell")


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("ring", "spare"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    assert_fails(*run_script(tmp_path / "two.gds"), "2 top cells")


def test_empty_top_cell_fails(tmp_path):
    assert_fails(*run_script(write_layout(tmp_path / "empty.gds", [])), "no shape")


def test_no_argument_fails():
    assert_fails(*run_script(), "usage")
