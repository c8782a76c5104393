#!/usr/bin/env python3
"""Kit row template measurement"""

import argparse
import collections
import json
import math
import os
import re
import sys

import klayout.db as db

GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
OUTPUT = "doc/kit_template_measured.json"
SAMPLE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1")

ACTIV = (1, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# half width of the probe column at a cell edge, in database units
PROBE = 1


class MeasureError(Exception):
    pass


def um(value, dbu):
    return round(value * dbu, 4)


def kit_path(pdk_root, relative):
    path = os.path.join(pdk_root, "ihp-sg13g2", relative)
    if not os.path.isfile(path):
        raise MeasureError(f"missing kit file {path}")
    return path


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def column_spans(shapes, x, y0, y1):
    """y spans of shapes in a thin column at x, between y0 and y1."""
    probe = shapes & db.Region(db.Box(x - PROBE, y0, x + PROBE, y1))
    return tuple(sorted((p.bbox().bottom, p.bbox().top) for p in probe.merged().each()))


def edge_spans(shapes, width, y0, y1):
    """Spans at the left and right edge, taken just inside the cell."""
    left = column_spans(shapes, PROBE, y0, y1)
    right = column_spans(shapes, width - PROBE, y0, y1)
    return left if left == right else None


def measure_cell(layout, cell):
    boundary = region(layout, cell, BOUNDARY).bbox()
    if boundary.empty():
        return None
    if boundary.left != 0 or boundary.bottom != 0:
        raise MeasureError(f"{cell.name}: boundary does not start at the origin")
    width, height = boundary.width(), boundary.height()
    dbu = layout.dbu
    low, high = -height, 2 * height

    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    activ = region(layout, cell, ACTIV)
    metal1 = region(layout, cell, METAL1)
    nwell_box = nwell.bbox()

    # rails and tie rows, seen at both edges
    rails = edge_spans(metal1, width, low, high)
    psd_edge = edge_spans(psd, width, low, high)
    activ_edge = edge_spans(activ, width, low, high)
    nwell_edge = edge_spans(nwell, width, low, high)

    # label layer and position of the supply labels
    labels = {}
    text_index = layout.find_layer(*METAL1_TEXT)
    if text_index is not None:
        for shape in cell.shapes(text_index).each():
            if shape.is_text() and shape.text.string in ("VDD", "VSS"):
                labels[shape.text.string] = um(shape.text.y, dbu)

    # signal pin access on the 0.48 um grid, offset 0 or 0.24
    pins = []
    pin_index = layout.find_layer(*METAL1_PIN)
    if pin_index is not None:
        pin_shapes = db.Region(cell.begin_shapes_rec(pin_index)).merged()
        for polygon in pin_shapes.each():
            box = polygon.bbox()
            if box.width() >= width:
                continue
            pins.append(box)

    return {
        "width": width,
        "height": height,
        "rails": rails,
        "psd_edge": psd_edge,
        "activ_edge": activ_edge,
        "nwell_edge": nwell_edge,
        "nwell_box": None if nwell_box.empty() else (nwell_box.left, nwell_box.bottom,
                                                     nwell_box.right - width, nwell_box.top - height),
        "nwell_bbox": () if nwell_box.empty() else (nwell_box.left, nwell_box.bottom,
                                                    nwell_box.right, nwell_box.top),
        "nsd_empty": region(layout, cell, NSD).is_empty(),
        "labels": labels,
        "pins": pins,
    }


def most_common(counter, what):
    if not counter:
        raise MeasureError(f"no cell gave a value for {what}")
    value, count = counter.most_common(1)[0]
    return value, count


def spans_um(spans, dbu):
    return [[um(a, dbu), um(b, dbu)] for a, b in spans]


def pick_rail(spans, centre, what):
    for bottom, top in spans:
        if bottom < centre < top:
            return bottom, top
    raise MeasureError(f"no {what} found around y = {centre}")


def measure_gds(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    dbu = layout.dbu
    cells = {}
    for cell in layout.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        found = measure_cell(layout, cell)
        if found is not None:
            cells[cell.name] = found
    missing = [name for name in SAMPLE_CELLS if name not in cells]
    if missing:
        raise MeasureError(f"{path}: sample cells missing: {', '.join(missing)}")
    print(f"measured {len(cells)} cells of {os.path.basename(path)}")

    # survey over every cell
    tallies = collections.defaultdict(collections.Counter)
    for name, found in cells.items():
        tallies["height"][found["height"]] += 1
        for key in ("rails", "psd_edge", "activ_edge", "nwell_edge", "nwell_box"):
            tallies[key][found[key]] += 1
        tallies["nsd_empty"][found["nsd_empty"]] += 1
        for label, y in found["labels"].items():
            tallies["label_" + label][y] += 1

    height, height_count = most_common(tallies["height"], "cell height")
    site = 0
    for found in cells.values():
        site = math.gcd(site, found["width"])
    rails, rail_count = most_common(tallies["rails"], "Metal1 rails")
    vss = pick_rail(rails, 0, "VSS rail")
    vdd = pick_rail(rails, height, "VDD rail")
    psd_edge, psd_count = most_common(tallies["psd_edge"], "pSD at the edges")
    activ_edge, activ_count = most_common(tallies["activ_edge"], "Activ at the edges")
    nwell_box, nwell_count = most_common(tallies["nwell_box"], "NWell extents")
    nwell_edge, nwell_edge_count = most_common(tallies["nwell_edge"], "NWell at the edges")
    vss_tie = pick_rail(activ_edge, 0, "substrate tie")
    vdd_tie = pick_rail(activ_edge, height, "NWell tie")

    # pin grid: which offset the signal pins cover
    offsets = collections.Counter()
    for found in cells.values():
        for box in found["pins"]:
            for offset in (0, site // 2):
                first = (box.left - offset + site - 1) // site
                if first * site + offset <= box.right:
                    offsets[offset] += 1
    pin_count = sum(len(found["pins"]) for found in cells.values())

    samples = {}
    for name in SAMPLE_CELLS:
        found = cells[name]
        samples[name] = {
            "width": um(found["width"], dbu),
            "metal1_at_edges": spans_um(found["rails"] or (), dbu),
            "nwell_bbox": [um(v, dbu) for v in found["nwell_bbox"]],
            "psd_at_edges": spans_um(found["psd_edge"] or (), dbu),
            "activ_at_edges": spans_um(found["activ_edge"] or (), dbu),
        }
        print(f"  {name}: width {samples[name]['width']} um, NWell {samples[name]['nwell_bbox']}")

    return {
        "cells": len(cells),
        "dbu": dbu,
        "cell_height": {"value": um(height, dbu), "cells": height_count},
        "site_width": {"value": um(site, dbu), "cells": len(cells)},
        "vss_rail": {"y": [um(v, dbu) for v in vss], "width": um(vss[1] - vss[0], dbu),
                     "centre": um((vss[0] + vss[1]) / 2, dbu), "cells": rail_count},
        "vdd_rail": {"y": [um(v, dbu) for v in vdd], "width": um(vdd[1] - vdd[0], dbu),
                     "centre": um((vdd[0] + vdd[1]) / 2, dbu), "cells": rail_count},
        "rail_labels": {"layer": "8/25",
                        "VSS_y": most_common(tallies["label_VSS"], "VSS label")[0],
                        "VDD_y": most_common(tallies["label_VDD"], "VDD label")[0]},
        "nwell": {"y": [um(nwell_box[1], dbu), um(nwell_box[3] + height, dbu)],
                  "overhang_left": um(-nwell_box[0], dbu), "overhang_right": um(nwell_box[2], dbu),
                  "overhang_top": um(nwell_box[3], dbu), "cells": nwell_count},
        "nwell_at_edges": {"y": spans_um(nwell_edge, dbu), "cells": nwell_edge_count},
        "psd_at_edges": {"y": spans_um(psd_edge, dbu), "cells": psd_count},
        "nsd": {"cells_without": tallies["nsd_empty"].get(True, 0)},
        "activ_ties": {"vss_y": [um(v, dbu) for v in vss_tie], "vdd_y": [um(v, dbu) for v in vdd_tie],
                       "cells": activ_count},
        "pin_grid": {"pitch": um(site, dbu), "pins": pin_count, "on_offset_0": offsets[0],
                     "on_half_pitch": offsets[site // 2]},
        "samples": samples,
    }


def lef_layer(text, name):
    match = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}", text, re.M | re.S)
    if not match:
        raise MeasureError(f"layer {name} not found in the tech LEF")
    body = match.group(1)
    fields = {}
    for key in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
        found = re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M)
        if not found:
            raise MeasureError(f"{key} of {name} not found in the tech LEF")
        fields[key.lower()] = found.group(1) if key == "DIRECTION" else float(found.group(1))
    return fields


def measure_lef(tech_path, cell_path):
    with open(tech_path, encoding="utf-8") as handle:
        tech = handle.read()
    with open(cell_path, encoding="utf-8") as handle:
        cells = handle.read()
    site = re.search(r"^SITE\s+CoreSite\s*$(.*?)^END\s+CoreSite", cells, re.M | re.S)
    if not site:
        raise MeasureError("SITE CoreSite not found in the cell LEF")
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site.group(1))
    symmetry = re.search(r"SYMMETRY\s+([^;]*);", site.group(1))
    if not size:
        raise MeasureError("SIZE of CoreSite not found")
    macros = cells[cells.find("\nMACRO "):]
    macro_symmetry = collections.Counter(re.findall(r"^\s*SYMMETRY\s+([^;]*?)\s*;", macros, re.M))
    print(f"read {os.path.basename(tech_path)} and {os.path.basename(cell_path)}")
    return {
        "metal1": lef_layer(tech, "Metal1"),
        "metal2": lef_layer(tech, "Metal2"),
        "metal3": lef_layer(tech, "Metal3"),
        "tech_lef_has_site": bool(re.search(r"^SITE\s", tech, re.M)),
        "core_site": {"width": float(size.group(1)), "height": float(size.group(2)),
                      "symmetry": symmetry.group(1).strip() if symmetry else None,
                      "file": CELL_LEF},
        "macro_symmetry": dict(macro_symmetry),
    }


def measure(pdk_root):
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    result = {"generator": "generated by scripts/measure_kit_template.py from the kit's sg13g2_stdcell GDS and LEF;"
                           " lengths in um, cell coordinates of one R0 kit row"}
    result["gds"] = measure_gds(kit_path(pdk_root, GDS))
    result["lef"] = measure_lef(kit_path(pdk_root, TECH_LEF), kit_path(pdk_root, CELL_LEF))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=OUTPUT)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    try:
        result = measure(args.pdk_root)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # keep lists of numbers on one line
    text = json.dumps(result, indent=2)
    text = re.sub(r"\[[-0-9.,\s]*\]", lambda m: json.dumps(json.loads(m.group(0))), text)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text + "\n")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
