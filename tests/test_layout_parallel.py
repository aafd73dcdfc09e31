"""Drawing both blocks at once."""

import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
TRIALS = 3
ACTIVE, GATE_POLY = (1, 0), (5, 0)


def gates(path):
    """Number of transistor gates (GatPoly over Activ) in a drawn block."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    return (region(ACTIVE) & region(GATE_POLY)).merged().count()


def test_gate_count_of_a_known_block():
    layout = db.Layout()
    top = layout.create_cell("top")
    for x in (0, 2000):
        top.shapes(layout.layer(*ACTIVE)).insert(db.Box(x, 0, x + 1000, 1000))
        top.shapes(layout.layer(*GATE_POLY)).insert(db.Box(x + 400, -200, x + 530, 1200))
    path = Path(os.environ.get("TMPDIR", "/tmp")) / f"two_gates_{os.getpid()}.gds"
    layout.write(str(path))
    assert gates(path) == 2
    path.unlink()


def test_two_layout_scripts_started_together(tmp_path):
    # draw both blocks with make -j 2, as two fault builds would, a few times over
    counts = {}
    for trial in range(TRIALS):
        folder = tmp_path / f"trial{trial}"
        print(f"trial {trial}: drawing vco_ring and vco_v2i together into {folder}", flush=True)
        done = subprocess.run(["make", "-j", "2", "-B", "layout", f"GDS_DIR={folder}"], cwd=ROOT,
                              capture_output=True, text=True, env=os.environ | {"TMPDIR": "/tmp"})
        assert done.returncode == 0, done.stdout + done.stderr
        for block in ("vco_ring", "vco_v2i"):
            counts.setdefault(block, set()).add(gates(folder / f"{block}.gds"))
    for block, found in counts.items():
        assert len(found) == 1 and min(found) > 0, f"{block}: gate counts {sorted(found)} over {TRIALS} trials"
