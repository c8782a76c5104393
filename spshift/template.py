"""Double-height cell template."""

# Site and rows
SITE_NAME = "DoubleSite"
SITE_WIDTH = 0.48
CELL_HEIGHT = 7.56
KIT_ROW_HEIGHT = 3.78
KIT_SITE_NAME = "CoreSite"

# Supply rails on Metal1, centred on these y values
RAIL_WIDTH = 0.44
VSS_RAIL_Y = (0.0, 7.56)
VDD_RAIL_Y = 3.78

# VDDH bar on Metal3 across the full width
VDDH_BAR_Y = 5.67
VDDH_BAR_WIDTH = 0.44

# Signal pin grid (Metal2 access points)
PIN_PITCH_X = 0.48
PIN_OFFSET_X = 0.0

# 1.2 V NWell at both cell edges
VDD_NWELL_Y = (1.75, 5.81)
VDD_NWELL_EDGE_WIDTH = 0.38
NWELL_OVERHANG = 0.24

# kit NWell of one R0 row, cell coordinates
KIT_NWELL_Y = (1.75, 4.17)

# Substrate ties under the VSS rails
VSS_TIE_Y = ((-0.15, 0.15), (7.41, 7.71))

# VDD NWell tie under the VDD rail, at the edges only
VDD_TIE_Y = (3.63, 3.93)
VDD_TIE_EDGE_WIDTH = 0.42
VDD_TIE_NWELL_Y = (3.39, 4.17)
VDD_TIE_NWELL_EDGE_WIDTH = 0.66

# Contacts of the tie rows
CONT_SIZE = 0.16
CONT_PITCH_X = 0.48
CONT_OFFSET_X = 0.24

# pSD at both edges, as the kit draws it in an R0 row and the MX row above
PSD_EDGE_Y = ((-0.18, 0.18), (1.76, 3.60), (3.96, 5.80), (7.38, 7.74))
PSD_OVERHANG = 0.07
PSD_EDGE_WIDTH = 0.38

# 3.3 V NWell keep-outs
VDDH_NWELL_EDGE_MARGIN = 2.18
NWELL_SPACE_DIFF_NET = 1.8

# y limits of the VDDH NWell and its ThickGateOx: TGO.b against the substrate ties, and
# TGO.e (0.86 um) against the ThickGateOx of a mirrored spshift row above or below
VDDH_NWELL_Y_LIMITS = (0.43, 7.13)

# VDDH NWell tie, inside ThickGateOx
VDDH_TIE_HEIGHT = 0.30
VDDH_TIE_NWELL_ENCLOSURE = 0.62

# Free device area between the tie rows (Activ) and between the rails (Metal1)
DEVICE_BANDS = ((0.36, 3.42), (4.14, 7.20))
METAL1_BANDS = ((0.44, 3.34), (4.22, 7.12))


def vddh_bar_y(mirrored=False):
    """Centre of the VDDH bar in a row placed R0 or MX."""
    return CELL_HEIGHT - VDDH_BAR_Y if mirrored else VDDH_BAR_Y
