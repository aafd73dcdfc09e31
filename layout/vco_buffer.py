# vco_buffer layout

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kit  # noqa: E402

NAME = "vco_buffer"
RAILS = kit.RAILS
DUMMY = "dummy"

ISLAND_GAP = 0.3
PITCH = 0.51

# Islands from left to right, each a chain of fingers on one diffusion from its first net, and its place: None
# follows the island before at the island gap, a number is a wider gap, and a pair of names lines up the
# island's finger with the other row's finger. A device of several fingers is named once for each.
# The lower tier holds the input pair on its loads, with the two conversions as mirror images either side.
# Each conversion's PMOS stands over its NMOS column for column, so dc, amp, dcb and ampb are straight straps.
# XMS beside amp and XMSB beside ampb take the same slot on each side, one in each row. The pair's end dummies
# stand on diffusions of their own with every terminal on vss, so LVS and the finger merge drop them and the
# schematic needs no device for them.
INPUT_NMOS = [
    (["xnd", "xno", "xms"], "dc", None),
    ([DUMMY], "vss", None),
    (["xma", "xmb", "xmb", "xma"], "da", None),
    ([DUMMY], "vss", None),
    (["xnob", "xndb"], "ampb", ISLAND_GAP + PITCH),
    (["xne"], "en", None),
]
INPUT_PMOS = [
    (["xpa", "xpo"], "dc", ("xpa", "xnd")),
    (["xla", "xlb", "xlb", "xla"], "da", ("xla", "xma")),
    (["xmsb", "xpob", "xpab"], "vdd", ("xpob", "xnob")),
    (["xpe"], "en", ("xpe", "xne")),
]

# The upper tier, drawn mirrored over the shared well tie, holds each restoring inverter beside its riser from the
# lower tier, the latch's two halves inside them and the clock driver in the middle, so that mid and midb are
# mirror images but for the driver's gate. Its islands are placed by the risers.
LATCH_NMOS = [
    (["xn1"], "vss", None),
    (["xnx2"], "mid", None),
    (["xn2"], "out", None),
    (["xnx1"], "vss", None),
    (["xn1b"], "midb", None),
]
LATCH_PMOS = [
    (["xp1"], "vdd", ("xp1", "xn1")),
    (["xpx2"], "mid", ("xpx2", "xnx2")),
    (["xp2"], "out", ("xp2", "xn2")),
    (["xpx1"], "vdd", ("xpx1", "xnx1")),
    (["xp1b"], "midb", ("xp1b", "xn1b")),
]
RISERS = ("amp", "ampb")

# Channel tracks from the NMOS row up. Each conversion's nets share a track with their mirror image. A free track
# keeps the inputs from da, and en keeps da from db, whose opposite swings would otherwise couple twice over.
# inp takes the lower track, because inn's gates come up past it: both then carry 0.7 fF.
INPUT_TRACKS = [["inp", "dc", "dcb"], ["inn", "amp", "ampb"], [], ["da"], ["en"], ["db"]]
# enb crosses the whole block, so it runs on Metal3 under the NMOS row and leaves the channel's middle free, where
# a track beside one input alone would load it more than the other.
UNDER = ["enb"]
LATCH_TRACKS = [["amp", "out", "ampb"], ["mid"], ["midb"]]

# The tail stands under the pair, below the lower tier's substrate tie.
TAIL = (["xmt"] * 6, "vss")

GATE_CLEARANCE = 0.35
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.21
TRACK_MIN = 0.5
TRACK_GAP = 0.18
PAD_REACH = 0.15
STRAP_WIDTH = 0.2
# M2 straps closer than 0.41 um (0.2 um wide, 0.21 um apart) or poly pads closer than 0.48 um (0.3 um wide, 0.18 um
# apart) must not overlap in height, so the upper row's net takes the higher track.
STRAP_REACH = 0.41
POLY_REACH = 0.48
# A riser passes a row of columns 0.41 um from their straps' pads, so it keeps this far from any column centre.
RISER_CLEARANCE = 0.41
RAIL_CLEARANCE = 1.0
# The well tie stands closer, to shorten the risers that cross it.
WELL_CLEARANCE = 0.5
BAR = 0.5
TIE_HEIGHT = 1.0
WELL_ENCLOSURE = 0.31
EDGE = 0.6
TAIL_CLEARANCE = 0.6
PSD_FILL = 1.2
PSD_ENCLOSURE = 0.3
DUMMY_TIE = 0.33
# The contact stack's poly pad keeps 0.18 um from the gate ends beside it, which stand 0.18 um below the row.
UNDER_DROP = 0.55
GATE_BAR = 0.3
VSS_STRAP = 0.5
VSS_GAP = 0.4


