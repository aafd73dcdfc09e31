# vco_dac layout

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kit  # noqa: E402
import rows  # noqa: E402

# rows of the bias, logic, filter and dummy devices, from top to bottom, drawn by rows.py under the unit array
# The complementary dummies of one bit are parallel and share one island.
DUMMY_GROUPS = [[f"xmdb{bit}u{index}" for index in range(2 ** bit)] for bit in range(5)]
ROWS = [
    ("pmos", "top", [["xmpa"], ["xmpb"], ["xmfp1", "xmfp2"], ["xmfp3"]]),
    ("pmos", "bottom", [[f"xmpi{bit}"] for bit in range(5)]),
    ("nmos", "bottom", [[f"xmni{bit}"] for bit in range(5)] + DUMMY_GROUPS[:4]),
    ("nmos", "top", [["xmc"], ["xmk1"], ["xmk2"], ["xmcap"], ["xmfs"], ["xmfn1", "xmfn2"], ["xmfn3"], ["xmpd"], ["xmpc"],
                     DUMMY_GROUPS[4]]),
]
BESIDE = "xrf"
# Keep the bit lines' tracks and lanes six pitches from the unit gate line's, and the complementary dummies' drain
# straps off their gates. A band step swings these lines rail to rail, and at one pitch they kicked unit_gate by up
# to 15 fF, which took well over 40 ns to settle.
QUIET = {"unit_gate": [f"{prefix}{bit}" for prefix in ("b", "nb") for bit in range(5)]}

# unit array: 3 rows of 13 slots, a ring of tied-off dummy units around them
# Slots that mirror each other through the centre hold the same bit, so a linear gradient cancels in every bit.
# Bit 0 takes the centre slot, and the reference diode and its copy stand on either side of it.
ARRAY_ROWS, ARRAY_COLUMNS = 3, 13
CENTRE = (1, 6)
REFERENCE_SLOTS = {(1, 5): "xmr", (1, 7): "xmf"}
UNIT_FINGERS = 4
# x of each row's drain lane in its slot, and of its switch above the array
LANE_OFFSET = [2.6, 4.8, 7.2]
SWITCH_OFFSET = [0.3, 3.6, 6.9]
GATE_LANE_OFFSET = 1.2
REFERENCE_GATE_OFFSET = 3.6

BAR = 0.5
CLEARANCE = 1.0
BUS_OFFSET = 0.35
BUS_WIDTH = 0.21
LANE_WIDTH = 0.26
STRAP_WIDTH = 0.26
LANE_PITCH = 0.6
BUS_PITCH = 0.7
WELL_CLEARANCE = 1.0
VERTICAL_PITCH = 0.8

# filter capacitors, three above two, their Metal5 plates abutted into one vss plate
CAPACITOR_SIDE = 55.0
CAPACITOR_PITCH = 56.2
CAPACITOR_STRIP = 8.0
TOP_METAL, TOP_VIA = (126, 0), (125, 0)


# netlist

def read_netlist():
    path = os.path.join(ROOT, "circuit", "vco_dac.sp")
    print(f"reading {os.path.relpath(path, ROOT)}")
    subckt = kit.read_subckt(path, "vco_dac")
    devices, capacitors = {}, []
    for element in subckt["elements"]:
        name, nodes, model, params = element
        if name.startswith("xm"):
            devices[name] = kit.Mos(element)
        elif name.startswith("xr"):
            devices[name] = rows.Resistor(element)
        elif model == "cap_cmim":
            if nodes != ["unit_gate", "vss"] or kit.snap(kit.value(params["w"]) * 1e6) != CAPACITOR_SIDE \
                    or kit.snap(kit.value(params["l"]) * 1e6) != CAPACITOR_SIDE:
                raise ValueError(f"{name}: expected a {CAPACITOR_SIDE:g} um cap_cmim from unit_gate to vss")
            capacitors.append(name)
        else:
            raise ValueError(f"{name}: no layout for {model}")
    return subckt, devices, capacitors


