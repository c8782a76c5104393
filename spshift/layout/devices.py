"""Kit device placement"""

import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from spshift.layout import layers as ly
from spshift.layout import route

LIBRARY = "SG13_dev"

# schematic model to kit PCell
PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "rppd": "rppd",
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# A gate contact sits this far beyond the outer contact column, so that its via clears the column's.
GATE_OFFSET = 0.5

# A bar that joins columns runs this far out from the Activ edge, past the Metal1 ends of the other columns.
BAR_OFFSET = 0.34
BAR_WIDTH = 0.20

# rppd legs side by side, at the pitch of the PCell's own folds
LEG_PITCH = 0.68

ORIENTATIONS = {"R0": db.DTrans.R0, "R90": db.DTrans.R90, "R180": db.DTrans.R180, "R270": db.DTrans.R270,
                "MX": db.DTrans.M0, "MY": db.DTrans.M90}


@dataclass
class Spec:
    """One device line of a schematic netlist, sizes in um."""

    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int = 1
    m: int = 1
    b: int = 0

    @property
    def pcell(self):
        return PCELLS[self.model]


@dataclass
class Placed:
    """A placed PCell with its shapes in the parent's um."""

    name: str
    pcell: str
    instance: object
    box: db.DBox
    activ: db.DBox = None
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    well: db.DBox = None
    oxide: db.DBox = None


@dataclass
class Pin:
    """Where a net may take a via up to Metal2: at x, with the via centre anywhere from low to high."""

    net: str
    x: float
    low: float
    high: float
    column: db.DBox = None


@dataclass
class Tile:
    """A placed device with its gate strap, the pins left for routing and its supply columns (sites)."""

    device: Placed
    pins: list
    box: db.DBox
    layers: dict = field(default_factory=dict)
    sites: list = field(default_factory=list)


def number(text):
    """A SPICE value such as 0.5u, 6e-6 or 2 as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def microns(value):
    return round(value * 1e6, 3)


def read_netlist(path, subckt):
    """The kit devices of one subcircuit, by instance name, in netlist order."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line.strip())

    specs, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            continue
        if head == ".ends":
            current = None
            continue
        if current != subckt or not head.startswith(("x", "m", "r")):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model not in PCELLS:
            raise ValueError(f"{words[0]}: model {model} has no kit PCell here")
        specs[words[0]] = Spec(
            name=words[0], model=model, nets=plain[:-1],
            w=microns(number(params["w"])), l=microns(number(params["l"])),
            ng=int(number(params.get("ng", "1"))), m=int(number(params.get("m", "1"))),
            b=int(number(params.get("b", "0"))))
    return specs


def text_um(value):
    return f"{value:.3f}u"


def fingers_for(spec, copies, widest):
    """The fewest fingers for copies of a device with none wider than widest um.

    A finger under 0.3 um must be a multiple of 10 nm, or the PCell draws it without contacts.
    """
    total = spec.w * copies
    fingers = max(1, math.ceil(total / widest - 1e-9))
    for count in range(fingers, fingers + 20):
        finger = total / count
        if finger >= 0.3 or abs(finger / 0.01 - round(finger / 0.01)) < 1e-6:
            return count
    raise ValueError(f"{spec.name}: no finger count from {fingers} gives fingers on the 10 nm step")


def variant(layout, spec, copies=1, ng=None, l=None):
    """The PCell variant that holds copies of a device's m in parallel, as ng fingers in all."""
    if spec.pcell == "rppd":
        params = {"w": text_um(spec.w), "l": text_um(l or spec.l), "b": spec.b, "ps": "0.18u"}
    else:
        width, fingers = spec.w * copies, ng or spec.ng * copies
        finger = width / fingers
        if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            raise ValueError(f"{spec.name}: finger width {finger:.4f} um is under 0.3 um and off the 10 nm step")
        params = {"w": text_um(width), "l": text_um(spec.l), "ng": fingers}
    cell = layout.create_cell(spec.pcell, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"library {LIBRARY} gave no {spec.pcell}; is KLAYOUT_PATH set to the kit?")
    return cell


