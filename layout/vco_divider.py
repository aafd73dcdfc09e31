# vco_divider layout

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kit  # noqa: E402

NAME = "vco_divider"
RAILS = kit.RAILS

# Islands from left to right, each a chain of devices on one diffusion from its first net. An island either follows
# the one before it at the island gap, or stands so that its device's gate lines up with the other row's device.
# The stages run precharge, input, output, standby pull and inverters. The input stage faces the precharge stack's
# gate on x, and q's drains sit between its gates on the input stage and the first inverter.
NMOS = [
    (["xm6", "xm5"], "vss", None),
    (["xm3"], "x", None),
    (["xm9", "xm8"], "vss", None),
    (["xm10"], "q", None),
    (["xn10"], "vss", None),
    (["xn11"], "vss", None),
]
PMOS = [
    (["xm4"], "vdd", ("xm4", "xm6")),
    (["xm2", "xm1"], "x", ("xm1", "xm3")),
    (["xm7"], "vdd", ("xm7", "xm9")),
    (["xp10"], "vdd", ("xp10", "xn10")),
    (["xp11"], "vdd", ("xp11", "xn11")),
]

ISLAND_GAP = 0.3
GATE_CLEARANCE = 0.35
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.21
TRACK_MIN = 0.5
TRACK_GAP = 0.18
PAD_REACH = 0.15
STRAP_WIDTH = 0.2
# A column on a finger narrower than this gets a longer pad under its strap's via, for the 0.09 um2 of Metal1.
NARROW = 0.45
# M2 straps closer than 0.41 um (0.2 um wide, 0.21 um apart) or poly pads closer than 0.48 um (0.3 um wide, 0.18 um
# apart) must not overlap in height, so the upper row's net takes the higher track.
STRAP_REACH = 0.41
POLY_REACH = 0.48
RAIL_CLEARANCE = 0.8
BAR = 0.5
TIE_HEIGHT = 1.0
WELL_ENCLOSURE = 0.31
EDGE = 0.6


def read_devices():
    subckt = kit.read_subckt(os.path.join(ROOT, "circuit", f"{NAME}.sp"), NAME)
    devices = {element[0]: kit.Mos(element) for element in subckt["elements"]}
    listed = [name for islands in (NMOS, PMOS) for names, _, _ in islands for name in names]
    if sorted(listed) != sorted(devices):
        raise ValueError(f"the rows list {sorted(listed)} but {NAME} has {sorted(devices)}")
    return subckt["ports"], devices


def place(layout, devices):
    """Islands of both rows at their x positions."""
    rows = {"nmos": [kit.Island(names, first, devices, "nmos") for names, first, _ in NMOS],
            "pmos": [kit.Island(names, first, devices, "pmos") for names, first, _ in PMOS]}
    for island in rows["nmos"] + rows["pmos"]:
        island.shape(layout)
    owner = {name: island for island in rows["nmos"] + rows["pmos"] for name in island.names}

    # place the NMOS row in sequence, then the PMOS row on it
    for kind, plan in (("nmos", NMOS), ("pmos", PMOS)):
        right = None
        for island, (_, _, align) in zip(rows[kind], plan):
            earliest = 0.0 if right is None else kit.snap(right + ISLAND_GAP)
            if align is None:
                island.x = earliest
            else:
                mine, theirs = align
                island.x = kit.snap(owner[theirs].gate_x(theirs) - island.names.index(mine) * island.pitch - island.gate)
                if island.x < earliest - 1e-9:
                    raise ValueError(f"{mine} cannot line up with {theirs}: its island would overlap the one before")
            right = island.x + island.extent
    return rows


class Pin:
    def __init__(self, net, kind, layer, x, island):
        self.net, self.kind, self.layer, self.x, self.island = net, kind, layer, kit.snap(x), island


def collect_pins(rows, devices, ports):
    """Diffusion columns and gates that reach the channel. A stack's inner node stays on its shared column."""
    columns, gates = [], []
    for kind, islands in rows.items():
        for island in islands:
            for index, net in enumerate(island.nets):
                columns.append(Pin(net, kind, "Metal2", island.x + island.column / 2 + index * island.pitch, island))
            for name in island.names:
                gates.append(Pin(devices[name].gate, kind, "GatPoly", island.gate_x(name), island))
    gate_nets = {pin.net for pin in gates}
    counts = {}
    for pin in columns:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    columns = [pin for pin in columns if pin.net not in RAILS.values() and
               (pin.net in ports or pin.net in gate_nets or counts[pin.net] > 1)]
    return columns, gates


def assign_tracks(pins):
    """A channel track for every net, the lowest free one above the nets that must pass beneath it."""
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, (low, high) in spans.items():
        low, high = low - PAD_REACH, high + PAD_REACH
        if high - low < TRACK_MIN:
            high = low + TRACK_MIN
        spans[net] = (kit.snap(low), kit.snap(high))

    # order the nets where an upper pin meets a lower one
    beneath = {net: set() for net in spans}
    for upper in pins:
        for lower in pins:
            if upper.kind != "pmos" or lower.kind != "nmos" or upper.net == lower.net or upper.layer != lower.layer:
                continue
            reach = STRAP_REACH if upper.layer == "Metal2" else POLY_REACH
            if abs(upper.x - lower.x) < reach - 1e-9:
                beneath[upper.net].add(lower.net)

    # fill the tracks from the bottom
    tracks, taken = {}, []
    while len(tracks) < len(spans):
        ready = sorted((spans[net][0], net) for net in spans if net not in tracks and beneath[net] <= set(tracks))
        if not ready:
            raise ValueError(f"the channel order of {sorted(set(spans) - set(tracks))} has a cycle")
        for _, net in ready:
            low, high = spans[net]
            track = max((tracks[other] + 1 for other in beneath[net]), default=0)
            while any(index == track and low < other_high + TRACK_GAP and other_low < high + TRACK_GAP
                      for index, other_low, other_high in taken):
                track += 1
            tracks[net] = track
            taken.append((track, low, high))
    return tracks, spans


