# Row layouts of small analog blocks
# A block is drawn from its netlist in four rows, two PMOS rows above two NMOS rows, each pair with its rails
# outside. Each row holds groups of devices (fingers, gate bus, diffusion straps and rail ties), and every net is
# routed on a vertical Metal3 lane from its pin to a Metal4 track. A block may have one resistor beside its NMOS rows.

import bisect
import os
import statistics

import pya

import kit

RAILS = {"nmos": "vss", "pmos": "vdd"}

BUS_OFFSET = 0.35
BUS_WIDTH = 0.21
POLY_PAD = 0.3
STRAP_WIDTH = 0.26
ISLAND_GAP = 0.3
UNIT_GAP = 0.6
UNIT_MARGIN = 0.3
RAIL_CLEARANCE = 1.0
FACING_GAP = 1.6
BAR = 0.5
WELL_CLEARANCE = 1.0
WELL_ENCLOSURE = 0.31
RESISTOR_END = 0.61
TIE_HEIGHT = 1.0
LANE_WIDTH = 0.26
LANE_PITCH = 0.6
LANE_EDGE = 0.3
LANE_CLEARANCE = 0.3
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
SEGMENT_SPACING = 2.0
APART_PITCHES = 6
OUTSIDE_STRAP = 0.5
MAX_SPARE = 12.0


# netlist

class Resistor:
    def __init__(self, element):
        name, nodes, model, params = element
        if len(nodes) != 3 or model != "rppd":
            raise ValueError(f"{name}: expected a three-terminal rppd, found {model} on {nodes}")
        if kit.value(params.get("m", "1")) != 1:
            raise ValueError(f"{name}: m= is not drawn; repeat the resistor instead")
        self.name, self.ends, self.body = name, nodes[:2], nodes[2]
        self.width = kit.snap(kit.value(params["w"]) * 1e6)
        self.length = kit.snap(kit.value(params["l"]) * 1e6)
        self.bends = int(kit.value(params.get("b", "0")))


def read_devices(subckt):
    devices = {}
    for element in subckt["elements"]:
        if element[0].startswith("xm"):
            devices[element[0]] = kit.Mos(element)
        elif element[0].startswith("xr"):
            devices[element[0]] = Resistor(element)
        else:
            raise ValueError(f"{element[0]}: no layout for {element[2]}")
    return devices


# finger order

