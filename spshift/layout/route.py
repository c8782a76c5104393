"""Wires, vias and contacts"""

import math
import random

import klayout.db as db

from spshift.layout import layers as ly

# kit rules used here, in um
CONT = 0.16
CONT_POLY = 0.07
VIA = 0.19
VIA_PAD = 0.29
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}

# routed Metal2 and Metal3: half a wire, half a via pad with its end caps, least length for M2.d
HALF = 0.105
PAD_HALF = 0.145
LONG = 0.72
VIA_CLEAR = 0.41

# half width of the Metal1 pad at a via on a contact column, wide enough for M1.d on a short column
COLUMN_PAD = 0.16

# how far sideways a supply pin may reach for a contact column of its supply
SITE_REACH = 3.0

STACK = ["Metal1", "Metal2", "Metal3"]
CUTS = {("Metal1", "Metal2"): ly.VIA1, ("Metal2", "Metal3"): ly.VIA2}

TEXT_SIZE = 0.2


def snap(value):
    return round(value / 0.005) * 0.005


def centre_x(box):
    return (box.left + box.right) / 2


def distance(a, b):
    dx = max(0.0, b.left - a.right, a.left - b.right)
    dy = max(0.0, b.bottom - a.top, a.bottom - b.top)
    return (dx * dx + dy * dy) ** 0.5


