"""Template check"""

import importlib.util
from pathlib import Path

import pytest

from spshift.checks import template_check
from spshift.layout import layers as ly
from spshift.views import lef

CASES = Path(__file__).parent / "cases" / "template"
spec = importlib.util.spec_from_file_location("template_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

W = draw.WIDE


def check(tmp_path, layout, lef_text=None):
    gds = draw.write(layout, tmp_path / f"{draw.NAME}.gds")
    lef_path = tmp_path / f"{draw.NAME}.lef"
    lef_path.write_text(lef_text if lef_text is not None else lef.cell_lef(str(gds), draw.NAME))
    items = template_check.run(str(gds), str(lef_path), draw.NAME)
    print("\n".join(item.line() for item in items))
    return {item.name: item for item in items}


def failed(items):
    return sorted(name for name, item in items.items() if not item.ok)


@pytest.mark.parametrize("width, well", [(0.48, None), (W, draw.WELL), (W, None)])
def test_clean_frame_passes(tmp_path, width, well):
    layout, _ = draw.cell(width, well)
    assert failed(check(tmp_path, layout)) == []


# Shapes just past and just short of each template edge
EDGES = [
    ("vss rail wider", ly.METAL1, "add", (0, -0.23, W, -0.22), "gds.vss_rail_0.width.left"),
    ("vss rail narrower", ly.METAL1, "cut", (0, -0.22, W, -0.21), "gds.vss_rail_0.width.right"),
    ("top vss rail wider", ly.METAL1, "add", (0, 7.78, W, 7.79), "gds.vss_rail_1.width.left"),
    ("vss rail short of the side", ly.METAL1, "cut", (W - 0.01, 7.3, W, 7.8), "gds.vss_rail_1.metal"),
    ("vdd rail wider", ly.METAL1, "add", (0, 4.0, W, 4.01), "gds.vdd_rail.width.right"),
    ("vdd rail narrower", ly.METAL1, "cut", (0, 3.56, W, 3.57), "gds.vdd_rail.width.left"),
    ("vddh bar wider", ly.METAL3, "add", (0, 5.89, W, 5.9), "gds.vddh_bar.width.left"),
    ("vddh bar narrower", ly.METAL3, "cut", (0, 5.45, W, 5.46), "gds.vddh_bar.width.right"),
    ("nwell below the edge", ly.NWELL, "add", (-0.24, 1.74, 0.38, 1.75), "gds.vdd_nwell_edge.left"),
    ("nwell short of the edge", ly.NWELL, "cut", (W - 0.38, 5.8, W + 0.24, 5.81), "gds.vdd_nwell_edge.right"),
    ("nwell strip narrow", ly.NWELL, "cut", (0.37, 1.75, 0.38, 5.81), "gds.vdd_nwell_strip.left"),
    ("nwell overhang wide", ly.NWELL, "add", (W + 0.24, 2.0, W + 0.25, 3.0), "gds.vdd_nwell_overhang"),
    ("nwell overhang short", ly.NWELL, "cut", (-0.24, 1.75, -0.23, 5.81), "gds.vdd_nwell_strip.left"),
    ("psd above the edge", ly.PSD, "add", (-0.07, 3.6, 0.38, 3.61), "gds.psd_edge.left"),
    ("psd short of the edge", ly.PSD, "cut", (W - 0.38, 3.96, W + 0.07, 3.97), "gds.psd_edge.right"),
    ("psd beyond the side", ly.PSD, "add", (-0.1, 1.0, 0.0, 1.4), "gds.psd_overhang"),
    ("substrate tie short", ly.ACTIV, "cut", (1.0, 0.14, 1.2, 0.15), "gds.substrate_tie_0"),
    ("activ at the side", ly.ACTIV, "add", (W - 0.3, 1.0, W, 1.3), "gds.activ_edge.right"),
]


@pytest.mark.parametrize("what, pair, how, box, item", EDGES, ids=[e[0] for e in EDGES])
def test_shape_past_edge_fails(tmp_path, what, pair, how, box, item):
    layout, top = draw.cell()
    (draw.add if how == "add" else draw.cut)(layout, top, pair, box)
    assert item in failed(check(tmp_path, layout))


def test_nwell_strip_just_wider_passes(tmp_path):
    layout, top = draw.cell()
    draw.add(layout, top, ly.NWELL, (0.38, 1.75, 0.39, 5.81))
    assert failed(check(tmp_path, layout)) == []


def well_cell(wells, vdd_wells=(), width=12.0, tgo=None):
    layout, top = draw.cell(width, None)
    for x0, x1, y0, y1 in wells:
        draw.add(layout, top, ly.NWELL, (x0, y0, x1, y1))
        draw.add(layout, top, ly.THICKGATEOX, tgo or (x0, y0, x1, y1))
    for x0, x1, y0, y1 in vdd_wells:
        draw.add(layout, top, ly.NWELL, (x0, y0, x1, y1))
    return layout


@pytest.mark.parametrize("x0, ok", [(2.17, False), (2.18, True)])
def test_vddh_well_left_margin(tmp_path, x0, ok):
    items = check(tmp_path, well_cell([(x0, 4.0, 0.6, 2.5)]))
    assert items["gds.vddh_nwell_margin.left"].ok is ok


@pytest.mark.parametrize("x1, ok", [(12.0 - 2.17, False), (12.0 - 2.18, True)])
def test_vddh_well_right_margin(tmp_path, x1, ok):
    items = check(tmp_path, well_cell([(8.0, x1, 5.0, 7.0)]))
    assert items["gds.vddh_nwell_margin.right"].ok is ok


@pytest.mark.parametrize("lower, upper", [(2.17, 2.5), (2.5, 2.17)])
def test_vddh_margin_takes_least_well(tmp_path, lower, upper):
    items = check(tmp_path, well_cell([(lower, 4.0, 0.6, 2.5), (upper, 4.0, 5.0, 7.0)]))
    assert not items["gds.vddh_nwell_margin.left"].ok
    assert "2.17 um" in items["gds.vddh_nwell_margin.left"].detail


@pytest.mark.parametrize("left, right, ok, least", [
    (1.79, 1.85, False, "1.79"),
    (1.85, 1.79, False, "1.79"),
    (1.8, 1.85, True, "1.8"),
    (1.85, 1.8, True, "1.8"),
])
def test_vddh_well_space_takes_least(tmp_path, left, right, ok, least):
    well = (4.0, 6.0, 0.6, 3.0)
    vdd = [(1.0, 4.0 - left, 0.6, 3.0), (6.0 + right, 9.0, 0.6, 3.0)]
    items = check(tmp_path, well_cell([well], vdd))
    assert items["gds.vddh_nwell_space"].ok is ok
    assert f"{least} um" in items["gds.vddh_nwell_space"].detail


def test_thickgateox_short_of_vddh_well_fails(tmp_path):
    items = check(tmp_path, well_cell([(4.0, 6.0, 0.6, 3.0)], tgo=(4.0, 0.6, 5.99, 3.0)))
    assert not items["gds.vddh_nwell_thickgateox"].ok


@pytest.mark.parametrize("pair, name", [(ly.NWELL, "NWell"), (ly.PSD, "pSD"), (ly.METAL3, "Metal3")])
def test_missing_layer_fails(tmp_path, pair, name):
    layout, top = draw.cell()
    draw.clear(layout, top, pair)
    items = check(tmp_path, layout, lef_text=(CASES / "sp_case.lef").read_text())
    assert not items["gds.layers"].ok
    assert name in items["gds.layers"].detail


def test_missing_rail_label_fails(tmp_path):
    layout, top = draw.cell()
    gds = draw.write(layout, tmp_path / "clean.gds")
    lef_text = lef.cell_lef(str(gds), draw.NAME)
    draw.clear(layout, top, ly.METAL1_TEXT)
    items = check(tmp_path, layout, lef_text)
    assert not items["gds.vdd_rail.pin"].ok


def test_vddh_on_metal1_fails(tmp_path):
    layout, top = draw.cell()
    draw.vddh_on_metal1(layout, top)
    bad = failed(check(tmp_path, layout))
    for item in ("gds.vddh_not_metal1.label", "gds.vddh_not_metal1.edges.left", "gds.vddh_not_metal1.rails",
                 "gds.vddh_bar.metal", "lef.vddh_not_metal1", "lef.vddh_bar.port"):
        assert item in bad


def test_device_metal1_on_a_rail_passes(tmp_path):
    layout, top = draw.cell(W, None)
    draw.add(layout, top, ly.METAL1, (2.0, 0.2, 2.3, 1.4), (4.0, 6.9, 4.3, 7.4))
    items = check(tmp_path, layout)
    assert items["gds.vddh_not_metal1.rails"].ok


def test_metal1_bar_joined_to_a_rail_fails(tmp_path):
    layout, top = draw.cell(W, None)
    draw.add(layout, top, ly.METAL1, (0.0, 5.45, W, 5.89), (2.0, 4.0, 2.3, 5.45))
    items = check(tmp_path, layout)
    assert not items["gds.vddh_not_metal1.rails"].ok


def test_missing_gds_fails(tmp_path):
    items = template_check.run(str(tmp_path / "none.gds"), str(CASES / "sp_case.lef"), draw.NAME)
    assert [item.name for item in items if not item.ok] == ["gds.read"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    items = template_check.run(str(path), str(CASES / "sp_case.lef"), draw.NAME)
    assert not items[0].ok and items[0].name == "gds.read"


@pytest.mark.parametrize("text", [
    None,
    "MACRO sp_case\n  CLASS CORE ;\n  WOBBLE 3 ;\nEND sp_case\n",
    "MACRO sp_case\n  SIZE 7.68 BY ;\nEND sp_case\n",
    "MACRO other\n  SIZE 7.68 BY 7.56 ;\nEND other\n",
    "\udcff\udcfe",
])
def test_missing_or_garbled_lef_fails(tmp_path, text):
    layout, _ = draw.cell()
    gds = draw.write(layout, tmp_path / "case.gds")
    path = tmp_path / "case.lef"
    if text is not None:
        path.write_bytes(text.encode("utf-8", "surrogateescape"))
    items = {item.name: item for item in template_check.run(str(gds), str(path), draw.NAME)}
    assert not items["lef.read"].ok


def test_main_exit_codes(tmp_path, capsys):
    layout, _ = draw.cell()
    gds = draw.write(layout, tmp_path / "case.gds")
    assert template_check.main(["--gds", str(gds), "--lef", str(CASES / "sp_case.lef"), draw.NAME]) == 0
    assert "items hold" in capsys.readouterr().out.splitlines()[-1]

    layout, top = draw.cell()
    draw.vddh_on_metal1(layout, top)
    draw.write(layout, gds)
    assert template_check.main(["--gds", str(gds), "--lef", str(CASES / "sp_case.lef"), draw.NAME]) == 1
    assert "FAIL gds.vddh_not_metal1.label" in capsys.readouterr().out
