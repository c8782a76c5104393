# Double-height cell template

Every spshift cell is two kit rows tall. The lower half is a kit row in R0 and the upper half is the next kit row in MX, so a cell is 7.56 um tall and its lower edge lies on an even kit row. The cells sit on their own site, `DoubleSite` (0.48 x 7.56 um, `lef/spshift_site.lef`), which the block adds beside the kit's `CoreSite`. The supplies run VSS, VDD, VSS from bottom to top, which is symmetric under MX, so a cell fits both orientations of a double row.

The numbers below live in `spshift/template.py`, which is the only place in code that holds them. The kit's own values come from `scripts/measure_kit_template.py`, which reads `libs.ref/sg13g2_stdcell` under `$PDK_ROOT/ihp-sg13g2` and writes `doc/kit_template_measured.json`. The unit tests in `tests/test_template.py` measure the kit again and fail when `template.py` or the committed JSON no longer agrees with it. Rule names refer to the kit's document "SG13G2 Layout Rules", whose rule text is in `libs.tech/klayout/tech/drc/docs` and whose checks are in `libs.tech/klayout/tech/drc/rule_decks`.

## What the kit draws

All 84 cells of `sg13g2_stdcell` are 3.78 um tall and a multiple of 0.48 um wide. At their left and right edges every cell shows the same cross-section, which is what a spshift cell has to meet when it abuts one.

| Layer | Kit row (R0), y in um | Note |
|---|---|---|
| Metal1 VSS rail | -0.22 to 0.22 | label `VSS` on 8/25 at y = 0, pin shape on 8/2 |
| Metal1 VDD rail | 3.56 to 4.00 | label `VDD` on 8/25 at y = 3.78 |
| Activ substrate tie | -0.15 to 0.15 | full width, Cont centred on x = 0.24 + 0.48 k |
| Activ NWell tie | 3.63 to 3.93 | full width |
| NWell | 1.75 to 4.17 | 0.24 um past each side |
| pSD | -0.18 to 0.18 and 1.76 to 3.60 | 0.07 um past each side |

The kit draws no nSD in these cells. Some cells start their NWell lower (down to 1.595 um) away from their edges, but at the edges all 84 agree with the table.

## Rails and the VDDH bar

| Item | Layer | Centre y (um) | Width (um) | Pin and label |
|---|---|---|---|---|
| VSS | Metal1 | 0 and 7.56 | 0.44 | 8/2 and 8/25, both rails labelled `VSS` |
| VDD | Metal1 | 3.78 | 0.44 | 8/2 and 8/25 |
| VDDH | Metal3 | 5.67 | 0.44 | 30/2 and 30/25 |

Every rail and the VDDH bar run across the full cell width and stop exactly at the cell sides, so neighbours join them by abutment. The rails match the kit's, so the block's followpins land on them as they land on kit cells. VDDH never shares a Metal1 rail. It has a bar of its own on Metal3, clear of the via stacks that the block's PDN drops onto the Metal1 rails. Kit cells carry no Metal3, so the bar only takes routing tracks from them.

The bar is described by its y, never by a Metal3 track number. The tech LEF gives Metal3 a pitch of 0.42 um, the platform's track script uses 0.48 um, and 7.56 um is a multiple of neither, so no track grid lines up with the bar in every double row. In a cell placed MX the bar lies at 7.56 - 5.67 = 1.89 um above the row's lower edge (`template.vddh_bar_y(mirrored=True)`). The block's PDN draws a VDDH stripe at exactly that y in every double row, 5.67 um or 1.89 um depending on the row's orientation.

## Signal pins

Signal pins are Metal1 shapes with a pin shape on 8/2 and a label on 8/25, as in the kit. Each pin must cover at least one access point on x = 0.48 k, which is the Metal2 grid of the kit's tech LEF (vertical, pitch 0.48, offset 0). The measurement shows that 279 of the kit's 282 signal pins cover such a point. No signal metal may reach the cell sides, where only the rails are allowed.

## Wells and ties

### Substrate ties

Activ with pSD runs under both VSS rails across the full width, at the kit's y (-0.15 to 0.15 and 7.41 to 7.71), with Cont on the kit's x grid. Every cell therefore ties the substrate under its own rails, as kit cells do, and a row of spshift cells needs no extra substrate taps for LU.b. The pSD of these rows is -0.18 to 0.18 and 7.38 to 7.74, 0.07 um past the sides. In a one-site cell this pSD alone would fall under pSD.k (0.25 um2), so the frame widens it there to 0.11 um past each side.

### 1.2 V NWell at the edges

The VDD NWell covers y = 1.75 to 5.81 at both sides, which is the kit's well of an R0 row (1.75 to 4.17) joined with the well of the MX row above (3.39 to 5.81). It reaches 0.24 um past each side like the kit's and 0.38 um into the cell. Two abutting spshift cells therefore meet with a 0.76 um well, above the 0.62 um of NW.a. A kit cell's well never reaches more than 0.24 um into a spshift cell.

