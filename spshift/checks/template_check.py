"""Double-height template check"""

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from spshift import template as tp
from spshift.layout import layers as ly
from spshift.views import lef

# probe column just inside each cell edge, in database units
PROBE = 1

REQUIRED = {
    "prBoundary": ly.PR_BOUNDARY,
    "Metal1": ly.METAL1,
    "Metal1 pin": ly.METAL1_PIN,
    "Metal1 text": ly.METAL1_TEXT,
    "Metal3": ly.METAL3,
    "Metal3 pin": ly.METAL3_PIN,
    "Metal3 text": ly.METAL3_TEXT,
    "Activ": ly.ACTIV,
    "pSD": ly.PSD,
    "NWell": ly.NWELL,
}


@dataclass
class Item:
    name: str
    ok: bool
    detail: str

    def line(self):
        return f"{'PASS' if self.ok else 'FAIL'} {self.name}: {self.detail}"


class CheckError(Exception):
    pass


def um(value, dbu):
    return round(value * dbu, 3)


def dbu_of(value, dbu):
    return int(round(value / dbu))


def fmt_spans(spans, dbu):
    if not spans:
        return "none"
    return ", ".join(f"{um(a, dbu)}..{um(b, dbu)}" for a, b in spans)


class Gds:
    """The flattened shapes of one cell."""

    def __init__(self, path, cell_name):
        if not os.path.isfile(path):
            raise CheckError(f"GDS {path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"cannot read GDS {path}: {error}") from error
        if not self.layout.has_cell(cell_name):
            raise CheckError(f"cell {cell_name} not in {path}")
        self.cell = self.layout.cell(cell_name)
        self.dbu = self.layout.dbu

    def present(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return False
        return not db.Region(self.cell.begin_shapes_rec(index)).is_empty() or bool(self.texts(pair))

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, pair):
        return lef.texts(self.layout, self.cell, *pair)

    def um_box(self, x0, y0, x1, y1):
        return db.Box(*(dbu_of(v, self.dbu) for v in (x0, y0, x1, y1)))


def column_spans(region, x):
    probe = region & db.Region(db.Box(x - PROBE, -10 ** 7, x + PROBE, 10 ** 7))
    return sorted((p.bbox().bottom, p.bbox().top) for p in probe.merged().each())


def covers(region, box):
    return (db.Region(box) - region).is_empty()


def edge_items(name, region, width, expected, dbu, what):
    """The layer seen just inside both edges must have exactly the expected y spans."""
    items = []
    for side, x in (("left", PROBE), ("right", width - PROBE)):
        found = column_spans(region, x)
        ok = found == expected
        items.append(Item(f"{name}.{side}", ok,
                          f"{what} at the {side} edge spans y {fmt_spans(found, dbu)}"
                          + ("" if ok else f", template {fmt_spans(expected, dbu)}")))
    return items


def rail_items(gds, name, metal, pin, text, net, centre, rail_width, width):
    """A rail across the full width on its metal, with its pin shape and label."""
    dbu = gds.dbu
    half = rail_width / 2
    box = db.Box(0, dbu_of(centre - half, dbu), width, dbu_of(centre + half, dbu))
    span = [(box.bottom, box.top)]
    drawing = gds.region(metal)
    pins = gds.region(pin)
    items = []

    ok = covers(drawing, box)
    items.append(Item(f"{name}.metal", ok,
                      f"drawing covers 0..{um(width, dbu)} at y {fmt_spans(span, dbu)}" if ok
                      else f"drawing does not cover 0..{um(width, dbu)} at y {fmt_spans(span, dbu)}"))
    items += edge_items(f"{name}.width", drawing.interacting(db.Region(box)), width, span, dbu, "rail")

    # pin shape and its label
    rail_pin = pins.interacting(db.Region(box))
    labels = [t for t, p in gds.texts(text) if rail_pin.interacting(db.Region(db.Box(p, p).enlarged(1))).count()]
    pin_ok = covers(pins, box) and labels == [net]
    items.append(Item(f"{name}.pin", pin_ok,
                      f"pin shape over the rail, labels {', '.join(labels) or 'none'}"
                      + ("" if pin_ok else f", expected one {net} label on a pin shape covering the rail")))
    return items


def check_gds(path, cell_name):
    try:
        gds = Gds(path, cell_name)
    except CheckError as error:
        return [Item("gds.read", False, str(error))]
    dbu = gds.dbu
    items = [Item("gds.read", True, f"{os.path.basename(path)}, cell {cell_name}")]

    missing = [name for name, pair in REQUIRED.items() if not gds.present(pair)]
    items.append(Item("gds.layers", not missing,
                      "all template layers present" if not missing
                      else f"missing {', '.join(f'{n} ({REQUIRED[n][0]}/{REQUIRED[n][1]})' for n in missing)}"))
    boundary = gds.region(ly.PR_BOUNDARY).bbox()
    if boundary.empty():
        items.append(Item("gds.size", False, "no prBoundary, so no cell size"))
        return items

    # size on the site
    width, height = boundary.width(), boundary.height()
    site = dbu_of(tp.SITE_WIDTH, dbu)
    size_ok = (boundary.left == 0 and boundary.bottom == 0 and height == dbu_of(tp.CELL_HEIGHT, dbu)
               and width > 0 and width % site == 0)
    items.append(Item("gds.size", size_ok,
                      f"{um(width, dbu)} x {um(height, dbu)} at ({um(boundary.left, dbu)}, {um(boundary.bottom, dbu)})"
                      + ("" if size_ok else f", expected a multiple of {tp.SITE_WIDTH} x {tp.CELL_HEIGHT} at (0, 0)")))

    # supply rails and the VDDH bar
    for index, y in enumerate(tp.VSS_RAIL_Y):
        items += rail_items(gds, f"gds.vss_rail_{index}", ly.METAL1, ly.METAL1_PIN, ly.METAL1_TEXT, "VSS",
                            y, tp.RAIL_WIDTH, width)
    items += rail_items(gds, "gds.vdd_rail", ly.METAL1, ly.METAL1_PIN, ly.METAL1_TEXT, "VDD",
                        tp.VDD_RAIL_Y, tp.RAIL_WIDTH, width)
    items += rail_items(gds, "gds.vddh_bar", ly.METAL3, ly.METAL3_PIN, ly.METAL3_TEXT, "VDDH",
                        tp.VDDH_BAR_Y, tp.VDDH_BAR_WIDTH, width)

    # VDDH stays off Metal1
    items += vddh_metal1_items(gds, width)

    # ties, wells and implant at the edges
    tie_spans = sorted([tuple(dbu_of(v, dbu) for v in span) for span in tp.VSS_TIE_Y]
                       + [tuple(dbu_of(v, dbu) for v in tp.VDD_TIE_Y)])
    activ = gds.region(ly.ACTIV)
    for index, (y0, y1) in enumerate(tp.VSS_TIE_Y):
        box = gds.um_box(0, y0, um(width, dbu), y1)
        ok = covers(activ, box)
        items.append(Item(f"gds.substrate_tie_{index}", ok,
                          f"Activ {'covers' if ok else 'does not cover'} 0..{um(width, dbu)} at y {y0}..{y1}"))
    items += edge_items("gds.activ_edge", activ, width, tie_spans, dbu, "Activ")
    items += nwell_items(gds, width)
    items += psd_items(gds, width)
    items += vddh_well_items(gds, width)
    return items


def vddh_metal1_items(gds, width):
    dbu = gds.dbu
    items = []

    # no VDDH label or pin on Metal1
    labels = [name for name, _ in gds.texts(ly.METAL1_TEXT) + gds.texts(ly.METAL1) + gds.texts(ly.METAL1_PIN)
              if name.upper() == "VDDH"]
    items.append(Item("gds.vddh_not_metal1.label", not labels,
                      "no VDDH label on Metal1" if not labels else f"{len(labels)} VDDH label(s) on Metal1"))

    # Metal1 reaches the cell sides only with the three rails
    rails = sorted((dbu_of(y - tp.RAIL_WIDTH / 2, dbu), dbu_of(y + tp.RAIL_WIDTH / 2, dbu))
                   for y in tp.VSS_RAIL_Y + (tp.VDD_RAIL_Y,))
    metal1 = gds.region(ly.METAL1)
    items += edge_items("gds.vddh_not_metal1.edges", metal1, width, rails, dbu, "Metal1")

    # no other Metal1 across the full width
    # Device wiring that touches a rail merges with it, so the rails are cut away first.
    inner = db.Region(db.Box(PROBE, -10 ** 7, width - PROBE, 10 ** 7))
    rail_region = db.Region([db.Box(0, r0, width, r1) for r0, r1 in rails])
    extra = [p.bbox() for p in ((metal1 & inner) - rail_region).merged().each()
             if p.bbox().width() >= width - 2 * PROBE]
    items.append(Item("gds.vddh_not_metal1.rails", not extra,
                      "no Metal1 across the full width besides VSS and VDD" if not extra
                      else "Metal1 across the full width at y " + fmt_spans([(b.bottom, b.top) for b in extra], dbu)))
    return items


def nwell_items(gds, width):
    dbu = gds.dbu
    nwell = gds.region(ly.NWELL)
    items = []
    span = [tuple(dbu_of(v, dbu) for v in tp.VDD_NWELL_Y)]
    items += edge_items("gds.vdd_nwell_edge", nwell, width, span, dbu, "NWell")

    # edge strips cover the template width inside and the overhang outside
    y0, y1 = tp.VDD_NWELL_Y
    inside, outside = tp.VDD_NWELL_EDGE_WIDTH, tp.NWELL_OVERHANG
    w = um(width, dbu)
    for side, box in (("left", (-outside, y0, inside, y1)), ("right", (w - inside, y0, w + outside, y1))):
        ok = covers(nwell, gds.um_box(*box))
        items.append(Item(f"gds.vdd_nwell_strip.{side}", ok,
                          f"NWell {'covers' if ok else 'does not cover'} x {round(box[0], 3)}..{round(box[2], 3)}"
                          f" at y {y0}..{y1}"))

    # nothing of it beyond the overhang
    allowed = db.Region(gds.um_box(-outside, y0, w + outside, y1))
    allowed += db.Region(db.Box(0, 0, width, dbu_of(tp.CELL_HEIGHT, dbu)))
    beyond = nwell - allowed
    items.append(Item("gds.vdd_nwell_overhang", beyond.is_empty(),
                      f"NWell outside the cell stays within {outside} um of the sides at y {y0}..{y1}"
                      if beyond.is_empty() else f"NWell outside the cell at {beyond.bbox()}"))
    return items


def psd_items(gds, width):
    dbu = gds.dbu
    psd = gds.region(ly.PSD)
    spans = [tuple(dbu_of(v, dbu) for v in span) for span in tp.PSD_EDGE_Y]
    items = edge_items("gds.psd_edge", psd, width, spans, dbu, "pSD")

    # pSD beyond the sides only in the template rows
    cell = db.Region(db.Box(0, -10 ** 7, width, 10 ** 7))
    rows = db.Region([db.Box(-10 ** 7, a, 10 ** 7, b) for a, b in spans])
    beyond = (psd - cell) - rows
    items.append(Item("gds.psd_overhang", beyond.is_empty(),
                      "pSD beyond the sides stays in the template rows" if beyond.is_empty()
                      else f"pSD beyond the sides at {beyond.bbox()}"))
    return items


def vddh_well_items(gds, width):
    dbu = gds.dbu
    nwell = gds.region(ly.NWELL)
    tgo = gds.region(ly.THICKGATEOX)
    vddh = nwell.interacting(tgo)
    vdd = nwell.not_interacting(tgo)
    items = []
    if vddh.is_empty():
        items.append(Item("gds.vddh_nwell", True, "no NWell under ThickGateOx, so no VDDH NWell to keep out"))
        return items
    items.append(Item("gds.vddh_nwell", True, f"{vddh.count()} NWell region(s) under ThickGateOx"))

    # distance from both cell edges, least over every VDDH NWell
    margin = dbu_of(tp.VDDH_NWELL_EDGE_MARGIN, dbu)
    left = min(p.bbox().left for p in vddh.each())
    right = width - max(p.bbox().right for p in vddh.each())
    for side, gap in (("left", left), ("right", right)):
        ok = gap >= margin
        items.append(Item(f"gds.vddh_nwell_margin.{side}", ok,
                          f"VDDH NWell lies {um(gap, dbu)} um from the {side} edge"
                          + ("" if ok else f", under {tp.VDDH_NWELL_EDGE_MARGIN} um")))

    # distance to every VDD NWell, the least one reported
    space = dbu_of(tp.NWELL_SPACE_DIFF_NET, dbu)
    reach = width + dbu_of(tp.CELL_HEIGHT, dbu)
    least = None
    for well in vddh.each():
        for other in vdd.each():
            if db.Region(well).interacting(db.Region(other)).count():
                distance = 0
            else:
                pairs = db.Region(well).separation_check(db.Region(other), reach, False, db.Metrics.Euclidian)
                distance = min((pair.distance() for pair in pairs.each()), default=None)
            if distance is not None and (least is None or distance < least):
                least = distance
    ok = least is None or least >= space
    nearest = "no VDD NWell nearby" if least is None else f"nearest VDD NWell {um(least, dbu)} um away"
    items.append(Item("gds.vddh_nwell_space", ok,
                      nearest + ("" if ok else f", under {tp.NWELL_SPACE_DIFF_NET} um")))

    # ThickGateOx over all of it
    bare = vddh - tgo
    items.append(Item("gds.vddh_nwell_thickgateox", bare.is_empty(),
                      "ThickGateOx covers every VDDH NWell" if bare.is_empty()
                      else f"VDDH NWell outside ThickGateOx at {bare.bbox()}"))
    return items


class Lef:
    """The MACRO of one cell, read from a LEF file."""

    KNOWN = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS", "ORIGIN", "FOREIGN", "SIZE",
             "SYMMETRY", "SITE", "PIN", "DIRECTION", "USE", "SHAPE", "NETEXPR", "PORT", "LAYER", "RECT",
             "END", "OBS", "PROPERTY", "PROPERTYDEFINITIONS", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
             "ANTENNAMODEL", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA", "NAMESCASESENSITIVE"}

    def __init__(self, path, cell_name):
        if not os.path.isfile(path):
            raise CheckError(f"LEF {path} not found")
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"cannot read LEF {path}: {error}") from error
        self.size = None
        self.site = None
        self.pins = {}
        self.parse(text, cell_name, path)

    def parse(self, text, cell_name, path):
        macro = None
        pin = None
        layer = None
        found = False
        definitions = False
        for number, raw in enumerate(text.splitlines(), 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            words = line.replace(";", " ; ").split()
            key = words[0].upper()
            if definitions:
                definitions = not (key == "END" and words[1:2] == ["PROPERTYDEFINITIONS"])
                continue
            if key not in self.KNOWN:
                raise CheckError(f"{path}:{number}: cannot parse '{raw.strip()}'")
            if key == "PROPERTYDEFINITIONS":
                definitions = True
            elif key == "MACRO":
                macro = words[1] if len(words) > 1 else None
                found = found or macro == cell_name
            elif macro != cell_name:
                if key == "END" and words[1:2] == [macro]:
                    macro = None
                continue
            elif key == "SIZE":
                try:
                    self.size = (float(words[1]), float(words[3]))
                except (IndexError, ValueError):
                    raise CheckError(f"{path}:{number}: cannot parse '{raw.strip()}'") from None
            elif key == "SITE":
                self.site = words[1] if len(words) > 1 else None
            elif key == "PIN":
                pin = words[1]
                self.pins.setdefault(pin, {"use": None, "rects": {}})
            elif key == "USE" and pin:
                self.pins[pin]["use"] = words[1]
            elif key == "OBS":
                pin = None
            elif key == "LAYER":
                layer = words[1]
            elif key == "RECT" and pin:
                try:
                    box = tuple(float(v) for v in words[1:5])
                except ValueError:
                    raise CheckError(f"{path}:{number}: cannot parse '{raw.strip()}'") from None
                if len(box) != 4:
                    raise CheckError(f"{path}:{number}: cannot parse '{raw.strip()}'")
                self.pins[pin]["rects"].setdefault(layer, []).append(box)
            elif key == "END" and words[1:2] == [pin]:
                pin = None
            elif key == "END" and words[1:2] == [cell_name]:
                macro = None
        if not found:
            raise CheckError(f"no MACRO {cell_name} in {path}")

    def region(self, pin, layer, dbu):
        region = db.Region()
        for box in self.pins.get(pin, {}).get("rects", {}).get(layer, []):
            region.insert(db.Box(*(dbu_of(v, dbu) for v in box)))
        return region.merged()


def lef_rail_items(lef, name, net, use, layer, centre, rail_width, width, dbu):
    half = rail_width / 2
    box = db.Box(0, dbu_of(centre - half, dbu), width, dbu_of(centre + half, dbu))
    region = lef.region(net, layer, dbu)
    span = [(box.bottom, box.top)]
    found_use = lef.pins.get(net, {}).get("use")
    ok = covers(region, box) and found_use == use
    items = [Item(f"{name}.port", ok,
                  f"PIN {net} USE {found_use} {layer} covers 0..{um(width, dbu)} at y {fmt_spans(span, dbu)}" if ok
                  else f"PIN {net} (USE {found_use}) has no {layer} port over 0..{um(width, dbu)} at y "
                       f"{fmt_spans(span, dbu)}, expected USE {use}")]
    items += edge_items(f"{name}.width", region.interacting(db.Region(box)), width, span, dbu, f"{net} port")
    return items


def check_lef(path, cell_name, dbu=0.001):
    try:
        lef = Lef(path, cell_name)
    except CheckError as error:
        return [Item("lef.read", False, str(error))]
    items = [Item("lef.read", True, f"{os.path.basename(path)}, MACRO {cell_name}")]

    # size and site
    if lef.size is None:
        items.append(Item("lef.size", False, "no SIZE"))
        return items
    width = dbu_of(lef.size[0], dbu)
    site = dbu_of(tp.SITE_WIDTH, dbu)
    size_ok = width > 0 and width % site == 0 and dbu_of(lef.size[1], dbu) == dbu_of(tp.CELL_HEIGHT, dbu)
    items.append(Item("lef.size", size_ok, f"SIZE {lef.size[0]} BY {lef.size[1]}"
                      + ("" if size_ok else f", expected a multiple of {tp.SITE_WIDTH} BY {tp.CELL_HEIGHT}")))
    items.append(Item("lef.site", lef.site == tp.SITE_NAME, f"SITE {lef.site}"
                      + ("" if lef.site == tp.SITE_NAME else f", expected {tp.SITE_NAME}")))

    # rails, bar and where VDDH may be
    for index, y in enumerate(tp.VSS_RAIL_Y):
        items += lef_rail_items(lef, f"lef.vss_rail_{index}", "VSS", "GROUND", "Metal1", y, tp.RAIL_WIDTH, width, dbu)
    items += lef_rail_items(lef, "lef.vdd_rail", "VDD", "POWER", "Metal1", tp.VDD_RAIL_Y, tp.RAIL_WIDTH, width, dbu)
    items += lef_rail_items(lef, "lef.vddh_bar", "VDDH", "POWER", "Metal3", tp.VDDH_BAR_Y, tp.VDDH_BAR_WIDTH,
                            width, dbu)
    layers = sorted(lef.pins.get("VDDH", {}).get("rects", {}))
    ok = layers == ["Metal3"]
    items.append(Item("lef.vddh_not_metal1", ok, f"PIN VDDH on {', '.join(layers) or 'no layer'}"
                      + ("" if ok else ", expected Metal3 only")))
    return items


def run(gds_path, lef_path, cell_name):
    items = check_gds(gds_path, cell_name)
    items += check_lef(lef_path, cell_name)
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a cell's GDS and LEF against the double-height template.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    print(f"template check of {args.cell}")
    try:
        items = run(args.gds, args.lef, args.cell)
    except Exception as error:  # a crash is a failed check, never a pass
        print(f"FAIL template_check: {type(error).__name__}: {error}")
        return 1
    for item in items:
        print(item.line())
    failed = sum(not item.ok for item in items)
    verdict = "holds" if not failed else "fails"
    print(f"template check of {args.cell} {verdict}: {len(items) - failed} of {len(items)} items hold")
    return 1 if failed or not items else 0


if __name__ == "__main__":
    sys.exit(main())