def read_devices():
    subckt = kit.read_subckt(os.path.join(ROOT, "circuit", f"{NAME}.sp"), NAME)
    devices = {element[0]: kit.Mos(element) for element in subckt["elements"]}

    # check that every finger of every device is drawn once
    drawn = {}
    for plan in (INPUT_NMOS, INPUT_PMOS, LATCH_NMOS, LATCH_PMOS, [(TAIL[0], TAIL[1], None)]):
        for names, _, _ in plan:
            for name in names:
                drawn[name] = drawn.get(name, 0) + 1
    drawn.pop(DUMMY, None)
    wanted = {name: device.fingers for name, device in devices.items()}
    if drawn != wanted:
        raise ValueError(f"the islands draw fingers {sorted(drawn.items())} but {NAME} has {sorted(wanted.items())}")

    # the pair's end dummies: off, every terminal on vss, the pair's size
    pair = devices["xma"]
    devices[DUMMY] = kit.Mos((DUMMY, ["vss", "vss", "vss", "vss"], "sg13_lv_nmos",
                              {"w": f"{pair.finger_width}u", "l": f"{pair.length}u"}))
    return subckt["ports"], devices


class Pin:
    def __init__(self, net, kind, layer, x, island, riser=False):
        self.net, self.kind, self.layer, self.x, self.island = net, kind, layer, kit.snap(x), island
        self.riser = riser


