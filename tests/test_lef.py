"""LEF writer"""

import importlib.util
from pathlib import Path

import pytest

from spshift.layout import layers as ly
from spshift.layout import sp_tap_dh
from spshift.views import lef

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "template"
spec = importlib.util.spec_from_file_location("template_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def tap_gds(tmp_path):
    path = tmp_path / "sp_tap_dh.gds"
    sp_tap_dh.write(str(path))
    return path


def test_tap_lef_matches_committed(tmp_path):
    text = lef.cell_lef(str(tap_gds(tmp_path)), "sp_tap_dh")
    assert text == (ROOT / "lef" / "sp_tap_dh.lef").read_text()


def test_site_lef_matches_committed():
    assert lef.site_lef() == (ROOT / "lef" / "spshift_site.lef").read_text()


def test_same_gds_gives_same_text(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = draw.write(draw.cell()[0], tmp_path / "a" / "case.gds")
    second = draw.write(draw.cell()[0], tmp_path / "b" / "case.gds")
    assert lef.cell_lef(str(first), draw.NAME) == lef.cell_lef(str(second), draw.NAME)


def test_tap_macro(tmp_path):
    text = lef.cell_lef(str(tap_gds(tmp_path)), "sp_tap_dh")
    assert "  CLASS CORE WELLTAP ;" in text
    assert "  SIZE 0.48 BY 7.56 ;" in text
    assert "  SITE DoubleSite ;" in text
    assert "  SYMMETRY X Y ;" in text
    vddh = text[text.index("PIN VDDH"):text.index("END VDDH")]
    assert "LAYER Metal3 ;" in vddh and "LAYER Metal1" not in vddh and "USE POWER ;" in vddh
    vss = text[text.index("PIN VSS"):text.index("END VSS")]
    assert "USE GROUND ;" in vss
    assert "RECT 0 -0.22 0.48 0.22 ;" in vss and "RECT 0 7.34 0.48 7.78 ;" in vss
    assert "OBS" not in text


def test_obstruction_and_signal_pin(tmp_path):
    layout, top = draw.cell()
    draw.add(layout, top, ly.METAL1, (1.0, 1.0, 1.3, 2.0), (2.0, 1.0, 2.2, 2.0))
    draw.add(layout, top, ly.METAL1_PIN, (1.0, 1.0, 1.3, 2.0))
    top.shapes(layout.layer(*ly.METAL1_TEXT)).insert(draw.db.DText("A", draw.db.DTrans(1.15, 1.5)))
    gds = draw.write(layout, tmp_path / "case.gds")
    netlist = tmp_path / "case.spice"
    netlist.write_text(f".subckt {draw.NAME} A VDD VDDH VSS\n*.PININFO A:I VDD:B VDDH:B VSS:B\n.ends\n")
    text = lef.cell_lef(str(gds), draw.NAME, str(netlist))
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "DIRECTION INPUT ;" in pin and "USE SIGNAL ;" in pin and "RECT 1 1 1.3 2 ;" in pin
    obs = text[text.index("  OBS"):]
    assert "RECT 2 1 2.2 2 ;" in obs
    assert "RECT 1 1 1.3 2 ;" not in obs


def test_signal_pin_without_direction_fails(tmp_path):
    layout, top = draw.cell()
    draw.add(layout, top, ly.METAL1, (1.0, 1.0, 1.3, 2.0))
    draw.add(layout, top, ly.METAL1_PIN, (1.0, 1.0, 1.3, 2.0))
    top.shapes(layout.layer(*ly.METAL1_TEXT)).insert(draw.db.DText("A", draw.db.DTrans(1.15, 1.5)))
    gds = draw.write(layout, tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="no direction"):
        lef.cell_lef(str(gds), draw.NAME)


def test_pin_without_label_fails(tmp_path):
    layout, top = draw.cell()
    draw.add(layout, top, ly.METAL1_PIN, (1.0, 1.0, 1.3, 2.0))
    gds = draw.write(layout, tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="no label"):
        lef.cell_lef(str(gds), draw.NAME)


PORTS = f".subckt {draw.NAME} A VDD VDDH VSS\n*.PININFO A:I VDD:B VDDH:B VSS:B\n.ends\n"


def lef_with_loose_label(tmp_path, pair, name, ports=None):
    """The LEF of the test cell with one more label placed off every pin shape."""
    layout, top = draw.cell()
    top.shapes(layout.layer(*pair)).insert(draw.db.DText(name, draw.db.DTrans(1.0, 2.0)))
    gds = draw.write(layout, tmp_path / "case.gds")
    netlist = None
    if ports is not None:
        netlist = tmp_path / "case.spice"
        netlist.write_text(ports)
    return lef.cell_lef(str(gds), draw.NAME, str(netlist) if netlist else None)


def test_label_off_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="lies on no pin shape"):
        lef_with_loose_label(tmp_path, ly.METAL3_TEXT, "VDDH")


def test_inner_net_label_off_pin_is_skipped(tmp_path):
    assert "load1" not in lef_with_loose_label(tmp_path, ly.METAL1_TEXT, "load1", PORTS)


def test_port_label_off_pin_fails_with_netlist(tmp_path):
    with pytest.raises(lef.LefError, match="lies on no pin shape"):
        lef_with_loose_label(tmp_path, ly.METAL1_TEXT, "A", PORTS)


def test_missing_boundary_fails(tmp_path):
    layout, top = draw.cell()
    draw.clear(layout, top, ly.PR_BOUNDARY)
    gds = draw.write(layout, tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.cell_lef(str(gds), draw.NAME)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not found"):
        lef.cell_lef(str(tmp_path / "none.gds"), draw.NAME)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.cell_lef(str(garbled), draw.NAME)
    assert lef.main([str(garbled), draw.NAME, "-o", str(tmp_path / "out.lef")]) == 1
    assert not (tmp_path / "out.lef").exists()


def test_missing_cell_fails(tmp_path):
    gds = draw.write(draw.cell()[0], tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="not in"):
        lef.cell_lef(str(gds), "sp_other")