def assign_slots(devices):
    """The device of every slot: a unit's name, a reference device, or None for a tied-off dummy unit."""
    units = {}
    for name in devices:
        if name.startswith("xmubase"):
            units.setdefault("base", []).append((int(name[7:]), name))
        elif name.startswith("xmu"):
            bit, index = name[4:].split("u")
            units.setdefault(f"b{bit}", []).append((int(index), name))
    units = {group: [name for _, name in sorted(members)] for group, members in units.items()}
    if len(units.get("b0", [])) != 1:
        raise ValueError("bit 0 must be one unit, for the centre slot")
    slots = {CENTRE: units["b0"][0], **REFERENCE_SLOTS}

    # pair the other slots through the centre
    pairs = []
    for row in range(ARRAY_ROWS):
        for column in range(ARRAY_COLUMNS):
            mirror = (ARRAY_ROWS - 1 - row, ARRAY_COLUMNS - 1 - column)
            if (row, column) < mirror and (row, column) not in slots and mirror not in slots:
                pairs.append(((row, column), mirror))

    # give each bit pairs spread over the array, and the base's odd unit a dummy as its mirror
    counts, odd = {}, None
    for group, names in units.items():
        if group == "b0":
            continue
        counts[group] = len(names) // 2
        if len(names) % 2:
            if odd:
                raise ValueError("more than one group with an odd number of units")
            odd = group
    if odd:
        counts["odd"] = 1
    order = kit.spread(counts, sorted(counts))
    if len(order) != len(pairs):
        raise ValueError(f"{len(order)} pairs of units for {len(pairs)} pairs of slots")
    taken = {group: 0 for group in units}
    for (first, second), group in zip(pairs, order):
        if group == "odd":
            slots[first], slots[second] = units[odd][-1], None
            continue
        slots[first], slots[second] = units[group][taken[group]], units[group][taken[group] + 1]
        taken[group] += 2
    return slots


# unit array