class Tier:
    """One PMOS row over one NMOS row with a channel of Metal1 tracks between them, in its own coordinates:
    NMOS gate edges on y 0, the PMOS row above the channel, the substrate bar below and the well tie above."""

    def __init__(self, layout, devices, ports, nmos, pmos, order, local=(), under=()):
        self.layout, self.devices, self.ports, self.order = layout, devices, ports, order
        self.under = set(under)
        self.rows = {"nmos": [kit.Island(names, first, devices, "nmos") for names, first, _ in nmos],
                     "pmos": [kit.Island(names, first, devices, "pmos") for names, first, _ in pmos]}
        self.plans = {"nmos": nmos, "pmos": pmos}
        self.local = set(local)
        for island in self.islands():
            island.shape(layout)

    def islands(self):
        return self.rows["nmos"] + self.rows["pmos"]

    def place(self, at=None):
        """Islands of both rows at their x positions, the NMOS row in sequence or where given by its first
        finger's name, and the PMOS row on it."""
        owner = {name: island for island in self.islands() for name in island.names}
        for kind in ("nmos", "pmos"):
            right = None
            for island, (_, _, where) in zip(self.rows[kind], self.plans[kind]):
                gap = where if isinstance(where, float) else ISLAND_GAP
                earliest = 0.0 if right is None else kit.snap(right + gap)
                if at and island.names[0] in at:
                    island.x = kit.snap(at[island.names[0]])
                    if right is not None and island.x < earliest - 1e-9:
                        raise ValueError(f"{island.names[0]} at x {island.x:.2f} would overlap the island before")
                elif isinstance(where, tuple):
                    mine, theirs = where
                    island.x = kit.snap(owner[theirs].gate_x(theirs) - island.names.index(mine) * island.pitch
                                        - island.gate)
                    if right is not None and island.x < earliest - 1e-9:
                        raise ValueError(f"{mine} cannot line up with {theirs}: its island would overlap the one before")
                else:
                    island.x = earliest
                right = island.x + island.extent

    def extent(self):
        return (min(island.x for island in self.islands()), max(island.x + island.extent for island in self.islands()))

    def column_xs(self):
        return [island.column_x(index) for island in self.islands() for index in range(len(island.nets))]

    def plan(self, risers=()):
        """Pins, tracks and the channel's height. A riser enters the channel from the PMOS side on Metal2."""
        columns, gates = [], []
        for kind, islands in self.rows.items():
            for island in islands:
                for index, net in enumerate(island.nets):
                    columns.append(Pin(net, kind, "Metal2", island.column_x(index), island))
                for index, name in enumerate(island.names):
                    if name != DUMMY:
                        gates.append(Pin(self.devices[name].gate, kind, "GatPoly", island.finger_x(index), island))
        gate_nets = {pin.net for pin in gates}
        counts = {}
        for pin in columns:
            counts[pin.net] = counts.get(pin.net, 0) + 1
        columns = [pin for pin in columns if pin.net not in RAILS.values() and pin.net not in self.local and
                   (pin.net in self.ports or pin.net in gate_nets or counts[pin.net] > 1 or pin.net in RISERS)]
        for net, x in risers:
            columns.append(Pin(net, "pmos", "Metal2", x, None, riser=True))
        self.columns, self.gates = columns, gates

        # shared gates pass the channel in one poly line
        self.through = {}
        for upper in (pin for pin in gates if pin.kind == "pmos"):
            for lower in (pin for pin in gates if pin.kind == "nmos"):
                if upper.net == lower.net and abs(upper.x - lower.x) < 1e-9:
                    self.through[upper.x] = upper.net

        self.assign_tracks(columns + [pin for pin in gates if pin.net not in self.under])
        count = max(self.tracks.values()) + 1
        self.channel = kit.snap(2 * GATE_CLEARANCE + (count - 1) * TRACK_PITCH)
        self.track_y = {net: kit.snap(GATE_CLEARANCE + index * TRACK_PITCH) for net, index in self.tracks.items()}
        self.nmos_depth = max(island.width for island in self.rows["nmos"])
        self.pmos_height = max(island.width for island in self.rows["pmos"])
        self.bar_top = kit.snap(-self.nmos_depth - RAIL_CLEARANCE)
        self.tie_y = kit.snap(self.channel + self.pmos_height + WELL_CLEARANCE)
        for net in sorted(self.tracks, key=self.tracks.get):
            print(f"  track {self.tracks[net]}: {net} from x {self.spans[net][0]:.2f} to {self.spans[net][1]:.2f}")

    def assign_tracks(self, pins):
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
        self.equalise(spans)

        # order the nets where an upper pin meets a lower one
        beneath = {net: set() for net in spans}
        for upper in pins:
            for lower in pins:
                if upper.kind != "pmos" or lower.kind != "nmos" or upper.net == lower.net or upper.layer != lower.layer:
                    continue
                reach = STRAP_REACH if upper.layer == "Metal2" else POLY_REACH
                if abs(upper.x - lower.x) < reach - 1e-9:
                    beneath[upper.net].add(lower.net)

        # take the tracks in the given order and check them
        tracks = {net: index for index, nets in enumerate(self.order) for net in nets}
        if sorted(tracks) != sorted(spans):
            raise ValueError(f"the track order lists {sorted(tracks)} but the channel holds {sorted(spans)}")
        for net in spans:
            for other in beneath[net]:
                if tracks[other] >= tracks[net]:
                    raise ValueError(f"{other} must run beneath {net}")
            for other in spans:
                if other != net and tracks[other] == tracks[net] and spans[net][0] < spans[other][1] + TRACK_GAP \
                        and spans[other][0] < spans[net][1] + TRACK_GAP:
                    raise ValueError(f"{net} and {other} overlap on track {tracks[net]}")
        self.tracks, self.spans = tracks, spans

    def equalise(self, spans):
        """Give inp and inn the same span, where both are in this tier."""
        if "inp" in spans and "inn" in spans:
            low = min(spans["inp"][0], spans["inn"][0])
            high = max(spans["inp"][1], spans["inn"][1])
            spans["inp"] = spans["inn"] = (low, high)

    def draw(self, cell, left, right, well_tie=True):
        """Fingers, rails, straps, gates and tracks into cell, with the rails from left to right."""
        channel = self.channel

        # place the fingers
        # NMOS gate edges stand on y 0 and PMOS gate edges on the channel's top, so the rails' sides are ragged.
        for kind, islands in self.rows.items():
            for island in islands:
                bottom = -island.width if kind == "nmos" else channel
                for index, _ in enumerate(island.names):
                    kit.finger(cell, kind, island.width, island.length, island.x + index * island.pitch, bottom)

        # fill the pSD between neighbouring PMOS islands
        # A gap a little wider than the islands' own pSD enclosures leaves a notch under the 0.31 um pSD space.
        ordered = sorted(self.rows["pmos"], key=lambda island: island.x)
        for before, after in zip(ordered, ordered[1:]):
            if after.x - (before.x + before.extent) < PSD_FILL:
                kit.box(cell, "pSD", before.x + before.extent - 0.01, channel - PSD_ENCLOSURE, after.x + 0.01,
                        channel + min(before.width, after.width) + PSD_ENCLOSURE)

        # draw the rails
        kit.substrate_ring(cell, left, self.bar_top - BAR, right, self.bar_top, BAR)
        if well_tie:
            kit.well_tie(cell, left, self.tie_y, kit.snap(right - left))
        kit.box(cell, "NWell", left - WELL_ENCLOSURE, channel - WELL_ENCLOSURE, right + WELL_ENCLOSURE,
                self.tie_y + TIE_HEIGHT + WELL_ENCLOSURE)

        # tie the rail columns
        for kind, islands in self.rows.items():
            for island in islands:
                for index, net in enumerate(island.nets):
                    if net != RAILS[kind]:
                        continue
                    cx = island.column_x(index)
                    if kind == "nmos":
                        kit.box(cell, "Metal1", cx - 0.08, self.bar_top - 0.1, cx + 0.08, -island.width)
                    else:
                        kit.box(cell, "Metal1", cx - 0.08, channel + island.width, cx + 0.08, self.tie_y + 0.1)

        # tie the dummies' gates to their own columns below the row
        for island in self.rows["nmos"]:
            for index, name in enumerate(island.names):
                if name != DUMMY:
                    continue
                gx, gy = island.finger_x(index), kit.snap(-island.width - DUMMY_TIE)
                kit.box(cell, "GatPoly", gx - island.length / 2, gy, gx + island.length / 2, -island.width)
                kit.via(cell, "GatPoly", "Metal1", gx, gy, along="x")
                kit.box(cell, "Metal1", island.column_x(index) - 0.08, gy - 0.08, island.column_x(index + 1) + 0.08,
                        gy + 0.08)

        # strap the columns to their tracks on Metal2
        riser_top = kit.snap(self.tie_y + TIE_HEIGHT / 2)
        for pin in self.columns:
            row_y = kit.snap(-0.145 if pin.kind == "nmos" else channel + 0.145)
            ty = self.track_y[pin.net]
            if not pin.riser:
                kit.via(cell, "Metal1", "Metal2", pin.x, row_y, along="y")
            kit.via(cell, "Metal1", "Metal2", pin.x, ty, along="x")
            kit.box(cell, "Metal2", pin.x - STRAP_WIDTH / 2, min(row_y, ty), pin.x + STRAP_WIDTH / 2, max(row_y, ty))
            if pin.net in RISERS and pin.kind == "pmos":
                kit.box(cell, "Metal2", pin.x - STRAP_WIDTH / 2, min(row_y, ty), pin.x + STRAP_WIDTH / 2, riser_top)

        # run the gates to their tracks in poly
        done = set()
        for pin in self.gates:
            island = pin.island
            left_edge = pin.x - island.length / 2
            ty = self.track_y.get(pin.net)
            if pin.x in self.through:
                if pin.x in done:
                    continue
                done.add(pin.x)
                kit.box(cell, "GatPoly", left_edge, 0, left_edge + island.length, channel)
                if pin.net in self.under:
                    continue
            elif pin.net in self.under:
                continue
            elif pin.kind == "nmos":
                kit.box(cell, "GatPoly", left_edge, 0, left_edge + island.length, ty)
            else:
                kit.box(cell, "GatPoly", left_edge, ty, left_edge + island.length, channel)
            kit.via(cell, "GatPoly", "Metal1", pin.x, ty, along="x")

        # run the gates of the nets under the row down to Metal3 below a neighbouring signal column
        self.under_y = kit.snap(-self.nmos_depth - UNDER_DROP)
        self.under_x = {}
        for pin in self.gates:
            if pin.net not in self.under or pin.kind != "nmos":
                continue
            island = pin.island
            index = island.names.index(next(name for name in island.names if self.devices[name].gate == pin.net))
            side = next(column for column in (index, index + 1) if island.nets[column] not in RAILS.values())
            cx = island.column_x(side)
            half = island.length / 2
            kit.box(cell, "GatPoly", pin.x - half, self.under_y, pin.x + half, -island.width)
            pad = GATE_BAR / 2
            kit.box(cell, "GatPoly", min(pin.x, cx) - pad, self.under_y - pad, max(pin.x, cx) + pad, self.under_y + pad)
            kit.via(cell, "GatPoly", "Metal3", cx, self.under_y, along="x")
            self.under_x.setdefault(pin.net, []).append(cx)
        for net, xs in self.under_x.items():
            kit.wire(cell, "Metal3", min(xs), self.under_y, max(xs), self.under_y, STRAP_WIDTH)

        # draw the tracks
        for net, (low, high) in self.spans.items():
            kit.box(cell, "Metal1", low, self.track_y[net] - TRACK_WIDTH / 2, high, self.track_y[net] + TRACK_WIDTH / 2)


