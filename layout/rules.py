#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules"""

import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers as the kit's layer table numbers them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0
DISK_POINTS = 256

# Wide-metal rules: name, layer, width above, run above, smallest space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")

    # Check the stream format first
    # KLayout also reads OASIS, DXF, CIF and more, so a stray file of another format would pass read().
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    region = db.Region(shapes)
    region.merge()
    return region


def disk(radius):
    points = []
    for k in range(DISK_POINTS):
        angle = 2 * math.pi * k / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties

    # Sweep a disk along every edge
    # This is the Minkowski sum built by hand, about a hundred times faster than minkowski_sum here.
    round_disk = disk(radius)
    covered = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            normal = db.Vector(-edge.dy(), edge.dx()) * (radius / edge.length())
            covered.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
            covered.insert(round_disk.moved(edge.p1.x, edge.p1.y))
    return covered


# Latch-up rule LU.b
# N+ active is Activ without pSD or nSD:block, because IHP implants nSD wherever pSD is absent. It
# is outside a well where it lies outside NWell and PWell:block, as in the kit's deck. A substrate
# tie is P+ active (Activ and pSD) outside NWell and PWell:block that carries at least one Cont.
# That is stricter than the kit's deck, which counts uncontacted P+ too. Every point of an N+ shape
# must be in reach, where the kit's deck passes a shape that touches the reach anywhere. Distance
# is Euclidean, through a 256-point disk.
def latch_up(layout, top):
    activ = flat_region(layout, top, ACTIV)
    outside_well = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)
    psd = flat_region(layout, top, PSD)

    nplus = (activ - psd - flat_region(layout, top, NSD_BLOCK) - outside_well).merged()
    pplus = ((activ & psd) - outside_well).merged()
    ties = pplus.overlapping(flat_region(layout, top, CONT))

    limit = round(LU_B_DISTANCE / layout.dbu)
    stranded = nplus - reach(ties, limit)
    return nplus.count(), ties.count(), nplus.overlapping(stranded).count(), farthest(nplus, ties, layout.dbu)


def farthest(nplus, ties, dbu):
    if nplus.is_empty() or ties.is_empty():
        return None

    # Bisect on the reach that covers every N+ point
    extent = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height()))
    resolution = max(1, round(0.005 / dbu))
    while high - low > resolution:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


# Wide-metal spacing
# A line is wide where an opening by half the width keeps it, so a line of exactly the width is not
# wide. The line beside it may be of any width. The run must exceed its threshold by at least one
# database unit, and a space exactly at the limit is legal. The check is unshielded because the wide
# part's edges lie on the metal's own edges and shield them. The kit's form of these checks (metal
# sep the opened metal, shielded) reports nothing between two separate wide lines for that reason.
# TM2.bR is a recommended rule in the kit, run on request and skipped inside IND. Here it is binding
# everywhere, and the project draws no inductor.
def wide_spacing(metal, width, run, space, dbu):
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, 0, None

    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None, False
    )
    markers = pairs.polygons().merged()
    closest = min((pair.distance() for pair in pairs.each()), default=None)
    return wide.count(), markers.count(), None if closest is None else closest * dbu


def check(path):
    print(f"reading {path}", flush=True)
    layout, top = read_layout(path)
    layers = [ACTIV, CONT, PSD, NWELL] + list(METALS.values())
    if all(flat_region(layout, top, layer).is_empty() for layer in layers):
        raise LayoutError(f"{path}: top cell {top.name} has no shape on Activ or any metal")
    print(f"{path}: top cell {top.name}, database unit {layout.dbu:g} um", flush=True)

    # Measure LU.b
    nplus, ties, lu_b, worst = latch_up(layout, top)
    print(f"  LU.b   N+ shapes {nplus}  substrate ties {ties}  violations {lu_b}  "
          f"(every N+ point within {LU_B_DISTANCE:g} um of a tie)", flush=True)
    if worst is not None:
        print(f"lu_b_worst_um = {worst:.2f}", flush=True)
    elif nplus:
        print("  LU.b   farthest N+ not measured, because the layout has no substrate tie", flush=True)
    else:
        print("  LU.b   farthest N+ not measured, because the layout has no N+ outside NWell", flush=True)

    # Measure the wide-metal spacing rules
    metal_space = 0
    regions = {name: flat_region(layout, top, layer) for name, layer in METALS.items()}
    for rule, name, width, run, space in WIDE_RULES:
        wide, count, closest = wide_spacing(regions[name], width, run, space, layout.dbu)
        line = (f"  {rule:<6} {name}  wide shapes {wide}  violations {count}  "
                f"(space {space:g} um beside width above {width:g} um, run above {run:g} um)")
        if closest is not None:
            line += f"  closest {closest:.3f} um"
        print(line, flush=True)
        metal_space += count
    return lu_b, metal_space


def main(arguments):
    if not arguments:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    lu_b_total = metal_total = 0
    for path in arguments:
        try:
            lu_b, metal_space = check(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        lu_b_total += lu_b
        metal_total += metal_space

    print(f"lu_b_violations = {lu_b_total}")
    print(f"metal_space_violations = {metal_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