class Array:
    def __init__(self, cell, devices, slots, x0, y0):
        self.cell, self.devices, self.slots = cell, devices, slots
        layout = cell.layout()
        self.shape = rows.finger_shape(layout, "nmos", 2.0, 2.0)
        self.pitch = kit.snap(self.shape["pitch"])
        self.tile = kit.snap(UNIT_FINGERS * self.pitch)
        self.x0, self.y0 = x0, y0
        self.row_pitch = kit.snap(BAR + 2 * CLEARANCE + 2.0)
        self.left = kit.snap(x0 - CLEARANCE - BAR)
        self.right = kit.snap(x0 + (ARRAY_COLUMNS + 2) * self.tile + self.shape["column"] + CLEARANCE + BAR)
        self.top = kit.snap(y0 + (ARRAY_ROWS + 2) * self.row_pitch + BAR)
        self.lanes = {}

    def slot_x(self, column):
        return kit.snap(self.x0 + (column + 1) * self.tile)

    def finger_bottom(self, row):
        """Diffusion bottom of a row, row -1 the dummy row on top and ARRAY_ROWS the one below."""
        return kit.snap(self.y0 + BAR + CLEARANCE + (ARRAY_ROWS - row) * self.row_pitch)

    def bus_y(self, row):
        return kit.snap(self.finger_bottom(row) - BUS_OFFSET)

    def strap_y(self, row):
        return kit.snap(self.finger_bottom(row) + 1.0)

    def add_lane(self, net, x, y):
        self.lanes.setdefault(net, []).append((kit.snap(x), kit.snap(y)))

    def draw(self):
        cell = self.cell
        for row in range(-1, ARRAY_ROWS + 1):
            bottom = self.finger_bottom(row)
            rail = kit.snap(bottom + 2.0 + CLEARANCE)
            kit.substrate_ring(cell, self.left, rail, self.right, rail + BAR, BAR)
            for column in range(-1, ARRAY_COLUMNS + 1):
                inside = 0 <= row < ARRAY_ROWS and 0 <= column < ARRAY_COLUMNS
                name = self.slots[(row, column)] if inside else None
                self.draw_slot(row, column, name, bottom, rail)
        kit.substrate_ring(cell, self.left, self.y0, self.right, self.top, BAR)

        # join the unit gates of each row on Metal2, around the reference slots
        edges = (kit.snap(self.left + BAR / 2), kit.snap(self.right - BAR / 2))
        for row in range(ARRAY_ROWS):
            y = self.bus_y(row)
            breaks = sorted(self.slot_x(column) for (slot_row, column) in REFERENCE_SLOTS if slot_row == row)
            if breaks:
                pieces = [(edges[0], breaks[0] - 0.3), (breaks[-1] + self.tile + 0.5, edges[1])]
            else:
                pieces = [edges]
            for low, high in pieces:
                kit.box(cell, "Metal2", low - 0.2, y - STRAP_WIDTH / 2, high + 0.2, y + STRAP_WIDTH / 2)
            for x in edges:
                kit.via(cell, "Metal2", "Metal3", x, y, along="x")
                self.add_lane("unit_gate", x, y)

    def draw_slot(self, row, column, name, bottom, rail):
        cell = self.cell
        x = self.slot_x(column)
        device = self.devices[name] if name else None
        fingers = range(UNIT_FINGERS)
        if name == "xmr":
            fingers = range(device.fingers)
        elif name == "xmf":
            fingers = range(UNIT_FINGERS - device.fingers, UNIT_FINGERS)
        if device and (device.fingers != len(fingers) or (device.finger_width, device.length) != (2.0, 2.0)):
            raise ValueError(f"{name}: expected fingers of 2u/2u, as the unit array draws them")

        # place fingers and contact their gates
        bus_y = self.bus_y(row)
        centres = []
        for index in fingers:
            placed = kit.finger(cell, "nmos", 2.0, 2.0, x + index * self.pitch, bottom)
            rows.gate_contact(cell, placed["gate"], bottom, bus_y)
            centres.append(sum(placed["gate"]) / 2)
        low, high = centres[0] - 0.25, centres[-1] + 0.25
        kit.box(cell, "Metal1", low, bus_y - BUS_WIDTH / 2, high, bus_y + BUS_WIDTH / 2)

        # sort the columns into rail and signal
        columns = [kit.snap(x + self.shape["column"] / 2 + index * self.pitch) for index in range(fingers[0], fingers[-1] + 2)]
        if device:
            nets = [device.source if index % 2 == 0 else device.drain for index in range(len(columns))]
            if name == "xmf":
                nets = [device.drain if index % 2 == 0 else device.source for index in range(len(columns))]
        else:
            nets = ["vss"] * len(columns)
        for cx, net in zip(columns, nets):
            if net == "vss":
                kit.box(cell, "Metal1", cx - 0.08, bottom + 2.0, cx + 0.08, rail + 0.1)

        # tie a dummy's gate to the bar below
        if device is None:
            stub = kit.snap(low + 0.3)
            kit.box(cell, "Metal1", stub - 0.08, bottom - CLEARANCE - 0.1, stub + 0.08, bus_y)
            return

        # strap the drain columns and give the drain its lane
        drains = [cx for cx, net in zip(columns, nets) if net == device.drain]
        strap = self.strap_y(row)
        for cx in drains:
            kit.box(cell, "Metal1", cx - 0.105, strap - 0.145, cx + 0.105, strap + 0.145)
            rows.via_cut(cell, "Via1", cx, strap)
        kit.box(cell, "Metal2", drains[0] - 0.15, strap - STRAP_WIDTH / 2, drains[-1] + 0.15, strap + STRAP_WIDTH / 2)
        lane = kit.snap(x + LANE_OFFSET[row])
        kit.via(cell, "Metal2", "Metal3", lane, strap, along="x")
        self.add_lane(device.drain, lane, strap)

        # join the gate: the reference diode to its drain, its copy to the reference, bit 0 to the row above
        if name == "xmr":
            for cx in drains:
                kit.box(cell, "Metal1", cx - 0.08, bus_y, cx + 0.08, bottom)
        elif name == "xmf":
            gate = kit.snap(x + REFERENCE_GATE_OFFSET)
            kit.via(cell, "Metal1", "Metal3", gate, bus_y, along="x")
            self.add_lane(device.gate, gate, bus_y)
        elif (row, column) == CENTRE:
            gate = kit.snap(x + GATE_LANE_OFFSET)
            kit.via(cell, "Metal1", "Metal3", gate, bus_y, along="x")
            kit.via(cell, "Metal2", "Metal3", gate, self.bus_y(row - 1), along="x")
            kit.box(cell, "Metal3", gate - LANE_WIDTH / 2, bus_y, gate + LANE_WIDTH / 2, self.bus_y(row - 1))
        else:
            rows.via_cut(cell, "Via1", x + LANE_OFFSET[1], bus_y)


