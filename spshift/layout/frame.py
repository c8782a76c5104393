"""Double-height frame drawer"""

import math
from dataclasses import dataclass

import klayout.db as db

from spshift import template as tp
from spshift.layout import layers as ly

# kit rules the frame leans on (SG13G2 Layout Rules)
ACTIV_SPACE = 0.21          # Act.b
NWELL_SPACE_SAME_NET = 0.62  # NW.b
PSD_SPACE = 0.31            # pSD.b
CONT_ENCLOSURE = 0.07       # Cnt.c
VIA_SIZE = 0.19             # V1.a, V2.a
VIA_ENDCAP = 0.05           # V1.c1, V2.c1
METAL2_AREA = 0.144         # M2.d
PSD_AREA = 0.25             # pSD.k
GRID = 0.005              # manufacturing grid

TEXT_SIZE = 0.2


@dataclass(frozen=True)
class Frame:
    """Where the frame leaves room for devices, in um."""

    width: float
    height: float
    vddh_bar: tuple
    device_bands: tuple
    metal1_bands: tuple
    vddh_well_x: tuple
    edge_nwell: tuple


def snap(value):
    return round(value * 1000) / 1000


def check_width(width_um):
    sites = width_um / tp.SITE_WIDTH
    if width_um <= 0 or abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"cell width {width_um} um is not a multiple of the {tp.SITE_WIDTH} um site")
    return snap(round(sites) * tp.SITE_WIDTH)


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def to_box(layout, x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def add_region(layout, cell, pair, boxes):
    region = db.Region()
    for b in boxes:
        region.insert(to_box(layout, *b))
    cell.shapes(layer(layout, pair)).insert(region.merged())


def add_label(layout, cell, pair, name, x, y):
    text = db.DText(name, db.DTrans(x, y))
    text.size = TEXT_SIZE
    text.halign = db.HAlign.HAlignCenter
    text.valign = db.VAlign.VAlignCenter
    cell.shapes(layer(layout, pair)).insert(text)


def add_pin(layout, cell, metal, name, box, label_at):
    drawing, pin, text = ly.METALS[metal]
    cell.shapes(layer(layout, drawing)).insert(to_box(layout, *box))
    cell.shapes(layer(layout, pin)).insert(to_box(layout, *box))
    add_label(layout, cell, text, name, *label_at)


def contact_columns(x0, x1):
    """Contact centres on the kit's tie grid that fit on Activ from x0 to x1."""
    half = tp.CONT_SIZE / 2 + CONT_ENCLOSURE
    columns = []
    for k in range(int(x1 / tp.CONT_PITCH_X) + 2):
        x = snap(tp.CONT_OFFSET_X + k * tp.CONT_PITCH_X)
        if x - half >= x0 - 1e-9 and x + half <= x1 + 1e-9:
            columns.append(x)
    return columns


def add_contacts(layout, cell, columns, y):
    half = tp.CONT_SIZE / 2
    boxes = [(x - half, y - half, x + half, y + half) for x in columns]
    add_region(layout, cell, ly.CONT, boxes)


def edge_boxes(width, inner, outer, y0, y1, space):
    """Boxes from -outer to inner at the left edge and mirrored at the right, joined when the gap is below space."""
    if width - 2 * inner < space:
        return [(-outer, y0, snap(width + outer), y1)]
    return [(-outer, y0, inner, y1), (snap(width - inner), y0, snap(width + outer), y1)]


def draw_rails(layout, cell, width):
    half = tp.RAIL_WIDTH / 2
    for y in tp.VSS_RAIL_Y:
        add_pin(layout, cell, "Metal1", "VSS", (0, y - half, width, y + half), (width / 2, y))
    y = tp.VDD_RAIL_Y
    add_pin(layout, cell, "Metal1", "VDD", (0, y - half, width, y + half), (width / 2, y))


def draw_vddh_bar(layout, cell, width):
    half = tp.VDDH_BAR_WIDTH / 2
    y = tp.VDDH_BAR_Y
    add_pin(layout, cell, "Metal3", "VDDH", (0, y - half, width, y + half), (width / 2, y))


def draw_substrate_ties(layout, cell, width):
    add_region(layout, cell, ly.ACTIV, [(0, y0, width, y1) for y0, y1 in tp.VSS_TIE_Y])
    columns = contact_columns(0, width)
    for y in tp.VSS_RAIL_Y:
        add_contacts(layout, cell, columns, y)


def draw_edge_wells(layout, cell, width):
    boxes = edge_boxes(width, tp.VDD_NWELL_EDGE_WIDTH, tp.NWELL_OVERHANG, *tp.VDD_NWELL_Y, NWELL_SPACE_SAME_NET)
    boxes += edge_boxes(width, tp.VDD_TIE_NWELL_EDGE_WIDTH, tp.NWELL_OVERHANG, *tp.VDD_TIE_NWELL_Y,
                        NWELL_SPACE_SAME_NET)
    add_region(layout, cell, ly.NWELL, boxes)
    return tuple(boxes)


def draw_vdd_ties(layout, cell, width):
    boxes = edge_boxes(width, tp.VDD_TIE_EDGE_WIDTH, 0, *tp.VDD_TIE_Y, ACTIV_SPACE)
    add_region(layout, cell, ly.ACTIV, boxes)
    columns = sorted({x for b in boxes for x in contact_columns(b[0], b[2])})
    add_contacts(layout, cell, columns, tp.VDD_RAIL_Y)


def draw_psd(layout, cell, width):
    (low0, low1), pmos_r0, pmos_mx, (top0, top1) = tp.PSD_EDGE_Y

    # widen the tie rows of a one-site cell, which alone would fall under pSD.k
    overhang = tp.PSD_OVERHANG
    if (width + 2 * overhang) * (low1 - low0) < PSD_AREA:
        overhang = math.ceil((PSD_AREA / (low1 - low0) - width) / 2 / GRID) * GRID
    boxes = [(-overhang, low0, snap(width + overhang), low1),
             (-overhang, top0, snap(width + overhang), top1)]
    for y0, y1 in (pmos_r0, pmos_mx):
        boxes += edge_boxes(width, tp.PSD_EDGE_WIDTH, tp.PSD_OVERHANG, y0, y1, PSD_SPACE)
    add_region(layout, cell, ly.PSD, boxes)


def vddh_well_limits(width):
    low, high = tp.VDDH_NWELL_EDGE_MARGIN, snap(width - tp.VDDH_NWELL_EDGE_MARGIN)
    return (low, high) if high > low else None


def well_clearance(layout, well, edge_nwell):
    """Least distance in um from the VDDH NWell box to the frame's VDD NWell."""
    vdd = db.Region([to_box(layout, *b) for b in edge_nwell])
    box = to_box(layout, well[0], well[2], well[1], well[3])
    reach = int(round(tp.NWELL_SPACE_DIFF_NET / layout.dbu)) + 1
    pairs = db.Region(box).separation_check(vdd, reach)
    distances = [p.distance() * layout.dbu for p in pairs.each()]
    if db.Region(box).interacting(vdd).count():
        return 0.0
    return min(distances) if distances else tp.NWELL_SPACE_DIFF_NET


def draw_vddh_well(layout, cell, width, well, edge_nwell, tie):
    x0, x1, y0, y1 = well
    limits = vddh_well_limits(width)
    if limits is None or x0 < limits[0] - 1e-9 or x1 > limits[1] + 1e-9:
        raise ValueError(f"VDDH NWell x {x0}..{x1} leaves the allowed span {limits} of a {width} um cell")
    low, high = tp.VDDH_NWELL_Y_LIMITS
    if y0 < low - 1e-9 or y1 > high + 1e-9:
        raise ValueError(f"VDDH NWell y {y0}..{y1} leaves the allowed span {low}..{high}")
    clearance = well_clearance(layout, well, edge_nwell)
    if clearance < tp.NWELL_SPACE_DIFF_NET - 1e-9:
        raise ValueError(f"VDDH NWell lies {clearance:.3f} um from the VDD NWell, under {tp.NWELL_SPACE_DIFF_NET} um")
    add_region(layout, cell, ly.NWELL, [(x0, y0, x1, y1)])
    add_region(layout, cell, ly.THICKGATEOX, [(x0, y0, x1, y1)])
    if not tie:
        return

    # tie under the bar, so one via stack reaches VDDH
    enclosure = tp.VDDH_TIE_NWELL_ENCLOSURE
    y = tp.VDDH_BAR_Y
    half = tp.VDDH_TIE_HEIGHT / 2
    ax0, ax1 = snap(x0 + enclosure), snap(x1 - enclosure)
    if y - half - enclosure < y0 - 1e-9 or y + half + enclosure > y1 + 1e-9:
        raise ValueError(f"VDDH NWell y {y0}..{y1} does not hold a tie at y = {y}")
    columns = contact_columns(ax0, ax1)
    if not columns:
        raise ValueError(f"VDDH NWell x {x0}..{x1} is too narrow for a tie")
    add_region(layout, cell, ly.ACTIV, [(ax0, y - half, ax1, y + half)])
    add_contacts(layout, cell, columns, y)
    add_region(layout, cell, ly.METAL1, [(ax0, y - half, ax1, y + half)])

    # via stack from the tie to the bar
    via = VIA_SIZE / 2
    vias = [(x - via, y - via, x + via, y + via) for x in columns]
    add_region(layout, cell, ly.VIA1, vias)
    add_region(layout, cell, ly.VIA2, vias)
    reach = via + VIA_ENDCAP
    metal2 = (columns[0] - reach, y - reach, columns[-1] + reach, y + reach)
    if (metal2[2] - metal2[0]) * (metal2[3] - metal2[1]) < METAL2_AREA:
        tall = math.ceil(METAL2_AREA / (metal2[2] - metal2[0]) / 2 / GRID) * GRID
        metal2 = (metal2[0], snap(y - tall), metal2[2], snap(y + tall))
    add_region(layout, cell, ly.METAL2, [metal2])


def draw_frame(layout, cell, width_um, vddh_well=None, vddh_tie=True):
    """Draw the template into cell and return where devices may go.

    vddh_well is (x0, x1, y0, y1) in um, or None for a cell without a 3.3 V well.
    """
    width = check_width(width_um)
    cell.shapes(layer(layout, ly.PR_BOUNDARY)).insert(to_box(layout, 0, 0, width, tp.CELL_HEIGHT))

    # supplies
    draw_rails(layout, cell, width)
    draw_vddh_bar(layout, cell, width)

    # wells, ties and implant
    draw_substrate_ties(layout, cell, width)
    edge_nwell = draw_edge_wells(layout, cell, width)
    draw_vdd_ties(layout, cell, width)
    draw_psd(layout, cell, width)
    if vddh_well is not None:
        draw_vddh_well(layout, cell, width, tuple(vddh_well), edge_nwell, vddh_tie)

    half = tp.VDDH_BAR_WIDTH / 2
    return Frame(
        width=width,
        height=tp.CELL_HEIGHT,
        vddh_bar=(snap(tp.VDDH_BAR_Y - half), snap(tp.VDDH_BAR_Y + half)),
        device_bands=tp.DEVICE_BANDS,
        metal1_bands=tp.METAL1_BANDS,
        vddh_well_x=vddh_well_limits(width),
        edge_nwell=edge_nwell,
    )


def new_layout():
    """A layout in the kit's units with technology sg13g2, for the kit's PCells."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write_gds(layout, path):
    """Write GDS without timestamps, so a rebuild gives the same bytes."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(path, options)
