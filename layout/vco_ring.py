# vco_ring layout

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kit  # noqa: E402

# Rows of the stage, bottom to top, each group drawn in the given number of rows. The tails are folded in two to
# narrow the stage, and the skew pair and diode loads so that both devices get equal drains and neighbours.
STAGE_ROWS = [(["xm9", "xm10"], 2), (["xm11", "xm12"], 1), (["xm3", "xm4"], 2), (["xm1", "xm2"], 1),
              (["xm5", "xm7"], 2), (["xm6", "xm8"], 1)]

# Stages sit in the folded order 0 4 1 3 2, so that every main hop spans at most two stage pitches.
ORDER = [0, 4, 1, 3, 2]

RAILS = {"nmos": "vss", "pmos": "vdd"}
BAR = 0.5
ROW_GAP = 1.4
ISLAND_GAP = 0.3
SIDE_MARGIN = 0.85
BUS_OFFSET = 0.35
BUS_WIDTH = 0.21
STRAP_WIDTH = 0.26
LANE_WIDTH = 0.26
LANE_PITCH = 0.9
GLOBAL_WIDTH = 0.3
TRACK_METAL = "Metal5"
TRACK_WIDTH = 0.2
TRACK_PITCH = 1.6
POLY_PAD = 0.3
# Output drain columns keep only this much Metal1 around their strap, to cut their sidewall capacitance.
# It still holds two contacts on every finger width.
OUTPUT_COLUMN = 0.8
PIN_PURPOSE = 2


def devices_of(subckt):
    found = {}
    for element in subckt["elements"]:
        if element[0].startswith("xm"):
            found[element[0]] = kit.Mos(element)
        elif element[0][0] == "c":
            print(f"  {element[0]}: wire-load capacitor, not drawn")
        elif element[2] != "vco_stage":
            raise ValueError(f"{element[0]}: no layout for {element[2]}")
    return found


# finger sequences

