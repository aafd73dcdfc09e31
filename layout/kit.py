# Layout helpers on SG13G2

import math
import re

import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
LABEL_PURPOSE = 25

# body nets of the two device kinds
RAILS = {"nmos": "vss", "pmos": "vdd"}

# rules in um
CONT, CONT_SPACE, CONT_ENCLOSURE = 0.16, 0.18, 0.07
VIA = 0.19
ENDCAP = 0.05
SIDE = {"Metal1": 0.01, "Metal2": 0.005, "Metal3": 0.005, "Metal4": 0.005, "Metal5": 0.005}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
PSD_ENCLOSURE = 0.03
# Pads between two cuts of a stack are squares of 0.4 um, above the 0.144 um2 minimum area of Metal2 to Metal5.
STACK_PAD = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def dbu(value):
    return int(round(value * 1000))


def microns(value):
    """A length in um as the kit's PCells take it, such as '2u'."""
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x1, y1, x2, y2):
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    if right > left and top > bottom:
        cell.shapes(layer(cell.layout(), name)).insert(pya.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))


def wire(cell, metal, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire between two centre points, with square ends half its width long."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(cell, metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif abs(x1 - x2) < 1e-9:
        box(cell, metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError(f"{metal} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def label(cell, metal, text, x, y):
    cell.shapes(layer(cell.layout(), metal, LABEL_PURPOSE)).insert(pya.Text(text, pya.Trans(dbu(snap(x)), dbu(snap(y)))))


def via(cell, bottom, top, x, y, along="x"):
    """One cut at each level from bottom (a metal, GatPoly or Activ) up to top, centred on (x, y).
    The outer pads get their endcaps along the given axis and are meant to meet a wire there."""
    if bottom in ("GatPoly", "Activ"):
        side = CONT / 2 + CONT_ENCLOSURE
        box(cell, bottom, x - side, y - side, x + side, y + side)
        _pad(cell, "Metal1", x, y, CONT, 0.0, along, top == "Metal1")
        box(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        bottom = "Metal1"
        if top == "Metal1":
            return
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last):
        lower, upper = METALS[index], METALS[index + 1]
        box(cell, CUTS[lower], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        _pad(cell, lower, x, y, VIA, SIDE[lower], along, index == first)
        _pad(cell, upper, x, y, VIA, SIDE[upper], along, index + 1 == last)


def _pad(cell, metal, x, y, cut, side, along, outer):
    if not outer:
        half = STACK_PAD / 2
        box(cell, metal, x - half, y - half, x + half, y + half)
        return
    long_half, short_half = cut / 2 + ENDCAP, max(cut / 2 + side, MIN_WIDTH[metal] / 2)
    if along == "x":
        box(cell, metal, x - long_half, y - short_half, x + long_half, y + short_half)
    else:
        box(cell, metal, x - short_half, y - long_half, x + short_half, y + long_half)


_VARIANTS = {}


def device(cell, name, params, x, y):
    """Place one PCell of the kit's SG13_dev library with its lower left Activ corner at (x, y).
    Parameters are given as the kit's strings, such as w='2u'. Returns the placed variant."""
    layout = cell.layout()
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _VARIANTS:
        variant = layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"library SG13_dev gave no {name} for {params}; is KLAYOUT_PATH set to the kit?")
        _VARIANTS[key] = variant
    variant = _VARIANTS[key]
    origin = variant.bbox_per_layer(layer(layout, "Activ"))
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(dbu(snap(x)) - origin.left, dbu(snap(y)) - origin.bottom)))
    return variant


def shapes_of(variant, name):
    """The boxes of one layer in a placed variant, in um relative to its lower left Activ corner."""
    layout = variant.layout()
    origin = variant.bbox_per_layer(layer(layout, "Activ"))
    boxes = []
    iterator = variant.begin_shapes_rec(layer(layout, name))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            area = iterator.shape().bbox().transformed(iterator.trans())
            boxes.append(((area.left - origin.left) / 1000, (area.bottom - origin.bottom) / 1000,
                          (area.right - origin.left) / 1000, (area.top - origin.bottom) / 1000))
        iterator.next()
    return boxes


def finger(cell, kind, width, length, x, y):
    """One gate of an nmos or pmos PCell (ng=1). Returns the columns' centres and the gate's x range, all in um.
    Fingers placed a column pitch apart share their end column, whose shapes then coincide."""
    variant = device(cell, kind, {"w": microns(width), "l": microns(length), "ng": "1"}, x, y)
    columns = sorted(shapes_of(variant, "Metal1"))
    gate = shapes_of(variant, "GatPoly")[0]
    return {"columns": [x + (left + right) / 2 for left, _, right, _ in (columns[0], columns[-1])],
            "gate": (x + gate[0], x + gate[2])}


def substrate_ring(cell, x1, y1, x2, y2, width=0.5):
    """A closed p+ substrate-tie ring whose outer edge is the given box, with one row of contacts along each side.
    The corners carry no contacts, so rings that share a side can overlap."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]

    # draw the tie layers
    # Substrate (40/0) covers the Activ as in the kit's ptap1, because Magic extracts p+ Activ without it as
    # diffusion, not as a tie.
    for left, bottom, right, top in sides:
        for name in ("Activ", "Substrate", "Metal1"):
            box(cell, name, left, bottom, right, top)
        box(cell, "pSD", left - PSD_ENCLOSURE, bottom - PSD_ENCLOSURE, right + PSD_ENCLOSURE, top + PSD_ENCLOSURE)

    # place contacts along each side
    pitch, clear = CONT + CONT_SPACE + 0.02, width + CONT_SPACE
    for left, bottom, right, top in sides:
        horizontal = right - left > top - bottom
        start, stop = (left, right) if horizontal else (bottom, top)
        count = max(0, math.floor((stop - start - 2 * clear - CONT) / pitch) + 1)
        first = (start + stop) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            along = snap(first + index * pitch)
            across = (bottom + top) / 2 if horizontal else (left + right) / 2
            cx, cy = (along, across) if horizontal else (across, along)
            box(cell, "Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)


def well_tie(cell, x, y, length):
    """An ntap1 strip of the given length and 1 um high, its Activ's lower left corner at (x, y).
    Its height is 1 um because a narrower ntap1 breaks the nBuLay width rule."""
    return device(cell, "ntap1", {"w": microns(length), "l": "1u"}, x, y)


def read_subckt(path, name):
    """Ports and elements of one .subckt in a SPICE file: {'ports': [...], 'elements': [(name, nodes, model, params)]}.
    Continuation lines are joined and comments dropped; an element's model is its last bare word."""
    lines, found = [], None
    for raw in open(path).read().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            found = {"ports": [word.lower() for word in words[2:] if "=" not in word], "elements": []}
        elif words[0].lower() == ".ends" and found is not None:
            return found
        elif found is not None and not words[0].startswith("."):
            bare = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found["elements"].append((words[0].lower(), [node.lower() for node in bare[:-1]], bare[-1].lower(), params))
    raise ValueError(f"{path} has no complete .subckt {name}")


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match[1]) * scales.get(match[2], 1.0)