def draw_tail(cell, tier, devices):
    """The tail device under the pair, its drains joined to the pair's sources on Metal2 over the substrate bar."""
    island = kit.Island(TAIL[0], TAIL[1], devices, "nmos")
    island.shape(cell.layout())
    pair = next(island for island in tier.rows["nmos"] if "xma" in island.names)
    island.x = kit.snap(pair.x + pair.extent / 2 - island.extent / 2)
    top = kit.snap(tier.bar_top - BAR - TAIL_CLEARANCE)
    bottom = kit.snap(top - island.width)
    for index, _ in enumerate(island.names):
        kit.finger(cell, "nmos", island.width, island.length, island.x + index * island.pitch, bottom)

    # join the sources to the substrate bar
    for index, net in enumerate(island.nets):
        if net == "vss":
            cx = island.column_x(index)
            kit.box(cell, "Metal1", cx - 0.08, top, cx + 0.08, tier.bar_top - 0.1)

    # join the drains to the pair's sources
    bar_y = kit.snap(tier.bar_top - BAR / 2)
    xs = []
    for index, net in enumerate(island.nets):
        if net == "tail":
            cx = island.column_x(index)
            kit.via(cell, "Metal1", "Metal2", cx, top - 0.145, along="y")
            kit.box(cell, "Metal2", cx - STRAP_WIDTH / 2, top - 0.145, cx + STRAP_WIDTH / 2, bar_y)
            xs.append(cx)
    for index, net in enumerate(pair.nets):
        if net == "tail":
            cx = pair.column_x(index)
            row_y = kit.snap(-pair.width + 0.145)
            kit.via(cell, "Metal1", "Metal2", cx, row_y, along="y")
            kit.box(cell, "Metal2", cx - STRAP_WIDTH / 2, bar_y, cx + STRAP_WIDTH / 2, row_y)
            xs.append(cx)
    kit.wire(cell, "Metal2", min(xs), bar_y, max(xs), bar_y, STRAP_WIDTH)

    # join the gates on a poly bar under the device, contacted along its length for vbn
    gate_y = kit.snap(bottom - 0.18 - GATE_BAR / 2)
    first, last = island.finger_x(0), island.finger_x(len(island.names) - 1)
    kit.box(cell, "GatPoly", first - island.length / 2, gate_y - GATE_BAR / 2, last + island.length / 2, bottom - 0.1)
    for index in range(len(island.names)):
        kit.via(cell, "GatPoly", "Metal1", island.finger_x(index), gate_y, along="x")
    kit.wire(cell, "Metal1", first, gate_y, last, gate_y, 0.2)
    return island, gate_y