def draw(output):
    ports, devices = read_devices()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)

    # plan the rows and the channel
    print("placing the islands")
    rows = place(layout, devices)
    for kind in ("pmos", "nmos"):
        for island in rows[kind]:
            print(f"  {' '.join(island.names)}: {' '.join(island.nets)} at x {island.x:.2f}")
    columns, gates = collect_pins(rows, devices, ports)
    through = {}
    for upper in (pin for pin in gates if pin.kind == "pmos"):
        for lower in (pin for pin in gates if pin.kind == "nmos"):
            if upper.net == lower.net and abs(upper.x - lower.x) < 1e-9:
                through[upper.x] = upper.net
    tracks, spans = assign_tracks(columns + gates)
    count = max(tracks.values()) + 1
    channel = kit.snap(2 * GATE_CLEARANCE + (count - 1) * TRACK_PITCH)
    track_y = {net: kit.snap(GATE_CLEARANCE + index * TRACK_PITCH) for net, index in tracks.items()}
    for net in sorted(tracks, key=tracks.get):
        print(f"  track {tracks[net]}: {net} from x {spans[net][0]:.2f} to {spans[net][1]:.2f}")

    # place the fingers
    # NMOS gate edges stand on y 0 and PMOS gate edges on the channel's top, so the rails' sides are ragged.
    for kind, islands in rows.items():
        for island in islands:
            bottom = -island.width if kind == "nmos" else channel
            for index, _ in enumerate(island.names):
                kit.finger(top, kind, island.width, island.length, island.x + index * island.pitch, bottom)

    # draw the rails
    nmos_depth = max(island.width for island in rows["nmos"])
    pmos_height = max(island.width for island in rows["pmos"])
    left = min(island.x for islands in rows.values() for island in islands) - EDGE
    right = max(island.x + island.extent for islands in rows.values() for island in islands) + EDGE
    bar_top = kit.snap(-nmos_depth - RAIL_CLEARANCE)
    kit.substrate_ring(top, left, bar_top - BAR, right, bar_top, BAR)
    tie_y = kit.snap(channel + pmos_height + RAIL_CLEARANCE)
    kit.well_tie(top, left, tie_y, kit.snap(right - left))
    kit.box(top, "NWell", left - WELL_ENCLOSURE, channel - WELL_ENCLOSURE, right + WELL_ENCLOSURE,
            tie_y + TIE_HEIGHT + WELL_ENCLOSURE)

    # tie the rail columns
    for kind, islands in rows.items():
        for island in islands:
            for index, net in enumerate(island.nets):
                if net != RAILS[kind]:
                    continue
                cx = island.x + island.column / 2 + index * island.pitch
                if kind == "nmos":
                    kit.box(top, "Metal1", cx - 0.08, bar_top - 0.1, cx + 0.08, -island.width)
                else:
                    kit.box(top, "Metal1", cx - 0.08, channel + island.width, cx + 0.08, tie_y + 0.1)

    # strap the columns to their tracks on Metal2
    for pin in columns:
        row_y = kit.snap(-0.145 if pin.kind == "nmos" else channel + 0.145)
        ty = track_y[pin.net]
        kit.via(top, "Metal1", "Metal2", pin.x, row_y, along="y")
        if pin.island.width < NARROW:
            inward = -NARROW if pin.kind == "nmos" else NARROW
            edge = 0.0 if pin.kind == "nmos" else channel
            kit.box(top, "Metal1", pin.x - 0.105, edge, pin.x + 0.105, edge + inward)
        kit.via(top, "Metal1", "Metal2", pin.x, ty, along="x")
        kit.box(top, "Metal2", pin.x - STRAP_WIDTH / 2, min(row_y, ty), pin.x + STRAP_WIDTH / 2, max(row_y, ty))

    # run the gates to their tracks in poly
    done = set()
    for pin in gates:
        island = pin.island
        left_edge = pin.x - (island.length / 2)
        ty = track_y[pin.net]
        if pin.x in through:
            if pin.x in done:
                continue
            done.add(pin.x)
            kit.box(top, "GatPoly", left_edge, 0, left_edge + island.length, channel)
        elif pin.kind == "nmos":
            kit.box(top, "GatPoly", left_edge, 0, left_edge + island.length, ty)
        else:
            kit.box(top, "GatPoly", left_edge, ty, left_edge + island.length, channel)
        kit.via(top, "GatPoly", "Metal1", pin.x, ty, along="x")

    # draw the tracks
    for net, (low, high) in spans.items():
        kit.box(top, "Metal1", low, track_y[net] - TRACK_WIDTH / 2, high, track_y[net] + TRACK_WIDTH / 2)

    # label the ports
    for port in ports:
        if port == "vss":
            kit.label(top, "Metal1", port, (left + right) / 2, bar_top - BAR / 2)
        elif port == "vdd":
            kit.label(top, "Metal1", port, (left + right) / 2, tie_y + TIE_HEIGHT / 2)
        elif port in tracks:
            kit.label(top, "Metal1", port, spans[port][0] + PAD_REACH, track_y[port])
        else:
            raise ValueError(f"port {port} has no metal to label")

    box = top.dbbox()
    print(f"{NAME} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{count} tracks in a {channel:.2f} um channel")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


# draw it
draw(globals().get("output") or os.path.join(ROOT, "build", "gds", f"{NAME}.gds"))