# switches above the array

def draw_switches(cell, array, devices, slots, y0):
    """One row of switches above the array, each above its unit's slot. Returns the Metal2 lines of the row
    by net, each as (y, leftmost x), and the top of the row."""
    shape = None
    drain_strap = kit.snap(y0 + 0.8)
    bottom = kit.snap(drain_strap + 0.6)
    common_y = None
    lines = {}
    gate_nets = sorted({devices["xms" + name[3:]].gate for name in slots.values() if name and name.startswith("xmu")},
                       key=lambda net: (net == "vdd", net))
    for (row, column), name in sorted(slots.items()):
        if not name or not name.startswith("xmu"):
            continue
        switch = devices["xms" + name[3:]]
        unit = devices[name]
        if switch.source != unit.drain or switch.drain != "common":
            raise ValueError(f"{switch.name}: expected it between common and the drain of {name}")
        width, length = switch.finger_width, switch.length
        if shape is None:
            shape = rows.finger_shape(cell.layout(), "nmos", width, length)
            common_y = kit.snap(bottom + width / 2)
            gate_y = kit.snap(bottom + width + BUS_OFFSET)
            line_y = {net: kit.snap(gate_y + 0.8 + index * BUS_PITCH) for index, net in enumerate(gate_nets)}
        x = kit.snap(array.slot_x(column) + SWITCH_OFFSET[row])

        # place fingers, with the drain of the unit on the outer columns
        centres = []
        for index in range(switch.fingers):
            placed = kit.finger(cell, "nmos", width, length, x + index * shape["pitch"], bottom)
            rows.gate_contact(cell, placed["gate"], bottom + width, gate_y)
            centres.append(sum(placed["gate"]) / 2)
        columns = [kit.snap(x + shape["column"] / 2 + index * shape["pitch"]) for index in range(switch.fingers + 1)]
        if not switch.source_outer or switch.fingers % 2:
            raise ValueError(f"{switch.name}: expected an even finger count with the source outside")

        # strap the unit side below the switch and take the lane from the array
        lane = kit.snap(array.slot_x(column) + LANE_OFFSET[row])
        outer = columns[0::2]
        for cx in outer:
            kit.box(cell, "Metal1", cx - 0.08, drain_strap, cx + 0.08, bottom + 0.1)
            kit.box(cell, "Metal1", cx - 0.105, drain_strap - 0.145, cx + 0.105, drain_strap + 0.145)
            rows.via_cut(cell, "Via1", cx, drain_strap)
        low, high = min(outer[0] - 0.15, lane - 0.145), max(outer[-1] + 0.15, lane + 0.145)
        kit.box(cell, "Metal2", low, drain_strap - STRAP_WIDTH / 2, high, drain_strap + STRAP_WIDTH / 2)
        kit.via(cell, "Metal2", "Metal3", lane, drain_strap, along="x")
        ends = [y for x_lane, y in array.lanes[unit.drain] if x_lane == lane]
        if len(ends) != 1:
            raise ValueError(f"{name}: no single drain lane at x {lane}")
        kit.box(cell, "Metal3", lane - LANE_WIDTH / 2, ends[0] - 0.145, lane + LANE_WIDTH / 2, drain_strap + 0.145)

        # contact the common columns to the row's common line
        for cx in columns[1::2]:
            kit.box(cell, "Metal1", cx - 0.105, common_y - 0.145, cx + 0.105, common_y + 0.145)
            rows.via_cut(cell, "Via1", cx, common_y)
        lines.setdefault("common", (common_y, x))

        # run the gate bus up to the line of its bit
        kit.box(cell, "Metal1", centres[0] - 0.25, gate_y - BUS_WIDTH / 2, centres[-1] + 0.25, gate_y + BUS_WIDTH / 2)
        stub = kit.snap((centres[0] + centres[-1]) / 2)
        target = line_y[switch.gate]
        kit.box(cell, "Metal1", stub - 0.08, gate_y, stub + 0.08, target)
        kit.box(cell, "Metal1", stub - 0.105, target - 0.145, stub + 0.105, target + 0.145)
        rows.via_cut(cell, "Via1", stub, target)
        first = lines.get(switch.gate, (target, stub))
        lines[switch.gate] = (target, min(first[1], stub))
    top = kit.snap(max(line_y.values()) + 0.8)
    return lines, top