def shapes_of(cell, pair):
    """Distinct boxes of a cell on one layer, in its own um."""
    index = cell.layout().find_layer(*pair)
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            box = shape.dbbox()
            if box not in boxes:
                boxes.append(box)
    return boxes


def union(boxes):
    total = boxes[0]
    for box in boxes[1:]:
        total = total + box
    return total


def activ_of(cell):
    """Activ extent of a variant in its own um."""
    boxes = shapes_of(cell, ly.ACTIV)
    return union(boxes) if boxes else None


def place(top, cell, name, x, y, orient="R0"):
    """Place cell turned by orient with its own origin at (x, y)."""
    trans = db.DTrans(ORIENTATIONS[orient], db.DVector(x, y))
    instance = top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def moved(pair):
        return [box.transformed(trans) for box in shapes_of(cell, pair)]

    placed = Placed(name=name, pcell=cell.name.split("$")[0], instance=instance, box=cell.dbbox().transformed(trans))
    activ = moved(ly.ACTIV)
    if activ:
        placed.activ = union(activ)
    metal = moved(ly.METAL1)
    if placed.pcell == "rppd":
        placed.pads = sorted(metal, key=lambda box: (box.center() - db.DPoint(x, y)).length())
    else:
        placed.gates = sorted(moved(ly.GATPOLY), key=lambda box: (box.left, box.bottom))
        unique = {(box.left, box.bottom, box.right, box.top): box for box in metal}.values()
        placed.columns = sorted(unique, key=lambda box: (box.left, box.bottom))
    wells = moved(ly.NWELL)
    placed.well = wells[0] if wells else None
    oxide = moved(ly.THICKGATEOX)
    placed.oxide = oxide[0] if oxide else None
    return placed


