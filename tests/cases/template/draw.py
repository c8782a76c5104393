"""Template test cells"""

import klayout.db as db

from spshift.layout import frame
from spshift.layout import layers as ly

NAME = "sp_case"
WIDE = 7.68
WELL = (2.46, 5.22, 0.6, 7.0)


def box(layout, x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def cell(width=WIDE, well=WELL, tie=True):
    layout = frame.new_layout()
    top = layout.create_cell(NAME)
    frame.draw_frame(layout, top, width, well, tie)
    return layout, top


def add(layout, top, pair, *boxes):
    for b in boxes:
        top.shapes(layout.layer(*pair)).insert(box(layout, *b))


def cut(layout, top, pair, *boxes):
    index = layout.layer(*pair)
    region = db.Region(top.shapes(index))
    for b in boxes:
        region -= db.Region(box(layout, *b))
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def clear(layout, top, pair):
    top.shapes(layout.layer(*pair)).clear()


def move_shapes(layout, top, source, target):
    """Move every shape and label from one layer to another."""
    shapes = top.shapes(layout.layer(*source))
    top.shapes(layout.layer(*target)).insert(shapes)
    shapes.clear()


def vddh_on_metal1(layout, top):
    """The fault: the VDDH bar, its pin and its label moved from Metal3 onto Metal1."""
    move_shapes(layout, top, ly.METAL3, ly.METAL1)
    move_shapes(layout, top, ly.METAL3_PIN, ly.METAL1_PIN)
    move_shapes(layout, top, ly.METAL3_TEXT, ly.METAL1_TEXT)


def write(layout, path):
    frame.write_gds(layout, str(path))
    return path