def draw(output):
    ports, devices = read_devices()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)

    # plan the lower tier
    print("placing the input tier")
    lower = Tier(layout, devices, ports, INPUT_NMOS, INPUT_PMOS, INPUT_TRACKS, local=["tail"], under=UNDER)
    lower.place()
    for island in lower.islands():
        print(f"  {' '.join(island.names)}: {' '.join(island.nets)} at x {island.x:.2f}")
    lower.plan()
    riser_x = {}
    for pin in lower.columns:
        if pin.net in RISERS and pin.kind == "pmos":
            riser_x[pin.net] = pin.x
    if sorted(riser_x) != sorted(RISERS):
        raise ValueError(f"the input tier's PMOS row gives risers {sorted(riser_x)}, not {sorted(RISERS)}")

    # plan the upper tier, each inverter just clear of its riser and the driver midway
    print("placing the latch tier")
    upper = Tier(layout, devices, ports, LATCH_NMOS, LATCH_PMOS, LATCH_TRACKS)
    size = {island.names[0]: island.extent for island in upper.rows["nmos"]}
    edge = upper.rows["nmos"][0].column / 2
    at = {"xn1": riser_x["amp"] + RISER_CLEARANCE - edge}
    at["xnx2"] = at["xn1"] + size["xn1"] + ISLAND_GAP
    at["xn1b"] = riser_x["ampb"] - RISER_CLEARANCE + edge - size["xn1b"]
    at["xnx1"] = at["xn1b"] - ISLAND_GAP - size["xnx1"]
    at["xn2"] = (at["xnx2"] + size["xnx2"] + at["xnx1"] - size["xn2"]) / 2
    upper.place(at=at)
    for island in upper.islands():
        print(f"  {' '.join(island.names)}: {' '.join(island.nets)} at x {island.x:.2f}")
    for net, x in riser_x.items():
        near = min(abs(x - column) for column in upper.column_xs())
        if near < RISER_CLEARANCE - 1e-9:
            raise ValueError(f"the {net} riser at x {x:.2f} passes a latch-tier column {near:.2f} um away")
    upper.plan(risers=sorted(riser_x.items()))

    # share the rails' ends
    low_x, high_x = zip(lower.extent(), upper.extent())
    left, right = kit.snap(min(low_x) - EDGE), kit.snap(max(high_x) + EDGE)

    # draw the lower tier and the tail
    lower.draw(top, left, right)
    tail, vbn_y = draw_tail(top, lower, devices)

    # draw the upper tier mirrored over the lower one's well tie
    # Its well tie is the lower tier's, so it draws none, and its PMOS rail columns reach that tie.
    latch = layout.create_cell(f"{NAME}_latch")
    upper.draw(latch, left, right, well_tie=False)
    lift = kit.snap(lower.tie_y + upper.tie_y + TIE_HEIGHT)
    instance = top.insert(pya.CellInstArray(latch.cell_index(), pya.Trans(pya.Trans.M0, 0, kit.dbu(lift))))
    instance.flatten(1)
    layout.delete_cell(latch.cell_index())
    upper_bar = kit.snap(lift - upper.bar_top)

    # join the two substrate bars beside the block
    strap_right = kit.snap(left - VSS_GAP)
    strap_left = kit.snap(strap_right - VSS_STRAP)
    kit.box(top, "Metal1", strap_left, lower.bar_top - BAR, strap_right, upper_bar + BAR)
    kit.box(top, "Metal1", strap_left, lower.bar_top - BAR, left + 0.1, lower.bar_top)
    kit.box(top, "Metal1", strap_left, upper_bar, left + 0.1, upper_bar + BAR)

    # label the ports
    for port in ports:
        if port == "vss":
            kit.label(top, "Metal1", port, (left + right) / 2, lower.bar_top - BAR / 2)
        elif port == "vdd":
            kit.label(top, "Metal1", port, (left + right) / 2, lower.tie_y + TIE_HEIGHT / 2)
        elif port == "vbn":
            kit.label(top, "Metal1", port, tail.finger_x(0), vbn_y)
        elif port in lower.under_x:
            kit.label(top, "Metal3", port, min(lower.under_x[port]), lower.under_y)
        elif port in lower.tracks:
            kit.label(top, "Metal1", port, lower.spans[port][0] + PAD_REACH, lower.track_y[port])
        elif port in upper.tracks:
            kit.label(top, "Metal1", port, upper.spans[port][0] + PAD_REACH, lift - upper.track_y[port])
        else:
            raise ValueError(f"port {port} has no metal to label")

    box = top.dbbox()
    print(f"{NAME} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"channels of {lower.channel:.2f} and {upper.channel:.2f} um")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


# draw it
draw(globals().get("output") or os.path.join(ROOT, "build", "gds", f"{NAME}.gds"))
