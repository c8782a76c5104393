"""Points of the current-mode study"""

from spshift.benches.ngspice import Point

# Eight headroom points of the plan, then sf and fs
POINTS = (
    Point("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 3.3, 25),
    Point("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.0, 125),
    Point("ss_cold", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.0, -40),
    Point("ss_cold_hv", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.3, -40),
    Point("ff_cold", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.3, -40),
    Point("ff_hot", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.3, 125),
    Point("ff_low_cold", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.0, -40),
    Point("ff_low_hot", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.0, 125),
    Point("sf", "mos_sf", "res_typ", "cap_typ", 1.20, 3.3, 25),
    Point("fs", "mos_fs", "res_typ", "cap_typ", 1.20, 3.3, 25),
)

# Settled thin-oxide grid, one deck per process corner
GRID_CORNERS = (
    Point("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 3.3, 25),
    Point("ss", "mos_ss", "res_wcs", "cap_wcs", 1.20, 3.3, 25),
    Point("ff", "mos_ff", "res_bcs", "cap_bcs", 1.20, 3.3, 25),
    Point("sf", "mos_sf", "res_typ", "cap_typ", 1.20, 3.3, 25),
    Point("fs", "mos_fs", "res_typ", "cap_typ", 1.20, 3.3, 25),
)
GRID_VDD = (1.08, 1.32)
GRID_VDDH = (3.0, 3.3)
GRID_TEMPS = (-40, -20, 0, 20, 40, 60, 80, 100, 120, 125)
GRID_STATES = ("a0", "a1")