def palindrome(units, order):
    odd = [name for name in order if units.get(name, 0) % 2]
    if len(odd) > 1:
        return None
    half = kit.spread({name: units[name] // 2 for name in order if units.get(name, 0) >= 2}, order)
    return half + odd + half[::-1]


def columns_of(fingers, devices, common, start):
    """Diffusion nets along a sequence of fingers that starts on the given net, or None if the sequence breaks."""
    nets = [start]
    for name in fingers:
        device = devices[name]
        private = device.drain if device.source == common else device.source
        if nets[-1] == common:
            nets.append(private)
        elif nets[-1] == private:
            nets.append(common)
        else:
            return None
    return nets


def arrange(names, devices, counts):
    """Fingers of one island, whose devices share one diffusion net, in a palindrome where the counts allow.
    Returns the finger order, the diffusion nets along it and whether the order is a palindrome."""
    if len(names) == 1:
        device, fingers = devices[names[0]], [names[0]] * counts[names[0]]
        return fingers, columns_of(fingers, devices, device.source, device.source), True
    shared = set.intersection(*({devices[name].drain, devices[name].source} for name in names))
    if len(shared) != 1:
        raise ValueError(f"{' '.join(names)} share no single diffusion net")
    common = shared.pop()

    # palindromes with the shared net or one device at both ends
    orders = []
    if all(count % 2 == 0 for count in counts.values()):
        units = palindrome({name: count // 2 for name, count in counts.items()}, names)
        if units is not None:
            orders.append([name for name in units for _ in range(2)])
    for end in names:
        rest = dict(counts, **{end: counts[end] - 2})
        if rest[end] >= 0 and all(count % 2 == 0 for count in rest.values()):
            order = [name for name in names if name != end] + [end]
            units = palindrome({name: count // 2 for name, count in rest.items()}, order)
            if units is not None:
                orders.append([end] + [name for name in units for _ in range(2)] + [end])

    # spread pairs, with single fingers at the ends
    odd = [name for name in names if counts[name] % 2]
    if len(odd) <= 2:
        units = kit.spread({name: counts[name] // 2 for name in names if counts[name] >= 2}, names)
        body = [name for name in units for _ in range(2)]
        orders.append(odd[:1] + body + odd[1:] if len(odd) == 2 else body + odd)

    # prefer equal drain diffusion per finger, then a palindrome
    found = []
    for fingers in orders:
        first = devices[fingers[0]]
        for start in (common, first.drain if first.source == common else first.source):
            nets = columns_of(fingers, devices, common, start)
            if nets:
                shares = {nets.count(private(devices[name], common)) / counts[name] for name in names}
                found.append((max(shares) - min(shares) > 1e-9, fingers != fingers[::-1], len(found), fingers, nets))
    if not found:
        raise ValueError(f"{' '.join(names)}: no finger order shares the diffusion of {common}")
    _, asymmetric, _, fingers, nets = min(found)
    return fingers, nets, not asymmetric


def private(device, common):
    return device.drain if device.source == common else device.source


def islands(names, devices):
    groups = []
    for name in names:
        nets = {devices[name].drain, devices[name].source}
        joined = [group for group in groups if nets & group[1]]
        merged = ([name], set(nets))
        for group in joined:
            merged = (group[0] + merged[0], group[1] | merged[1])
            groups.remove(group)
        groups.append(merged)
    return [sorted(group[0], key=names.index) for group in groups]


# stage drawing

class Bay:
    """One cell between two vertical substrate bars: rows of fingers, their straps, gate buses and lanes."""

    def __init__(self, layout, name, devices, width, globals_, lanes, vdd_lanes):
        self.cell = layout.create_cell(name)
        self.devices, self.width, self.globals = devices, width, globals_
        self.lanes, self.lane_span, self.rows, self.global_lines = lanes, {}, [], {}
        self.vdd_lanes = vdd_lanes
        self.outputs = {device.drain for device in devices.values()} & set(lanes)
        self.trims = []

    def lane(self, net, y):
        low, high = self.lane_span.get(net, (y, y))
        self.lane_span[net] = (min(low, y), max(high, y))
        return self.lanes[net]

    def rail_tie(self, kind, x, y):
        """Tie an M1 point to the rail at the bay's nearer edge: the substrate bar, or the vdd lane."""
        if kind == "nmos":
            edge = 0.0 if x < self.width / 2 else self.width
            kit.wire(self.cell, "Metal1", x, y, edge, y, BUS_WIDTH)
        else:
            edge = self.vdd_lanes[0] if x < self.width / 2 else self.vdd_lanes[1]
            kit.wire(self.cell, "Metal1", x, y, edge, y, BUS_WIDTH)
            kit.via(self.cell, "Metal1", "Metal3", edge, y, along="x")
            self.lane(("vdd", edge), y)


def plan_rows(names, devices, split):
    """Plans of the rows that one group of devices is folded into. Two rows are mirror images of each other,
    so the pair is common-centroid even where one row alone is not."""
    kinds = {devices[name].kind for name in names}
    shapes = {(devices[name].finger_width, devices[name].length) for name in names}
    if len(kinds) != 1 or len(shapes) != 1:
        raise ValueError(f"row {' '.join(names)} mixes device kinds or finger sizes: {kinds} {shapes}")
    if split not in (1, 2) or any(devices[name].fingers % split for name in names):
        raise ValueError(f"row {' '.join(names)} cannot be folded into {split} rows")
    kind, (finger_width, length) = kinds.pop(), shapes.pop()
    groups = islands(names, devices)
    parts, centred = [], True
    for island in groups:
        fingers, nets, symmetric = arrange(island, devices, {name: devices[name].fingers // split for name in island})
        parts.append((fingers, nets))
        centred &= symmetric
    if not centred and split == 1:
        print(f"  {' '.join(names)}: no common-centroid order, placed in sequence")
    commons = set()
    for island in groups:
        if len(island) > 1:
            commons |= set.intersection(*({devices[name].drain, devices[name].source} for name in island))
    plan = {"names": names, "kind": kind, "width": finger_width, "length": length, "parts": parts, "commons": commons}
    if split == 1:
        return [plan]
    # keep the first row's bus sides in the mirror image, so that each gate net gets the same bus length
    mirrored = [(fingers[::-1], nets[::-1]) for fingers, nets in parts[::-1]]
    plan["gates"] = list(dict.fromkeys(devices[name].gate for fingers, _ in parts for name in fingers))
    return [plan, dict(plan, parts=mirrored)]


def geometry(layout, kind, width, length):
    probe = layout.create_cell("probe")
    placed = kit.finger(probe, kind, width, length, 0, 0)
    layout.delete_cell(probe.cell_index())
    column = 2 * placed["columns"][0]
    pitch = placed["columns"][1] - placed["columns"][0]
    return {"column": column, "pitch": pitch, "span": pitch + column}


def row_width(plan, shape):
    fingers = sum(len(fingers) for fingers, _ in plan["parts"])
    width = fingers * shape["pitch"] + shape["column"] + (len(plan["parts"]) - 1) * (ISLAND_GAP + shape["column"])
    rail = RAILS[plan["kind"]]
    for end in (plan["parts"][0][1][0], plan["parts"][-1][1][-1]):
        width += shape["pitch"] if end == rail else shape["span"] + ISLAND_GAP
    return width


def draw_row(bay, plan, shape, y0):
    cell, devices = bay.cell, bay.devices
    kind, width, length = plan["kind"], plan["width"], plan["length"]
    rail = RAILS[kind]
    pitch, column = shape["pitch"], shape["column"]
    x = kit.snap((bay.width - row_width(plan, shape)) / 2)

    # place fingers and dummies
    fingers, columns, dummies = [], [], []
    first_net, last_net = plan["parts"][0][1][0], plan["parts"][-1][1][-1]
    dummies.append(x)
    x += pitch if first_net == rail else shape["span"] + ISLAND_GAP
    for index, (names, nets) in enumerate(plan["parts"]):
        if index:
            x += column + ISLAND_GAP
        for position, name in enumerate(names):
            placed = kit.finger(cell, kind, width, length, x, y0)
            fingers.append({"name": name, "gate": devices[name].gate, "x": placed["gate"], "columns": placed["columns"]})
            columns.append((placed["columns"][0], nets[position]))
            if position == len(names) - 1:
                columns.append((placed["columns"][1], nets[position + 1]))
            x += pitch
    dummies.append(x if last_net == rail else x + column + ISLAND_GAP)
    dummy_cells = []
    for start in dummies:
        placed = kit.finger(cell, kind, width, length, start, y0)
        dummy_cells.append(placed)

    # choose bus sides
    gate_nets = plan.get("gates") or list(dict.fromkeys(finger["gate"] for finger in fingers))
    if len(gate_nets) > 2:
        raise ValueError(f"row {' '.join(plan['names'])} has more than two gate nets: {gate_nets}")
    side = {net: ("top", "bottom")[index] for index, net in enumerate(gate_nets)}
    top, bottom = y0 + width + BUS_OFFSET, y0 - BUS_OFFSET
    bus_y = {"top": top, "bottom": bottom}

    # draw gate contacts and buses
    for net in gate_nets:
        members = [finger for finger in fingers if finger["gate"] == net]
        centres = [sum(finger["x"]) / 2 for finger in members]
        y = bus_y[side[net]]
        for finger, centre in zip(members, centres):
            gate_contact(cell, finger["x"], y0, width, y)
        reach = [sum(finger["x"]) / 2 for finger in fingers if finger["gate"] in paired(net, gate_nets)]
        low, high = min(reach) - 0.13, max(reach) + 0.13
        if net in bay.globals or net == rail:
            low, high = low - 0.1, high + 0.1
        if high - low < 0.45:
            low, high = (low + high) / 2 - 0.225, (low + high) / 2 + 0.225
        kit.box(cell, "Metal1", low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)
        if net == rail:
            bay.rail_tie(kind, low if low < bay.width - high else high, y)
        elif net in bay.globals:
            for centre in centres:
                via_cut(cell, "Via1", centre, y)
            kit.box(cell, "Metal2", 0, y - GLOBAL_WIDTH / 2, bay.width, y + GLOBAL_WIDTH / 2)
            bay.global_lines.setdefault(net, y)
            if net in bay.lanes:
                via_cut(cell, "Via2", bay.lane(net, y), y)
        else:
            lane_x = bay.lane(net, y)
            via_x = min(max(lane_x, low + 0.15), high - 0.15)
            via_cut(cell, "Via1", via_x, y)
            jog(cell, via_x, lane_x, y)
            via_cut(cell, "Via2", lane_x, y)

    # tie dummies to the rail
    for index, (start, placed) in enumerate(zip(dummies, dummy_cells)):
        neighbour = fingers[0] if index == 0 else fingers[-1]
        where = "bottom" if side[neighbour["gate"]] == "top" else "top"
        y = bus_y[where]
        gate_contact(cell, placed["gate"], y0, width, y)
        outer, inner = sorted(placed["columns"], key=lambda cx: abs(cx - bay.width / 2), reverse=True)
        edge = y0 + width if where == "top" else y0
        for cx in (outer, inner):
            kit.box(cell, "Metal1", cx - 0.08, edge, cx + 0.08, y)
        kit.box(cell, "Metal1", min(outer, inner) - 0.08, y - BUS_WIDTH / 2, max(outer, inner) + 0.08, y + BUS_WIDTH / 2)
        bay.rail_tie(kind, outer, y)

    # strap the diffusion nets on Metal2
    nets = list(dict.fromkeys(net for _, net in columns))
    commons = [net for net in nets if net in plan["commons"]]
    private = [net for net in nets if net not in commons]
    nets = private[:len(private) // 2] + commons + private[len(private) // 2:]
    tracks = {net: y0 + width * (2 * index + 1) / (2 * len(nets)) for index, net in enumerate(nets)}
    if len(nets) > 1 and width / len(nets) < STRAP_WIDTH + 0.22:
        raise ValueError(f"row {' '.join(plan['names'])}: {len(nets)} straps do not fit on {width} um fingers")
    for net in nets:
        y = kit.snap(tracks[net])
        xs = [cx for cx, name in columns if name == net]
        for cx in xs:
            kit.box(cell, "Metal1", cx - 0.105, y - 0.145, cx + 0.105, y + 0.145)
            via_cut(cell, "Via1", cx, y)
            if net in bay.outputs and width > OUTPUT_COLUMN:
                low = max(y0, min(y - OUTPUT_COLUMN / 2, y0 + width - OUTPUT_COLUMN))
                bay.trims.append((cx, y0, width, low, low + OUTPUT_COLUMN))
        if net not in bay.outputs:
            xs += [cx for cx, name in columns if name in paired(net, nets)]
        if net == rail and kind == "nmos":
            xs += [0.0, bay.width]
            for edge in (0.0, bay.width):
                via_cut(cell, "Via1", edge, y)
        elif net == rail:
            xs += list(bay.vdd_lanes)
            for edge in bay.vdd_lanes:
                via_cut(cell, "Via2", edge, y)
                bay.lane(("vdd", edge), y)
        elif net in bay.lanes:
            lane_x = bay.lane(net, y)
            xs.append(lane_x)
            via_cut(cell, "Via2", lane_x, y)
        elif len(xs) < 2:
            raise ValueError(f"row {' '.join(plan['names'])}: {net} has one column and no lane")
        kit.box(cell, "Metal2", min(xs) - 0.15, y - STRAP_WIDTH / 2, max(xs) + 0.15, y + STRAP_WIDTH / 2)

    bay.rows.append({"names": plan["names"], "y0": y0, "width": width})


def paired(net, nets):
    """The net and its partner among nets, whose name differs in the last letter only (outp and outn)."""
    return {other for other in nets if other[:-1] == net[:-1]}


def gate_contact(cell, gate, y0, width, y):
    left, right = gate
    centre = (left + right) / 2
    edge = y0 + width if y > y0 else y0
    kit.box(cell, "GatPoly", left, edge, right, y)
    half = max(POLY_PAD, right - left) / 2
    kit.box(cell, "GatPoly", centre - half, y - POLY_PAD / 2, centre + half, y + POLY_PAD / 2)
    kit.box(cell, "Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)


def via_cut(cell, name, x, y):
    kit.box(cell, name, x - kit.VIA / 2, y - kit.VIA / 2, x + kit.VIA / 2, y + kit.VIA / 2)


def jog(cell, x1, x2, y):
    low, high = min(x1, x2) - 0.15, max(x1, x2) + 0.15
    if high - low < 0.8:
        low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
    kit.box(cell, "Metal2", low, y - 0.1, high, y + 0.1)


def lane_positions(nets, centre):
    """Lane x for each net, from the centre out in the order given. Nets whose names differ in the last letter
    are paired mirror-symmetric about the centre, and the rest go outside them, alternating sides."""
    pairs, single = [], []
    for net in nets:
        partner = next((other for other in nets if other != net and other[:-1] == net[:-1]), None)
        if partner is None:
            single.append(net)
        elif (partner, net) not in pairs:
            pairs.append((net, partner))
    positions, offset = {}, LANE_PITCH / 2
    for left, right in pairs:
        positions[left], positions[right] = kit.snap(centre - offset), kit.snap(centre + offset)
        offset += LANE_PITCH
    for index, net in enumerate(single):
        positions[net] = kit.snap(centre + (offset if index % 2 else -offset))
        offset += LANE_PITCH * (index % 2)
    return positions


def build_bay(layout, name, devices, rows, globals_, ring_nets, width=None):
    plans = [plan for names, split in rows for plan in plan_rows(names, devices, split)]
    shapes = [geometry(layout, plan["kind"], plan["width"], plan["length"]) for plan in plans]
    widths = [row_width(plan, shape) for plan, shape in zip(plans, shapes)]
    width = kit.snap(width or max(widths) + 2 * SIDE_MARGIN)

    # lanes for every net that leaves a row
    places = {}
    for index, plan in enumerate(plans):
        for net in {net for _, nets in plan["parts"] for net in nets} | {devices[n].gate for n in plan["names"]}:
            places.setdefault(net, set()).add(index)
    wanted = [net for net in places if net not in RAILS.values() and (len(places[net]) > 1 or net in ring_nets)]
    stems = ["in", "out", "sk"]
    wanted.sort(key=lambda net: (stems.index(net[:-1]) if net[:-1] in stems else len(stems), net))
    has_pmos = any(plan["kind"] == "pmos" for plan in plans)
    vdd_lanes = (kit.snap(SIDE_MARGIN - 0.25), kit.snap(width - SIDE_MARGIN + 0.25)) if has_pmos else ()
    lanes = lane_positions(wanted, width / 2) | {("vdd", edge): edge for edge in vdd_lanes}
    bay = Bay(layout, name, devices, width, globals_, lanes, vdd_lanes)

    # stack rows, NMOS first
    y, previous = BAR + BUS_OFFSET + 0.5 + 0.15, None
    for plan, shape in zip(plans, shapes):
        if previous == "nmos" and plan["kind"] == "pmos":
            bay.bar_top = kit.snap(y - ROW_GAP + 0.9)
            bay.nwell_bottom = kit.snap(bay.bar_top + BAR + 0.35)
            y = bay.nwell_bottom + 0.6
        draw_row(bay, plan, shape, kit.snap(y))
        y += plan["width"] + ROW_GAP
        previous = plan["kind"]
    last = bay.rows[-1]
    top = last["y0"] + last["width"]
    if previous == "nmos":
        bay.bar_top = kit.snap(top + 0.9)
        bay.height = bay.bar_top + BAR
    else:
        bay.tie_bottom = kit.snap(top + 1.0)
        bay.height = kit.snap(bay.tie_bottom + 1.0 + 0.3)
        for edge in vdd_lanes:
            kit.via(bay.cell, "Metal1", "Metal3", edge, bay.tie_bottom + 0.5, along="y")
            bay.lane(("vdd", edge), bay.tie_bottom + 0.5)
    return bay


def trim_columns(bay):
    """Cut the output drain columns down to their windows, with the contacts outside them."""
    if not bay.trims:
        return
    cell, layout = bay.cell, bay.cell.layout()
    cell.flatten(False)
    cut = kit.layer(layout, "Cont")
    removed = pya.Region()
    for cx, y0, width, low, high in bay.trims:
        for bottom, top in ((y0, low), (high, y0 + width)):
            if top > bottom:
                removed.insert(pya.Box(kit.dbu(cx - 0.08), kit.dbu(bottom), kit.dbu(cx + 0.08), kit.dbu(top)))
    for metal in (kit.layer(layout, "Metal1"), kit.layer(layout, "Metal1", PIN_PURPOSE)):
        kept = pya.Region(cell.shapes(metal)) - removed
        cell.shapes(metal).clear()
        cell.shapes(metal).insert(kept)
    for cx, y0, width, low, high in bay.trims:
        inside = pya.Box(kit.dbu(cx - 0.08), kit.dbu(y0), kit.dbu(cx + 0.08), kit.dbu(y0 + width))
        window = pya.Box(kit.dbu(cx - 0.08), kit.dbu(low + 0.05), kit.dbu(cx + 0.08), kit.dbu(high - 0.05))
        found = [shape for shape in cell.shapes(cut).each_overlapping(inside)]
        gone = [shape for shape in found if (window & shape.bbox()) != shape.bbox()]
        if len(found) - len(gone) < 2:
            raise ValueError(f"{bay.cell.name}: fewer than two contacts left in the column at x {cx}")
        for shape in gone:
            cell.shapes(cut).erase(shape)


def finish_lanes(bay):
    for net, x in bay.lanes.items():
        if net not in bay.lane_span:
            raise ValueError(f"lane {net} of {bay.cell.name} connects nothing")
        low, high = bay.lane_span[net]
        if high - low < 0.3:
            low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
        kit.box(bay.cell, "Metal3", x - LANE_WIDTH / 2, low - 0.15, x + LANE_WIDTH / 2, high + 0.15)


# ring assembly

def drop(cell, x, span, y):
    """Extend a lane from its span to a track at y and join them."""
    low, high = min(span[0], y), max(span[1], y)
    if high - low < 0.3:
        low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
    kit.box(cell, "Metal3", x - LANE_WIDTH / 2, low - 0.15, x + LANE_WIDTH / 2, high + 0.15)
    kit.via(cell, "Metal3", TRACK_METAL, x, y, along="x")


def main():
    output = globals().get("output") or os.path.join(ROOT, "build", "gds", "vco_ring.gds")
    stage_sub = kit.read_subckt(os.path.join(ROOT, "circuit", "vco_stage.sp"), "vco_stage")
    ring_sub = kit.read_subckt(os.path.join(ROOT, "circuit", "vco_ring.sp"), "vco_ring")
    print("reading circuit/vco_stage.sp and circuit/vco_ring.sp")
    stage_devices = devices_of(stage_sub)
    ring_devices = devices_of(ring_sub)
    listed = [name for names, _ in STAGE_ROWS for name in names]
    if sorted(listed) != sorted(stage_devices):
        raise ValueError(f"the stage rows list {sorted(listed)} but vco_stage has {sorted(stage_devices)}")
    stages = [element for element in ring_sub["elements"] if element[2] == "vco_stage"]
    if len(stages) != len(ORDER):
        raise ValueError(f"vco_ring has {len(stages)} stages, the placement order {len(ORDER)}")

    # sort stage ports into global and per-stage nets
    ports = stage_sub["ports"]
    connections = [dict(zip(ports, element[1])) for element in stages]
    globals_ = {port for port in ports if len({c[port] for c in connections}) == 1}
    per_stage = [port for port in ports if port not in globals_]
    print(f"  global stage ports: {' '.join(sorted(globals_))}; per stage: {' '.join(per_stage)}")
    for port in globals_:
        if connections[0][port] != port:
            raise ValueError(f"stage port {port} is tied to ring net {connections[0][port]}; the layout expects equal names")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_ring")

    # draw one stage
    print("drawing vco_stage")
    stage = build_bay(layout, "vco_stage", stage_devices, STAGE_ROWS, globals_, set(per_stage))
    print(f"  stage bay {stage.width:.2f} x {stage.height:.2f} um")

    # draw the start-state devices
    print("drawing the start-state devices")
    start = build_bay(layout, "vco_start", ring_devices, [([name], 1) for name in sorted(ring_devices)], globals_,
                      {net for d in ring_devices.values() for net in (d.drain, d.gate)} - set(RAILS.values()))
    start_shift = stage.rows[[row["names"] for row in stage.rows].index(STAGE_ROWS[2][0])]["y0"] - start.rows[0]["y0"]

    # assign ring tracks
    pitch = stage.width
    slot_x = {stage_index: slot * pitch for slot, stage_index in enumerate(ORDER)}
    ends = {}
    for stage_index, conn in enumerate(connections):
        for port in per_stage:
            ends.setdefault(conn[port], []).append(slot_x[stage_index] + stage.lanes[port])
    for name, device in ring_devices.items():
        for net in (device.drain, device.gate):
            if net in start.lanes:
                ends.setdefault(net, []).append(-start.width + start.lanes[net])
    # Interleave the tracks two pairs at a time (ap bp an bn), so that the two nets of a pair lie 3.2 um apart and
    # their lanes reach them over nearly equal lengths. The shortest pair goes last, alone, at the top.
    def span(stem):
        return max(max(ends[stem + end]) - min(ends[stem + end]) for end in "pn")

    stems = sorted({net[:-1] for net in ends if len(ends[net]) > 1}, key=lambda stem: (-span(stem), stem))
    order = []
    for index in range(0, len(stems), 2):
        group = stems[index:index + 2]
        order += [stem + "p" for stem in group] + [stem + "n" for stem in group]
    first = next(row for row in stage.rows if row["names"] == STAGE_ROWS[2][0])
    main_row = next(row for row in stage.rows if row["names"] == STAGE_ROWS[3][0])
    middle = (first["y0"] + main_row["y0"] + main_row["width"]) / 2
    tracks = {net: kit.snap(middle + (index - (len(order) - 1) / 2) * TRACK_PITCH) for index, net in enumerate(order)}
    if sorted(order) != sorted(net for net in ends if len(ends[net]) > 1):
        raise ValueError(f"ring nets {sorted(ends)} do not come in p and n pairs")

    # draw the lanes of both bays
    trim_columns(stage)
    trim_columns(start)
    finish_lanes(stage)
    finish_lanes(start)

    # place bays
    for stage_index in range(len(ORDER)):
        top.insert(pya.CellInstArray(stage.cell.cell_index(), pya.Trans(kit.dbu(slot_x[stage_index]), 0)))
    top.insert(pya.CellInstArray(start.cell.cell_index(), pya.Trans(kit.dbu(-start.width), kit.dbu(start_shift))))

    # run the tracks and drop to the lanes
    for stage_index, conn in enumerate(connections):
        for port in per_stage:
            drop(top, slot_x[stage_index] + stage.lanes[port], stage.lane_span[port], tracks[conn[port]])
    for net in start.lanes:
        if net in tracks:
            low, high = start.lane_span[net]
            drop(top, -start.width + start.lanes[net], (low + start_shift, high + start_shift), tracks[net])
    for net, xs in ends.items():
        if net in tracks:
            kit.box(top, TRACK_METAL, min(xs) - 0.2, tracks[net] - TRACK_WIDTH / 2, max(xs) + 0.2, tracks[net] + TRACK_WIDTH / 2)

    # draw the substrate mesh
    left, right = -start.width, len(ORDER) * pitch
    mesh_top = stage.bar_top + BAR
    for edge in [left] + [slot * pitch for slot in range(len(ORDER))]:
        width = start.width if edge == left else pitch
        kit.substrate_ring(top, edge - BAR / 2, 0, edge + width + BAR / 2, mesh_top, BAR)

    # extend the global lines over the start bay
    for net, y in stage.global_lines.items():
        kit.box(top, "Metal2", left - BAR / 2, y - GLOBAL_WIDTH / 2, 0, y + GLOBAL_WIDTH / 2)

    # draw the well and its tie
    kit.box(top, "NWell", -0.3, stage.nwell_bottom, right + 0.3, stage.height)
    kit.well_tie(top, 0.2, stage.tie_bottom, right - 0.4)

    # label the ports
    labels = {}
    for net, y in stage.global_lines.items():
        labels[net] = ("Metal2", left, y)
    labels["vss"] = ("Metal1", left, BAR / 2)
    labels["vdd"] = ("Metal1", 1.0, stage.tie_bottom + 0.5)
    for net in ring_sub["ports"]:
        if net in tracks:
            labels[net] = (TRACK_METAL, min(ends[net]), tracks[net])
    for net in start.lanes:
        if net in ring_sub["ports"] and net not in labels:
            labels[net] = ("Metal3", -start.width + start.lanes[net], start.lane_span[net][0] + start_shift)
    for port in ring_sub["ports"]:
        if port not in labels:
            raise ValueError(f"port {port} of vco_ring has no metal to label")
        metal, x, y = labels[port]
        kit.label(top, metal, port, x, y)

    # drop the device cells that the trimmed bays no longer use
    for cell in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(cell.cell_index())

    box = top.dbbox()
    print(f"vco_ring {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


main()