# filter capacitors

def draw_capacitors(cell, names, x0, top):
    """The capacitors in rows of three below top, their top plates joined on TopMetal1.
    Returns the top plates' boxes."""
    layout = cell.layout()
    variant = layout.create_cell("cmim", "SG13_dev", {"w": kit.microns(CAPACITOR_SIDE), "l": kit.microns(CAPACITOR_SIDE)})
    if variant is None:
        raise RuntimeError("library SG13_dev gave no cmim; is KLAYOUT_PATH set to the kit?")
    origin = variant.bbox_per_layer(layout.layer(36, 0))
    plates = []
    for index, name in enumerate(names):
        column, row = index % 3, index // 3
        x = kit.snap(x0 + column * CAPACITOR_PITCH)
        y = kit.snap(top - (row + 1) * CAPACITOR_PITCH)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(kit.dbu(x) - origin.left, kit.dbu(y) - origin.bottom)))
        plates.append((x + 0.41, y + 0.41, x + CAPACITOR_SIDE - 0.41, y + CAPACITOR_SIDE - 0.41))
        print(f"  {name}: at x {x:.2f} y {y:.2f}")

    # bridge the top plates across the gaps
    metal = layout.layer(*TOP_METAL)
    for index, (x1, y1, x2, y2) in enumerate(plates):
        for other in plates[index + 1:]:
            if abs(other[1] - y1) < 1e-6 and abs(other[0] - x2 - 2.02) < 0.01:
                middle = (y1 + y2) / 2
                cell.shapes(metal).insert(pya.Box(kit.dbu(x2 - 1), kit.dbu(middle - 5), kit.dbu(other[0] + 1), kit.dbu(middle + 5)))
            if abs(other[0] - x1) < 1e-6 and abs(y1 - other[3] - 2.02) < 0.01:
                middle = (x1 + x2) / 2
                cell.shapes(metal).insert(pya.Box(kit.dbu(middle - 5), kit.dbu(other[3] - 1), kit.dbu(middle + 5), kit.dbu(y1 + 1)))
    return plates


def top_via(cell, x, y):
    """A Metal5 and TopMetal1 pad of 3 um with four TopVia1 cuts, centred on (x, y)."""
    layout = cell.layout()
    kit.box(cell, "Metal5", x - 1.5, y - 1.5, x + 1.5, y + 1.5)
    cell.shapes(layout.layer(*TOP_METAL)).insert(pya.Box(kit.dbu(x - 1.5), kit.dbu(y - 1.5), kit.dbu(x + 1.5), kit.dbu(y + 1.5)))
    for dx in (-0.45, 0.45):
        for dy in (-0.45, 0.45):
            cell.shapes(layout.layer(*TOP_VIA)).insert(
                pya.Box(kit.dbu(x + dx - 0.21), kit.dbu(y + dy - 0.21), kit.dbu(x + dx + 0.21), kit.dbu(y + dy + 0.21)))


# assembly

