"""LEF writer"""

import argparse
import os
import re
import sys

import klayout.db as db

from spshift import template as tp
from spshift.layout import layers as ly

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
GDS_LAYERS = {
    "Metal1": (8, 0, 2, 25),
    "Metal2": (10, 0, 2, 25),
    "Metal3": (30, 0, 2, 25),
    "Metal4": (50, 0, 2, 25),
    "Metal5": (67, 0, 2, 25),
    "TopMetal1": (126, 0, 2, 25),
    "TopMetal2": (134, 0, 2, 25),
}
POWER = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
HEADER = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


class LefError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rects(region, dbu):
    """Rectangles covering a Manhattan region, in a fixed order."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError(f"shape {polygon} is not Manhattan")
        box = polygon.bbox()
        boxes.append((box.bottom, box.left, box.top, box.right))
    return [tuple(v * dbu for v in (left, bottom, right, top))
            for bottom, left, top, right in sorted(set(boxes))]


def rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(number(v) for v in box)} ;" for box in boxes]


def site_lef():
    lines = HEADER + [
        "",
        f"SITE {tp.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(tp.SITE_WIDTH)} BY {number(tp.CELL_HEIGHT)} ;",
        f"END {tp.SITE_NAME}",
        "",
        "END LIBRARY",
    ]
    return "# spshift double-height site, written by spshift.views.lef\n" + "\n".join(lines) + "\n"


def read_cell(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise LefError(f"GDS {gds_path} not found")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds_path}: {error}") from error
    if not layout.has_cell(cell_name):
        raise LefError(f"cell {cell_name} not in {gds_path}")
    return layout, layout.cell(cell_name)


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
            found.append((shape.text.string, point))
        iterator.next()
    return found


def pin_directions(netlist_path, cell_name):
    """Pin directions from the *.PININFO line that xschem writes."""
    if not netlist_path or not os.path.isfile(netlist_path):
        return {}
    with open(netlist_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\b.*?^\*\.PININFO\s+(.*)$", text,
                      re.M | re.S | re.I)
    if not match:
        return {}
    directions = {}
    for item in match.group(1).split():
        name, _, kind = item.rpartition(":")
        if kind in DIRECTIONS:
            directions[name] = DIRECTIONS[kind]
    return directions


def collect_pins(layout, cell, ports=None):
    """Pins as {name: {metal: region}} from pin shapes named by a label inside them.

    With ports given, a label of an inner net (a probe point such as load1) may lie off the pin shapes.
    """
    pins = {}
    covered = {}
    for metal in ROUTING:
        layer, _, pin_type, text_type = GDS_LAYERS[metal]
        pin_region = shapes(layout, cell, layer, pin_type).merged()
        covered[metal] = pin_region
        labels = texts(layout, cell, layer, text_type)
        for polygon in pin_region.each():
            names = sorted({name for name, point in labels if polygon.inside(point) or _on_edge(polygon, point)})
            if not names:
                raise LefError(f"{metal} pin shape at {polygon.bbox()} has no label")
            if len(names) > 1:
                raise LefError(f"{metal} pin shape at {polygon.bbox()} carries labels {', '.join(names)}")
            pins.setdefault(names[0], {}).setdefault(metal, db.Region()).insert(polygon)
        for name, point in labels:
            if ports is not None and name not in ports:
                continue
            if not any(polygon.inside(point) or _on_edge(polygon, point) for polygon in pin_region.each()):
                raise LefError(f"{metal} label {name} at {point} lies on no pin shape")
    return pins, covered


def _on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def macro_class(cell_name):
    return "CORE WELLTAP" if cell_name.startswith("sp_tap") else "CORE"


def cell_lef(gds_path, cell_name, netlist_path=None, lef_class=None):
    layout, cell = read_cell(gds_path, cell_name)
    dbu = layout.dbu
    boundary = shapes(layout, cell, *ly.PR_BOUNDARY).bbox()
    if boundary.empty():
        raise LefError(f"{cell_name} has no prBoundary ({ly.PR_BOUNDARY[0]}/{ly.PR_BOUNDARY[1]})")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell_name} prBoundary does not start at the origin")
    width, height = boundary.width() * dbu, boundary.height() * dbu

    directions = pin_directions(netlist_path, cell_name)
    pins, covered = collect_pins(layout, cell, set(directions) or None)
    if not pins:
        raise LefError(f"{cell_name} has no labelled pin shapes")

    lines = HEADER + [
        "",
        f"MACRO {cell_name}",
        f"  CLASS {lef_class or macro_class(cell_name)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tp.SITE_NAME} ;",
    ]

    # pins, supplies with the kit's USE and SHAPE
    for name in sorted(pins):
        if name in POWER:
            direction, use = "INOUT", POWER[name]
        elif name in directions:
            direction, use = directions[name], "SIGNAL"
        else:
            raise LefError(f"no direction for signal pin {name} (netlist {netlist_path or 'not given'})")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in ROUTING:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += rect_lines(rects(pins[name][metal], dbu), "        ")
        lines += ["    END", f"  END {name}"]

    # every other metal is an obstruction
    obstruction = []
    for metal in ROUTING:
        layer, drawing, _, _ = GDS_LAYERS[metal]
        rest = shapes(layout, cell, layer, drawing).merged() - covered[metal]
        if not rest.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += rect_lines(rects(rest, dbu), "      ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {cell_name}", "", "END LIBRARY"]
    source = os.path.basename(gds_path)
    return f"# {cell_name}, written by spshift.views.lef from {source}\n" + "\n".join(lines) + "\n"


def write(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF of a cell, or of the DoubleSite site.")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--netlist", help="xschem netlist with *.PININFO (default netlists/CELL.spice)")
    parser.add_argument("--class", dest="lef_class", help="LEF CLASS, such as 'CORE WELLTAP'")
    parser.add_argument("--site", action="store_true", help=f"write the {tp.SITE_NAME} site instead")
    args = parser.parse_args(argv)

    try:
        if args.site:
            text = site_lef()
        else:
            if not args.gds or not args.cell:
                parser.error("GDS and CELL are needed unless --site is given")
            netlist = args.netlist or os.path.join("netlists", f"{args.cell}.spice")
            text = cell_lef(args.gds, args.cell, netlist, args.lef_class)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(args.output, text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