def centroid_units(units, order):
    """A palindrome of two-finger units, so every device of the group has its centroid in the middle."""
    odd = [name for name in order if units[name] % 2]
    if len(odd) > 1:
        raise ValueError(f"{' '.join(order)}: more than one device with an odd number of finger pairs")
    half = kit.spread({name: units[name] // 2 for name in order if units[name] >= 2}, order)
    return half + odd + half[::-1]


def column_nets(fingers, devices, start, rail):
    nets = [start]
    for name in fingers:
        if name is None:
            if nets[-1] != rail:
                raise ValueError(f"a dummy beside {nets[-1]} would not be tied off to {rail}")
            nets.append(rail)
            continue
        nets.append(kit.diffusion_after(devices[name], nets[-1]))
    return nets


def plan_pair(names, devices, rail):
    """One island of two one-finger devices on different gates that share a diffusion net, such as a series stack
    or the two parallel devices of a NOR. The shared net is the middle column, a signal net before the rail."""
    first, second = (devices[name] for name in names)
    if first.fingers != 1 or second.fingers != 1:
        raise ValueError(f"{' '.join(names)}: devices on different gates must have one finger each")
    if (first.finger_width, first.length) != (second.finger_width, second.length):
        raise ValueError(f"{' '.join(names)}: devices on different gates must have the same finger")
    shared = {first.drain, first.source} & {second.drain, second.source}
    if not shared:
        raise ValueError(f"{' '.join(names)} share no diffusion net")
    middle = min(sorted(shared), key=lambda net: net == rail)
    start = first.source if first.drain == middle else first.drain
    return [(list(names), column_nets(names, devices, start, rail), first.finger_width, first.length)]


def plan_islands(names, devices, rail, dummies=()):
    """Islands of abutted fingers: (fingers, column nets, finger width, length). A dummy is None.
    Parallel devices of one finger each share one island, their fingers in the order given."""
    if len(names) == 2 and devices[names[0]].gate != devices[names[1]].gate:
        return plan_pair(names, devices, rail)
    if len(names) > 1 and all(devices[name].fingers == 1 for name in names) and \
            len({(devices[name].drain, devices[name].gate, devices[name].source) for name in names}) == 1:
        device = devices[names[0]]
        start = device.source
        sequence = [list(names)]
    elif len(names) == 1:
        device = devices[names[0]]
        fingers = [device.name] * device.fingers
        start = device.source
        if device.fingers % 2 == 0 and not device.source_outer:
            start = device.drain
        if device.fingers % 2 and device.drain == rail:
            start = device.drain
        sequence = [fingers]
    else:
        shared = set.intersection(*({devices[name].drain, devices[name].source} for name in names))
        if len(shared) != 1:
            raise ValueError(f"{' '.join(names)} share no single diffusion net")
        start = shared.pop()
        for name in names:
            if devices[name].fingers % 2:
                raise ValueError(f"{name}: an odd finger count does not fit two-finger units")
            if devices[name].source != start:
                raise ValueError(f"{name}: the shared diffusion net {start} is not its source")
        units = centroid_units({name: devices[name].fingers // 2 for name in names}, names)
        print(f"  {' '.join(names)}: finger pairs {' '.join(units)}")
        sequence = []
        for name in units:
            shape = (devices[name].finger_width, devices[name].length)
            if sequence and (devices[sequence[-1][-1]].finger_width, devices[sequence[-1][-1]].length) == shape:
                sequence[-1] += [name, name]
            else:
                sequence.append([name, name])
    if any(name in dummies for name in names):
        sequence[0].insert(0, None)
        sequence[-1].append(None)
    islands = []
    for fingers in sequence:
        real = devices[next(name for name in fingers if name is not None)]
        first = rail if fingers[0] is None else start
        islands.append((fingers, column_nets(fingers, devices, first, rail), real.finger_width, real.length))
    return islands


# drawing helpers

def via_cut(cell, name, x, y):
    kit.box(cell, name, x - kit.VIA / 2, y - kit.VIA / 2, x + kit.VIA / 2, y + kit.VIA / 2)


def gate_contact(cell, gate, edge, y):
    left, right = gate
    centre = (left + right) / 2
    kit.box(cell, "GatPoly", left, edge, right, y)
    half = max(POLY_PAD, right - left) / 2
    kit.box(cell, "GatPoly", centre - half, y - POLY_PAD / 2, centre + half, y + POLY_PAD / 2)
    kit.box(cell, "Cont", centre - kit.CONT / 2, y - kit.CONT / 2, centre + kit.CONT / 2, y + kit.CONT / 2)


def finger_shape(layout, kind, width, length, cache={}):
    key = (kind, width, length)
    if key not in cache:
        probe = layout.create_cell("probe")
        placed = kit.finger(probe, kind, width, length, 0, 0)
        layout.delete_cell(probe.cell_index())
        column = 2 * placed["columns"][0]
        pitch = placed["columns"][1] - placed["columns"][0]
        cache[key] = {"column": column, "pitch": pitch, "span": pitch + column, "gate": placed["gate"]}
    return cache[key]


class Pin:
    def __init__(self, net, metal, y, low, high, owner):
        self.net, self.metal, self.y, self.low, self.high, self.owner = net, metal, kit.snap(y), low, high, owner
        self.x = None


class Unit:
    """One group of devices drawn in place: fingers, gate bus, diffusion straps and rail ties."""

    def __init__(self, layout, names, devices, ports, kind, rail_side, dummies=(), apart={}):
        self.layout, self.names, self.devices, self.apart = layout, names, devices, apart
        self.kind, self.rail, self.rail_side = kind, RAILS[kind], rail_side
        self.resistor = isinstance(devices[names[0]], Resistor)
        if self.resistor:
            self.islands = []
            device = devices[names[0]]
            self.extent = device.width + 0.4
            self.height = device.length + 0.5
            self.pin_count = sum(1 for net in device.ends if net != self.rail)
        else:
            self.islands = plan_islands(names, devices, self.rail, dummies)
            self.shapes = [finger_shape(layout, kind, width, length) for _, _, width, length in self.islands]
            self.extent = sum(len(fingers) * shape["pitch"] + shape["column"]
                              for (fingers, _, _, _), shape in zip(self.islands, self.shapes))
            self.extent += ISLAND_GAP * (len(self.islands) - 1)
            self.height = max(width for _, _, width, _ in self.islands)
            gates = list(dict.fromkeys(devices[name].gate for fingers, _, _, _ in self.islands
                                       for name in fingers if name is not None))
            if len(gates) != 1 and len(names) != 2:
                raise ValueError(f"{' '.join(names)}: one gate net a group, or a pair, found {sorted(gates)}")
            self.gate_nets = gates

            # strap the diffusion nets
            # A stack's inner node reaches no other device, so it gets no strap and no lane.
            beyond = set(ports)
            for name, device in devices.items():
                if name not in names:
                    beyond |= {device.body, *device.ends} if isinstance(device, Resistor) else \
                        {device.drain, device.gate, device.source, device.body}
            columns = [net for _, nets, _, _ in self.islands for net in nets]
            self.strap_nets = [net for net in dict.fromkeys(columns)
                               if net != self.rail and (net in beyond or columns.count(net) > 1)]
            self.pin_count = len(self.strap_nets) + len(self.gate_nets)
        self.width = kit.snap(max(self.extent + 2 * UNIT_MARGIN, self.pin_count * LANE_PITCH + 2 * LANE_EDGE))
        self.pins = []

    def draw(self, cell, x0, gate_edge, rail_y):
        """gate_edge is the diffusion edge on the gate side, rail_y the near edge of the rail's metal."""
        self.x0, self.x1 = x0, x0 + self.width
        if self.resistor:
            return self.draw_resistor(cell, gate_edge, rail_y)
        inward = 1 if self.rail_side == "top" else -1
        bus_y = gate_edge - inward * BUS_OFFSET
        x = kit.snap(x0 + (self.width - self.extent) / 2)
        columns, gate_centres = [], []

        # place fingers
        for (fingers, nets, width, length), shape in zip(self.islands, self.shapes):
            bottom = gate_edge if inward > 0 else gate_edge - width
            rail_edge = bottom + width if inward > 0 else bottom
            for index, name in enumerate(fingers):
                placed = kit.finger(cell, self.kind, width, length, x, bottom)
                if index == 0:
                    columns.append((placed["columns"][0], nets[0], rail_edge))
                columns.append((placed["columns"][1], nets[index + 1], rail_edge))
                if name is None:
                    self.tie_dummy(cell, placed, rail_edge + inward * BUS_OFFSET, rail_edge)
                else:
                    gate_contact(cell, placed["gate"], gate_edge, bus_y)
                    gate_centres.append(sum(placed["gate"]) / 2)
                x += shape["pitch"]
            x += shape["column"] + ISLAND_GAP
        x0_bus, x1_bus = self.x0 + 0.05, self.x1 - 0.05

        # draw the gate bus
        owner = " ".join(self.names)
        if len(self.gate_nets) == 1:
            kit.box(cell, "Metal1", x0_bus, bus_y - BUS_WIDTH / 2, x1_bus, bus_y + BUS_WIDTH / 2)
            self.pins.append(Pin(self.gate_nets[0], "Metal1", bus_y, self.x0 + LANE_EDGE, self.x1 - LANE_EDGE, owner))
        else:
            self.split_bus(cell, gate_centres, bus_y, x0_bus, x1_bus)

        # tie rail columns to the rail
        for cx, net, rail_edge in columns:
            if net == self.rail:
                kit.box(cell, "Metal1", cx - 0.08, rail_edge, cx + 0.08, rail_y + inward * 0.1)

        # strap the other diffusion nets on Metal2
        # A strap kept apart from the group's gate net runs beyond the diffusion on the rail side, so that it
        # crosses no gate of that net.
        narrow = min(width for _, _, width, _ in self.islands)
        count = len(self.strap_nets)
        if count and narrow / count < STRAP_WIDTH + 0.22:
            raise ValueError(f"{' '.join(self.names)}: {count} straps do not fit on {narrow} um fingers")
        outside = any(spacing(net, gate, 1, self.apart) > 1 for net in self.strap_nets for gate in self.gate_nets)
        if outside and (count != 1 or any(None in fingers for fingers, _, _, _ in self.islands)):
            raise ValueError(f"{' '.join(self.names)}: only a single strap and no dummy fit beyond the diffusion")
        for index, net in enumerate(self.strap_nets):
            y = kit.snap(gate_edge + inward * narrow * (2 * index + 1) / (2 * count))
            if outside:
                y = kit.snap(gate_edge + inward * (self.height + OUTSIDE_STRAP))
            for cx, column_net, rail_edge in columns:
                if column_net == net:
                    if outside:
                        kit.box(cell, "Metal1", cx - 0.08, min(rail_edge, y), cx + 0.08, max(rail_edge, y))
                    kit.box(cell, "Metal1", cx - 0.105, y - 0.145, cx + 0.105, y + 0.145)
                    via_cut(cell, "Via1", cx, y)
            kit.box(cell, "Metal2", x0_bus, y - STRAP_WIDTH / 2, x1_bus, y + STRAP_WIDTH / 2)
            self.pins.append(Pin(net, "Metal2", y, self.x0 + LANE_EDGE, self.x1 - LANE_EDGE, owner))

    def split_bus(self, cell, gate_centres, bus_y, x0_bus, x1_bus):
        """A pair's bus in two halves, the left gate's running left and the right gate's running right.
        Each half ends just past its contact, and its lanes stay where a via's pad lies wholly on it."""
        left, right = gate_centres
        reach = kit.CONT / 2 + kit.ENDCAP
        inset = reach - kit.VIA / 2 - kit.ENDCAP
        owner = " ".join(self.names)
        kit.box(cell, "Metal1", x0_bus, bus_y - BUS_WIDTH / 2, left + reach, bus_y + BUS_WIDTH / 2)
        kit.box(cell, "Metal1", right - reach, bus_y - BUS_WIDTH / 2, x1_bus, bus_y + BUS_WIDTH / 2)
        self.pins.append(Pin(self.gate_nets[0], "Metal1", bus_y, self.x0 + LANE_EDGE, kit.snap(left + inset), owner))
        self.pins.append(Pin(self.gate_nets[1], "Metal1", bus_y, kit.snap(right - inset), self.x1 - LANE_EDGE, owner))

    def tie_dummy(self, cell, placed, y, rail_edge):
        gate_contact(cell, placed["gate"], rail_edge, y)
        left, right = placed["columns"]
        kit.box(cell, "Metal1", left - 0.08, y - BUS_WIDTH / 2, right + 0.08, y + BUS_WIDTH / 2)

    def draw_resistor(self, cell, gate_edge, rail_y):
        device = self.devices[self.names[0]]
        inward = 1 if self.rail_side == "top" else -1
        x = kit.snap(self.x0 + (self.width - device.width) / 2)
        body = gate_edge if inward > 0 else gate_edge - device.length
        heads = kit_resistor(cell, device, x, body, 1)
        rail_head, other_head = (heads[1], heads[0]) if inward > 0 else heads

        # tie a rail end straight to the rail
        if self.rail in device.ends:
            net = device.ends[1] if device.ends[0] == self.rail else device.ends[0]
            kit.box(cell, "Metal1", rail_head[0], rail_head[1], rail_head[2], rail_y + inward * 0.1)
            self.pins.append(head_pin(net, other_head, self.names[0]))
            return

        # pin both signal ends on their heads
        for net, head in zip(device.ends, (rail_head, other_head)):
            self.pins.append(head_pin(net, head, self.names[0]))


def head_pin(net, head, owner):
    left, centre, right = head
    return Pin(net, "Metal1", centre, left + 0.2, right - 0.2, owner)


def kit_resistor(cell, device, x, y, segments):
    """An rppd of the kit, its body's lower left corner at (x, y), in the given number of series segments.
    Returns its two free heads, bottom one first, each as (left, centre y, right) of its Metal1."""
    params = {"w": f"{device.width:g}u", "l": f"{kit.snap(device.length / segments):g}u", "b": device.bends,
              "NumberOfSegments": segments, "SegmentConnection": "Serial", "SegmentSpacing": f"{SEGMENT_SPACING:g}u"}
    layout = cell.layout()
    variant = layout.create_cell("rppd", "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"library SG13_dev gave no rppd for {params}; is KLAYOUT_PATH set to the kit?")
    origin = variant.bbox_per_layer(layout.layer(128, 0))
    cell.insert(pya.CellInstArray(variant.cell_index(),
                                  pya.Trans(kit.dbu(kit.snap(x)) - origin.left, kit.dbu(kit.snap(y)) - origin.bottom)))

    # find the free heads among the pins of the segments
    # Serial segments are joined at the top and the bottom in turn, so the last one ends at the bottom when the count is even.
    pins = []
    iterator = variant.begin_shapes_rec(layout.layer(8, 2))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            area = iterator.shape().bbox().transformed(iterator.trans())
            pins.append((kit.snap(x + (area.left - origin.left) / 1000), kit.snap(y + (area.center().y - origin.bottom) / 1000),
                         kit.snap(x + (area.right - origin.left) / 1000)))
        iterator.next()
    pins = sorted(set(pins))
    if len(pins) != 2 * segments:
        raise RuntimeError(f"rppd of {segments} segments has {len(pins)} head pins")
    first = min(pins[:2], key=lambda pin: pin[1])
    last = sorted(pins[-2:], key=lambda pin: pin[1])[0 if segments % 2 == 0 else 1]
    return first, last


# routing

def spacing(net, other, pitch, apart):
    """The least distance between the routes of two nets, APART_PITCHES pitches for a pair kept apart."""
    if other in apart.get(net, ()) or net in apart.get(other, ()):
        return APART_PITCHES * pitch
    return pitch


def assign_tracks(pins, ports, apart={}):
    """One Metal4 track a net near the middle of its pins, nets with overlapping spans kept a pitch apart."""
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    tracks = {}
    order = sorted(nets, key=lambda net: -(max(p.high for p in nets[net]) - min(p.low for p in nets[net])))
    for net in order:
        members = nets[net]
        if len(members) < 2 and net not in ports:
            raise ValueError(f"net {net} has one pin and is no port")
        low, high = min(p.low for p in members) - 0.5, max(p.high for p in members) + 0.5
        wanted = kit.snap(statistics.median(p.y for p in members))
        for step in range(400):
            y = kit.snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            clash = any(abs(y - ty) < spacing(net, other, TRACK_PITCH, apart) and low < th and tl < high
                        for other, (ty, tl, th) in tracks.items())
            if not clash:
                break
        else:
            raise ValueError(f"no free track for {net}")
        tracks[net] = (y, low, high)
    return {net: value[0] for net, value in tracks.items()}


class NoLane(ValueError):
    pass


def assign_lanes(pins, tracks, apart={}):
    """A vertical Metal3 lane for every pin, within its own span and clear of every lane that overlaps it in y.
    The pin with the fewest free places left goes first, the longer lane first among equals, and it takes the
    place that blocks the fewest places of the lanes beside it."""
    reach, free = {}, {}
    for pin in pins:
        low, high = lane_extent(pin.y, tracks[pin.net])
        reach[id(pin)] = (low - LANE_CLEARANCE / 2, high + LANE_CLEARANCE / 2)
        places = {kit.snap(pin.low + step * 0.05) for step in range(int((pin.high - pin.low) / 0.05) + 1)}
        free[id(pin)] = sorted(x for x in places if x <= pin.high + 1e-9)
    pending = list(pins)
    while pending:
        pin = min(pending, key=lambda p: (len(free[id(p)]), reach[id(p)][0] - reach[id(p)][1]))
        if not free[id(pin)]:
            raise NoLane(f"no free lane for {pin.net} of {pin.owner}")
        pending.remove(pin)
        bottom, top = reach[id(pin)]
        beside = [other for other in pending if reach[id(other)][0] < top and bottom < reach[id(other)][1]]

        # take the least blocking place, nearest the middle among equals
        def blocked(x):
            return sum(bisect.bisect_right(free[id(other)], x + spacing(pin.net, other.net, LANE_PITCH, apart) - 1e-9)
                       - bisect.bisect_left(free[id(other)], x - spacing(pin.net, other.net, LANE_PITCH, apart) + 1e-9)
                       for other in beside)

        centre = (pin.low + pin.high) / 2
        pin.x = min(free[id(pin)], key=lambda x: (blocked(x), abs(x - centre), x))
        for other in beside:
            distance = spacing(pin.net, other.net, LANE_PITCH, apart)
            free[id(other)] = [x for x in free[id(other)] if abs(x - pin.x) >= distance - 1e-9]


def lane_extent(y, track_y):
    """The drawn Metal3 of a lane, which covers the via pads at both ends and meets the minimum area."""
    low, high = min(y, track_y) - 0.145, max(y, track_y) + 0.145
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    return low, high


def draw_routes(cell, pins, tracks):
    for pin in pins:
        y, ty = pin.y, tracks[pin.net]
        kit.via(cell, pin.metal, "Metal3", pin.x, y, along="x")
        kit.via(cell, "Metal3", "Metal4", pin.x, ty, along="y")
        low, high = lane_extent(y, ty)
        kit.box(cell, "Metal3", pin.x - LANE_WIDTH / 2, low, pin.x + LANE_WIDTH / 2, high)
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, (low, high) in spans.items():
        if high - low < 1.0:
            high = low + 1.0
        kit.box(cell, "Metal4", low - 0.2, tracks[net] - TRACK_WIDTH / 2, high + 0.2, tracks[net] + TRACK_WIDTH / 2)
    return spans


# block assembly

def draw_block(top, devices, ports, spare, plan, beside, dummies, apart={}):
    # plan the groups
    print("planning the device groups")
    rows = []
    for kind, rail_side, groups in plan:
        units = [Unit(top.layout(), group, devices, ports, kind, rail_side, dummies, apart) for group in groups]
        rows.append({"kind": kind, "rail_side": rail_side, "units": units,
                     "height": max(unit.height for unit in units),
                     "width": sum(unit.width for unit in units) + UNIT_GAP * (len(units) - 1)})

    # widen the groups of the narrower rows, to give their lanes room
    block_width = max(row["width"] for row in rows) + spare
    for row in rows:
        extra = (block_width - row["width"]) / len(row["units"])
        for unit in row["units"]:
            unit.width = kit.snap(unit.width + extra)
        row["width"] = block_width

    # stack the NMOS rows on the lower ring side, then the well
    lower, upper = rows[3], rows[2]
    lower["gate_edge"] = BAR + RAIL_CLEARANCE
    middle_bar = kit.snap(lower["gate_edge"] + lower["height"] + RAIL_CLEARANCE)
    lower["rail_y"] = middle_bar
    upper["rail_y"] = middle_bar + BAR
    upper["gate_edge"] = kit.snap(middle_bar + BAR + RAIL_CLEARANCE + upper["height"])
    ring_top = kit.snap(upper["gate_edge"] + RAIL_CLEARANCE)
    well_bottom = kit.snap(ring_top + BAR + WELL_CLEARANCE)
    low_tie = kit.snap(well_bottom + WELL_ENCLOSURE)
    second, first = rows[1], rows[0]
    second["rail_y"] = low_tie + TIE_HEIGHT
    second["gate_edge"] = kit.snap(low_tie + TIE_HEIGHT + RAIL_CLEARANCE + second["height"])
    first["gate_edge"] = kit.snap(second["gate_edge"] + FACING_GAP)
    high_tie = kit.snap(first["gate_edge"] + first["height"] + RAIL_CLEARANCE)
    first["rail_y"] = high_tie
    well_top = kit.snap(high_tie + TIE_HEIGHT + WELL_ENCLOSURE)

    # draw the groups
    print("drawing the device groups")
    for row in rows:
        x = 0.0
        for unit in row["units"]:
            unit.draw(top, x, row["gate_edge"], row["rail_y"])
            print(f"  {' '.join(unit.names)}: {unit.width:.2f} um wide at x {x:.2f}")
            x = kit.snap(x + unit.width + UNIT_GAP)

    # draw the resistor in segments beside the NMOS rows
    nmos_width = max(lower["width"], upper["width"])
    pins = [unit_pin for row in rows for unit in row["units"] for unit_pin in unit.pins]
    resistor_right = nmos_width
    if beside:
        resistor = devices[beside]
        room = ring_top - BAR - 2 * RAIL_CLEARANCE - 2 * RESISTOR_END
        segments = next(count for count in range(1, 64)
                        if resistor.length / count <= room and abs(kit.snap(resistor.length / count) * count - resistor.length) < 1e-6)
        resistor_x = kit.snap(nmos_width + RAIL_CLEARANCE / 2 + BAR + RAIL_CLEARANCE)
        resistor_y = kit.snap(BAR + RAIL_CLEARANCE + RESISTOR_END)
        first_head, last_head = kit_resistor(top, resistor, resistor_x, resistor_y, segments)
        print(f"  {beside}: {segments} segments of {resistor.length / segments:g} um")
        pins.append(head_pin(resistor.ends[0], first_head, beside))
        pins.append(head_pin(resistor.ends[1], last_head, beside))
        resistor_right = last_head[2]

    # draw the substrate ring round the NMOS rows and the resistor, with a bar between the rows and one beside them
    # A ring only BAR high is a straight bar whose contacts stay clear of the ring sides that it overlaps.
    # With no resistor the ring's right side stands where the bar beside the rows would.
    left = -RAIL_CLEARANCE - BAR
    divider = kit.snap(nmos_width + RAIL_CLEARANCE / 2)
    right = kit.snap(resistor_right + RAIL_CLEARANCE + BAR) if beside else divider + BAR
    kit.substrate_ring(top, left, 0, right, ring_top + BAR, BAR)
    kit.substrate_ring(top, left, middle_bar, divider + BAR, middle_bar + BAR, BAR)
    if beside:
        kit.substrate_ring(top, divider, 0, divider + BAR, ring_top + BAR, BAR)

    # draw the well and its ties
    pmos_width = max(first["width"], second["width"])
    kit.box(top, "NWell", -0.3 - WELL_ENCLOSURE, well_bottom, pmos_width + 0.3 + WELL_ENCLOSURE, well_top)
    for tie_y in (low_tie, high_tie):
        kit.well_tie(top, -0.3, tie_y, pmos_width + 0.6)
        pins.append(Pin("vdd", "Metal1", tie_y + TIE_HEIGHT / 2, 0.0, pmos_width, "well tie"))

    # route every net on lanes and tracks
    print("routing")
    if any(pin.net == "vss" for pin in pins):
        raise ValueError("a vss pin off the substrate ring has no route")
    tracks = assign_tracks(pins, ports, apart)
    assign_lanes(pins, tracks, apart)
    spans = draw_routes(top, pins, tracks)
    print(f"  {len(pins)} lanes on {len(tracks)} tracks")

    # label the ports
    for port in ports:
        if port == "vss":
            kit.label(top, "Metal1", port, left + BAR / 2, BAR / 2)
        elif port in tracks:
            kit.label(top, "Metal4", port, spans[port][0], tracks[port])
        else:
            raise ValueError(f"port {port} of {top.name} has no metal to label")
    return tracks, spans


def draw(name, plan, output, root, beside=None, dummies=()):
    """Draw the block of circuit/NAME.sp from its rows into the GDS file output.
    plan lists the rows from top to bottom as (kind, rail side, groups), beside names a resistor drawn beside the
    NMOS rows or is None, and dummies names the devices whose groups get a tied-off dummy at each end."""
    path = os.path.join(root, "circuit", f"{name}.sp")
    print(f"reading {os.path.relpath(path, root)}")
    subckt = kit.read_subckt(path, name)
    devices = read_devices(subckt)
    listed = [device for _, _, groups in plan for group in groups for device in group] + ([beside] if beside else [])
    if sorted(listed) != sorted(devices):
        raise ValueError(f"the rows list {sorted(listed)} but {name} has {sorted(devices)}")
    if [(kind, side) for kind, side, _ in plan] != [("pmos", "top"), ("pmos", "bottom"), ("nmos", "bottom"), ("nmos", "top")]:
        raise ValueError("the rows must be two PMOS rows above two NMOS rows, each pair with its rails outside")
    for kind, _, groups in plan:
        for device_name in (device_name for group in groups for device_name in group):
            device = devices[device_name]
            if isinstance(device, kit.Mos) and (device.kind != kind or device.body != RAILS[kind]):
                raise ValueError(f"{device_name}: a {device.kind} with body {device.body} in a {kind} row")
            if isinstance(device, Resistor) and (kind != "nmos" or device.body != "vss"):
                raise ValueError(f"{device_name}: an rppd must stand in an NMOS row with its body at vss")
    if beside and (devices[beside].body != "vss" or "vss" in devices[beside].ends):
        raise ValueError(f"{beside}: the resistor beside the rows needs its body at vss and neither end on vss")

    layout = pya.Layout()
    layout.dbu = 0.001

    # draw the block, wider each time its lanes do not fit
    # Every try draws into the same layout, because kit.device keeps its PCell variants by the layout's id.
    spare = 0.0
    while True:
        top = layout.create_cell(name)
        try:
            draw_block(top, devices, subckt["ports"], spare, plan, beside, dummies)
            break
        except NoLane as error:
            if spare >= MAX_SPARE:
                raise
            spare = kit.snap(spare + LANE_PITCH)
            print(f"  {error}, so the rows are redrawn {spare:g} um wider")
            layout.delete_cell(top.cell_index())

    # drop the cells of the failed tries
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)

    box = top.dbbox()
    print(f"{name} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")