def mos_tile(top, spec, x, y, copies=None, widest=None, fingers=None, anchor="bottom", strap="top",
             gate_end="right", rails=None, gate_rails=None, far_bar=False, bar_pin="middle", near=None):
    """Draw a MOS device with the left of its Activ at x, a gate strap and contact, and its pins.

    y is the bottom of the Activ, or its top with anchor "top". widest splits wide fingers into more
    of them. rails maps a net to the y of a Metal1 rail, and columns on that net run straight to it;
    gate_rails does the same for the gate contact. The other columns of one net are joined by a
    Metal1 bar on the strap's side (near names the net that takes it), and with far_bar by a second
    bar on the other side. bar_pin puts a bar's pin at its "left", "middle" or "right" column.
    """
    rails, gate_rails = rails or {}, gate_rails or {}
    copies = spec.m if copies is None else copies
    if fingers is None and widest:
        fingers = fingers_for(spec, copies, widest)
    cell = variant(top.layout(), spec, copies, fingers)
    activ = activ_of(cell)
    origin_y = y - activ.bottom if anchor == "bottom" else y - activ.top
    device = place(top, cell, spec.name, x - activ.left, origin_y)
    drain, gate, source = spec.nets[:3]
    columns = device.columns

    # gate strap and contact
    if gate_end == "right":
        gate_x = route.centre_x(columns[-1]) + GATE_OFFSET
    else:
        gate_x = route.centre_x(columns[0]) - GATE_OFFSET
    gate_x, gate_y = route.gate_strap(top, device, strap, at=gate_x)
    route.metal(top, "Metal1", gate_x - 0.13, gate_y - 0.18, gate_x + 0.13, gate_y + 0.18)
    pins = []
    if gate in gate_rails:
        route.vwire(top, "Metal1", gate_x, gate_y, gate_rails[gate], width=0.26, ends=False)
    else:
        pins.append(Pin(gate, gate_x, gate_y, gate_y))
    box = device.box + db.DBox(gate_x - 0.15, gate_y - 0.18, gate_x + 0.15, gate_y + 0.18)

    # columns by net
    groups, sites = {}, []
    if near in (source, drain):
        groups[near] = []
    for index, column in enumerate(columns):
        groups.setdefault(source if index % 2 == 0 else drain, []).append(column)
    outward = 1 if strap == "top" else -1
    strap_edge = device.activ.top if strap == "top" else device.activ.bottom
    far_edge = device.activ.bottom if strap == "top" else device.activ.top
    sides = [(strap_edge, outward)] + ([(far_edge, -outward)] if far_bar else [])
    for net, members in groups.items():
        if net in rails:
            for column in members:
                end = column.top if rails[net] > column.top else column.bottom
                route.vwire(top, "Metal1", route.centre_x(column), end, rails[net], ends=False)
                sites.append(Pin(net, route.centre_x(column), column.bottom + route.PAD_HALF,
                                 column.top - route.PAD_HALF, column))
        elif len(members) > 1 and sides:
            edge, direction = sides.pop(0)
            bar_y = edge + direction * BAR_OFFSET
            route.extend_columns(top, members, bar_y, BAR_WIDTH)
            at = route.centre_x(members[{"left": 0, "middle": len(members) // 2, "right": -1}[bar_pin]])
            pins.append(Pin(net, at, bar_y, bar_y, db.DBox(at - 0.08, bar_y - 0.1, at + 0.08, bar_y + 0.1)))
            box = box + db.DBox(members[0].left, bar_y - BAR_WIDTH / 2, members[-1].right, bar_y + BAR_WIDTH / 2)
        else:
            for column in members:
                low, high = column.bottom + route.PAD_HALF, column.top - route.PAD_HALF
                middle = (column.bottom + column.top) / 2
                pins.append(Pin(net, route.centre_x(column), min(low, middle), max(high, middle), column))

    # implant, well and oxide for the row to fill between devices
    layers = {"pSD": [shape.transformed(device.instance.dcplx_trans) for shape in shapes_of(cell, ly.PSD)]}
    if device.well is not None:
        layers["NWell"] = [device.well]
    if device.oxide is not None:
        layers["ThickGateOx"] = [device.oxide]
    return Tile(device, pins, box, layers, [site for site in sites if site.low <= site.high])


def resistor_tile(top, spec, x, y, orient="R0", legs=1, swap=False):
    """Draw an rppd with its body origin at (x, y): one PCell, or straight legs in series.

    Legs lie side by side at the pitch of the PCell's own folds and are joined on Metal1 at
    alternate ends; orient turns all of them. The first net lands on the end nearest the origin, or
    on the other end with swap.
    """
    layout = top.layout()
    if spec.b or legs == 1:
        device = place(top, variant(layout, spec), spec.name, x, y, orient)
        ends, parts = device.pads, [device]
    else:
        cell = variant(layout, spec, l=round(spec.l / legs, 3))
        step = {"R0": (LEG_PITCH, 0), "R90": (0, LEG_PITCH), "R180": (-LEG_PITCH, 0), "R270": (0, -LEG_PITCH)}[orient]
        parts = [place(top, cell, spec.name, x + k * step[0], y + k * step[1], orient) for k in range(legs)]
        for k, (first, second) in enumerate(zip(parts, parts[1:])):
            end = 1 if k % 2 == 0 else 0
            a, b = first.pads[end], second.pads[end]
            route.metal(top, "Metal1", min(a.left, b.left), min(a.bottom, b.bottom), max(a.right, b.right),
                        max(a.top, b.top))
        ends = [parts[0].pads[0], parts[-1].pads[0 if legs % 2 == 0 else 1]]
    if swap:
        ends = ends[::-1]
    pins = []
    for net, pad in zip(spec.nets[:2], ends):
        middle = (pad.bottom + pad.top) / 2
        pins.append(Pin(net, route.centre_x(pad), middle, middle))
    return Tile(parts[0], pins, union([part.box for part in parts]))
