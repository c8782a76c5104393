"""sp_tap_dh layout"""

# klayout -zz -r spshift/layout/sp_tap_dh.py -rd out=build/gds/sp_tap_dh.gds
# python3 -m spshift.layout.sp_tap_dh -o build/gds/sp_tap_dh.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from spshift import template  # noqa: E402
from spshift.layout import frame  # noqa: E402

CELL = "sp_tap_dh"


def build():
    layout = frame.new_layout()
    cell = layout.create_cell(CELL)
    frame.draw_frame(layout, cell, template.SITE_WIDTH)
    return layout


def write(path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    print(f"{CELL}: drawing one {template.SITE_WIDTH} um site")
    frame.write_gds(build(), path)
    print(f"{CELL}: wrote {path}")


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=f"Draw {CELL}.")
    parser.add_argument("-o", "--out", default=f"build/gds/{CELL}.gds")
    write(parser.parse_args(argv).out)


if __name__ == "__main__":
    main()
elif "out" in globals():
    write(globals()["out"])
