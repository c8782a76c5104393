"""sp_lsup_cm_x1 layout"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from spshift import template as tp  # noqa: E402
from spshift.layout import devices, frame, layers, route  # noqa: E402

CELL = "sp_lsup_cm_x1"

# Activ edges of the device rows, in um
LV_BOTTOM = 0.48
LV_TOP = 3.38
HV_BOTTOM = 0.95
HV_TOP = 6.61
UPPER_BOTTOM = 4.18
UPPER_TOP = 7.08

# The replica pull-down sits a little above the VDD rail, so its ThickGateOx clears the thin gates below.
REPLICA_BOTTOM = 4.25

# VDD NWell of the input logic, joined to the cell's edge strip
LV_WELL_Y = (UPPER_BOTTOM - 0.31, tp.VDD_NWELL_Y[1])

# The VDDH NWell and all ThickGateOx end 0.43 um inside the cell, so the oxide of a cell in the row
# above or below stays 0.86 um away (TGO.e).
VDDH_WELL_Y = (0.43, tp.CELL_HEIGHT - 0.43)
WELL_ENCLOSURE = 0.62
TIE_WIDTH = 0.30
VDDH_STRAP_Y = 0.62

# The VDDH NWell also keeps clear of the VDD tie well at the edge, which is wider than the strip.
VDDH_WELL_MARGIN = max(tp.VDDH_NWELL_EDGE_MARGIN, tp.VDD_TIE_NWELL_EDGE_WIDTH + tp.NWELL_SPACE_DIFF_NET)

# Right of the well the first thick-oxide NMOS leaves room for the X port. The cell edge lies
# 0.27 um past the oxide from the VDD tie, and 0.62 um past the last Activ from the tie's NWell.
OUTPUT_GAP = 1.0
EDGE_OXIDE = tp.VDD_TIE_EDGE_WIDTH + 0.27
EDGE_ACTIV = tp.VDD_TIE_NWELL_EDGE_WIDTH + 0.62

# spacing, Activ to Activ
LEFT = 1.0
PITCH_GAP = 0.70
GATE_GAP = 0.50
REGION_GAP = 1.0

# The upper row of the VDDH NWell starts half a contact pitch later, so its drops fall between the lower row's.
STAGGER = 0.44

# Metal3 trunk candidates, clear of the VDDH bar by the wide-metal space. Trunks and the ends of
# their drops stay 0.105 um inside the cell, so metal of the row above or below is a full space away.
EDGE_KEEP = 0.105
TRACKS = [round(0.21 + 0.07 * k, 2) for k in range(102)]
TRACKS = [y for y in TRACKS if abs(y - tp.VDDH_BAR_Y) >= tp.VDDH_BAR_WIDTH / 2 + 0.24 + route.HALF
          and EDGE_KEEP + route.PAD_HALF <= y <= tp.CELL_HEIGHT - EDGE_KEEP - route.PAD_HALF]

# VSS pins land on contact columns already on VSS, because a via on a VSS rail would bring Metal2
# within reach of the Metal2 of the row above or below.
RAIL_VIAS = {
    "VSS": [],
    "VDD": [("Metal1", tp.VDD_RAIL_Y)],
    "VDDH": [("Metal3", tp.VDDH_BAR_Y)],
}

# The load capacitance sets the swing's time constant, so other trunks keep further from the load trunks.
LOAD_NETS = ("load1", "load2")
PAIR_NETS = ("ap", "an", "drain1", "drain2")
QUIET_MARGIN = 0.4

VSS_LOW = {"VSS": 0.0}
VSS_HIGH = {"VSS": tp.CELL_HEIGHT}
VDD = {"VDD": tp.VDD_RAIL_Y}


def grid_x(x):
    """The nearest Metal2 pin track at or right of x."""
    steps = math.ceil((x - tp.PIN_OFFSET_X) / tp.PIN_PITCH_X - 1e-9)
    return round(tp.PIN_OFFSET_X + steps * tp.PIN_PITCH_X, 3)


def row(top, specs, names, x, y, anchor, strap, rails, widest, far_bar=False, toward=None, near=None,
        gate_rails=None):
    """Place devices left to right from x; returns the tiles and the right end of the last Activ.

    The gate and bar pins of the devices named in toward face that side ("left" or "right"), and
    near maps a device to the net that takes the bar on its strap's side. A gate on a net of
    gate_rails runs straight to that rail on Metal1.
    """
    tiles = []
    toward, near = toward or {}, near or {}
    for name in names:
        side = toward.get(name)
        if side == "left" and tiles:
            x += GATE_GAP
        tile = devices.mos_tile(top, specs[name], x, y, widest=widest, anchor=anchor, strap=strap, rails=rails,
                                gate_rails=gate_rails, far_bar=far_bar, gate_end=side or "right",
                                bar_pin=side or "middle", near=near.get(name))
        tiles.append(tile)
        x = tile.device.activ.right + PITCH_GAP
    return tiles, x - PITCH_GAP


def pairs(top, specs, names, x, low, high, widest):
    """Place NMOS and PMOS pairs one above the other, so a shared gate or drain net lines up on one track.

    low and high give each row's Activ edge, its rails for contact columns and its rails for gates.
    """
    lower, upper = [], []
    for nmos, pmos in names:
        below = devices.mos_tile(top, specs[nmos], x, low[0], widest=widest, rails=low[1], gate_rails=low[2])
        above = devices.mos_tile(top, specs[pmos], x, high[0], widest=widest, rails=high[1], gate_rails=high[2])
        lower.append(below)
        upper.append(above)
        x = max(below.device.activ.right, above.device.activ.right) + PITCH_GAP
    return lower, upper, x - PITCH_GAP


def fill(top, tiles, name, pair):
    """One box over a layer that the devices of a row draw apart, so no gap or notch is left between them."""
    boxes = [box for tile in tiles for box in tile.layers.get(name, [])]
    if not boxes:
        return None
    box = devices.union(boxes)
    route.rect(top, pair, box.left, box.bottom, box.right, box.top)
    return box


def right_end(tiles):
    return max(tile.box.right for tile in tiles)


def vddh_tie(top, x, y0, y1):
    """A column of contacts on n+ Activ in the VDDH NWell, as a tile with one VDDH pin."""
    route.rect(top, layers.ACTIV, x, y0, x + TIE_WIDTH, y1)
    count = int((y1 - y0 - 2 * 0.07 + 0.18) / 0.34)
    start = (y0 + y1) / 2 - (count * 0.34 - 0.18) / 2
    centre = x + TIE_WIDTH / 2
    for k in range(count):
        bottom = start + k * 0.34
        route.rect(top, layers.CONT, centre - 0.08, bottom, centre + 0.08, bottom + 0.16)
    strip = route.metal(top, "Metal1", centre - 0.08, start - 0.05, centre + 0.08, start + count * 0.34 - 0.13)
    pin = devices.Pin("VDDH", centre, strip.bottom + route.PAD_HALF, strip.top - route.PAD_HALF, strip)
    return devices.Tile(None, [pin], db.DBox(x, y0, x + TIE_WIDTH, y1))


def port(top, router, net, x, y0, y1):
    """A Metal1 port strip on a pin track; its own via sits at the top, clear of the access point below."""
    route.pin(top, "Metal1", net, (x - 0.08, y0, x + 0.08, y1))
    router.block("Metal2", db.DBox(x - 0.3, y0, x + 0.3, y1 - 0.5), None)
    return devices.Pin(net, x, y1 - route.PAD_HALF, y1 - route.PAD_HALF, db.DBox(x - 0.08, y0, x + 0.08, y1))


def flatten(top):
    """Flatten the devices into the cell and keep only its own pin shapes.

    The kit's PCells mark their terminals on the pin layers, which would read as pins without labels.
    """
    layout = top.layout()
    pin_layers = [layout.layer(*pair) for pair in ((8, 2), (10, 2), (30, 2), (5, 2), (31, 2))]
    own = {index: [shape.dbbox() for shape in top.shapes(index).each()] for index in pin_layers}
    top.flatten(-1, True)
    for index in pin_layers:
        top.shapes(index).clear()
        for box in own[index]:
            top.shapes(index).insert(box)


def build(netlist, out):
    layout = frame.new_layout()
    top = layout.create_cell(CELL)
    specs = devices.read_netlist(netlist, CELL)
    print(f"{CELL}: {len(specs)} devices from {Path(netlist).relative_to(ROOT)}")
    tiles = []

    # input logic, NMOS on the lower VSS rail and PMOS over the VDD rail
    logic = [("XMINVN", "XMINVP"), ("XMPASSN", "XMPASSP"), ("XMAPN1", "XMAPP1"), ("XMAPN2", "XMAPP2"),
             ("XMANN1", "XMANP1"), ("XMANN2", "XMANP2")]
    logic_n, logic_p, end_n = pairs(top, specs, logic, LEFT, (LV_BOTTOM, VSS_LOW, VDD), (UPPER_BOTTOM, VDD, VSS_HIGH),
                                    0.5)
    fill(top, logic_p, "pSD", layers.PSD)
    lv_well = right_end(logic_p) + 0.31
    route.rect(top, layers.NWELL, 0, LV_WELL_Y[0], lv_well, LV_WELL_Y[1])

    # RB between the logic rows, its contacts past the last gate contact
    bias_resistor = devices.resistor_tile(top, specs["XRB"], end_n + 0.6, 1.98, "R90", swap=True)
    tiles += logic_n + logic_p + [bias_resistor]

    # current sources and replica, thin oxide but for the pull-down
    x0 = max(end_n, bias_resistor.box.right, lv_well + 0.31) + REGION_GAP
    sources_low, end_a = row(top, specs, ["XMB", "XMREFSINK"], x0, LV_BOTTOM, "bottom", "top", VSS_LOW, 1.3)
    replica, end_b = row(top, specs, ["XMREPLICA"], x0, LV_TOP, "top", "bottom", VDD, 0.3)
    pulldown, end_c = row(top, specs, ["XMREPDOWN"], x0, REPLICA_BOTTOM, "bottom", "top", {}, 0.3)
    sink, end_c = row(top, specs, ["XMREPSINK"], end_c + REGION_GAP, UPPER_BOTTOM, "bottom", "top", {}, 0.44)
    sources_high, end_d = row(top, specs, ["XM0"], x0, UPPER_TOP, "top", "bottom", VSS_HIGH, 1.3)
    fill(top, pulldown, "ThickGateOx", layers.THICKGATEOX)
    tiles += sources_low + replica + pulldown + sink + sources_high

    # pair and bleeds, then the cascodes beside the loads
    x0 = max(end_a, end_b, end_c, end_d) + REGION_GAP
    pair_low, end_e = row(top, specs, ["XM1", "XMBLEED1"], x0, LV_BOTTOM, "bottom", "top", VSS_LOW, 1.3)
    pair_high, end_f = row(top, specs, ["XM2", "XMBLEED2"], x0, UPPER_TOP, "top", "bottom", VSS_HIGH, 1.3)
    x0 = max(end_e, end_f) + REGION_GAP
    cascode_low, end_e = row(top, specs, ["XM3"], x0, HV_BOTTOM, "bottom", "top", VSS_LOW, 1.8, far_bar=True,
                             toward={"XM3": "right"}, near={"XM3": "load1"})
    cascode_high, end_f = row(top, specs, ["XM4"], x0, HV_TOP, "top", "bottom", VSS_HIGH, 1.8, far_bar=True,
                              toward={"XM4": "right"}, near={"XM4": "load2"})
    fill(top, cascode_low, "ThickGateOx", layers.THICKGATEOX)
    fill(top, cascode_high, "ThickGateOx", layers.THICKGATEOX)
    tiles += pair_low + pair_high + cascode_low + cascode_high

    # loads, the VDDH end of each nearer the bar
    x0 = max(end_e, end_f) + REGION_GAP
    loads = [devices.resistor_tile(top, specs["XRL1"], x0 + 0.61, 3.24, "R270"),
             devices.resistor_tile(top, specs["XRL2"], x0 + 0.61, 6.87, "R270", swap=True)]
    tiles += loads

    # restoring and output PMOS in the VDDH NWell, tied at both ends
    well_left = right_end(loads) + REGION_GAP
    ties = [vddh_tie(top, well_left + WELL_ENCLOSURE, VDDH_WELL_Y[0] + WELL_ENCLOSURE, LV_TOP),
            vddh_tie(top, well_left + WELL_ENCLOSURE, UPPER_BOTTOM, VDDH_WELL_Y[1] - WELL_ENCLOSURE)]
    x0 = well_left + WELL_ENCLOSURE + TIE_WIDTH + PITCH_GAP + GATE_GAP
    pmos_low, end_g = row(top, specs, ["XMRP1", "XMLIMIT", "XMPBIAS", "XMO1P", "XMO2P", "XMO3P"], x0, LV_TOP, "top",
                          "bottom", {}, 1.8, toward={"XMRP1": "left"})
    pmos_high, end_h = row(top, specs, ["XMRP2", "XMHOLD", "XMVCFEED"], x0 + STAGGER, UPPER_BOTTOM, "bottom", "top",
                           {}, 1.8, toward={"XMRP2": "left"}, gate_rails=VSS_HIGH)
    fill(top, pmos_low, "pSD", layers.PSD)
    fill(top, pmos_high, "pSD", layers.PSD)
    tie_x = max(end_g, end_h, right_end(pmos_low + pmos_high)) + 0.6
    ties += [vddh_tie(top, tie_x, VDDH_WELL_Y[0] + WELL_ENCLOSURE, LV_TOP),
             vddh_tie(top, tie_x, UPPER_BOTTOM, VDDH_WELL_Y[1] - WELL_ENCLOSURE)]
    well_right = tie_x + TIE_WIDTH + WELL_ENCLOSURE
    tiles += ties + pmos_low + pmos_high

    # second VDDH strap under the well, joined to the bar beside both ties, for the lower row
    strap = route.metal(top, "Metal3", well_left, VDDH_STRAP_Y - 0.15, well_right, VDDH_STRAP_Y + 0.15)
    for tie in ties[0::2]:
        x = tie.pins[0].x
        route.via(top, x, VDDH_STRAP_Y, "Metal2", "Metal3", pad=(2 * route.HALF, route.VIA_PAD))
        route.via(top, x, tp.VDDH_BAR_Y, "Metal2", "Metal3", pad=(2 * route.HALF, route.VIA_PAD))
        route.metal(top, "Metal2", x - route.HALF, VDDH_STRAP_Y - route.PAD_HALF, x + route.HALF,
                    tp.VDDH_BAR_Y + route.PAD_HALF)

    # thick-oxide NMOS of the references, restoring mirror and output, under one oxide with the well
    x0 = well_right + OUTPUT_GAP
    thick_low, end_e = row(top, specs, ["XMO1N", "XMO2N", "XMVCSHIFT", "XMREFCAS"], x0, HV_BOTTOM, "bottom", "top",
                           VSS_LOW, 1.8, far_bar=True)
    thick_high, end_f = row(top, specs, ["XMO3N", "XMRN2", "XMRN1"], x0, HV_TOP, "top", "bottom", VSS_HIGH, 1.8,
                            far_bar=True)
    oxide = devices.union([box for tile in thick_low + thick_high for box in tile.layers["ThickGateOx"]])
    route.rect(top, layers.THICKGATEOX, well_right, VDDH_WELL_Y[0], oxide.right, VDDH_WELL_Y[1])
    tiles += thick_low + thick_high

    # every device placed once
    placed = [tile.device.name for tile in tiles if tile.device is not None]
    missing = sorted(set(specs) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise RuntimeError(f"{CELL}: the floorplan misses {missing or 'nothing'} or places a device twice")

    # frame
    right = max(oxide.right + EDGE_OXIDE, max(end_e, end_f) + EDGE_ACTIV, well_right + VDDH_WELL_MARGIN)
    width = round(math.ceil(right / tp.SITE_WIDTH - 1e-9) * tp.SITE_WIDTH, 3)
    frame.draw_frame(layout, top, width, vddh_well=(well_left, well_right, *VDDH_WELL_Y), vddh_tie=False)
    print(f"{CELL}: placed, width {width:.2f} um")

    # nets and ports
    rails = dict(RAIL_VIAS, VDDH=RAIL_VIAS["VDDH"] + [("Metal3", VDDH_STRAP_Y, strap.left, strap.right)])
    router = route.Router(top, TRACKS, rails, (EDGE_KEEP, tp.CELL_HEIGHT - EDGE_KEEP))
    router.block_cell("Metal2", "VDDH")
    router.block_cell("Metal3", "VDDH")
    for net in LOAD_NETS + PAIR_NETS:
        router.keep_quiet(net, QUIET_MARGIN)
    nets = {}
    for tile in tiles:
        for pin in tile.pins:
            nets.setdefault(pin.net, []).append(pin)
        for site in tile.sites:
            router.add_sites(site.net, [site])
    nets["A"].append(port(top, router, "A", grid_x(0.40), 1.0, 2.6))
    nets["X"].append(port(top, router, "X", grid_x(well_right + 0.3), 1.0, 2.6))

    # probe labels on the load nodes
    for tile in loads:
        for pin in tile.pins:
            if pin.net in LOAD_NETS:
                route.label(top, "Metal1", pin.net, pin.x, pin.low)

    # routing
    unrouted = router.solve(nets)
    for net in sorted(router.routes):
        if net not in rails:
            print(f"  {net} on {router.routes[net][0]} at y = {router.routes[net][1]}")
    flatten(top)

    # Write the layout even with a net left open, so the cause can be seen.
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    frame.write_gds(layout, out)
    print(f"{CELL}: wrote {out}")
    if unrouted:
        raise RuntimeError(f"{CELL}: nets left open: {'; '.join(router.blame[net] for net in unrouted)}")


build(str(ROOT / globals().get("netlist", f"netlists/{CELL}.spice")), globals().get("out", f"build/gds/{CELL}.gds"))