def rect(cell, pair, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(cell.layout().layer(*pair)).insert(box)
    return box


def metal(cell, name, x0, y0, x1, y1):
    return rect(cell, ly.METALS[name][0], x0, y0, x1, y1)


def wire(cell, name, points, width=None, ends=True):
    """A Manhattan wire through points; with ends, each segment runs half its width past its points."""
    half = (width or WIDTH[name]) / 2
    reach = half if ends else 0
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{name} segment {xa, ya} to {xb, yb} is not Manhattan")
        along_x = ya == yb
        boxes.append(metal(cell, name,
                           min(xa, xb) - (reach if along_x else half), min(ya, yb) - (half if along_x else reach),
                           max(xa, xb) + (reach if along_x else half), max(ya, yb) + (half if along_x else reach)))
    return boxes


def hwire(cell, name, x0, x1, y, width=None, ends=True):
    return wire(cell, name, [(x0, y), (x1, y)], width, ends)[0]


def vwire(cell, name, x, y0, y1, width=None, ends=True):
    return wire(cell, name, [(x, y0), (x, y1)], width, ends)[0]


def via(cell, x, y, lower="Metal1", upper="Metal2", pad=(VIA_PAD, VIA_PAD)):
    """A via stack centred on (x, y) from lower to upper with a pad on every metal between.

    pad is one (width, height) for every metal, or a dict of them by metal.
    """
    first, last = STACK.index(lower), STACK.index(upper)
    for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
        rect(cell, CUTS[below, above], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for name in STACK[first:last + 1]:
        width, height = pad[name] if isinstance(pad, dict) else pad
        metal(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def poly_contact(cell, x, y, metal_size=(0.26, 0.26)):
    """A gate contact centred on (x, y): a GatPoly pad, one Cont and a Metal1 pad."""
    side = CONT + 2 * CONT_POLY
    rect(cell, ly.GATPOLY, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    rect(cell, ly.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    metal(cell, "Metal1", x - metal_size[0] / 2, y - metal_size[1] / 2, x + metal_size[0] / 2, y + metal_size[1] / 2)


def pin(cell, name, net, box, at=None):
    """Drawing, pin shape and text of a port on one metal, box as (x0, y0, x1, y1)."""
    drawing, pin_layer, text_layer = ly.METALS[name]
    rect(cell, drawing, *box)
    rect(cell, pin_layer, *box)
    x, y = at or ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
    text.size = TEXT_SIZE
    text.halign = db.HAlign.HAlignCenter
    text.valign = db.VAlign.VAlignCenter
    cell.shapes(cell.layout().layer(*text_layer)).insert(text)


def label(cell, name, net, x, y):
    """Text alone on a metal's text layer, naming an inner net that is probed."""
    text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
    text.size = TEXT_SIZE
    cell.shapes(cell.layout().layer(*ly.METALS[name][2])).insert(text)


def gate_strap(cell, device, side="top", at=None):
    """Join every gate finger with a GatPoly strap beyond the Activ and contact it; returns the contact centre."""
    activ, gates = device.activ, device.gates
    sign = 1 if side == "top" else -1
    edge = activ.top if side == "top" else activ.bottom
    inner = edge + sign * 0.16
    outer = inner + sign * (CONT + 2 * CONT_POLY)
    x = at if at is not None else (gates[0].left + gates[-1].right) / 2
    half = (CONT + 2 * CONT_POLY) / 2
    rect(cell, ly.GATPOLY, min(gates[0].left, x - half), inner, max(gates[-1].right, x + half), outer)
    for gate in gates:
        rect(cell, ly.GATPOLY, gate.left, edge, gate.right, inner)
    y = (inner + outer) / 2
    poly_contact(cell, x, y)
    return x, y


def extend_columns(cell, columns, y, width=0.16):
    """Run each Metal1 column to a horizontal bar centred on y and draw the bar across them."""
    for column in columns:
        end = column.top if y > column.top else column.bottom
        vwire(cell, "Metal1", centre_x(column), end, y, ends=False)
    if len(columns) > 1:
        return hwire(cell, "Metal1", centre_x(columns[0]), centre_x(columns[-1]), y, width)
    return None


class Shapes:
    """Boxes with their nets on one metal, bucketed by x for quick spacing checks."""

    STEP = 1.0

    def __init__(self, space):
        self.space = space
        self.buckets = {}

    def columns(self, box):
        first = math.floor((box.left - self.space) / self.STEP)
        return range(first, math.floor((box.right + self.space) / self.STEP) + 1)

    def add(self, box, net):
        for column in self.columns(box):
            self.buckets.setdefault(column, []).append((box, net))

    def blocker(self, box, net):
        """The net of the first shape that box comes too close to, or False when it is clear."""
        for column in self.columns(box):
            for other, owner in self.buckets.get(column, ()):
                gap = distance(box, other)
                if owner == net and net is not None and gap == 0:
                    continue
                if gap < self.space - 1e-6:
                    return owner or "a keep-out"
        return False


class Router:
    """Joins the pins of each net with one Metal3 trunk and Metal2 drops.

    A trunk is a free Metal3 track, or for a supply a fixed one: a Metal1 rail, the VDDH bar or
    another strap that the caller has drawn. A supply pin may also land sideways on a contact column
    of its supply (a site). A drop runs straight from its pin to the trunk, or jogs sideways first at
    the height of its via when the straight way is taken. Metal2 and Metal3 stay between the y limits.

    Nets are laid one by one, each clear of every shape laid before it. When some net finds no
    trunk, the nets that failed move to the front and the whole order is tried again; every fifth
    try also shuffles the rest, with a fixed seed.
    """

    JOGS = (0.0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0)

    def __init__(self, cell, tracks, rails, limits=(-1e9, 1e9)):
        self.cell = cell
        self.limits = limits
        self.tracks = list(tracks)
        self.rails = rails
        self.fixed = {"Metal2": [], "Metal3": []}
        self.shapes = {}
        self.routes = {}
        self.blame = {}
        self.landed = {}
        self.quiet = {}
        self.sites = {}

    def add_sites(self, net, sites):
        """Contact columns already on a supply, where a pin of that supply may land beside its rail."""
        self.sites.setdefault(net, []).extend(sites)

    def keep_quiet(self, net, margin):
        """Hold other trunks margin um further from net's trunk, for a node that must stay lightly loaded."""
        self.quiet[net] = margin

    def block(self, name, box, net=None):
        self.fixed[name].append((box, net))

    def block_cell(self, name, net):
        """Take every shape already on a metal of the cell as net's."""
        layout = self.cell.layout()
        index = layout.layer(*ly.METALS[name][0])
        for shape in self.cell.shapes(index).each():
            self.block(name, shape.dbbox(), net)

    def reset(self):
        self.shapes = {name: Shapes(SPACE[name]) for name in self.fixed}
        for name, boxes in self.fixed.items():
            for box, net in boxes:
                self.shapes[name].add(box, net)

    def drop(self, pin, y, jog, flat=False):
        """Via centre on the pin, the Metal2 boxes from it to a trunk at y and the x where they land."""
        via_y = min(max(y, pin.low), pin.high)
        land = pin.x + jog
        reach = HALF if flat else PAD_HALF
        low = via_y - PAD_HALF if via_y <= y else y - reach
        high = via_y + PAD_HALF if via_y >= y else y + reach
        if high - low < LONG:
            if via_y >= y:
                high = low + LONG
            else:
                low = high - LONG
        if low < self.limits[0]:
            low, high = self.limits[0], high + self.limits[0] - low
        if high > self.limits[1]:
            low, high = low - (high - self.limits[1]), self.limits[1]
        boxes = [db.DBox(land - HALF, low, land + HALF, high)]
        if jog:
            boxes.append(db.DBox(min(pin.x, land) - HALF, via_y - PAD_HALF,
                                 max(pin.x, land) + HALF, via_y + PAD_HALF))
        return via_y, boxes, land

    def reach(self, pin, site):
        """The via on the pin and the Metal2 from it sideways to a site, a contact column on the net."""
        via_y = min(max((site.low + site.high) / 2, pin.low), pin.high)
        land_y = min(max(via_y, site.low), site.high)
        boxes = [db.DBox(min(pin.x, site.x) - HALF, via_y - PAD_HALF, max(pin.x, site.x) + HALF, via_y + PAD_HALF),
                 db.DBox(site.x - HALF, min(via_y, land_y) - PAD_HALF, site.x + HALF, max(via_y, land_y) + PAD_HALF)]
        return via_y, boxes, site.x, land_y

    def legal_drop(self, net, boxes, chosen):
        """Whether a drop keeps its space to other nets and to the net's own drops chosen so far."""
        if any(self.shapes["Metal2"].blocker(box, net) for box in boxes):
            return False
        mine = [other for entry in chosen for other in entry[2]]
        return not any(0 < distance(box, other) < SPACE["Metal2"] - 1e-6 for box in boxes for other in mine)

    def fit(self, net, pins, trunk, span=None):
        """The drops and trunk for pins on trunk, each clear of other nets, or None."""
        layer, y = trunk
        chosen = []
        if layer == "site":
            via_y, boxes, land, land_y = self.reach(pins[0], y)
            if not self.legal_drop(net, boxes, chosen):
                return None
            return [(pins[0], via_y, boxes, land, land_y, y.column)], []
        for pin in pins:
            for jog in self.JOGS if layer != "Metal2" else (0.0,):
                via_y, boxes, land = self.drop(pin, y, jog, flat=layer == "Metal1")
                if span and not span[0] <= land - HALF and land + HALF <= span[1]:
                    continue
                if self.legal_drop(net, boxes, chosen):
                    chosen.append((pin, via_y, boxes, land, y, None))
                    break
            else:
                return None
        metal3 = []
        lands = [entry[3] for entry in chosen]
        if layer == "Metal3" and max(lands) - min(lands) > 1e-6:
            left, right = min(lands) - PAD_HALF, max(lands) + PAD_HALF
            if right - left < LONG:
                grow = (LONG - (right - left)) / 2
                left, right = left - grow, right + grow
            metal3.append(db.DBox(left, y - HALF, right, y + HALF))
        margin = self.quiet.get(net, 0.0)
        if any(self.shapes["Metal3"].blocker(box.enlarged(0, margin), net) for box in metal3):
            return None
        return chosen, metal3

    def trunks(self, net, pins):
        """Candidate trunks as (layer, y, span), cheapest first; a site stands in for y on layer "site"."""
        if net in self.rails:
            # a rail may hold only part of the width, as (layer, y, left, right)
            found = [(rail[0], rail[1], rail[2:] or None) for rail in self.rails[net]]
        else:
            found = [("Metal3", y, None) for y in self.tracks]
        xs = [pin.x for pin in pins]
        if max(xs) - min(xs) < 1e-6 and net not in self.rails:
            found = [("Metal2", (pin.low + pin.high) / 2, None) for pin in pins] + found

        def cost(trunk):
            if trunk[0] == "site":
                return abs(trunk[1].x - pins[0].x) + abs((trunk[1].low + trunk[1].high) / 2 - pins[0].low)
            return sum(abs(trunk[1] - min(max(trunk[1], pin.low), pin.high)) for pin in pins)

        if len(pins) == 1:
            found += [("site", site, None) for site in self.sites.get(net, ())
                      if abs(site.x - pins[0].x) <= SITE_REACH]
        return sorted(found, key=cost)

    def attempt(self, order, nets):
        """Plan the nets in order; returns the plans and the nets that found no trunk."""
        self.reset()
        plans, failed = [], []
        for net in order:
            # a supply's pins each drop to a rail of their own, since the rails already join them
            groups = [[pin] for pin in nets[net]] if net in self.rails else [nets[net]]
            for pins in groups:
                for layer, y, span in self.trunks(net, pins):
                    found = self.fit(net, pins, (layer, y), span)
                    if found:
                        chosen, metal3 = found
                        plans.append((net, (layer, y), chosen, metal3))
                        for entry in chosen:
                            for box in entry[2]:
                                self.shapes["Metal2"].add(box, net)
                        for box in metal3:
                            self.shapes["Metal3"].add(box.enlarged(0, self.quiet.get(net, 0.0)), net)
                        break
                else:
                    failed.append(net)
                    self.blame[net] = f"{net} at x = {pins[0].x:.2f}"
                    break
        return plans, failed

    def solve(self, nets, attempts=300, seed=1):
        """Route every net of nets (name to pins); returns the names left open after the last attempt."""
        shuffle = random.Random(seed)
        order = sorted(nets, key=lambda name: (-len(nets[name]), name))
        for count in range(attempts):
            plans, failed = self.attempt(order, nets)
            if not failed:
                break
            rest = [net for net in order if net not in failed]
            if count % 5 == 4:
                shuffle.shuffle(rest)
            order = failed + rest
        for net, trunk, chosen, metal3 in plans:
            self.draw(net, trunk, chosen, metal3)
            self.routes[net] = trunk
        return failed

    def draw(self, net, trunk, chosen, metal3):
        """Draw one planned net: the vias on its pins, its drops, its landing vias and its trunk."""
        layer, y = trunk
        landed = self.landed.setdefault((net, layer, y if layer != "site" else id(y)), [])
        for pin, via_y, boxes, land, land_y, column in chosen:
            if pin.column is not None:
                metal(self.cell, "Metal1", pin.x - COLUMN_PAD, via_y - PAD_HALF,
                      pin.x + COLUMN_PAD, via_y + PAD_HALF)
            via(self.cell, pin.x, via_y, "Metal1", "Metal2", pad=(0.21, VIA_PAD))
            for box in boxes:
                metal(self.cell, "Metal2", box.left, box.bottom, box.right, box.top)
            if layer == "site":
                metal(self.cell, "Metal1", land - COLUMN_PAD, land_y - PAD_HALF,
                      land + COLUMN_PAD, land_y + PAD_HALF)
                via(self.cell, land, land_y, "Metal1", "Metal2", pad=(0.21, VIA_PAD))
                continue

            # drops that overlap share one via onto the trunk
            if any(abs(land - x) < VIA_CLEAR for x in landed):
                continue
            landed.append(land)
            if layer == "Metal1":
                via(self.cell, land, y, "Metal1", "Metal2", pad=(VIA_PAD, 2 * HALF))
            elif layer == "Metal3":
                pads = {"Metal2": (2 * HALF, VIA_PAD), "Metal3": (VIA_PAD, 2 * HALF)}
                via(self.cell, land, y, "Metal2", "Metal3", pad=pads)
        for box in metal3:
            metal(self.cell, "Metal3", box.left, box.bottom, box.right, box.top)