class Mos:
    def __init__(self, element):
        name, nodes, model, params = element
        if len(nodes) != 4 or model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise ValueError(f"{name}: expected a four-terminal sg13_lv_nmos or sg13_lv_pmos, found {model} on {nodes}")
        if value(params.get("m", "1")) != 1:
            raise ValueError(f"{name}: m= is not drawn; repeat the device instead")
        self.name, self.kind = name, model[-4:]
        self.drain, self.gate, self.source, self.body = nodes
        self.fingers = int(value(params.get("ng", "1")))
        self.length = snap(value(params["l"]) * 1e6)
        self.finger_width = snap(value(params["w"]) * 1e6 / self.fingers)
        if abs(self.finger_width * self.fingers - value(params["w"]) * 1e6) > 1e-6:
            raise ValueError(f"{name}: w does not split into {self.fingers} fingers on the {GRID} um grid")
        if self.finger_width < 0.3:
            raise ValueError(f"{name}: fingers of {self.finger_width} um are under the 0.3 um that the PCell draws whole")
        self.source_outer = value(params.get("as", "0")) >= value(params.get("ad", "0"))


def spread(counts, order):
    """Names of a group of devices in an order that spreads each one evenly along a row."""
    slots = sorted((((index + 0.5) / count, order.index(name), name)
                    for name, count in counts.items() for index in range(count)))
    return [name for _, _, name in slots]


def diffusion_after(device, net):
    """The diffusion net of a device on the far side from net, which must be its drain or its source."""
    if net == device.source:
        return device.drain
    if net == device.drain:
        return device.source
    raise ValueError(f"{device.name} does not continue the diffusion from {net}")


def chain(names, first, devices):
    """Diffusion nets along an island's fingers from first, each finger sharing a net with its neighbours."""
    nets = [first]
    for name in names:
        nets.append(diffusion_after(devices[name], nets[-1]))
    return nets


class Island:
    """Abutted fingers of one kind and one size on a shared diffusion, placed by its left Activ edge x."""

    def __init__(self, names, first, devices, kind):
        self.names, self.kind = names, kind
        self.nets = chain(names, first, devices)
        widths = {devices[name].finger_width for name in names}
        lengths = {devices[name].length for name in names}
        if len(widths) != 1 or len(lengths) != 1 or any(devices[name].kind != kind for name in names):
            raise ValueError(f"{' '.join(names)}: an island holds {kind} fingers of one size")
        for name in names:
            if devices[name].body != RAILS[kind]:
                raise ValueError(f"{name}: body {devices[name].body} is not {RAILS[kind]}")
        self.width, self.length = widths.pop(), lengths.pop()
        self.x = None

    def shape(self, layout):
        """Column pitch, column width and each gate's centre from the island's left Activ edge."""
        probe = layout.create_cell("probe")
        placed = finger(probe, self.kind, self.width, self.length, 0, 0)
        layout.delete_cell(probe.cell_index())
        self.column = 2 * placed["columns"][0]
        self.pitch = placed["columns"][1] - placed["columns"][0]
        self.gate = sum(placed["gate"]) / 2
        self.extent = len(self.names) * self.pitch + self.column

    def column_x(self, index):
        return snap(self.x + self.column / 2 + index * self.pitch)

    def finger_x(self, index):
        return snap(self.x + index * self.pitch + self.gate)

    def gate_x(self, name):
        return self.finger_x(self.names.index(name))