The VDD NWell is tied under the VDD rail only over this edge well, never across the cell, so the tie can never touch a 3.3 V well. The tie is Activ from each side to 0.42 um inside (3.63 to 3.93 um, one Cont on the kit's grid). Its area then clears Act.d (0.122 um2), which a 0.39 um tie would not. NW.e asks for 0.24 um of NWell around it, so the edge well widens to 0.66 um inside the cell between y = 3.39 and 4.17. In cells narrower than these strips, the frame joins the two sides into one well and one tie.

### 3.3 V NWell

A VDDH NWell lies under ThickGateOx, which must cover all of it. Its limits are listed below.

| Limit | Value | Rule |
|---|---|---|
| distance from either cell side | at least 2.18 um | the 0.38 um edge well plus NW.b1 (1.8 um) |
| distance from any VDD NWell, the tie pads included | at least 1.8 um | NW.b1 |
| y extent, ThickGateOx included | 0.43 to 7.13 um | TGO.b (0.27 um from the substrate tie Activ), NW.f, and TGO.e (0.86 um) to the ThickGateOx of a mirrored row |
| NWell around its own tie | 0.62 um | NW.e1 |

The tie pads narrow the space near the VDD rail. Their NWell reaches 0.66 um into the cell between y = 3.39 and 4.17 um, so a VDDH NWell level with them must start at least 2.46 um from the sides. Above or below them the 1.8 um is measured to the pad's corner. ThickGateOx follows the usual TGO.a to TGO.f rules (0.27 um over Activ, 0.34 um over gates, 0.86 um width and space), and the area between a side and the VDDH well is PWell for NMOS devices and rppd loads. Every cell ties its own VDDH well inside ThickGateOx. The frame can draw that tie under the bar with a Via1 and Via2 stack up to it.

### pSD at the edges

pSD at both sides has the kit's y extents in both halves, namely -0.18 to 0.18, 1.76 to 3.60, 3.96 to 5.80 and 7.38 to 7.74 um. It reaches 0.07 um past each side and 0.38 um into the cell. A kit cell on either side then meets pSD of the same height, with no notch under pSD.b (0.31 um). The VDD tie keeps 0.03 um from this pSD, as in the kit (pSD.d1).

## Free area for devices

`spshift.layout.frame.draw_frame(layout, cell, width_um, vddh_well=None, vddh_tie=True)` draws all of the above into a cell whose width is a multiple of 0.48 um. It raises `ValueError` when the width or the VDDH well breaks a limit, and it returns a `Frame` that tells you where your devices may go.

| Band | y (um) | Kept from |
|---|---|---|
| Activ, lower half | 0.36 to 3.42 | the tie rows, Act.b (0.21 um) |
| Activ, upper half | 4.14 to 7.20 | the tie rows, Act.b |
| Metal1, lower half | 0.44 to 3.34 | the rails, M1.e (0.22 um) |
| Metal1, upper half | 4.22 to 7.12 | the rails, M1.e |

Away from the edge wells the VDD tie row is empty, so Activ may cross y = 3.78 in the middle of a cell. Metal3 wiring keeps 0.24 um (M3.e) from the VDDH bar at 5.45 to 5.89 um. `frame.new_layout()` gives a layout with technology `sg13g2`, which the kit's PCells need, and `frame.write_gds()` writes GDS without timestamps so that a rebuild gives the same bytes. The layer numbers are in `spshift/layout/layers.py`.

## Tap policy

Tapping follows the kit. Every logic cell ties the substrate under its VSS rails, ties its edge VDD NWell under its VDD rail and ties its own VDDH NWell. `sp_tap_dh` is the smallest double-height cell, one site wide, and it holds only the substrate ties, the VDD NWell tie, the rails and the VDDH bar as a feed-through pin. You can place it to fill a double-height gap, and signoff places it on both sides of each cell when it judges DRC.

You build it and its views with these commands.

```
klayout -zz -r spshift/layout/sp_tap_dh.py -rd out=build/gds/sp_tap_dh.gds
python3 -m spshift.views.lef build/gds/sp_tap_dh.gds sp_tap_dh -o build/lef/sp_tap_dh.lef
python3 -m spshift.views.lef --site -o build/lef/spshift_site.lef
scripts/netlist.sh sp_tap_dh
```

The LEF gives each cell `CLASS CORE` (`CORE WELLTAP` for the tap), `SYMMETRY X Y` and `SITE DoubleSite`, with VSS as `USE GROUND` and VDD and VDDH as `USE POWER`. The site itself has `SYMMETRY Y` like the kit's `CoreSite`.

## Template check

`python3 -m spshift.checks.template_check --gds build/gds/CELL.gds --lef lef/CELL.lef CELL` prints one line per item and exits with 0 only when every item holds. It checks the GDS and the LEF for the items below, and it fails when a file is missing or cannot be read, when a template layer is missing, or when a LEF line cannot be parsed.

| Item | Holds when |
|---|---|
| size | the prBoundary is a multiple of 0.48 um by 7.56 um at the origin, and the LEF says the same on `DoubleSite` |
| rails and bar | Metal1 VSS, VDD and Metal3 VDDH cover the full width and have exactly the template's y at both sides, with their pin shapes and labels |
| VDDH off Metal1 | no VDDH label on Metal1, no Metal1 at the sides besides the rails, no other full-width Metal1, and the VDDH LEF pin on Metal3 only |
| ties | Activ covers both substrate tie rows, and Activ at the sides has exactly the tie rows |
| VDD NWell | exactly 1.75 to 5.81 um at both sides, 0.38 um inside, no NWell beyond the 0.24 um overhang |
| pSD | exactly the kit's rows at both sides, and none beyond the sides outside them |
| VDDH NWell | every NWell under ThickGateOx keeps 2.18 um from both sides and 1.8 um from every other NWell, and ThickGateOx covers all of it |

The check finds the fault in which VDDH is moved onto a Metal1 rail. Its tests are in `tests/test_template_check.py`.

## What was run

The frame at 0.48, 0.96, 1.44, 1.92 and 2.40 um, and at 6.24, 7.68 and 9.60 um with a VDDH well, passed the kit's KLayout deck (`run_drc.py --no_density`). So did `sp_tap_dh`, and so did one layout in which the tap and a 7.68 um frame, in R0 and MX, abut `sg13g2_nand2_1`, `sg13g2_dfrbpq_1` and `sg13g2_fill_1` on both sides in both flips and abut each other. Density rules were left out because a single cell cannot meet them.