def choose_verticals(nets, spans, taken=()):
    """A Metal5 x for each net within its track's span, the verticals kept a pitch apart."""
    chosen = {}
    for net in sorted(nets, key=lambda net: spans[net][1] - spans[net][0]):
        low, high = spans[net]
        centre = (low + high) / 2
        places = sorted((kit.snap(low + step * 0.05) for step in range(int((high - low) / 0.05) + 1)),
                        key=lambda x: abs(x - centre))
        for x in places:
            if all(abs(x - other) >= VERTICAL_PITCH for other in list(chosen.values()) + list(taken)):
                chosen[net] = x
                break
        else:
            raise ValueError(f"no Metal5 vertical for {net} in {low:.2f} to {high:.2f}")
    return chosen


def main():
    output = globals().get("output") or os.path.join(ROOT, "build", "gds", "vco_dac.gds")
    subckt, devices, capacitors = read_netlist()
    ports = subckt["ports"]

    # check that every device has a place
    slots = assign_slots(devices)
    in_rows = [name for _, _, groups in ROWS for group in groups for name in group] + [BESIDE]
    in_array = [name for name in slots.values() if name]
    switches = ["xms" + name[3:] for name in in_array if name.startswith("xmu")]
    drawn = sorted(in_rows + in_array + switches)
    if drawn != sorted(devices) or len(set(drawn)) != len(drawn):
        missing = sorted(set(devices) - set(drawn))
        extra = sorted(set(drawn) - set(devices))
        raise ValueError(f"drawn and netlist differ: not drawn {missing}, not in the netlist {extra}")
    for row in range(ARRAY_ROWS):
        print("  " + " ".join(f"{(slots[(row, column)] or "dummy").removeprefix("xm"):>7}" for column in range(ARRAY_COLUMNS)))

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_dac")

    # draw the bias, logic and dummies in rows
    # common and feed leave the rows for the array, so they are passed as ports and their labels removed after.
    inner = ["common", "feed", "unit_gate"]
    tracks, spans = rows.draw_block(top, {name: devices[name] for name in in_rows}, ports + inner, 0.0, ROWS,
                                    BESIDE, (), QUIET)
    rows_box = top.dbbox()
    print(f"  rows {rows_box.width():.2f} x {rows_box.height():.2f} um")

    # draw the unit array above the rows, a bus field between them
    shared = ["unit_gate", "iref", "feed", "common", "vdd", "b0", "b1", "b2", "b3", "b4"]
    bus_bottom = kit.snap(rows_box.top + WELL_CLEARANCE + 0.5)
    bus_y = {net: kit.snap(bus_bottom + index * BUS_PITCH) for index, net in enumerate(shared)}
    array_y = kit.snap(bus_y[shared[-1]] + 1.0)
    print("drawing the unit array")
    array = Array(top, devices, slots, -1.1, array_y)
    array.draw()
    print(f"  array {array.right - array.left:.2f} x {array.top - array.y0:.2f} um")

    # draw the switches above it
    print("drawing the switches")
    lines, switch_top = draw_switches(top, array, devices, slots, array.top)

    # take the array's lanes down to the bus field
    print("routing")
    landings = {net: [] for net in shared}
    for net in ("iref", "feed"):
        for x, y in array.lanes[net]:
            kit.box(top, "Metal3", x - LANE_WIDTH / 2, bus_y[net] - 0.145, x + LANE_WIDTH / 2, y + 0.145)
            landings[net].append(x)
    left_lane, right_lane = sorted({x for x, _ in array.lanes["unit_gate"]})
    for x in (left_lane, right_lane):
        high = max(y for lane, y in array.lanes["unit_gate"] if lane == x)
        kit.box(top, "Metal3", x - LANE_WIDTH / 2, bus_y["unit_gate"] - 0.145, x + LANE_WIDTH / 2, high + 0.145)
        landings["unit_gate"].append(x)

    # take the switch lines down the right side
    for index, net in enumerate(["common", "b0", "b1", "b2", "b3", "b4", "vdd"]):
        if net not in lines:
            raise ValueError(f"the switch row has no {net} line")
        y, first = lines[net]
        x = kit.snap(array.right + 0.8 + index * LANE_PITCH * 1.5)
        kit.box(top, "Metal2", first - 0.2, y - STRAP_WIDTH / 2, x + 0.2, y + STRAP_WIDTH / 2)
        kit.via(top, "Metal2", "Metal3", x, y, along="x")
        kit.box(top, "Metal3", x - LANE_WIDTH / 2, bus_y[net] - 0.145, x + LANE_WIDTH / 2, y + 0.145)
        landings[net].append(x)
    lane_right = kit.snap(array.right + 0.8 + 6 * LANE_PITCH * 1.5)
    for net, xs in landings.items():
        for x in xs:
            kit.via(top, "Metal3", "Metal4", x, bus_y[net], along="y")

    # join the rows' tracks to the bus field on Metal5
    verticals = choose_verticals(shared, {net: spans[net] for net in shared})
    for net, x in verticals.items():
        kit.via(top, "Metal4", "Metal5", x, tracks[net], along="y")
        kit.via(top, "Metal4", "Metal5", x, bus_y[net], along="y")
        low = tracks[net] if net != "unit_gate" else -CAPACITOR_STRIP / 2
        kit.box(top, "Metal5", x - 0.15, low - 0.145, x + 0.15, bus_y[net] + 0.145)
        landings[net].append(x)
    for net, xs in landings.items():
        kit.box(top, "Metal4", min(xs) - 0.3, bus_y[net] - 0.15, max(xs) + 0.3, bus_y[net] + 0.15)

    # draw the filter capacitors below the rows and reach the unit gate line from their top plates
    print("drawing the filter capacitors")
    plates = draw_capacitors(top, capacitors, -2.0, -CAPACITOR_STRIP)
    x_gate = verticals["unit_gate"]
    reach = next((plate for plate in plates if plate[0] + 2 <= x_gate <= plate[2] - 2), None)
    if reach is None:
        raise ValueError(f"the unit gate vertical at x {x_gate} stands over no capacitor")
    top_via(top, x_gate, -CAPACITOR_STRIP / 2)
    top.shapes(layout.layer(*TOP_METAL)).insert(
        pya.Box(kit.dbu(x_gate - 1.5), kit.dbu(reach[3] - 1), kit.dbu(x_gate + 1.5), kit.dbu(-CAPACITOR_STRIP / 2)))

    # tie the capacitors' plate to a substrate bar under the rows
    right = kit.snap(max(rows_box.right + WELL_CLEARANCE + BAR, array.right, lane_right + 1.0) + 1.0)
    kit.substrate_ring(top, array.left, -1.0, right, 0.0, 1.0)
    plate_right = -2.0 + 3 * CAPACITOR_PITCH - 1.0
    for x in [kit.snap(array.left + 3 + step * 12.0) for step in range(40)]:
        if abs(x - x_gate) < 4.0 or x > min(right - 2, plate_right):
            continue
        kit.via(top, "Metal1", "Metal5", x, -0.5, along="y")
        kit.box(top, "Metal5", x - 0.5, -CAPACITOR_STRIP - 1.5, x + 0.5, -0.355)

    # enclose everything in one substrate ring
    kit.substrate_ring(top, array.left, 0.0, right, kit.snap(switch_top + BAR), BAR)

    # drop the contacts of one ring that crowd those of another where the rings overlap
    cut = kit.layer(layout, "Cont")
    kept, dropped = {}, 0
    for shape in list(top.shapes(cut).each()):
        area = shape.bbox()
        cell_key = (area.left // 1000, area.bottom // 1000)
        near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1) for other in kept.get((cell_key[0] + dx, cell_key[1] + dy), [])]
        if any(area.enlarged(kit.dbu(kit.CONT_SPACE) - 1, kit.dbu(kit.CONT_SPACE) - 1).overlaps(other) for other in near):
            top.shapes(cut).erase(shape)
            dropped += 1
        else:
            kept.setdefault(cell_key, []).append(area)
    print(f"  {dropped} crowded ring contacts dropped")

    # keep only the ports' labels
    for label_layer in [kit.layer(layout, metal, kit.LABEL_PURPOSE) for metal in kit.METALS]:
        for shape in list(top.shapes(label_layer).each()):
            if shape.is_text() and shape.text.string not in ports:
                top.shapes(label_layer).erase(shape)

    box = top.dbbox()
    print(f"vco_dac {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


main()
