# Second design of the current-mode restoring stage

The second design keeps the current-steering core of the first one (a thin-oxide pair with a mirrored tail, thick-oxide cascodes and rppd loads to VDDH) and replaces its restoring stage and its input stage. The design chosen for layout is cm_second. It is the feasibility candidate of the plan with the findings R17 to R22 of its review addressed (cm_fixed), with longer pair-drain bleeds for a smaller mismatch draw and narrower load diodes for a larger restoring mirror ratio. R18 and R21 are fixed only in part, as described below. Its stages are listed below, with widths and lengths in um. You find the schematic in `xschem/study/cm_second.sch` and its enable variant in `xschem/study/cm_second_en.sch`. Every figure on this page comes from the run of `make study` that the generated section at the end names, unless the text names another run.

| Stage | Devices | What it does |
|---|---|---|
| sensing gate | three lv units, each a two-high NMOS and PMOS stack plus a third path switched by the trim node | detects both edges of A at one threshold |
| threshold loop | a replica unit with input tied to output, a half-supply reference of two lv PMOS diodes (0.3/5, the lower one in its own NWell), a two-stage error amplifier with a 5 x 5 MIM capacitor for compensation and a 2/2 MOS capacitor on the trim node | holds the threshold of the sensing gate and of the buffer after it at VDD/2 |
| split and pair drivers | a trimmed buffer, an inverter (1.2/1.2) on one side and a pass gate (0.8 NMOS, 2 PMOS) on the other, then inverters with a strong pull-up (4.5) and a weak pull-down (2) | makes AP and AN, which overlap high |
| bias, tail, pair | rppd 0.5 x 10.5 with 3 bends into an lv diode 1/0.5, tail 3/0.5, pair 2/0.13, pair-drain bleeds 1.6/4 | I0 of 60 uA to 120 uA over the ten points |
| cascodes and VC | hv NMOS 7/0.6, VC one hv NMOS diode (2/0.6) above VDD fed from VDDH by an hv PMOS 0.3/12 | keeps the pair saturated |
| loads | rppd 0.5 x 15 with 5 bends in parallel with a diode-connected hv PMOS 2.4/0.5 | swing of one PMOS VGS at about I0 |
| kick capacitors | hv NMOS 4/1, gate on a load node, channel on the opposite drive | push each load node the right way on both edges |
| restoring nodes | hv PMOS 8/0.5 mirroring each load diode, pulled down by an lv 2/0.13 switch on the opposite drive under an hv 3/0.6 cascode on VC, with its source bled (0.3/2), and cross-coupled hv keepers 0.3/0.6 | each node rises late and falls early |
| supply-off park | hv detector of VDD (1/0.6) with an hv pull-up 0.3/5, its inverter, and an NMOS and a PMOS on the restoring nodes | holds X at 0 while VDD is off |
| output | an hv inverter on each restoring node, a pass gate on the pull-up side that matches the second inverter on the pull-down side, hv PMOS 7.5/0.5 and NMOS 1.7/0.6 on X, and an hv NMOS 1/0.6 on X driven by the park | X is set by the two late edges only |

In the enable variant, EN low forces AP and AN low, stops the bias branch, parks the restoring nodes as VDD off does, and pulls VC to VSS through an hv NMOS 1/0.6 driven by the inverted EN. Without that pull-down the pair drains and the restoring-switch sources have no DC path while EN is low and settle near VC less one threshold, above the thin-oxide rating at some points of the grid (finding V7 of the design review).

## Candidates

The study runs every candidate through the same benches. Each is an xschem schematic under `xschem/study/`. The device count and the gate area are the study's (MOS devices only, gate area as the sum of w l m).

| Candidate | Design | MOS devices | rppd length (um) | Thin-oxide / thick-oxide gate area (um2) |
|---|---|---|---|---|
| cm_first | the first design, which is the drawn `sp_lsup_cm_x1`, kept so that its figures stay reproducible | 40 | 63 | 72.45 / 67.55 |
| cm_feasible | the feasibility candidate of the plan's section "Second design of the restoring stage" | 50 | 282 | 8.50 / 56.77 |
| cm_fixed | cm_feasible with R17 to R22 addressed | 97 | 222 | 31.73 / 53.29 |
| cm_fixed_en | cm_fixed with its tail, bias and pair drivers gated by EN and its park driven by EN | 106 | 222 | 35.50 / 53.89 |
| cm_ratio | cm_fixed with restoring mirrors of 12 um against load diodes of 2 um (a mirror ratio of 6 instead of 2.9), and restoring switches (3 um) and their cascodes (4.5 um) 1.5 times wider so that the early edge still wins | 97 | 222 | 31.99 / 58.29 |
| cm_flat | cm_fixed with its bias resistor on VDDH instead of VDD (0.5 x 80 um with 3 bends) and a bias diode of 0.5/0.5, so that I0 follows VDDH less a gate voltage | 97 | 500 | 31.48 / 53.29 |
| cm_matched | cm_fixed with pair-drain bleeds of 1.86/4 and a pair of 4/0.26, four times the area of the two devices that led its draw, at the same W/L | 97 | 222 | 44.45 / 53.29 |
| cm_matched_ratio | cm_matched with load diodes of 2 um | 97 | 222 | 44.45 / 52.49 |
| cm_matched_ratio_en | the enable variant of cm_matched_ratio | 106 | 222 | 48.22 / 53.09 |
| cm_second | cm_fixed with pair-drain bleeds of 1.6/4 and load diodes of 2.4 um | 97 | 222 | 40.81 / 52.89 |
| cm_second_en | the enable variant of cm_second, with VC pulled down while EN is low | 107 | 222 | 44.58 / 54.09 |

The plan's table does not give every size of the feasibility candidate. cm_feasible takes its input inverter (1/2), its input pass gate (0.5/1), the inverters on the restoring nodes (NMOS 2/0.6, PMOS 2/0.5), the output pass gate (NMOS 1/0.6, PMOS 2/0.5), the pull-down inverter (NMOS 2/0.6, PMOS 4/0.5) and the park (detector 0.3/0.6, pull-up 0.3/20) as chosen here to balance the edges at tt, and puts the kick capacitors' gates on the load nodes. On the study's bench it comes close to the plan's delays, VDDH current and pair margin, but not to its matching at the slow points.

| Figure | Plan's table | cm_feasible on the study's bench |
|---|---|---|
| tpLH / tpHL at tt, standard driver, 5 fF | 1030 / 1027 ps | 1003 / 997 ps |
| tpLH / tpHL at ss_hot | 1557 / 1555 ps | 1568 / 1550 ps |
| tpLH / tpHL at ff_cold | 706 / 706 ps | 659 / 660 ps |
| tpLH - tpHL at ss_hot and ss_cold | +2.0 ps and +1.8 ps | +17.8 ps and +17.6 ps |
| 500 MHz distortion at ss_hot | +0.59 % | +1.83 % |
| VDDH current at tt | 104 uA | 105.6 uA |
| least pair margin | 19 mV at ff_low_hot | 19 mV at ff_low_hot |

The study's bench also reproduces two failing cases of the review. The thin-oxide switch under the restoring cascode of cm_feasible settles at 1.678 V at ss, 40 C, VDD 1.32 V and VDDH 3.3 V (R19), and X follows a 1 us VDDH ramp with VDD off to 48% of VDDH at ff_low_hot (R21).

## Fixes of the review findings

cm_fixed addresses the findings R17 to R22 of the feasibility candidate's review, and every later candidate inherits its fixes.

| Finding | Change in cm_fixed | Result in the study |
|---|---|---|
| R17, the enable variant does not clamp | the park detector of cm_fixed_en has an EN switch in series, and EN low also forces AP and AN low and stops the bias | X is 0.000 V after EN falls with A low and with A high at all ten points, and the cell draws 1.2 uA to 2.7 uA from VDDH with EN low |
| R18, the edges match only for fast input edges | the sensing gate with its threshold held at VDD/2, followed by a matched split | tpLH - tpHL with 20 ps and with 200 ps ramps differs by at most 7.0 ps at any point (cm_feasible 20.7 ps), but it still moves with the point |
| R19, a thin-oxide switch above its rating between the points | the sources of the restoring cascodes are bled by 0.3/2 mirror legs | the largest settled thin-oxide voltage over the whole grid is 1.320 V (cm_feasible 1.678 V) |
| R20, the load fault cannot be planted by the resistor alone | none in the design, which keeps its clamp diode | the fault comes with the headroom check |
| R21, X follows a VDDH ramp while VDD is off | a stronger detector and an NMOS on X driven by the park | the largest X falls from 0.35 V to 0.51 V to 0.28 V to 0.34 V, but X still reaches 33% to 44% of the instantaneous VDDH |
| R22, the resistors take most of the area row | loads of 6 x 15 um instead of 8 x 15 um, with wider pair-drain bleeds | 222 um of rppd and about 155 um2 instead of 282 um and 195 um2 |

R21 is fixed only in part. While VDDH is below about 1 V no transistor of the cell conducts enough to follow a ramp, so X sits at the capacitive division between the drain of the output PMOS, whose well is VDDH, and the rest of X. A park that acts earlier would need a device that conducts below the thick-oxide thresholds.

The fixes cost delay, devices and current. cm_fixed takes about 130 ps longer than cm_feasible at tt (1135 ps against 1003 ps, standard driver, 5 fF), its input stage has 57 devices where cm_feasible has 12, and it draws 166.5 uA from VDDH at ff_cold against 148.0 uA, from the wider bleeds, the bled restoring cascodes and the stronger detector together. The MIM capacitor of the error amplifier needs Metal5 and TopMetal1 over the cell, where the block's PDN runs its straps, so the layout must replace it with a MOS capacitor.

## Variants for delay and matching

cm_fixed takes 1135 ps at tt and 1908 ps at ss_hot, and the standard deviation of its mismatch draw (14.38 ps) is about as large as its worst mismatch over the ten points. The variants go for the delay (cm_ratio, cm_flat) and for the draw (cm_matched), and cm_matched_ratio and cm_second combine the two. Each figure below is the worst over the ten points, the drives and the loads, except the delay at tt (standard driver, 5 fF).

| Candidate | tpLH / tpHL at tt (ps) | Worst delay (ps) | tpLH - tpHL (ps) | VDDH step (ps) | Least margin, pair / cascode / tail (mV) | VDDH current at ff_cold (uA) | Draw sigma (ps) |
|---|---|---|---|---|---|---|---|
| cm_fixed | 1135 / 1129 | 1908 (ss_hot) | -14.3 to +17.2 | 8.8 | +18 / +133 / +68 | 166.5 | 14.38 |
| cm_ratio | 1096 / 1087 | 1849 (ss_hot) | -10.8 to +23.1 | 10.0 | +2 / -30 / +68 | 167.1 | not drawn |
| cm_flat | 1017 / 1011 | 1654 (ss_hot) | -21.4 to +15.6 | 62.2 | +36 / +196 / -1 | 185.3 | not drawn |
| cm_matched | 1110 / 1104 | 1866 (ss_hot) | -14.1 to +16.8 | 9.5 | -99 / +117 / +191 | 175.3 | not drawn |
| cm_matched_ratio | 1064 / 1057 | 1798 (ss_hot) | -14.6 to +17.4 | 9.1 | -116 / -47 / +191 | 175.5 | not drawn |
| cm_second | 1127 / 1121 | 1890 (ss_hot) | -14.7 to +18.3 | 8.8 | +15 / +67 / +68 | 164.3 | 12.07 |

The larger mirror ratio of cm_ratio saves about 40 ps at tt and 60 ps at ss_hot. The narrower diodes lower the load node's low level, so its cascode leaves saturation at ff_low_hot. Its mismatch at ss_hot grows to 23.1 ps and its 500 MHz distortion to 3.0% at ff_low_hot.

cm_flat draws its bias from VDDH, which varies by 10% over the points where VDD varies by 22%. I0 then spreads from 78.4 uA (ss_hot) to 120.2 uA (ff_cold) instead of 60.0 uA to 120.1 uA, and the worst delay falls by 254 ps. I0 now follows VDDH, so the delay moves by up to 62.2 ps for VDDH steps of 0.1 V against the 3 ps of the ripple rows, the larger I0 pushes the tail out of saturation at ss_hot, and the 320 um bias resistor more than doubles the rppd area (343.5 um2 estimated). This confirms the plan's choice of a bias from VDD alone.

cm_matched quadruples the gate area of the bleeds and the pair at the same W/L. The pair of 4/0.26 has a lower threshold than the pair of 2/0.13 at the same current, so the tail node rises and the pair leaves saturation at ff_low_hot (-99 mV). The 1.86/4 bleeds also carry more current than the 0.93/2 bleeds, which lowers the idle load node and the swing (0.836 V at ss_cold_hv). cm_matched_ratio, the design first put forward for layout, adds 2 um load diodes to it, and the cascode leaves saturation too. The review of the choice found both (finding V1 of the design review), and cm_second was made from it.

## The choice

cm_second is chosen for layout. It keeps the pair of cm_fixed, takes bleeds of 1.6/4, which carry the current of the 0.93/2 bleeds within about 11%, and load diodes of 2.4 um, which raise the mirror ratio from 2.9 to 3.3 while the cascode stays saturated at all ten points. Against cm_fixed it saves 8 ps at tt and 18 ps at ss_hot, its swing rises from 0.908 V to 0.936 V, its draw falls from 14.38 ps to 12.07 ps, and its worst mismatch grows from 17.2 ps to 18.3 ps at ss_hot. The bleeds cost 9.1 um2 of thin-oxide gate area, and the diodes save 0.4 um2 of thick-oxide gate area.

None of the variants comes near the 500 ps of the delay rows. The least worst delay, 1654 ps, belongs to cm_flat, which gives up the ripple rows for it. The delay of this architecture is set by the restoring mirrors, which charge each restoring node from a fraction of I0, and by the input stage that holds the threshold at VDD/2. Meeting the delay rows needs another restoring stage, not a new sizing of this one.

## Misses of cm_second before layout

These specification rows are missed by cm_second on the study's bench. Each value is the worst over the ten points, drive variants and loads.

| Row | Limit | cm_second | Where |
|---|---|---|---|
| tpLH, tpHL (`cm_x1_tplh`, `cm_x1_tphl`) | 500 ps | 1890 ps | ss_hot, 200 ps ramp, 20 fF |
| rise/fall mismatch (`cm_x1_mismatch`) | 10 ps | 18.3 ps | ss_hot, standard driver, 5 fF |
| distortion at 500 MHz (`cm_x1_dcd_500`) | 1 % | 1.94 % | ss_cold_hv |
| distortion at 100 MHz (`cm_x1_dcd_100`) | 0.2 % | 0.26 % | ss_cold_hv |
| supply-induced delay shift (`cm_x1_ripple_tplh`, `cm_x1_ripple_tphl`), here as VDDH steps of 0.1 V | 3 ps | 8.8 ps (tpLH), 6.1 ps (tpHL) | ff_low_hot |
| swing (`cm_x1_swing`) | 1.05 V | 0.936 V | ss_cold_hv |
| sequencing (`cm_x1_sequencing`) | 10 % of VDDH | 44 % | ff_low_hot, VDDH ramp of 1 us with VDD off |

It meets the static VDDH current (164.3 uA at ff_cold against 200 uA), the thin-oxide rating over the grid and with VDD off (1.320 V and 0.405 V against 1.65 V), and the saturation of the pair, tail and cascodes at all ten points (least margin 15 mV, at the pair at ff_low_hot). The swing row was written for the first design, whose restoring PMOS needed 1.05 V of gate drive. In the second design the swing is one PMOS VGS at about I0, so the row must be reconsidered with the design that is drawn, and its limit stays until then. X undershoots to -0.515 V (ff_cold) and overshoots VDDH by 0.342 V (ss_cold_hv) in the delay runs.

The review of the choice found two faults that the study's benches do not show (findings V8 and V9 of the design review). Its decks, repeated on cm_second, give tpLH - tpHL of -25.1 ps at ss_cold_hv with a 20 ps ramp and 5 fF when each edge starts from a settled state, where the study measures the falling edge 10 ns after the rising one (-13.2 ps). The delay still depends on the time since the last edge, and how long the cell takes to settle is not measured yet. At ss_hot the first 500 MHz pulse after a settled low does not reach X, which the study's clock runs do not see because they settle five periods before they measure.

The enable variant cm_second_en pulls VC to VSS while EN is low. The largest settled thin-oxide voltage with EN low at the ten points falls from 1.586 V (cm_fixed_en, the pair's drain at ff_cold) to 1.320 V, which is VDD itself (the study's report of the same run), and X is 0.000 V after EN falls in both input states at all ten points. The VDDH current with EN low is 1.4 uA to 3.4 uA, because the VC feed now flows into the pull-down. VC recharges through its 2 uA feed when EN rises, so X follows A about 15 ns after EN rises (the review's deck on cm_second_en: 17.2 ns at ff_hot and 14.5 ns at ss_cold_hv).

## Mismatch

The draw of cm_second gives a standard deviation of 12.07 ps for tpLH - tpHL at tt with the standard driver, against 14.38 ps for cm_fixed in the same run. The thin-oxide NMOS devices alone give 9.78 ps against 12.03 ps. The bleeds now contribute 2.5 ps each instead of 5.1 ps, and the largest single contribution is the NMOS of the trimmed buffer (4.9 ps), followed by the bleeds, the restoring mirrors and the pair (2.3 ps to 2.5 ps each). A larger trimmed buffer would pay next, but it also loads the sensing gate, whose slew dependence R18 removed, so it needs a study of its own.

## Study figures

<!-- study figures: begin, written by python3 -m spshift.studies.study -->
These figures were written by `python3 -m spshift.studies.study --workers 8 --draw cm_fixed cm_second` on commit fbbddc6. Each run has its own folder under `build/study/CANDIDATE/POINT/RUN/`, and every figure is also in `build/study/report.json`. You regenerate this section with `make study`, which runs every registered candidate, or with `make study CANDIDATES="cm_first cm_feasible"` for the listed ones. `STUDY_DRAW="NAME ..."` lists the candidates of the mismatch draw, cm_fixed and cm_second by default.

### Points

| Point | Models | VDD (V) | VDDH (V) | Temperature (C) |
|---|---|---|---|---|
| tt | mos_tt, res_typ, cap_typ | 1.2 | 3.3 | 25 |
| ss_hot | mos_ss, res_wcs, cap_wcs | 1.08 | 3 | 125 |
| ss_cold | mos_ss, res_wcs, cap_wcs | 1.08 | 3 | -40 |
| ss_cold_hv | mos_ss, res_wcs, cap_wcs | 1.08 | 3.3 | -40 |
| ff_cold | mos_ff, res_bcs, cap_bcs | 1.32 | 3.3 | -40 |
| ff_hot | mos_ff, res_bcs, cap_bcs | 1.32 | 3.3 | 125 |
| ff_low_cold | mos_ff, res_bcs, cap_bcs | 1.32 | 3 | -40 |
| ff_low_hot | mos_ff, res_bcs, cap_bcs | 1.32 | 3 | 125 |
| sf | mos_sf, res_typ, cap_typ | 1.2 | 3.3 | 25 |
| fs | mos_fs, res_typ, cap_typ | 1.2 | 3.3 | 25 |

### Stimulus

Wiring capacitance stands in for layout: 5 fF from each load node to VSS, and 3 fF from each restoring node and each output-driver gate to VSS. The bench adds them inside a copy of each candidate netlist.

| Run | Stimulus |
|---|---|
| delay | one rising and one falling edge of A 10 ns apart from a settled start, the standard driver (two inverters sized as sg13g2_inv_1) and ideal ramps of 20 ps and 200 ps (20% to 80%) into 5 fF and 20 fF, and the standard driver into 20 fF with VDDH lowered and raised by 0.1 V from sources of their own |
| clock | 50% clock at 500 MHz and 100 MHz through the standard driver into 20 fF, 5 periods to settle and 10 measured |
| op | operating points with A low and A high |
| vdd_off | operating point with VDDH on, VDD, A and EN at 0 V |
| vdd_ramp | VDDH on, A low, VDD ramped from 0 V in 1 us and in 100 us, EN following VDD |
| vddh_ramp | VDD, A and EN at 0 V, VDDH ramped from 0 V in 1 us and in 100 us |
| vdd_loss | A and EN following VDD, VDD falling to 0 V in 100 ns at 2 us, X judged from 1 us after VDD reaches 0 V to 6 us |
| grid | operating points at tt, ss, ff, sf and fs over VDD 1.08 and 1.32 V, VDDH 3 and 3.3 V, -40, -20, 0, 20, 40, 60, 80, 100, 120, 125 C, A low and high |
| enable | EN falling at 1 us with A low and with A high, X judged from 1 us after EN falls to 4 us, and the operating points with EN low |

The ramps run with a largest time step of a 500th of the ramp, and each deck reports the time it reached, so a run that stops early is an error. X during sequencing is judged as a share of the instantaneous VDDH only where VDDH is at least 0.5 V, because below that no device conducts and the ratio means nothing. The signoff ripple bench puts a 10 MHz sine on VDDH, while this study steps VDDH by 0.1 V at DC, and the peak-to-peak delay change over the three VDDH values is judged against the ripple rows. Saturation margins use the vdss operating-point value of the PSP model. The thick-oxide rating of 3.3 V is the process specification's.

### Delay, standard driver, 5 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1518 / 1395 / +123 | 1003 / 997 / +6 | 1135 / 1129 / +6 | 1166 / 1159 / +7 | 1096 / 1087 / +9 | 1017 / 1011 / +6 | 1110 / 1104 / +6 | 1064 / 1057 / +7 | 1091 / 1084 / +7 | 1127 / 1121 / +7 | 1157 / 1150 / +7 |
| ss_hot | 2436 / 2247 / +189 | 1568 / 1550 / +18 | 1804 / 1787 / +17 | 1860 / 1841 / +19 | 1746 / 1723 / +23 | 1551 / 1536 / +16 | 1762 / 1746 / +17 | 1695 / 1678 / +17 | 1744 / 1725 / +19 | 1787 / 1768 / +18 | 1841 / 1821 / +20 |
| ss_cold | 2544 / 2252 / +292 | 1357 / 1340 / +18 | 1618 / 1610 / +7 | 1671 / 1664 / +8 | 1577 / 1566 / +11 | 1307 / 1303 / +4 | 1503 / 1495 / +8 | 1444 / 1436 / +8 | 1487 / 1478 / +9 | 1564 / 1557 / +7 | 1616 / 1608 / +7 |
| ss_cold_hv | 2547 / 2228 / +319 | 1364 / 1349 / +14 | 1619 / 1617 / +2 | 1674 / 1671 / +3 | 1575 / 1569 / +7 | 1242 / 1245 / -4 | 1504 / 1501 / +3 | 1444 / 1441 / +3 | 1487 / 1483 / +4 | 1565 / 1564 / +2 | 1618 / 1616 / +2 |
| ff_cold | 998 / 947 / +51 | 659 / 660 / -1 | 732 / 732 / -0 | 747 / 748 / -1 | 703 / 703 / +0 | 734 / 734 / +0 | 724 / 724 / -0 | 691 / 691 / +0 | 705 / 705 / -0 | 731 / 731 / +0 | 746 / 746 / -0 |
| ff_hot | 1265 / 1211 / +54 | 863 / 870 / -7 | 938 / 943 / -5 | 956 / 961 / -4 | 899 / 906 / -7 | 943 / 947 / -5 | 956 / 960 / -4 | 918 / 926 / -8 | 935 / 941 / -6 | 943 / 947 / -5 | 961 / 965 / -4 |
| ff_low_cold | 1014 / 964 / +51 | 659 / 655 / +3 | 735 / 731 / +4 | 749 / 746 / +3 | 707 / 703 / +4 | 786 / 782 / +4 | 727 / 723 / +4 | 695 / 691 / +4 | 708 / 705 / +4 | 733 / 729 / +4 | 748 / 744 / +4 |
| ff_low_hot | 1292 / 1240 / +52 | 867 / 871 / -4 | 944 / 945 / -0 | 962 / 962 / +0 | 908 / 914 / -7 | 1002 / 1001 / +1 | 964 / 963 / +1 | 926 / 932 / -6 | 943 / 947 / -4 | 949 / 950 / -1 | 967 / 967 / +0 |
| sf | 1535 / 1409 / +126 | 1005 / 1000 / +5 | 1137 / 1125 / +12 | 1164 / 1151 / +13 | 1097 / 1081 / +16 | 997 / 984 / +13 | 1104 / 1092 / +12 | 1057 / 1045 / +12 | 1080 / 1068 / +13 | 1123 / 1110 / +13 | 1149 / 1135 / +14 |
| fs | 1507 / 1384 / +123 | 1002 / 996 / +6 | 1117 / 1118 / -1 | 1151 / 1151 / -1 | 1080 / 1078 / +2 | 1023 / 1024 / -1 | 1100 / 1101 / -1 | 1055 / 1056 / -0 | 1086 / 1086 / -0 | 1116 / 1116 / -1 | 1149 / 1148 / +0 |

### Delay, standard driver, 20 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1570 / 1446 / +124 | 1045 / 1038 / +7 | 1175 / 1169 / +6 | 1206 / 1199 / +7 | 1136 / 1127 / +8 | 1057 / 1051 / +6 | 1150 / 1144 / +6 | 1104 / 1097 / +7 | 1131 / 1124 / +7 | 1167 / 1161 / +7 | 1198 / 1190 / +8 |
| ss_hot | 2517 / 2327 / +190 | 1630 / 1612 / +18 | 1866 / 1849 / +17 | 1922 / 1903 / +19 | 1807 / 1785 / +22 | 1612 / 1597 / +14 | 1824 / 1808 / +16 | 1756 / 1740 / +16 | 1805 / 1786 / +18 | 1848 / 1830 / +18 | 1902 / 1883 / +20 |
| ss_cold | 2600 / 2307 / +293 | 1398 / 1380 / +17 | 1657 / 1651 / +6 | 1711 / 1704 / +7 | 1615 / 1606 / +9 | 1346 / 1344 / +2 | 1542 / 1535 / +7 | 1483 / 1477 / +6 | 1526 / 1518 / +8 | 1603 / 1598 / +6 | 1655 / 1649 / +6 |
| ss_cold_hv | 2598 / 2278 / +319 | 1402 / 1388 / +14 | 1657 / 1655 / +2 | 1712 / 1709 / +2 | 1612 / 1607 / +5 | 1278 / 1284 / -6 | 1541 / 1540 / +2 | 1481 / 1480 / +1 | 1525 / 1522 / +3 | 1603 / 1602 / +1 | 1655 / 1654 / +2 |
| ff_cold | 1036 / 986 / +50 | 690 / 690 / -0 | 763 / 763 / -0 | 778 / 778 / -1 | 733 / 732 / +0 | 764 / 764 / +0 | 754 / 753 / +0 | 721 / 721 / +0 | 735 / 735 / -0 | 761 / 761 / +0 | 776 / 776 / -0 |
| ff_hot | 1323 / 1268 / +55 | 913 / 916 / -3 | 987 / 989 / -2 | 1005 / 1007 / -1 | 947 / 952 / -5 | 992 / 993 / -2 | 1005 / 1006 / -1 | 967 / 972 / -5 | 984 / 987 / -4 | 991 / 993 / -2 | 1010 / 1011 / -1 |
| ff_low_cold | 1057 / 1005 / +51 | 691 / 687 / +4 | 766 / 763 / +4 | 781 / 777 / +4 | 739 / 734 / +5 | 818 / 813 / +4 | 758 / 754 / +5 | 727 / 723 / +4 | 740 / 736 / +4 | 765 / 761 / +4 | 780 / 775 / +4 |
| ff_low_hot | 1356 / 1303 / +53 | 920 / 921 / -0 | 996 / 994 / +2 | 1015 / 1011 / +3 | 959 / 964 / -5 | 1055 / 1050 / +4 | 1016 / 1012 / +4 | 978 / 982 / -4 | 995 / 997 / -2 | 1001 / 1000 / +2 | 1019 / 1016 / +3 |
| sf | 1586 / 1461 / +125 | 1046 / 1042 / +4 | 1177 / 1167 / +11 | 1205 / 1193 / +12 | 1136 / 1123 / +13 | 1037 / 1026 / +11 | 1144 / 1134 / +10 | 1097 / 1086 / +10 | 1120 / 1110 / +11 | 1163 / 1152 / +11 | 1190 / 1177 / +12 |
| fs | 1560 / 1436 / +124 | 1043 / 1035 / +9 | 1158 / 1157 / +1 | 1191 / 1190 / +2 | 1120 / 1117 / +3 | 1063 / 1063 / +0 | 1141 / 1140 / +1 | 1096 / 1095 / +1 | 1126 / 1124 / +1 | 1156 / 1155 / +1 | 1189 / 1187 / +2 |

### Delay, 20 ps ramp, 5 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1499 / 1379 / +120 | 976 / 965 / +11 | 1119 / 1120 / -1 | 1150 / 1150 / -0 | 1080 / 1078 / +2 | 1001 / 1001 / -0 | 1094 / 1095 / -1 | 1048 / 1048 / -0 | 1076 / 1075 / +1 | 1112 / 1112 / -0 | 1141 / 1141 / +1 |
| ss_hot | 2400 / 2217 / +183 | 1518 / 1494 / +24 | 1775 / 1767 / +8 | 1831 / 1821 / +9 | 1717 / 1704 / +14 | 1522 / 1516 / +6 | 1733 / 1726 / +7 | 1666 / 1658 / +8 | 1715 / 1705 / +10 | 1758 / 1749 / +9 | 1812 / 1801 / +10 |
| ss_cold | 2504 / 2220 / +284 | 1301 / 1280 / +21 | 1581 / 1589 / -8 | 1635 / 1642 / -8 | 1540 / 1545 / -5 | 1271 / 1282 / -11 | 1466 / 1474 / -8 | 1408 / 1415 / -8 | 1451 / 1457 / -5 | 1528 / 1536 / -8 | 1579 / 1587 / -8 |
| ss_cold_hv | 2507 / 2196 / +311 | 1307 / 1290 / +17 | 1582 / 1596 / -13 | 1637 / 1650 / -13 | 1538 / 1547 / -9 | 1205 / 1224 / -19 | 1467 / 1480 / -13 | 1407 / 1420 / -12 | 1451 / 1462 / -10 | 1529 / 1542 / -13 | 1580 / 1594 / -14 |
| ff_cold | 989 / 939 / +49 | 643 / 639 / +3 | 724 / 728 / -4 | 740 / 744 / -4 | 696 / 698 / -3 | 726 / 730 / -4 | 716 / 719 / -3 | 684 / 687 / -3 | 698 / 701 / -3 | 723 / 726 / -3 | 738 / 742 / -4 |
| ff_hot | 1254 / 1201 / +53 | 847 / 847 / -1 | 930 / 937 / -6 | 949 / 955 / -6 | 891 / 900 / -9 | 935 / 941 / -6 | 949 / 954 / -5 | 911 / 920 / -9 | 928 / 936 / -8 | 935 / 941 / -6 | 953 / 959 / -6 |
| ff_low_cold | 1005 / 956 / +49 | 643 / 636 / +7 | 727 / 726 / +1 | 742 / 742 / -0 | 700 / 698 / +1 | 778 / 777 / +1 | 719 / 718 / +1 | 688 / 686 / +2 | 701 / 701 / +0 | 726 / 724 / +1 | 740 / 740 / +0 |
| ff_low_hot | 1282 / 1231 / +50 | 851 / 849 / +3 | 937 / 939 / -2 | 955 / 956 / -1 | 900 / 908 / -8 | 995 / 995 / -0 | 956 / 957 / -1 | 918 / 926 / -8 | 935 / 941 / -6 | 942 / 944 / -2 | 959 / 961 / -2 |
| sf | 1517 / 1393 / +124 | 977 / 967 / +10 | 1124 / 1114 / +9 | 1151 / 1140 / +11 | 1083 / 1070 / +13 | 984 / 973 / +11 | 1091 / 1081 / +9 | 1044 / 1034 / +10 | 1068 / 1057 / +10 | 1110 / 1099 / +10 | 1136 / 1124 / +12 |
| fs | 1487 / 1369 / +118 | 974 / 964 / +10 | 1099 / 1110 / -11 | 1133 / 1142 / -10 | 1062 / 1070 / -8 | 1004 / 1016 / -11 | 1082 / 1093 / -11 | 1038 / 1048 / -10 | 1068 / 1077 / -9 | 1097 / 1108 / -11 | 1131 / 1140 / -9 |

### Delay, 20 ps ramp, 20 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1551 / 1430 / +120 | 1017 / 1006 / +11 | 1159 / 1160 / -1 | 1190 / 1190 / +0 | 1120 / 1118 / +2 | 1041 / 1042 / -1 | 1134 / 1135 / -1 | 1088 / 1088 / -0 | 1115 / 1115 / +0 | 1152 / 1152 / -0 | 1182 / 1181 / +1 |
| ss_hot | 2482 / 2298 / +184 | 1581 / 1556 / +25 | 1837 / 1829 / +7 | 1893 / 1883 / +9 | 1778 / 1766 / +12 | 1583 / 1578 / +5 | 1795 / 1788 / +7 | 1727 / 1720 / +7 | 1776 / 1767 / +9 | 1819 / 1811 / +8 | 1873 / 1863 / +10 |
| ss_cold | 2559 / 2275 / +284 | 1341 / 1321 / +20 | 1620 / 1629 / -9 | 1674 / 1683 / -8 | 1579 / 1585 / -6 | 1309 / 1323 / -13 | 1506 / 1514 / -9 | 1446 / 1455 / -9 | 1490 / 1497 / -7 | 1567 / 1576 / -9 | 1618 / 1627 / -9 |
| ss_cold_hv | 2558 / 2247 / +311 | 1345 / 1328 / +17 | 1620 / 1634 / -14 | 1675 / 1688 / -13 | 1575 / 1586 / -10 | 1241 / 1262 / -21 | 1505 / 1518 / -14 | 1444 / 1458 / -14 | 1488 / 1500 / -12 | 1567 / 1581 / -14 | 1619 / 1633 / -14 |
| ff_cold | 1026 / 978 / +49 | 674 / 670 / +4 | 755 / 758 / -3 | 770 / 774 / -4 | 725 / 728 / -3 | 757 / 760 / -3 | 746 / 749 / -3 | 714 / 717 / -3 | 727 / 731 / -3 | 754 / 757 / -3 | 769 / 772 / -4 |
| ff_hot | 1312 / 1259 / +54 | 896 / 894 / +3 | 979 / 983 / -3 | 998 / 1001 / -3 | 939 / 946 / -7 | 984 / 987 / -3 | 998 / 1000 / -2 | 959 / 966 / -7 | 976 / 981 / -5 | 984 / 987 / -3 | 1002 / 1005 / -3 |
| ff_low_cold | 1047 / 997 / +50 | 675 / 667 / +8 | 759 / 758 / +1 | 774 / 774 / -0 | 731 / 730 / +1 | 810 / 809 / +1 | 751 / 750 / +1 | 719 / 718 / +1 | 733 / 732 / +0 | 757 / 756 / +1 | 772 / 772 / +0 |
| ff_low_hot | 1346 / 1294 / +52 | 904 / 898 / +6 | 989 / 988 / +1 | 1007 / 1005 / +1 | 951 / 958 / -6 | 1047 / 1044 / +3 | 1008 / 1006 / +2 | 970 / 976 / -6 | 987 / 991 / -4 | 994 / 994 / +0 | 1012 / 1010 / +1 |
| sf | 1567 / 1444 / +123 | 1019 / 1009 / +9 | 1164 / 1156 / +8 | 1192 / 1183 / +9 | 1123 / 1112 / +11 | 1023 / 1015 / +9 | 1131 / 1123 / +8 | 1083 / 1076 / +8 | 1107 / 1099 / +8 | 1150 / 1141 / +8 | 1176 / 1166 / +10 |
| fs | 1540 / 1420 / +120 | 1016 / 1004 / +12 | 1139 / 1149 / -9 | 1174 / 1181 / -8 | 1102 / 1109 / -7 | 1045 / 1054 / -10 | 1123 / 1132 / -9 | 1078 / 1086 / -8 | 1108 / 1116 / -8 | 1138 / 1147 / -9 | 1172 / 1179 / -7 |

### Delay, 200 ps ramp, 5 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1565 / 1449 / +116 | 1039 / 1042 / -3 | 1182 / 1183 / -1 | 1212 / 1212 / -1 | 1143 / 1141 / +2 | 1064 / 1065 / -1 | 1156 / 1157 / -1 | 1110 / 1111 / -1 | 1137 / 1138 / -0 | 1174 / 1174 / -0 | 1204 / 1204 / +0 |
| ss_hot | 2478 / 2296 / +182 | 1592 / 1569 / +23 | 1847 / 1841 / +5 | 1902 / 1895 / +7 | 1789 / 1777 / +11 | 1594 / 1590 / +4 | 1805 / 1800 / +5 | 1738 / 1732 / +6 | 1786 / 1779 / +7 | 1829 / 1823 / +6 | 1883 / 1875 / +8 |
| ss_cold | 2596 / 2313 / +283 | 1391 / 1370 / +21 | 1671 / 1680 / -9 | 1725 / 1733 / -8 | 1630 / 1635 / -5 | 1361 / 1373 / -12 | 1556 / 1565 / -8 | 1498 / 1506 / -8 | 1541 / 1547 / -6 | 1618 / 1627 / -9 | 1669 / 1678 / -9 |
| ss_cold_hv | 2599 / 2289 / +310 | 1397 / 1380 / +17 | 1672 / 1686 / -14 | 1727 / 1741 / -14 | 1629 / 1638 / -10 | 1295 / 1314 / -19 | 1557 / 1571 / -13 | 1497 / 1510 / -13 | 1541 / 1552 / -11 | 1619 / 1633 / -14 | 1671 / 1685 / -15 |
| ff_cold | 1043 / 994 / +49 | 694 / 710 / -16 | 770 / 771 / -2 | 785 / 787 / -3 | 741 / 742 / -1 | 771 / 773 / -2 | 761 / 763 / -2 | 729 / 730 / -1 | 742 / 745 / -2 | 768 / 770 / -2 | 783 / 786 / -2 |
| ff_hot | 1303 / 1244 / +59 | 893 / 908 / -15 | 966 / 972 / -6 | 984 / 990 / -5 | 927 / 936 / -8 | 971 / 977 / -6 | 985 / 989 / -4 | 946 / 955 / -8 | 963 / 971 / -8 | 971 / 977 / -6 | 989 / 994 / -5 |
| ff_low_cold | 1060 / 1010 / +50 | 693 / 706 / -13 | 772 / 770 / +2 | 787 / 785 / +2 | 745 / 741 / +3 | 823 / 821 / +2 | 764 / 762 / +3 | 733 / 730 / +2 | 746 / 744 / +2 | 771 / 768 / +2 | 785 / 783 / +2 |
| ff_low_hot | 1330 / 1273 / +57 | 897 / 909 / -12 | 973 / 974 / -2 | 990 / 991 / -1 | 936 / 944 / -8 | 1030 / 1031 / -0 | 992 / 992 / +0 | 954 / 962 / -7 | 971 / 976 / -6 | 978 / 980 / -2 | 995 / 996 / -1 |
| sf | 1588 / 1460 / +129 | 1046 / 1042 / +4 | 1186 / 1183 / +2 | 1213 / 1210 / +3 | 1145 / 1139 / +6 | 1046 / 1042 / +4 | 1152 / 1150 / +2 | 1105 / 1103 / +2 | 1129 / 1127 / +2 | 1172 / 1168 / +3 | 1198 / 1194 / +4 |
| fs | 1547 / 1441 / +106 | 1031 / 1042 / -11 | 1163 / 1174 / -11 | 1197 / 1207 / -10 | 1126 / 1134 / -7 | 1069 / 1080 / -11 | 1147 / 1157 / -10 | 1102 / 1112 / -9 | 1133 / 1142 / -9 | 1162 / 1172 / -10 | 1195 / 1204 / -9 |

### Delay, 200 ps ramp, 20 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1616 / 1500 / +116 | 1080 / 1082 / -2 | 1222 / 1223 / -1 | 1252 / 1253 / -0 | 1182 / 1181 / +1 | 1103 / 1105 / -1 | 1196 / 1197 / -1 | 1150 / 1151 / -1 | 1177 / 1178 / -0 | 1214 / 1214 / -0 | 1244 / 1244 / +0 |
| ss_hot | 2560 / 2376 / +183 | 1655 / 1632 / +23 | 1908 / 1903 / +5 | 1964 / 1957 / +7 | 1849 / 1839 / +10 | 1654 / 1651 / +3 | 1866 / 1862 / +4 | 1798 / 1794 / +4 | 1847 / 1840 / +6 | 1890 / 1884 / +6 | 1945 / 1937 / +8 |
| ss_cold | 2652 / 2368 / +283 | 1431 / 1411 / +20 | 1711 / 1720 / -10 | 1765 / 1774 / -9 | 1669 / 1676 / -7 | 1399 / 1413 / -14 | 1596 / 1605 / -9 | 1536 / 1546 / -10 | 1580 / 1588 / -8 | 1657 / 1667 / -10 | 1708 / 1718 / -10 |
| ss_cold_hv | 2650 / 2340 / +310 | 1435 / 1418 / +17 | 1711 / 1725 / -14 | 1765 / 1779 / -14 | 1666 / 1676 / -11 | 1332 / 1353 / -21 | 1595 / 1609 / -14 | 1534 / 1549 / -15 | 1578 / 1591 / -13 | 1657 / 1671 / -15 | 1709 / 1724 / -15 |
| ff_cold | 1081 / 1032 / +49 | 725 / 741 / -16 | 800 / 802 / -2 | 815 / 817 / -2 | 770 / 771 / -1 | 802 / 803 / -1 | 791 / 792 / -2 | 759 / 760 / -1 | 772 / 774 / -2 | 799 / 800 / -2 | 813 / 815 / -2 |
| ff_hot | 1361 / 1301 / +60 | 943 / 954 / -11 | 1015 / 1018 / -3 | 1033 / 1036 / -2 | 975 / 982 / -6 | 1020 / 1023 / -3 | 1034 / 1035 / -1 | 995 / 1001 / -6 | 1011 / 1016 / -5 | 1020 / 1023 / -3 | 1038 / 1040 / -2 |
| ff_low_cold | 1102 / 1052 / +50 | 726 / 738 / -12 | 804 / 802 / +2 | 818 / 816 / +2 | 776 / 772 / +4 | 855 / 852 / +3 | 796 / 793 / +3 | 764 / 762 / +2 | 777 / 775 / +2 | 803 / 800 / +3 | 817 / 814 / +2 |
| ff_low_hot | 1395 / 1336 / +58 | 950 / 958 / -8 | 1025 / 1024 / +1 | 1043 / 1041 / +2 | 987 / 993 / -6 | 1083 / 1080 / +3 | 1044 / 1042 / +3 | 1006 / 1011 / -5 | 1023 / 1026 / -3 | 1030 / 1029 / +0 | 1047 / 1046 / +2 |
| sf | 1639 / 1511 / +128 | 1087 / 1084 / +3 | 1226 / 1225 / +1 | 1253 / 1252 / +2 | 1184 / 1181 / +3 | 1085 / 1084 / +1 | 1192 / 1192 / -0 | 1145 / 1145 / +0 | 1169 / 1168 / +0 | 1212 / 1210 / +1 | 1238 / 1236 / +2 |
| fs | 1600 / 1492 / +108 | 1073 / 1081 / -8 | 1204 / 1213 / -9 | 1238 / 1246 / -8 | 1166 / 1173 / -6 | 1109 / 1119 / -9 | 1187 / 1196 / -8 | 1142 / 1150 / -8 | 1173 / 1180 / -7 | 1203 / 1211 / -9 | 1236 / 1243 / -7 |

### tpLH change with VDDH, standard driver, 20 fF

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_flat: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +7.8 / -7.0 / 14.8 | +0.6 / -0.4 / 1.0 | +1.0 / -0.5 / 1.5 | +0.9 / -0.4 / 1.2 | +1.9 / -1.6 / 3.5 | +20.9 / -19.0 / 39.8 | +1.3 / -0.7 / 2.0 | +1.6 / -1.2 / 2.8 | +1.5 / -1.0 / 2.5 | +1.2 / -0.7 / 1.8 | +1.0 / -0.5 / 1.5 |
| ss_hot | +10.7 / -8.9 / 19.7 | +1.8 / -1.8 / 3.6 | +3.7 / -2.7 / 6.3 | +3.4 / -2.4 / 5.7 | +4.8 / -4.1 / 8.9 | +32.6 / -29.6 / 62.2 | +4.3 / -3.2 / 7.5 | +4.7 / -3.8 / 8.5 | +4.5 / -3.5 / 8.1 | +3.7 / -2.8 / 6.6 | +3.4 / -2.5 / 5.9 |
| ss_cold | +3.2 / -1.8 / 5.0 | -3.5 / +2.4 / 5.9 | +0.9 / -0.5 / 1.4 | +0.8 / -0.3 / 1.0 | +1.2 / -1.1 / 2.3 | +27.5 / -24.6 / 52.1 | +1.7 / -0.9 / 2.5 | +1.9 / -1.2 / 3.1 | +1.6 / -0.9 / 2.6 | +0.8 / -0.4 / 1.2 | +0.5 / -0.2 / 0.7 |
| ss_cold_hv | -0.5 / +1.3 / 1.8 | -0.9 / +1.1 / 2.0 | -0.5 / +1.0 / 1.5 | -0.8 / +1.3 / 2.1 | +0.9 / -0.5 / 1.4 | +20.5 / -18.4 / 38.9 | -0.3 / +0.8 / 1.1 | +0.2 / +0.2 / 0.2 | -0.0 / +0.5 / 0.5 | -0.4 / +0.8 / 1.2 | -0.6 / +1.1 / 1.7 |
| ff_cold | +6.2 / -5.5 / 11.7 | +0.1 / -0.1 / 0.2 | +0.7 / -0.3 / 1.0 | +0.7 / -0.2 / 0.9 | +1.4 / -1.0 / 2.4 | +15.9 / -14.5 / 30.5 | +1.0 / -0.5 / 1.5 | +1.3 / -0.9 / 2.2 | +1.1 / -0.8 / 1.9 | +0.9 / -0.5 / 1.3 | +0.7 / -0.4 / 1.0 |
| ff_hot | +10.0 / -8.9 / 18.9 | +2.1 / -1.6 / 3.8 | +2.5 / -1.8 / 4.2 | +2.3 / -1.6 / 3.9 | +3.5 / -2.9 / 6.4 | +19.0 / -17.4 / 36.4 | +2.8 / -2.2 / 5.0 | +3.2 / -2.6 / 5.9 | +3.1 / -2.5 / 5.6 | +2.6 / -2.0 / 4.6 | +2.5 / -1.8 / 4.3 |
| ff_low_cold | +8.9 / -7.8 / 16.7 | +1.9 / -0.8 / 2.6 | +3.3 / -1.9 / 5.2 | +2.9 / -1.8 / 4.7 | +3.9 / -2.6 / 6.5 | +22.3 / -19.7 / 42.0 | +4.2 / -2.4 / 6.5 | +4.4 / -2.5 / 6.9 | +4.1 / -2.4 / 6.5 | +3.1 / -1.8 / 4.9 | +2.8 / -1.8 / 4.6 |
| ff_low_hot | +14.2 / -12.5 / 26.7 | +3.6 / -2.9 / 6.5 | +4.9 / -3.9 / 8.8 | +4.7 / -3.8 / 8.5 | +5.3 / -4.7 / 10.0 | +25.1 / -22.8 / 47.9 | +5.2 / -4.3 / 9.5 | +4.8 / -4.3 / 9.1 | +4.9 / -4.3 / 9.2 | +4.9 / -4.0 / 8.8 | +4.6 / -3.8 / 8.4 |
| sf | +7.4 / -6.7 / 14.2 | +0.6 / -0.3 / 1.0 | +0.9 / -0.3 / 1.2 | +0.7 / -0.2 / 0.9 | +2.0 / -1.6 / 3.6 | +19.5 / -17.6 / 37.1 | +1.1 / -0.5 / 1.6 | +1.7 / -1.1 / 2.8 | +1.5 / -0.9 / 2.4 | +1.0 / -0.5 / 1.5 | +0.9 / -0.4 / 1.2 |
| fs | +7.6 / -6.9 / 14.5 | +0.7 / -0.5 / 1.2 | +1.2 / -0.7 / 1.8 | +0.9 / -0.5 / 1.4 | +1.9 / -1.7 / 3.6 | +22.1 / -20.3 / 42.4 | +1.4 / -0.9 / 2.2 | +1.8 / -1.3 / 3.0 | +1.5 / -1.1 / 2.6 | +1.2 / -0.7 / 1.9 | +1.1 / -0.6 / 1.7 |

### tpHL change with VDDH, standard driver, 20 fF

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_flat: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +6.9 / -5.9 / 12.8 | -0.9 / +1.0 / 1.9 | -0.6 / +0.9 / 1.5 | -0.6 / +1.2 / 1.8 | +0.4 / -0.2 / 0.6 | +19.2 / -17.6 / 36.8 | -0.4 / +0.8 / 1.2 | +0.2 / +0.3 / 0.3 | -0.1 / +0.5 / 0.6 | -0.4 / +0.9 / 1.3 | -0.6 / +0.9 / 1.5 |
| ss_hot | +12.1 / -10.4 / 22.5 | -0.1 / +0.2 / 0.3 | +1.3 / -0.5 / 1.8 | +1.1 / -0.2 / 1.3 | +2.4 / -1.9 / 4.4 | +29.2 / -26.5 / 55.7 | +1.9 / -1.0 / 2.9 | +2.4 / -1.6 / 4.0 | +2.2 / -1.3 / 3.5 | +1.3 / -0.6 / 2.0 | +1.1 / -0.3 / 1.4 |
| ss_cold | +11.8 / -10.5 / 22.3 | -4.4 / +3.2 / 7.6 | -0.8 / +1.0 / 1.8 | -1.0 / +1.5 / 2.4 | -0.2 / +0.2 / 0.5 | +24.4 / -21.8 / 46.3 | +0.1 / +0.7 / 0.7 | +0.4 / +0.4 / 0.4 | +0.1 / +0.7 / 0.7 | -1.0 / +1.2 / 2.1 | -1.4 / +1.4 / 2.8 |
| ss_cold_hv | +8.6 / -7.6 / 16.2 | -2.2 / +2.2 / 4.4 | -2.2 / +2.6 / 4.7 | -2.2 / +2.8 / 5.0 | -0.4 / +0.8 / 1.2 | +18.5 / -16.4 / 34.9 | -2.1 / +2.3 / 4.4 | -1.5 / +1.6 / 3.1 | -1.6 / +1.8 / 3.4 | -1.9 / +2.1 / 4.0 | -2.3 / +2.7 / 5.0 |
| ff_cold | +5.7 / -4.9 / 10.6 | -0.9 / +0.9 / 1.8 | -0.4 / +0.9 / 1.3 | -0.6 / +0.9 / 1.5 | -0.0 / +0.1 / 0.1 | +15.0 / -13.1 / 28.0 | -0.5 / +0.7 / 1.1 | +0.2 / +0.3 / 0.3 | -0.2 / +0.3 / 0.5 | -0.3 / +0.7 / 1.0 | -0.6 / +0.8 / 1.4 |
| ff_hot | +10.1 / -8.9 / 19.1 | +1.1 / -0.5 / 1.6 | +1.1 / -0.4 / 1.5 | +0.9 / -0.3 / 1.1 | +3.2 / -2.4 / 5.6 | +17.2 / -15.6 / 32.8 | +1.4 / -0.8 / 2.2 | +2.9 / -2.0 / 4.9 | +2.4 / -1.7 / 4.1 | +1.4 / -0.7 / 2.1 | +1.1 / -0.5 / 1.6 |
| ff_low_cold | +8.8 / -7.3 / 16.1 | +0.2 / +1.0 / 1.0 | +1.8 / -0.5 / 2.2 | +1.4 / -0.2 / 1.6 | +2.5 / -1.1 / 3.6 | +20.7 / -18.1 / 38.8 | +2.7 / -0.8 / 3.5 | +2.9 / -1.3 / 4.2 | +2.7 / -0.8 / 3.5 | +1.6 / -0.4 / 2.0 | +1.1 / -0.2 / 1.3 |
| ff_low_hot | +16.9 / -13.5 / 30.4 | +2.6 / -1.9 / 4.5 | +3.5 / -2.6 / 6.1 | +3.3 / -2.3 / 5.6 | +5.2 / -4.4 / 9.6 | +23.0 / -20.8 / 43.8 | +3.8 / -2.8 / 6.6 | +4.5 / -4.0 / 8.5 | +4.6 / -3.9 / 8.5 | +3.4 / -2.7 / 6.1 | +3.4 / -2.5 / 5.9 |
| sf | +6.5 / -5.7 / 12.2 | -0.9 / +1.2 / 2.1 | -0.8 / +1.3 / 2.0 | -0.9 / +1.3 / 2.3 | +0.4 / +0.0 / 0.4 | +17.8 / -16.0 / 33.8 | -0.5 / +1.0 / 1.5 | -0.1 / +0.6 / 0.6 | -0.2 / +0.7 / 0.9 | -0.6 / +1.0 / 1.6 | -0.7 / +1.1 / 1.8 |
| fs | +7.1 / -6.3 / 13.5 | -0.8 / +0.9 / 1.7 | -0.3 / +0.8 / 1.0 | -0.5 / +0.8 / 1.3 | +0.5 / -0.2 / 0.7 | +20.4 / -18.6 / 39.0 | -0.1 / +0.6 / 0.7 | +0.3 / +0.1 / 0.3 | -0.0 / +0.3 / 0.4 | -0.2 / +0.6 / 0.8 | -0.5 / +0.8 / 1.2 |

### Output undershoot and overshoot

| Point | cm_first: lowest X / highest X above its VDDH (mV) | cm_feasible: lowest X / highest X above its VDDH (mV) | cm_fixed: lowest X / highest X above its VDDH (mV) | cm_fixed_en: lowest X / highest X above its VDDH (mV) | cm_ratio: lowest X / highest X above its VDDH (mV) | cm_flat: lowest X / highest X above its VDDH (mV) | cm_matched: lowest X / highest X above its VDDH (mV) | cm_matched_ratio: lowest X / highest X above its VDDH (mV) | cm_matched_ratio_en: lowest X / highest X above its VDDH (mV) | cm_second: lowest X / highest X above its VDDH (mV) | cm_second_en: lowest X / highest X above its VDDH (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -65 / +86 | -525 / +312 | -494 / +316 | -488 / +320 | -502 / +289 | -502 / +235 | -495 / +303 | -499 / +257 | -495 / +271 | -494 / +311 | -489 / +318 |
| ss_hot | -59 / +78 | -455 / +252 | -424 / +260 | -417 / +265 | -432 / +240 | -432 / +161 | -426 / +249 | -429 / +213 | -425 / +228 | -426 / +255 | -417 / +262 |
| ss_cold | -52 / +79 | -483 / +343 | -458 / +331 | -458 / +340 | -467 / +331 | -468 / +250 | -456 / +332 | -461 / +322 | -457 / +327 | -460 / +337 | -456 / +331 |
| ss_cold_hv | -51 / +81 | -503 / +356 | -476 / +348 | -474 / +345 | -478 / +341 | -493 / +201 | -480 / +341 | -480 / +331 | -476 / +331 | -476 / +342 | -474 / +348 |
| ff_cold | -63 / +88 | -541 / +281 | -511 / +285 | -507 / +297 | -515 / +224 | -512 / +283 | -510 / +268 | -512 / +192 | -515 / +206 | -515 / +276 | -511 / +288 |
| ff_hot | -69 / +83 | -482 / +153 | -448 / +168 | -443 / +176 | -450 / +128 | -446 / +172 | -449 / +171 | -445 / +130 | -444 / +135 | -449 / +162 | -442 / +170 |
| ff_low_cold | -60 / +84 | -526 / +238 | -499 / +250 | -490 / +262 | -502 / +183 | -482 / +301 | -489 / +229 | -493 / +160 | -494 / +170 | -496 / +238 | -490 / +251 |
| ff_low_hot | -65 / +79 | -460 / +130 | -432 / +144 | -430 / +149 | -419 / +110 | -431 / +178 | -433 / +144 | -416 / +111 | -419 / +112 | -432 / +137 | -428 / +145 |
| sf | -62 / +86 | -520 / +325 | -493 / +326 | -488 / +327 | -502 / +303 | -504 / +235 | -496 / +308 | -501 / +270 | -496 / +281 | -495 / +317 | -490 / +315 |
| fs | -65 / +87 | -523 / +293 | -492 / +302 | -486 / +309 | -498 / +270 | -498 / +238 | -493 / +291 | -497 / +240 | -491 / +258 | -492 / +296 | -488 / +307 |

### Clock distortion, X less A

| Point | cm_first: 500 MHz / 100 MHz (%) | cm_feasible: 500 MHz / 100 MHz (%) | cm_fixed: 500 MHz / 100 MHz (%) | cm_fixed_en: 500 MHz / 100 MHz (%) | cm_ratio: 500 MHz / 100 MHz (%) | cm_flat: 500 MHz / 100 MHz (%) | cm_matched: 500 MHz / 100 MHz (%) | cm_matched_ratio: 500 MHz / 100 MHz (%) | cm_matched_ratio_en: 500 MHz / 100 MHz (%) | cm_second: 500 MHz / 100 MHz (%) | cm_second_en: 500 MHz / 100 MHz (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +7.64 / -0.74 | +0.26 / +0.02 | -0.30 / -0.08 | -0.44 / -0.09 | -0.23 / -0.08 | -0.33 / -0.11 | -0.47 / -0.09 | -0.30 / -0.10 | -0.39 / -0.10 | -0.30 / -0.08 | -0.42 / -0.10 |
| ss_hot | no value / -0.22 | +1.83 / +0.06 | +0.11 / -0.16 | -0.14 / -0.20 | +0.14 / -0.15 | +0.59 / -0.18 | -0.25 / -0.18 | +0.20 / -0.17 | -0.16 / -0.20 | +0.12 / -0.17 | -0.11 / -0.20 |
| ss_cold | no value / +0.33 | +1.07 / +0.10 | +1.42 / +0.15 | +1.49 / +0.15 | +1.04 / +0.18 | +0.98 / +0.15 | +0.77 / +0.09 | +0.66 / +0.10 | +0.58 / +0.08 | +1.27 / +0.15 | +1.35 / +0.15 |
| ss_cold_hv | no value / -0.34 | +1.63 / +0.19 | +2.09 / +0.25 | +2.14 / +0.25 | +1.59 / +0.28 | +1.78 / +0.28 | +1.42 / +0.20 | +1.26 / +0.21 | +1.19 / +0.19 | +1.94 / +0.26 | +2.01 / +0.26 |
| ff_cold | +0.78 / -0.44 | +0.33 / +0.04 | +0.15 / +0.02 | +0.25 / +0.03 | +0.49 / +0.01 | +0.13 / +0.01 | +0.06 / +0.00 | +0.28 / +0.01 | +0.35 / +0.02 | +0.19 / +0.02 | +0.26 / +0.03 |
| ff_hot | +3.68 / -0.48 | +1.52 / +0.11 | +1.03 / +0.05 | +0.89 / +0.03 | +2.87 / +0.16 | +1.01 / +0.05 | +0.85 / +0.02 | +2.33 / +0.12 | +2.09 / +0.09 | +1.41 / +0.07 | +1.21 / +0.04 |
| ff_low_cold | +1.15 / -0.38 | -0.06 / -0.03 | -0.30 / -0.07 | -0.22 / -0.06 | -0.01 / -0.07 | -0.22 / -0.06 | -0.34 / -0.09 | -0.07 / -0.07 | -0.07 / -0.07 | -0.23 / -0.08 | -0.23 / -0.06 |
| ff_low_hot | +4.01 / -0.40 | +1.40 / +0.05 | +0.78 / -0.03 | +0.61 / -0.05 | +3.00 / +0.15 | +0.39 / -0.06 | +0.61 / -0.06 | +2.44 / +0.11 | +2.14 / +0.06 | +1.24 / -0.01 | +1.02 / -0.03 |
| sf | +8.14 / -0.90 | +0.70 / +0.08 | -0.90 / -0.16 | -1.05 / -0.18 | -1.00 / -0.17 | -0.94 / -0.20 | -1.03 / -0.17 | -0.95 / -0.17 | -1.01 / -0.18 | -0.92 / -0.16 | -1.06 / -0.19 |
| fs | +7.29 / -0.60 | +0.13 / -0.00 | +0.57 / +0.04 | +0.48 / +0.02 | +0.91 / +0.04 | +0.59 / +0.03 | +0.42 / +0.01 | +0.71 / +0.02 | +0.65 / +0.02 | +0.62 / +0.04 | +0.53 / +0.02 |

### Static current

| Point | cm_first: VDDH with A low / with A high / I0 (uA) | cm_feasible: VDDH with A low / with A high / I0 (uA) | cm_fixed: VDDH with A low / with A high / I0 (uA) | cm_fixed_en: VDDH with A low / with A high / I0 (uA) | cm_ratio: VDDH with A low / with A high / I0 (uA) | cm_flat: VDDH with A low / with A high / I0 (uA) | cm_matched: VDDH with A low / with A high / I0 (uA) | cm_matched_ratio: VDDH with A low / with A high / I0 (uA) | cm_matched_ratio_en: VDDH with A low / with A high / I0 (uA) | cm_second: VDDH with A low / with A high / I0 (uA) | cm_second_en: VDDH with A low / with A high / I0 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 110.2 / 140.0 / 100.5 | 105.6 / 105.6 / 86.6 | 118.7 / 118.7 / 86.6 | 115.3 / 115.3 / 83.9 | 118.7 / 118.7 / 86.6 | 157.4 / 157.4 / 104.2 | 124.6 / 124.6 / 90.0 | 124.6 / 124.6 / 90.0 | 121.0 / 121.0 / 87.2 | 117.7 / 117.7 / 86.6 | 114.4 / 114.4 / 83.9 |
| ss_hot | 78.8 / 95.9 / 72.2 | 72.1 / 72.1 / 60.0 | 80.2 / 80.2 / 60.0 | 77.5 / 77.5 / 57.8 | 80.3 / 80.3 / 60.0 | 116.4 / 116.4 / 78.4 | 84.7 / 84.7 / 62.7 | 84.7 / 84.7 / 62.7 | 81.8 / 81.8 / 60.3 | 79.7 / 79.7 / 60.0 | 77.0 / 77.0 / 57.8 |
| ss_cold | 76.8 / 91.8 / 71.9 | 79.1 / 79.1 / 62.6 | 90.8 / 90.8 / 62.6 | 87.9 / 87.9 / 60.3 | 90.8 / 90.8 / 62.6 | 137.8 / 137.8 / 88.9 | 98.6 / 98.6 / 66.1 | 98.6 / 98.6 / 66.1 | 95.5 / 95.5 / 63.7 | 91.7 / 91.7 / 62.6 | 88.8 / 88.8 / 60.3 |
| ss_cold_hv | 76.9 / 93.0 / 71.9 | 80.2 / 80.2 / 62.6 | 92.9 / 92.9 / 62.6 | 90.0 / 90.0 / 60.3 | 92.9 / 92.9 / 62.6 | 153.7 / 153.7 / 98.2 | 100.7 / 100.7 / 66.1 | 100.7 / 100.7 / 66.1 | 97.6 / 97.6 / 63.7 | 93.8 / 93.8 / 62.6 | 90.9 / 90.9 / 60.3 |
| ff_cold | 151.7 / 196.1 / 137.0 | 148.0 / 148.0 / 120.1 | 166.5 / 166.5 / 120.1 | 162.6 / 162.6 / 117.1 | 167.1 / 167.1 / 120.1 | 185.3 / 185.3 / 120.2 | 175.3 / 175.3 / 124.5 | 175.5 / 175.5 / 124.5 | 171.2 / 171.2 / 121.4 | 164.3 / 164.3 / 120.1 | 160.5 / 160.5 / 117.1 |
| ff_hot | 144.7 / 188.1 / 129.4 | 131.7 / 131.7 / 110.4 | 144.5 / 144.5 / 110.4 | 140.9 / 140.9 / 107.5 | 145.6 / 145.6 / 110.4 | 161.8 / 161.8 / 109.8 | 148.3 / 148.3 / 113.0 | 148.4 / 148.4 / 113.0 | 144.6 / 144.6 / 110.1 | 141.4 / 141.4 / 110.4 | 137.8 / 137.8 / 107.5 |
| ff_low_cold | 151.7 / 194.8 / 137.0 | 146.7 / 146.7 / 120.0 | 164.0 / 164.0 / 120.0 | 160.1 / 160.1 / 117.1 | 164.5 / 164.5 / 120.0 | 165.5 / 165.5 / 108.4 | 172.8 / 172.8 / 124.5 | 172.9 / 172.9 / 124.4 | 168.7 / 168.7 / 121.4 | 161.8 / 161.8 / 120.0 | 158.0 / 158.0 / 117.1 |
| ff_low_hot | 144.6 / 187.2 / 129.3 | 130.9 / 130.9 / 110.3 | 143.0 / 143.0 / 110.3 | 139.3 / 139.3 / 107.4 | 143.9 / 143.9 / 110.2 | 145.2 / 145.2 / 99.3 | 146.7 / 146.7 / 112.9 | 146.7 / 146.7 / 112.8 | 142.9 / 142.9 / 109.9 | 139.9 / 139.9 / 110.3 | 136.3 / 136.3 / 107.4 |
| sf | 105.6 / 132.7 / 97.0 | 102.5 / 102.5 / 83.7 | 115.5 / 115.5 / 83.7 | 112.6 / 112.6 / 81.4 | 115.6 / 115.6 / 83.7 | 159.1 / 159.1 / 105.0 | 122.1 / 122.1 / 87.1 | 122.1 / 122.1 / 87.1 | 119.0 / 119.0 / 84.7 | 114.9 / 114.9 / 83.7 | 112.1 / 112.1 / 81.4 |
| fs | 115.0 / 147.6 / 103.9 | 108.7 / 108.7 / 89.4 | 121.7 / 121.7 / 89.4 | 117.9 / 117.9 / 86.4 | 121.7 / 121.7 / 89.4 | 155.8 / 155.8 / 103.4 | 127.1 / 127.1 / 92.7 | 127.1 / 127.1 / 92.7 | 123.1 / 123.1 / 89.6 | 120.4 / 120.4 / 89.4 | 116.6 / 116.6 / 86.4 |

### Load nodes

| Point | cm_first: swing / low level / high level / VC (V) | cm_feasible: swing / low level / high level / VC (V) | cm_fixed: swing / low level / high level / VC (V) | cm_fixed_en: swing / low level / high level / VC (V) | cm_ratio: swing / low level / high level / VC (V) | cm_flat: swing / low level / high level / VC (V) | cm_matched: swing / low level / high level / VC (V) | cm_matched_ratio: swing / low level / high level / VC (V) | cm_matched_ratio_en: swing / low level / high level / VC (V) | cm_second: swing / low level / high level / VC (V) | cm_second_en: swing / low level / high level / VC (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.410 / 1.871 / 3.281 / 1.730 | 1.002 / 1.808 / 2.810 / 2.137 | 0.972 / 1.838 / 2.810 / 2.137 | 0.968 / 1.856 / 2.824 / 2.137 | 1.102 / 1.708 / 2.810 / 2.137 | 0.996 / 1.731 / 2.727 / 2.137 | 0.945 / 1.812 / 2.757 / 2.137 | 1.079 / 1.677 / 2.756 / 2.137 | 1.072 / 1.698 / 2.770 / 2.137 | 1.050 / 1.784 / 2.834 / 2.137 | 1.044 / 1.802 / 2.846 / 2.137 |
| ss_hot | 1.136 / 1.851 / 2.986 / 1.630 | 1.032 / 1.604 / 2.636 / 1.980 | 0.990 / 1.645 / 2.635 / 1.980 | 0.982 / 1.665 / 2.647 / 1.980 | 1.109 / 1.526 / 2.635 / 1.980 | 1.048 / 1.484 / 2.532 / 1.980 | 0.976 / 1.615 / 2.590 / 1.980 | 1.100 / 1.490 / 2.590 / 1.980 | 1.087 / 1.516 / 2.603 / 1.980 | 1.056 / 1.594 / 2.649 / 1.980 | 1.045 / 1.616 / 2.661 / 1.980 |
| ss_cold | 1.100 / 1.890 / 2.990 / 1.536 | 0.951 / 1.587 / 2.538 / 2.064 | 0.912 / 1.615 / 2.527 / 2.064 | 0.910 / 1.631 / 2.542 / 2.064 | 1.010 / 1.517 / 2.527 / 2.064 | 0.916 / 1.442 / 2.358 / 2.064 | 0.837 / 1.579 / 2.416 / 2.064 | 0.941 / 1.475 / 2.416 / 2.064 | 0.938 / 1.495 / 2.433 / 2.064 | 0.937 / 1.568 / 2.505 / 2.064 | 0.933 / 1.586 / 2.519 / 2.064 |
| ss_cold_hv | 1.100 / 2.190 / 3.290 / 1.535 | 0.950 / 1.887 / 2.837 / 2.078 | 0.911 / 1.915 / 2.826 / 2.078 | 0.910 / 1.931 / 2.841 / 2.078 | 1.009 / 1.817 / 2.826 / 2.078 | 0.914 / 1.687 / 2.601 / 2.078 | 0.836 / 1.879 / 2.715 / 2.078 | 0.941 / 1.775 / 2.715 / 2.078 | 0.937 / 1.795 / 2.732 / 2.078 | 0.936 / 1.868 / 2.804 / 2.078 | 0.933 / 1.886 / 2.819 / 2.078 |
| ff_cold | 1.718 / 1.557 / 3.274 / 1.837 | 0.931 / 1.751 / 2.682 / 2.236 | 0.908 / 1.774 / 2.683 / 2.236 | 0.905 / 1.788 / 2.694 / 2.236 | 1.047 / 1.633 / 2.680 / 2.236 | 0.908 / 1.774 / 2.682 / 2.236 | 0.890 / 1.749 / 2.639 / 2.236 | 1.031 / 1.603 / 2.634 / 2.236 | 1.024 / 1.620 / 2.644 / 2.236 | 0.998 / 1.716 / 2.713 / 2.236 | 0.994 / 1.731 / 2.725 / 2.236 |
| ff_hot | 1.668 / 1.605 / 3.273 / 1.944 | 1.115 / 1.725 / 2.839 / 2.164 | 1.078 / 1.761 / 2.840 / 2.164 | 1.069 / 1.779 / 2.849 / 2.164 | 1.242 / 1.593 / 2.835 / 2.164 | 1.077 / 1.765 / 2.842 / 2.164 | 1.084 / 1.744 / 2.828 / 2.164 | 1.249 / 1.572 / 2.822 / 2.164 | 1.237 / 1.594 / 2.831 / 2.164 | 1.187 / 1.694 / 2.881 / 2.164 | 1.177 / 1.713 / 2.890 / 2.164 |
| ff_low_cold | 1.718 / 1.257 / 2.974 / 1.840 | 0.932 / 1.451 / 2.383 / 2.221 | 0.909 / 1.475 / 2.383 / 2.221 | 0.906 / 1.489 / 2.394 / 2.221 | 1.048 / 1.333 / 2.381 / 2.221 | 0.898 / 1.531 / 2.429 / 2.221 | 0.890 / 1.450 / 2.340 / 2.221 | 1.031 / 1.303 / 2.334 / 2.221 | 1.024 / 1.320 / 2.345 / 2.221 | 0.998 / 1.416 / 2.414 / 2.221 | 0.994 / 1.431 / 2.425 / 2.221 |
| ff_low_hot | 1.668 / 1.306 / 2.973 / 1.947 | 1.114 / 1.425 / 2.540 / 2.144 | 1.078 / 1.462 / 2.540 / 2.144 | 1.069 / 1.480 / 2.549 / 2.144 | 1.241 / 1.294 / 2.535 / 2.144 | 1.044 / 1.532 / 2.576 / 2.144 | 1.083 / 1.445 / 2.528 / 2.144 | 1.248 / 1.274 / 2.522 / 2.144 | 1.236 / 1.296 / 2.532 / 2.144 | 1.187 / 1.395 / 2.581 / 2.144 | 1.176 / 1.414 / 2.590 / 2.144 |
| sf | 1.361 / 1.922 / 3.284 / 1.721 | 0.957 / 1.865 / 2.823 / 2.168 | 0.926 / 1.894 / 2.820 / 2.168 | 0.923 / 1.909 / 2.832 / 2.168 | 1.051 / 1.769 / 2.820 / 2.168 | 0.957 / 1.766 / 2.723 / 2.168 | 0.892 / 1.867 / 2.759 / 2.168 | 1.020 / 1.737 / 2.757 / 2.168 | 1.014 / 1.755 / 2.769 / 2.168 | 0.994 / 1.840 / 2.834 / 2.168 | 0.988 / 1.856 / 2.845 / 2.168 |
| fs | 1.458 / 1.820 / 3.279 / 1.736 | 1.047 / 1.750 / 2.797 / 2.105 | 1.019 / 1.783 / 2.801 / 2.105 | 1.014 / 1.803 / 2.817 / 2.105 | 1.154 / 1.647 / 2.801 / 2.105 | 1.038 / 1.696 / 2.734 / 2.105 | 0.999 / 1.758 / 2.757 / 2.105 | 1.139 / 1.617 / 2.756 / 2.105 | 1.131 / 1.641 / 2.772 / 2.105 | 1.107 / 1.727 / 2.834 / 2.105 | 1.100 / 1.748 / 2.848 / 2.105 |

### Saturation margins, conducting side

| Point | cm_first: pair / tail / cascode VDS - vdss (V) | cm_feasible: pair / tail / cascode VDS - vdss (V) | cm_fixed: pair / tail / cascode VDS - vdss (V) | cm_fixed_en: pair / tail / cascode VDS - vdss (V) | cm_ratio: pair / tail / cascode VDS - vdss (V) | cm_flat: pair / tail / cascode VDS - vdss (V) | cm_matched: pair / tail / cascode VDS - vdss (V) | cm_matched_ratio: pair / tail / cascode VDS - vdss (V) | cm_matched_ratio_en: pair / tail / cascode VDS - vdss (V) | cm_second: pair / tail / cascode VDS - vdss (V) | cm_second_en: pair / tail / cascode VDS - vdss (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.068 / +0.165 / +0.932 | +0.237 / +0.192 / +0.567 | +0.233 / +0.192 / +0.599 | +0.237 / +0.199 / +0.615 | +0.231 / +0.192 / +0.470 | +0.210 / +0.148 / +0.500 | +0.116 / +0.327 / +0.574 | +0.113 / +0.327 / +0.441 | +0.118 / +0.333 / +0.461 | +0.233 / +0.192 / +0.544 | +0.237 / +0.199 / +0.562 |
| ss_hot | +0.071 / +0.028 / +0.969 | +0.190 / +0.069 / +0.481 | +0.187 / +0.068 / +0.521 | +0.191 / +0.077 / +0.540 | +0.184 / +0.068 / +0.404 | +0.152 / -0.001 / +0.376 | +0.055 / +0.191 / +0.494 | +0.052 / +0.191 / +0.372 | +0.057 / +0.200 / +0.395 | +0.186 / +0.068 / +0.471 | +0.190 / +0.077 / +0.491 |
| ss_cold | +0.069 / +0.087 / +1.183 | +0.347 / +0.112 / +0.479 | +0.343 / +0.112 / +0.508 | +0.347 / +0.119 / +0.523 | +0.341 / +0.112 / +0.411 | +0.307 / +0.044 / +0.348 | +0.230 / +0.248 / +0.475 | +0.228 / +0.247 / +0.372 | +0.231 / +0.253 / +0.391 | +0.342 / +0.112 / +0.462 | +0.345 / +0.119 / +0.478 |
| ss_cold_hv | +0.072 / +0.087 / +1.480 | +0.363 / +0.113 / +0.763 | +0.360 / +0.113 / +0.792 | +0.363 / +0.120 / +0.807 | +0.358 / +0.113 / +0.696 | +0.312 / +0.024 / +0.582 | +0.246 / +0.248 / +0.759 | +0.244 / +0.248 / +0.656 | +0.248 / +0.254 / +0.675 | +0.358 / +0.113 / +0.746 | +0.362 / +0.119 / +0.763 |
| ff_cold | +0.061 / +0.289 / +0.519 | +0.218 / +0.304 / +0.411 | +0.215 / +0.304 / +0.435 | +0.218 / +0.310 / +0.448 | +0.211 / +0.304 / +0.295 | +0.214 / +0.304 / +0.434 | +0.107 / +0.452 / +0.412 | +0.103 / +0.451 / +0.268 | +0.107 / +0.457 / +0.284 | +0.214 / +0.304 / +0.377 | +0.217 / +0.310 / +0.391 |
| ff_hot | +0.054 / +0.217 / +0.392 | +0.048 / +0.240 / +0.372 | +0.045 / +0.239 / +0.409 | +0.049 / +0.247 / +0.426 | +0.039 / +0.238 / +0.244 | +0.046 / +0.241 / +0.413 | -0.072 / +0.353 / +0.393 | -0.078 / +0.352 / +0.225 | -0.073 / +0.361 / +0.245 | +0.045 / +0.239 / +0.343 | +0.049 / +0.247 / +0.360 |
| ff_low_cold | +0.056 / +0.289 / +0.221 | +0.196 / +0.303 / +0.129 | +0.193 / +0.303 / +0.153 | +0.197 / +0.308 / +0.166 | +0.183 / +0.302 / +0.015 | +0.207 / +0.326 / +0.205 | +0.085 / +0.450 / +0.130 | +0.074 / +0.449 / -0.012 | +0.079 / +0.455 / +0.003 | +0.191 / +0.302 / +0.095 | +0.195 / +0.308 / +0.109 |
| ff_low_hot | +0.047 / +0.216 / +0.095 | +0.019 / +0.236 / +0.096 | +0.018 / +0.236 / +0.133 | +0.023 / +0.244 / +0.149 | +0.002 / +0.233 / -0.030 | +0.036 / +0.268 / +0.196 | -0.099 / +0.346 / +0.117 | -0.116 / +0.341 / -0.047 | -0.109 / +0.351 / -0.028 | +0.015 / +0.235 / +0.067 | +0.020 / +0.244 / +0.084 |
| sf | +0.067 / +0.145 / +1.013 | +0.266 / +0.175 / +0.623 | +0.263 / +0.175 / +0.652 | +0.266 / +0.181 / +0.666 | +0.260 / +0.175 / +0.529 | +0.235 / +0.121 / +0.535 | +0.143 / +0.309 / +0.627 | +0.140 / +0.309 / +0.499 | +0.144 / +0.315 / +0.516 | +0.262 / +0.175 / +0.599 | +0.266 / +0.181 / +0.614 |
| fs | +0.068 / +0.187 / +0.852 | +0.207 / +0.212 / +0.512 | +0.204 / +0.212 / +0.545 | +0.208 / +0.220 / +0.564 | +0.201 / +0.211 / +0.412 | +0.186 / +0.177 / +0.465 | +0.091 / +0.345 / +0.522 | +0.087 / +0.345 / +0.384 | +0.092 / +0.352 / +0.406 | +0.204 / +0.212 / +0.490 | +0.208 / +0.220 / +0.510 |

### Off-side pair drain and thin oxide

| Point | cm_first: off-side drain / largest thin-oxide terminal voltage (V) | cm_feasible: off-side drain / largest thin-oxide terminal voltage (V) | cm_fixed: off-side drain / largest thin-oxide terminal voltage (V) | cm_fixed_en: off-side drain / largest thin-oxide terminal voltage (V) | cm_ratio: off-side drain / largest thin-oxide terminal voltage (V) | cm_flat: off-side drain / largest thin-oxide terminal voltage (V) | cm_matched: off-side drain / largest thin-oxide terminal voltage (V) | cm_matched_ratio: off-side drain / largest thin-oxide terminal voltage (V) | cm_matched_ratio_en: off-side drain / largest thin-oxide terminal voltage (V) | cm_second: off-side drain / largest thin-oxide terminal voltage (V) | cm_second_en: off-side drain / largest thin-oxide terminal voltage (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.967 / 1.200 | 1.185 / 1.512 | 1.168 / 1.203 | 1.170 / 1.204 | 1.168 / 1.216 | 1.156 / 1.200 | 1.160 / 1.203 | 1.160 / 1.203 | 1.162 / 1.204 | 1.171 / 1.203 | 1.173 / 1.204 |
| ss_hot | 0.912 / 1.080 | 1.063 / 1.390 | 1.045 / 1.080 | 1.048 / 1.080 | 1.045 / 1.095 | 1.026 / 1.080 | 1.037 / 1.080 | 1.037 / 1.080 | 1.039 / 1.080 | 1.048 / 1.080 | 1.050 / 1.080 |
| ss_cold | 0.735 / 1.080 | 1.057 / 1.412 | 1.041 / 1.082 | 1.043 / 1.083 | 1.041 / 1.089 | 1.021 / 1.080 | 1.027 / 1.082 | 1.027 / 1.082 | 1.029 / 1.083 | 1.038 / 1.082 | 1.040 / 1.083 |
| ss_cold_hv | 0.737 / 1.080 | 1.072 / 1.426 | 1.056 / 1.098 | 1.058 / 1.099 | 1.056 / 1.105 | 1.030 / 1.080 | 1.043 / 1.098 | 1.043 / 1.098 | 1.045 / 1.099 | 1.054 / 1.098 | 1.056 / 1.099 |
| ff_cold | 1.065 / 1.320 | 1.283 / 1.590 | 1.266 / 1.320 | 1.268 / 1.320 | 1.266 / 1.320 | 1.266 / 1.320 | 1.259 / 1.320 | 1.259 / 1.320 | 1.261 / 1.320 | 1.270 / 1.320 | 1.272 / 1.320 |
| ff_hot | 1.243 / 1.320 | 1.290 / 1.528 | 1.270 / 1.320 | 1.272 / 1.320 | 1.270 / 1.320 | 1.271 / 1.320 | 1.268 / 1.320 | 1.268 / 1.320 | 1.270 / 1.320 | 1.280 / 1.320 | 1.282 / 1.320 |
| ff_low_cold | 1.064 / 1.320 | 1.265 / 1.574 | 1.249 / 1.320 | 1.250 / 1.320 | 1.249 / 1.320 | 1.255 / 1.320 | 1.242 / 1.320 | 1.242 / 1.320 | 1.243 / 1.320 | 1.253 / 1.320 | 1.255 / 1.320 |
| ff_low_hot | 1.241 / 1.320 | 1.268 / 1.506 | 1.249 / 1.320 | 1.251 / 1.320 | 1.249 / 1.320 | 1.257 / 1.320 | 1.246 / 1.320 | 1.246 / 1.320 | 1.248 / 1.320 | 1.258 / 1.320 | 1.260 / 1.320 |
| sf | 0.940 / 1.200 | 1.186 / 1.546 | 1.169 / 1.206 | 1.171 / 1.208 | 1.169 / 1.219 | 1.155 / 1.200 | 1.160 / 1.206 | 1.160 / 1.206 | 1.162 / 1.208 | 1.171 / 1.206 | 1.173 / 1.208 |
| fs | 0.994 / 1.200 | 1.183 / 1.488 | 1.166 / 1.200 | 1.169 / 1.201 | 1.166 / 1.213 | 1.157 / 1.200 | 1.160 / 1.200 | 1.160 / 1.200 | 1.162 / 1.201 | 1.171 / 1.200 | 1.173 / 1.201 |

### Sequencing, VDD off, settled

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) | cm_ratio: largest X (V) / largest X over VDDH (%) | cm_flat: largest X (V) / largest X over VDDH (%) | cm_matched: largest X (V) / largest X over VDDH (%) | cm_matched_ratio: largest X (V) / largest X over VDDH (%) | cm_matched_ratio_en: largest X (V) / largest X over VDDH (%) | cm_second: largest X (V) / largest X over VDDH (%) | cm_second_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Sequencing, VDD ramp, 1 us

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) | cm_ratio: largest X (V) / largest X over VDDH (%) | cm_flat: largest X (V) / largest X over VDDH (%) | cm_matched: largest X (V) / largest X over VDDH (%) | cm_matched_ratio: largest X (V) / largest X over VDDH (%) | cm_matched_ratio_en: largest X (V) / largest X over VDDH (%) | cm_second: largest X (V) / largest X over VDDH (%) | cm_second_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Sequencing, VDD ramp, 100 us

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) | cm_ratio: largest X (V) / largest X over VDDH (%) | cm_flat: largest X (V) / largest X over VDDH (%) | cm_matched: largest X (V) / largest X over VDDH (%) | cm_matched_ratio: largest X (V) / largest X over VDDH (%) | cm_matched_ratio_en: largest X (V) / largest X over VDDH (%) | cm_second: largest X (V) / largest X over VDDH (%) | cm_second_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Sequencing, VDDH ramp, 1 us, VDD off

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) | cm_ratio: largest X (V) / largest X over VDDH (%) | cm_flat: largest X (V) / largest X over VDDH (%) | cm_matched: largest X (V) / largest X over VDDH (%) | cm_matched_ratio: largest X (V) / largest X over VDDH (%) | cm_matched_ratio_en: largest X (V) / largest X over VDDH (%) | cm_second: largest X (V) / largest X over VDDH (%) | cm_second_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.518 / 54.9 | 0.433 / 36.5 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 | 0.294 / 34.2 |
| ss_hot | 0.908 / 101.6 | 0.509 / 43.1 | 0.310 / 39.4 | 0.310 / 39.4 | 0.316 / 39.9 | 0.310 / 39.4 | 0.310 / 39.4 | 0.310 / 39.4 | 0.310 / 39.4 | 0.310 / 39.4 | 0.310 / 39.4 |
| ss_cold | 0.216 / 20.7 | 0.412 / 35.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 | 0.336 / 34.7 |
| ss_cold_hv | 0.229 / 21.7 | 0.416 / 35.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 | 0.339 / 34.7 |
| ff_cold | 0.296 / 32.1 | 0.367 / 33.6 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 | 0.281 / 32.9 |
| ff_hot | 0.806 / 102.7 | 0.504 / 47.5 | 0.295 / 44.0 | 0.295 / 44.0 | 0.309 / 45.8 | 0.295 / 44.0 | 0.295 / 44.0 | 0.295 / 44.0 | 0.295 / 44.0 | 0.295 / 44.0 | 0.295 / 44.0 |
| ff_low_cold | 0.284 / 30.9 | 0.355 / 33.6 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 | 0.279 / 33.0 |
| ff_low_hot | 0.777 / 101.2 | 0.493 / 48.0 | 0.293 / 44.4 | 0.293 / 44.4 | 0.307 / 46.3 | 0.293 / 44.4 | 0.293 / 44.4 | 0.293 / 44.4 | 0.293 / 44.4 | 0.293 / 44.4 | 0.293 / 44.4 |
| sf | 0.603 / 64.9 | 0.431 / 36.9 | 0.286 / 33.9 | 0.285 / 33.9 | 0.285 / 33.9 | 0.285 / 33.9 | 0.286 / 33.9 | 0.286 / 33.9 | 0.286 / 33.9 | 0.286 / 33.9 | 0.286 / 33.9 |
| fs | 0.483 / 50.5 | 0.429 / 36.0 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 | 0.303 / 34.5 |

### Sequencing, VDDH ramp, 100 us, VDD off

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) | cm_ratio: largest X (V) / largest X over VDDH (%) | cm_flat: largest X (V) / largest X over VDDH (%) | cm_matched: largest X (V) / largest X over VDDH (%) | cm_matched_ratio: largest X (V) / largest X over VDDH (%) | cm_matched_ratio_en: largest X (V) / largest X over VDDH (%) | cm_second: largest X (V) / largest X over VDDH (%) | cm_second_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.305 / 50.3 | 0.228 / 37.1 | 0.202 / 36.1 | 0.202 / 36.1 | 0.202 / 36.0 | 0.202 / 36.0 | 0.202 / 36.1 | 0.202 / 36.1 | 0.202 / 36.1 | 0.202 / 36.1 | 0.202 / 36.1 |
| ss_hot | 0.470 / 0.1 | 0.412 / 1.7 | 0.306 / 0.2 | 0.306 / 0.2 | 0.315 / 0.1 | 0.306 / 0.2 | 0.306 / 0.2 | 0.306 / 0.2 | 0.306 / 0.2 | 0.306 / 0.2 | 0.306 / 0.2 |
| ss_cold | 0.133 / 17.9 | 0.264 / 35.7 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 | 0.252 / 35.3 |
| ss_cold_hv | 0.133 / 17.8 | 0.265 / 35.7 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 | 0.253 / 35.2 |
| ff_cold | 0.144 / 22.7 | 0.216 / 33.6 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 | 0.203 / 33.5 |
| ff_hot | 0.396 / 0.3 | 0.177 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 | 0.297 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 |
| ff_low_cold | 0.163 / 25.6 | 0.214 / 33.6 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 | 0.202 / 33.5 |
| ff_low_hot | 0.396 / 0.3 | 0.173 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 | 0.299 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 |
| sf | 0.366 / 62.3 | 0.229 / 38.6 | 0.201 / 37.2 | 0.201 / 37.2 | 0.201 / 37.1 | 0.201 / 37.2 | 0.201 / 37.2 | 0.201 / 37.2 | 0.201 / 37.2 | 0.201 / 37.2 | 0.201 / 37.2 |
| fs | 0.261 / 42.1 | 0.229 / 36.3 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 | 0.206 / 35.5 |

### Sequencing, VDD lost from X = 1

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) | cm_ratio: largest X (V) / largest X over VDDH (%) | cm_flat: largest X (V) / largest X over VDDH (%) | cm_matched: largest X (V) / largest X over VDDH (%) | cm_matched_ratio: largest X (V) / largest X over VDDH (%) | cm_matched_ratio_en: largest X (V) / largest X over VDDH (%) | cm_second: largest X (V) / largest X over VDDH (%) | cm_second_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Thin oxide with VDD off

| Point | cm_first: largest thin-oxide terminal voltage (V) | cm_feasible: largest thin-oxide terminal voltage (V) | cm_fixed: largest thin-oxide terminal voltage (V) | cm_fixed_en: largest thin-oxide terminal voltage (V) | cm_ratio: largest thin-oxide terminal voltage (V) | cm_flat: largest thin-oxide terminal voltage (V) | cm_matched: largest thin-oxide terminal voltage (V) | cm_matched_ratio: largest thin-oxide terminal voltage (V) | cm_matched_ratio_en: largest thin-oxide terminal voltage (V) | cm_second: largest thin-oxide terminal voltage (V) | cm_second_en: largest thin-oxide terminal voltage (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.005 | 0.360 | 0.332 | 0.332 | 0.334 | 0.616 | 0.332 | 0.332 | 0.332 | 0.332 | 0.332 |
| ss_hot | 0.031 | 0.359 | 0.318 | 0.318 | 0.322 | 0.644 | 0.318 | 0.318 | 0.318 | 0.318 | 0.318 |
| ss_cold | 0.047 | 0.427 | 0.393 | 0.392 | 0.394 | 0.648 | 0.393 | 0.393 | 0.391 | 0.393 | 0.392 |
| ss_cold_hv | 0.053 | 0.438 | 0.405 | 0.404 | 0.406 | 0.664 | 0.405 | 0.405 | 0.403 | 0.405 | 0.404 |
| ff_cold | 0.030 | 0.332 | 0.312 | 0.312 | 0.312 | 0.572 | 0.308 | 0.308 | 0.307 | 0.308 | 0.308 |
| ff_hot | 0.009 | 0.268 | 0.250 | 0.250 | 0.250 | 0.587 | 0.237 | 0.237 | 0.237 | 0.248 | 0.248 |
| ff_low_cold | 0.017 | 0.320 | 0.300 | 0.300 | 0.300 | 0.556 | 0.296 | 0.296 | 0.295 | 0.296 | 0.296 |
| ff_low_hot | 0.008 | 0.253 | 0.235 | 0.235 | 0.235 | 0.564 | 0.223 | 0.223 | 0.223 | 0.233 | 0.233 |
| sf | 0.032 | 0.398 | 0.363 | 0.363 | 0.365 | 0.647 | 0.363 | 0.363 | 0.363 | 0.363 | 0.363 |
| fs | 0.001 | 0.335 | 0.309 | 0.309 | 0.309 | 0.587 | 0.306 | 0.306 | 0.306 | 0.306 | 0.306 |

### Enable variant, EN high

| Point | cm_first: tpLH / tpHL, standard driver, 20 fF (ps) | cm_feasible: tpLH / tpHL, standard driver, 20 fF (ps) | cm_fixed: tpLH / tpHL, standard driver, 20 fF (ps) | cm_fixed_en: tpLH / tpHL, standard driver, 20 fF (ps) | cm_ratio: tpLH / tpHL, standard driver, 20 fF (ps) | cm_flat: tpLH / tpHL, standard driver, 20 fF (ps) | cm_matched: tpLH / tpHL, standard driver, 20 fF (ps) | cm_matched_ratio: tpLH / tpHL, standard driver, 20 fF (ps) | cm_matched_ratio_en: tpLH / tpHL, standard driver, 20 fF (ps) | cm_second: tpLH / tpHL, standard driver, 20 fF (ps) | cm_second_en: tpLH / tpHL, standard driver, 20 fF (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no EN | no EN | no EN | 1206 / 1199 | no EN | no EN | no EN | no EN | 1131 / 1124 | no EN | 1198 / 1190 |
| ss_hot | no EN | no EN | no EN | 1922 / 1903 | no EN | no EN | no EN | no EN | 1805 / 1786 | no EN | 1902 / 1883 |
| ss_cold | no EN | no EN | no EN | 1711 / 1704 | no EN | no EN | no EN | no EN | 1526 / 1518 | no EN | 1655 / 1649 |
| ss_cold_hv | no EN | no EN | no EN | 1712 / 1709 | no EN | no EN | no EN | no EN | 1525 / 1522 | no EN | 1655 / 1654 |
| ff_cold | no EN | no EN | no EN | 778 / 778 | no EN | no EN | no EN | no EN | 735 / 735 | no EN | 776 / 776 |
| ff_hot | no EN | no EN | no EN | 1005 / 1007 | no EN | no EN | no EN | no EN | 984 / 987 | no EN | 1010 / 1011 |
| ff_low_cold | no EN | no EN | no EN | 781 / 777 | no EN | no EN | no EN | no EN | 740 / 736 | no EN | 780 / 775 |
| ff_low_hot | no EN | no EN | no EN | 1015 / 1011 | no EN | no EN | no EN | no EN | 995 / 997 | no EN | 1019 / 1016 |
| sf | no EN | no EN | no EN | 1205 / 1193 | no EN | no EN | no EN | no EN | 1120 / 1110 | no EN | 1190 / 1177 |
| fs | no EN | no EN | no EN | 1191 / 1190 | no EN | no EN | no EN | no EN | 1126 / 1124 | no EN | 1189 / 1187 |

### Enable variant, X after EN falls

| Point | cm_first: A low / A high (V) | cm_feasible: A low / A high (V) | cm_fixed: A low / A high (V) | cm_fixed_en: A low / A high (V) | cm_ratio: A low / A high (V) | cm_flat: A low / A high (V) | cm_matched: A low / A high (V) | cm_matched_ratio: A low / A high (V) | cm_matched_ratio_en: A low / A high (V) | cm_second: A low / A high (V) | cm_second_en: A low / A high (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ss_hot | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ss_cold | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ss_cold_hv | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ff_cold | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ff_hot | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ff_low_cold | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| ff_low_hot | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| sf | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |
| fs | no EN | no EN | no EN | 0.000 / 0.000 | no EN | no EN | no EN | no EN | 0.000 / 0.000 | no EN | 0.000 / 0.000 |

### Enable variant, VDDH current with EN low

| Point | cm_first: A low / A high (uA) | cm_feasible: A low / A high (uA) | cm_fixed: A low / A high (uA) | cm_fixed_en: A low / A high (uA) | cm_ratio: A low / A high (uA) | cm_flat: A low / A high (uA) | cm_matched: A low / A high (uA) | cm_matched_ratio: A low / A high (uA) | cm_matched_ratio_en: A low / A high (uA) | cm_second: A low / A high (uA) | cm_second_en: A low / A high (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no EN | no EN | no EN | 2.16 / 2.16 | no EN | no EN | no EN | no EN | 2.17 / 2.17 | no EN | 2.52 / 2.52 |
| ss_hot | no EN | no EN | no EN | 1.20 / 1.20 | no EN | no EN | no EN | no EN | 1.21 / 1.21 | no EN | 1.39 / 1.39 |
| ss_cold | no EN | no EN | no EN | 1.97 / 1.97 | no EN | no EN | no EN | no EN | 1.97 / 1.97 | no EN | 2.35 / 2.35 |
| ss_cold_hv | no EN | no EN | no EN | 2.63 / 2.63 | no EN | no EN | no EN | no EN | 2.63 / 2.63 | no EN | 2.93 / 2.93 |
| ff_cold | no EN | no EN | no EN | 2.73 / 2.73 | no EN | no EN | no EN | no EN | 2.73 / 2.73 | no EN | 3.40 / 3.40 |
| ff_hot | no EN | no EN | no EN | 1.76 / 1.76 | no EN | no EN | no EN | no EN | 1.80 / 1.80 | no EN | 2.01 / 2.01 |
| ff_low_cold | no EN | no EN | no EN | 1.96 / 1.96 | no EN | no EN | no EN | no EN | 1.96 / 1.96 | no EN | 2.76 / 2.76 |
| ff_low_hot | no EN | no EN | no EN | 1.32 / 1.32 | no EN | no EN | no EN | no EN | 1.36 / 1.36 | no EN | 1.63 / 1.63 |
| sf | no EN | no EN | no EN | 2.19 / 2.19 | no EN | no EN | no EN | no EN | 2.19 / 2.19 | no EN | 2.62 / 2.62 |
| fs | no EN | no EN | no EN | 2.13 / 2.13 | no EN | no EN | no EN | no EN | 2.13 / 2.13 | no EN | 2.42 / 2.42 |

### Enable variant, settled nodes with EN low

| Point | cm_first: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_feasible: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_fixed: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_fixed_en: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_ratio: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_flat: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_matched: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_matched_ratio: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_matched_ratio_en: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_second: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_second_en: highest node / highest node less VDDH / thick-oxide terminal voltage (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | 3.300 / 0.000 / 3.300 |
| ss_hot | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | 3.000 / 0.000 / 3.000 |
| ss_cold | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | 3.000 / 0.000 / 3.000 |
| ss_cold_hv | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | 3.300 / 0.000 / 3.300 |
| ff_cold | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | 3.300 / 0.000 / 3.300 |
| ff_hot | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | 3.300 / 0.000 / 3.300 |
| ff_low_cold | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | 3.000 / 0.000 / 3.000 |
| ff_low_hot | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 | no EN | 3.000 / 0.000 / 3.000 |
| sf | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | 3.300 / 0.000 / 3.300 |
| fs | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 | no EN | 3.300 / 0.000 / 3.300 |

### rppd resistors

The drawn segment length is the sum of (b + 1) l m over every rppd instance, because the kit model adds the bend lengths. The area is estimated as the sum of ((b + 1) l + 2 x 0.86 um) (w + 0.18 um) m, with the model's head length lhead and segment spacing ps.

| Candidate | Resistors (w/l) | Drawn length (um) | Estimated area (um2) |
|---|---|---|---|
| cm_first | XRB 0.5/6.3 um b=1 m=1, XRL1 0.5/6.3 um b=3 m=1, XRL2 0.5/6.3 um b=3 m=1 | 63.0 | 46.3 |
| cm_feasible | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=7 m=1, XRL2 0.5/15 um b=7 m=1 | 282.0 | 195.3 |
| cm_fixed | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_fixed_en | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_ratio | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_flat | XRB 0.5/80 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 500.0 | 343.5 |
| cm_matched | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_matched_ratio | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_matched_ratio_en | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_second | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_second_en | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |

### MOS gate area

The gate area is the sum of w l m over the devices of each oxide. It is not a layout area, but it compares the cost of sizing between candidates.

| Candidate | MOS devices | Thin-oxide gate area (um2) | Thick-oxide gate area (um2) |
|---|---|---|---|
| cm_first | 40 | 72.45 | 67.55 |
| cm_feasible | 50 | 8.50 | 56.77 |
| cm_fixed | 97 | 31.73 | 53.29 |
| cm_fixed_en | 106 | 35.50 | 53.89 |
| cm_ratio | 97 | 31.99 | 58.29 |
| cm_flat | 97 | 31.48 | 53.29 |
| cm_matched | 97 | 44.45 | 53.29 |
| cm_matched_ratio | 97 | 44.45 | 52.49 |
| cm_matched_ratio_en | 106 | 48.22 | 53.09 |
| cm_second | 97 | 40.81 | 52.89 |
| cm_second_en | 107 | 44.58 | 54.09 |

### Thin-oxide grid

| Candidate | Largest thin-oxide voltage (V) | Corner | VDD (V) | VDDH (V) | Temperature (C) | Input | Device and terminals |
|---|---|---|---|---|---|---|---|
| cm_first | 1.320 | tt | 1.32 | 3 | -40 | A low | XMINVN dg |
| cm_feasible | 1.678 | ss | 1.32 | 3.3 | 40 | A low | XMRS2 ds |
| cm_fixed | 1.320 | tt | 1.32 | 3 | -40 | A low | XMIS0N0 dg |
| cm_fixed_en | 1.320 | tt | 1.32 | 3 | -40 | A low | XMENBN gs |
| cm_ratio | 1.329 | ss | 1.32 | 3.3 | 80 | A low | XMRS2 ds |
| cm_flat | 1.320 | tt | 1.32 | 3 | -40 | A low | XMIS0N0 dg |
| cm_matched | 1.320 | tt | 1.32 | 3 | -40 | A low | XMIS0N0 dg |
| cm_matched_ratio | 1.320 | tt | 1.32 | 3 | -40 | A low | XMIS0N0 dg |
| cm_matched_ratio_en | 1.320 | tt | 1.32 | 3 | -40 | A low | XMENBN gs |
| cm_second | 1.320 | tt | 1.32 | 3 | -40 | A low | XMIS0N0 dg |
| cm_second_en | 1.320 | tt | 1.32 | 3 | -40 | A low | XMENBN gs |

### Mismatch draw of cm_fixed

The draw runs 100 samples at tt with the kit's mos_tt_mismatch and res_typ_mismatch sections, sample n with seed n, and measures tpLH - tpHL of the standard driver into 5 fF. Each group draw repeats the samples with mismatch on for one device model only (mm_ok=0 on every other device). The standard driver has no mismatch, and the largest time step is 5 ps rather than the delay deck's 20 ps, so that a 5 mV shift below stands clear of time-step noise. The capacitors XCICC take the cap_typ section and carry no mismatch. Every one of the 100 samples switched.

| Mismatch on | Mean (ps) | Sigma (ps) | Worst (ps) | Failed samples | Threshold root-sum-square (ps) |
|---|---|---|---|---|---|
| every device | +4.91 | 14.38 | +41.64 (seed 83) | 0 | n/a |
| sg13_lv_nmos alone | +6.15 | 12.03 | +39.90 (seed 54) | 0 | 10.77 |
| sg13_lv_pmos alone | +7.73 | 4.48 | +18.43 (seed 27) | 0 | 2.84 |
| sg13_hv_nmos alone | +6.65 | 1.93 | +11.18 (seed 25) | 0 | 1.17 |
| sg13_hv_pmos alone | +6.55 | 6.71 | +25.24 (seed 10) | 0 | 4.73 |
| rppd alone | +6.90 | 1.55 | +10.00 (seed 96) | 0 | n/a |

The threshold sensitivities come from a 5 mV source in series with each gate, raised and lowered at tt without mismatch, times the kit's threshold sigma delvto_mm / sqrt(m w l) of each device, with delvto_mm read from sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib. A positive sensitivity means that tpLH - tpHL grows with the device's threshold magnitude. These are the 10 largest contributions, which show where matching area pays.

| Device | Model | Sensitivity (ps/mV) | Threshold sigma (mV) | Contribution (ps) |
|---|---|---|---|---|
| XMBLEED1 | sg13_lv_nmos | +1.787 | 2.86 | +5.11 |
| XMBLEED2 | sg13_lv_nmos | -1.767 | 2.86 | -5.05 |
| XMIDN1 | sg13_lv_nmos | -0.289 | 17.10 | -4.93 |
| XMR2 | sg13_hv_pmos | -1.198 | 2.25 | -2.70 |
| XMR1 | sg13_hv_pmos | +1.185 | 2.25 | +2.67 |
| XM1 | sg13_lv_nmos | +0.326 | 7.65 | +2.50 |
| XM2 | sg13_lv_nmos | -0.324 | 7.65 | -2.48 |
| XMIDP1 | sg13_lv_pmos | +0.267 | 7.88 | +2.10 |
| XMLD2 | sg13_hv_pmos | +0.534 | 3.80 | +2.03 |
| XMLD1 | sg13_hv_pmos | -0.515 | 3.80 | -1.96 |

The root-sum-square of the threshold contributions of sg13_lv_nmos, the MOS group with the largest draw, is 10.77 ps against a draw of 12.03 ps, a ratio of 0.90. The ratio must lie within 0.7 to 1.43, because the kit also draws mobility and size mismatch and 100 samples give the standard deviation to about 7%. The study exits with an error when it does not, since that is a fault of the bench and not of the design. Result: pass.

### Mismatch draw of cm_second

The draw runs 100 samples at tt with the kit's mos_tt_mismatch and res_typ_mismatch sections, sample n with seed n, and measures tpLH - tpHL of the standard driver into 5 fF. Each group draw repeats the samples with mismatch on for one device model only (mm_ok=0 on every other device). The standard driver has no mismatch, and the largest time step is 5 ps rather than the delay deck's 20 ps, so that a 5 mV shift below stands clear of time-step noise. The capacitors XCICC take the cap_typ section and carry no mismatch. Every one of the 100 samples switched.

| Mismatch on | Mean (ps) | Sigma (ps) | Worst (ps) | Failed samples | Threshold root-sum-square (ps) |
|---|---|---|---|---|---|
| every device | +5.49 | 12.07 | +33.45 (seed 83) | 0 | n/a |
| sg13_lv_nmos alone | +6.76 | 9.78 | +33.01 (seed 54) | 0 | 8.68 |
| sg13_lv_pmos alone | +8.50 | 4.50 | +19.27 (seed 27) | 0 | 2.85 |
| sg13_hv_nmos alone | +7.42 | 1.87 | +11.81 (seed 25) | 0 | 1.12 |
| sg13_hv_pmos alone | +7.33 | 6.36 | +25.04 (seed 10) | 0 | 4.38 |
| rppd alone | +7.66 | 1.50 | +10.67 (seed 96) | 0 | n/a |

The threshold sensitivities come from a 5 mV source in series with each gate, raised and lowered at tt without mismatch, times the kit's threshold sigma delvto_mm / sqrt(m w l) of each device, with delvto_mm read from sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib. A positive sensitivity means that tpLH - tpHL grows with the device's threshold magnitude. These are the 10 largest contributions, which show where matching area pays.

| Device | Model | Sensitivity (ps/mV) | Threshold sigma (mV) | Contribution (ps) |
|---|---|---|---|---|
| XMIDN1 | sg13_lv_nmos | -0.289 | 17.10 | -4.94 |
| XMBLEED1 | sg13_lv_nmos | +1.645 | 1.54 | +2.54 |
| XMBLEED2 | sg13_lv_nmos | -1.630 | 1.54 | -2.51 |
| XMR2 | sg13_hv_pmos | -1.115 | 2.25 | -2.51 |
| XMR1 | sg13_hv_pmos | +1.105 | 2.25 | +2.49 |
| XM1 | sg13_lv_nmos | +0.300 | 7.65 | +2.30 |
| XM2 | sg13_lv_nmos | -0.297 | 7.65 | -2.27 |
| XMIDP1 | sg13_lv_pmos | +0.268 | 7.88 | +2.11 |
| XMIAMP2 | sg13_lv_nmos | -0.358 | 5.52 | -1.98 |
| XMIAMP1 | sg13_lv_nmos | +0.357 | 5.52 | +1.97 |

The root-sum-square of the threshold contributions of sg13_lv_nmos, the MOS group with the largest draw, is 8.68 ps against a draw of 9.78 ps, a ratio of 0.89. The ratio must lie within 0.7 to 1.43, because the kit also draws mobility and size mismatch and 100 samples give the standard deviation to about 7%. The study exits with an error when it does not, since that is a fault of the bench and not of the design. Result: pass.

### Misses

| Candidate | Point | Figure | Value | Limit |
|---|---|---|---|---|
| cm_first | tt | drive5 tpLH | 1518 ps | at most 500 ps |
| cm_first | tt | drive5 tpHL | 1395 ps | at most 500 ps |
| cm_first | tt | drive5 \|tpLH - tpHL\| | 123.3 ps | at most 10 ps |
| cm_first | tt | drive20 tpLH | 1570 ps | at most 500 ps |
| cm_first | tt | drive20 tpHL | 1446 ps | at most 500 ps |
| cm_first | tt | drive20 \|tpLH - tpHL\| | 123.7 ps | at most 10 ps |
| cm_first | tt | fast5 tpLH | 1499 ps | at most 500 ps |
| cm_first | tt | fast5 tpHL | 1379 ps | at most 500 ps |
| cm_first | tt | fast5 \|tpLH - tpHL\| | 120 ps | at most 10 ps |
| cm_first | tt | fast20 tpLH | 1551 ps | at most 500 ps |
| cm_first | tt | fast20 tpHL | 1430 ps | at most 500 ps |
| cm_first | tt | fast20 \|tpLH - tpHL\| | 120.3 ps | at most 10 ps |
| cm_first | tt | slow5 tpLH | 1565 ps | at most 500 ps |
| cm_first | tt | slow5 tpHL | 1449 ps | at most 500 ps |
| cm_first | tt | slow5 \|tpLH - tpHL\| | 116.3 ps | at most 10 ps |
| cm_first | tt | slow20 tpLH | 1616 ps | at most 500 ps |
| cm_first | tt | slow20 tpHL | 1500 ps | at most 500 ps |
| cm_first | tt | slow20 \|tpLH - tpHL\| | 116.4 ps | at most 10 ps |
| cm_first | tt | distortion 500 MHz | 7.641 % | at most 1 % |
| cm_first | tt | distortion 100 MHz | 0.7363 % | at most 0.2 % |
| cm_first | tt | tpLH change over VDDH +-0.1 V | 14.77 ps | at most 3 ps |
| cm_first | tt | tpHL change over VDDH +-0.1 V | 12.82 ps | at most 3 ps |
| cm_first | tt | X, VDDH ramp, 1 us, VDD off | 54.87 % of VDDH | at most 10 % of VDDH |
| cm_first | tt | X, VDDH ramp, 100 us, VDD off | 50.32 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_hot | drive5 tpLH | 2436 ps | at most 500 ps |
| cm_first | ss_hot | drive5 tpHL | 2247 ps | at most 500 ps |
| cm_first | ss_hot | drive5 \|tpLH - tpHL\| | 188.8 ps | at most 10 ps |
| cm_first | ss_hot | drive20 tpLH | 2517 ps | at most 500 ps |
| cm_first | ss_hot | drive20 tpHL | 2327 ps | at most 500 ps |
| cm_first | ss_hot | drive20 \|tpLH - tpHL\| | 190 ps | at most 10 ps |
| cm_first | ss_hot | fast5 tpLH | 2400 ps | at most 500 ps |
| cm_first | ss_hot | fast5 tpHL | 2217 ps | at most 500 ps |
| cm_first | ss_hot | fast5 \|tpLH - tpHL\| | 182.8 ps | at most 10 ps |
| cm_first | ss_hot | fast20 tpLH | 2482 ps | at most 500 ps |
| cm_first | ss_hot | fast20 tpHL | 2298 ps | at most 500 ps |
| cm_first | ss_hot | fast20 \|tpLH - tpHL\| | 184 ps | at most 10 ps |
| cm_first | ss_hot | slow5 tpLH | 2478 ps | at most 500 ps |
| cm_first | ss_hot | slow5 tpHL | 2296 ps | at most 500 ps |
| cm_first | ss_hot | slow5 \|tpLH - tpHL\| | 182 ps | at most 10 ps |
| cm_first | ss_hot | slow20 tpLH | 2560 ps | at most 500 ps |
| cm_first | ss_hot | slow20 tpHL | 2376 ps | at most 500 ps |
| cm_first | ss_hot | slow20 \|tpLH - tpHL\| | 183.2 ps | at most 10 ps |
| cm_first | ss_hot | distortion 100 MHz | 0.2214 % | at most 0.2 % |
| cm_first | ss_hot | tpLH change over VDDH +-0.1 V | 19.68 ps | at most 3 ps |
| cm_first | ss_hot | tpHL change over VDDH +-0.1 V | 22.53 ps | at most 3 ps |
| cm_first | ss_hot | X, VDDH ramp, 1 us, VDD off | 101.6 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold | drive5 tpLH | 2544 ps | at most 500 ps |
| cm_first | ss_cold | drive5 tpHL | 2252 ps | at most 500 ps |
| cm_first | ss_cold | drive5 \|tpLH - tpHL\| | 292.1 ps | at most 10 ps |
| cm_first | ss_cold | drive20 tpLH | 2600 ps | at most 500 ps |
| cm_first | ss_cold | drive20 tpHL | 2307 ps | at most 500 ps |
| cm_first | ss_cold | drive20 \|tpLH - tpHL\| | 292.8 ps | at most 10 ps |
| cm_first | ss_cold | fast5 tpLH | 2504 ps | at most 500 ps |
| cm_first | ss_cold | fast5 tpHL | 2220 ps | at most 500 ps |
| cm_first | ss_cold | fast5 \|tpLH - tpHL\| | 283.7 ps | at most 10 ps |
| cm_first | ss_cold | fast20 tpLH | 2559 ps | at most 500 ps |
| cm_first | ss_cold | fast20 tpHL | 2275 ps | at most 500 ps |
| cm_first | ss_cold | fast20 \|tpLH - tpHL\| | 284.3 ps | at most 10 ps |
| cm_first | ss_cold | slow5 tpLH | 2596 ps | at most 500 ps |
| cm_first | ss_cold | slow5 tpHL | 2313 ps | at most 500 ps |
| cm_first | ss_cold | slow5 \|tpLH - tpHL\| | 282.7 ps | at most 10 ps |
| cm_first | ss_cold | slow20 tpLH | 2652 ps | at most 500 ps |
| cm_first | ss_cold | slow20 tpHL | 2368 ps | at most 500 ps |
| cm_first | ss_cold | slow20 \|tpLH - tpHL\| | 283.4 ps | at most 10 ps |
| cm_first | ss_cold | distortion 100 MHz | 0.3274 % | at most 0.2 % |
| cm_first | ss_cold | tpLH change over VDDH +-0.1 V | 4.962 ps | at most 3 ps |
| cm_first | ss_cold | tpHL change over VDDH +-0.1 V | 22.32 ps | at most 3 ps |
| cm_first | ss_cold | X, VDDH ramp, 1 us, VDD off | 20.73 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold | X, VDDH ramp, 100 us, VDD off | 17.88 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold_hv | drive5 tpLH | 2547 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive5 tpHL | 2228 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive5 \|tpLH - tpHL\| | 319.2 ps | at most 10 ps |
| cm_first | ss_cold_hv | drive20 tpLH | 2598 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive20 tpHL | 2278 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive20 \|tpLH - tpHL\| | 319.5 ps | at most 10 ps |
| cm_first | ss_cold_hv | fast5 tpLH | 2507 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast5 tpHL | 2196 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast5 \|tpLH - tpHL\| | 311 ps | at most 10 ps |
| cm_first | ss_cold_hv | fast20 tpLH | 2558 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast20 tpHL | 2247 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast20 \|tpLH - tpHL\| | 310.7 ps | at most 10 ps |
| cm_first | ss_cold_hv | slow5 tpLH | 2599 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow5 tpHL | 2289 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow5 \|tpLH - tpHL\| | 310.2 ps | at most 10 ps |
| cm_first | ss_cold_hv | slow20 tpLH | 2650 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow20 tpHL | 2340 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow20 \|tpLH - tpHL\| | 309.8 ps | at most 10 ps |
| cm_first | ss_cold_hv | distortion 100 MHz | 0.3398 % | at most 0.2 % |
| cm_first | ss_cold_hv | tpHL change over VDDH +-0.1 V | 16.21 ps | at most 3 ps |
| cm_first | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 21.68 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 17.84 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_cold | drive5 tpLH | 998 ps | at most 500 ps |
| cm_first | ff_cold | drive5 tpHL | 947.3 ps | at most 500 ps |
| cm_first | ff_cold | drive5 \|tpLH - tpHL\| | 50.71 ps | at most 10 ps |
| cm_first | ff_cold | drive20 tpLH | 1036 ps | at most 500 ps |
| cm_first | ff_cold | drive20 tpHL | 985.7 ps | at most 500 ps |
| cm_first | ff_cold | drive20 \|tpLH - tpHL\| | 50.2 ps | at most 10 ps |
| cm_first | ff_cold | fast5 tpLH | 988.6 ps | at most 500 ps |
| cm_first | ff_cold | fast5 tpHL | 939.2 ps | at most 500 ps |
| cm_first | ff_cold | fast5 \|tpLH - tpHL\| | 49.35 ps | at most 10 ps |
| cm_first | ff_cold | fast20 tpLH | 1026 ps | at most 500 ps |
| cm_first | ff_cold | fast20 tpHL | 977.6 ps | at most 500 ps |
| cm_first | ff_cold | fast20 \|tpLH - tpHL\| | 48.83 ps | at most 10 ps |
| cm_first | ff_cold | slow5 tpLH | 1043 ps | at most 500 ps |
| cm_first | ff_cold | slow5 tpHL | 993.7 ps | at most 500 ps |
| cm_first | ff_cold | slow5 \|tpLH - tpHL\| | 49.32 ps | at most 10 ps |
| cm_first | ff_cold | slow20 tpLH | 1081 ps | at most 500 ps |
| cm_first | ff_cold | slow20 tpHL | 1032 ps | at most 500 ps |
| cm_first | ff_cold | slow20 \|tpLH - tpHL\| | 49.05 ps | at most 10 ps |
| cm_first | ff_cold | distortion 100 MHz | 0.439 % | at most 0.2 % |
| cm_first | ff_cold | tpLH change over VDDH +-0.1 V | 11.69 ps | at most 3 ps |
| cm_first | ff_cold | tpHL change over VDDH +-0.1 V | 10.65 ps | at most 3 ps |
| cm_first | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.05 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_cold | X, VDDH ramp, 100 us, VDD off | 22.67 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_hot | drive5 tpLH | 1265 ps | at most 500 ps |
| cm_first | ff_hot | drive5 tpHL | 1211 ps | at most 500 ps |
| cm_first | ff_hot | drive5 \|tpLH - tpHL\| | 54.01 ps | at most 10 ps |
| cm_first | ff_hot | drive20 tpLH | 1323 ps | at most 500 ps |
| cm_first | ff_hot | drive20 tpHL | 1268 ps | at most 500 ps |
| cm_first | ff_hot | drive20 \|tpLH - tpHL\| | 55 ps | at most 10 ps |
| cm_first | ff_hot | fast5 tpLH | 1254 ps | at most 500 ps |
| cm_first | ff_hot | fast5 tpHL | 1201 ps | at most 500 ps |
| cm_first | ff_hot | fast5 \|tpLH - tpHL\| | 53.05 ps | at most 10 ps |
| cm_first | ff_hot | fast20 tpLH | 1312 ps | at most 500 ps |
| cm_first | ff_hot | fast20 tpHL | 1259 ps | at most 500 ps |
| cm_first | ff_hot | fast20 \|tpLH - tpHL\| | 53.72 ps | at most 10 ps |
| cm_first | ff_hot | slow5 tpLH | 1303 ps | at most 500 ps |
| cm_first | ff_hot | slow5 tpHL | 1244 ps | at most 500 ps |
| cm_first | ff_hot | slow5 \|tpLH - tpHL\| | 59.39 ps | at most 10 ps |
| cm_first | ff_hot | slow20 tpLH | 1361 ps | at most 500 ps |
| cm_first | ff_hot | slow20 tpHL | 1301 ps | at most 500 ps |
| cm_first | ff_hot | slow20 \|tpLH - tpHL\| | 60.08 ps | at most 10 ps |
| cm_first | ff_hot | distortion 500 MHz | 3.682 % | at most 1 % |
| cm_first | ff_hot | distortion 100 MHz | 0.4755 % | at most 0.2 % |
| cm_first | ff_hot | tpLH change over VDDH +-0.1 V | 18.89 ps | at most 3 ps |
| cm_first | ff_hot | tpHL change over VDDH +-0.1 V | 19.06 ps | at most 3 ps |
| cm_first | ff_hot | X, VDDH ramp, 1 us, VDD off | 102.7 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_low_cold | drive5 tpLH | 1014 ps | at most 500 ps |
| cm_first | ff_low_cold | drive5 tpHL | 963.7 ps | at most 500 ps |
| cm_first | ff_low_cold | drive5 \|tpLH - tpHL\| | 50.75 ps | at most 10 ps |
| cm_first | ff_low_cold | drive20 tpLH | 1057 ps | at most 500 ps |
| cm_first | ff_low_cold | drive20 tpHL | 1005 ps | at most 500 ps |
| cm_first | ff_low_cold | drive20 \|tpLH - tpHL\| | 51.35 ps | at most 10 ps |
| cm_first | ff_low_cold | fast5 tpLH | 1005 ps | at most 500 ps |
| cm_first | ff_low_cold | fast5 tpHL | 955.6 ps | at most 500 ps |
| cm_first | ff_low_cold | fast5 \|tpLH - tpHL\| | 49.42 ps | at most 10 ps |
| cm_first | ff_low_cold | fast20 tpLH | 1047 ps | at most 500 ps |
| cm_first | ff_low_cold | fast20 tpHL | 997.3 ps | at most 500 ps |
| cm_first | ff_low_cold | fast20 \|tpLH - tpHL\| | 49.98 ps | at most 10 ps |
| cm_first | ff_low_cold | slow5 tpLH | 1060 ps | at most 500 ps |
| cm_first | ff_low_cold | slow5 tpHL | 1010 ps | at most 500 ps |
| cm_first | ff_low_cold | slow5 \|tpLH - tpHL\| | 49.99 ps | at most 10 ps |
| cm_first | ff_low_cold | slow20 tpLH | 1102 ps | at most 500 ps |
| cm_first | ff_low_cold | slow20 tpHL | 1052 ps | at most 500 ps |
| cm_first | ff_low_cold | slow20 \|tpLH - tpHL\| | 50.22 ps | at most 10 ps |
| cm_first | ff_low_cold | distortion 500 MHz | 1.154 % | at most 1 % |
| cm_first | ff_low_cold | distortion 100 MHz | 0.379 % | at most 0.2 % |
| cm_first | ff_low_cold | tpLH change over VDDH +-0.1 V | 16.66 ps | at most 3 ps |
| cm_first | ff_low_cold | tpHL change over VDDH +-0.1 V | 16.14 ps | at most 3 ps |
| cm_first | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 30.93 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 25.57 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_low_hot | drive5 tpLH | 1292 ps | at most 500 ps |
| cm_first | ff_low_hot | drive5 tpHL | 1240 ps | at most 500 ps |
| cm_first | ff_low_hot | drive5 \|tpLH - tpHL\| | 52 ps | at most 10 ps |
| cm_first | ff_low_hot | drive20 tpLH | 1356 ps | at most 500 ps |
| cm_first | ff_low_hot | drive20 tpHL | 1303 ps | at most 500 ps |
| cm_first | ff_low_hot | drive20 \|tpLH - tpHL\| | 53.36 ps | at most 10 ps |
| cm_first | ff_low_hot | fast5 tpLH | 1282 ps | at most 500 ps |
| cm_first | ff_low_hot | fast5 tpHL | 1231 ps | at most 500 ps |
| cm_first | ff_low_hot | fast5 \|tpLH - tpHL\| | 50.38 ps | at most 10 ps |
| cm_first | ff_low_hot | fast20 tpLH | 1346 ps | at most 500 ps |
| cm_first | ff_low_hot | fast20 tpHL | 1294 ps | at most 500 ps |
| cm_first | ff_low_hot | fast20 \|tpLH - tpHL\| | 51.99 ps | at most 10 ps |
| cm_first | ff_low_hot | slow5 tpLH | 1330 ps | at most 500 ps |
| cm_first | ff_low_hot | slow5 tpHL | 1273 ps | at most 500 ps |
| cm_first | ff_low_hot | slow5 \|tpLH - tpHL\| | 56.86 ps | at most 10 ps |
| cm_first | ff_low_hot | slow20 tpLH | 1395 ps | at most 500 ps |
| cm_first | ff_low_hot | slow20 tpHL | 1336 ps | at most 500 ps |
| cm_first | ff_low_hot | slow20 \|tpLH - tpHL\| | 58.31 ps | at most 10 ps |
| cm_first | ff_low_hot | distortion 500 MHz | 4.008 % | at most 1 % |
| cm_first | ff_low_hot | distortion 100 MHz | 0.4026 % | at most 0.2 % |
| cm_first | ff_low_hot | tpLH change over VDDH +-0.1 V | 26.7 ps | at most 3 ps |
| cm_first | ff_low_hot | tpHL change over VDDH +-0.1 V | 30.44 ps | at most 3 ps |
| cm_first | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 101.2 % of VDDH | at most 10 % of VDDH |
| cm_first | sf | drive5 tpLH | 1535 ps | at most 500 ps |
| cm_first | sf | drive5 tpHL | 1409 ps | at most 500 ps |
| cm_first | sf | drive5 \|tpLH - tpHL\| | 126 ps | at most 10 ps |
| cm_first | sf | drive20 tpLH | 1586 ps | at most 500 ps |
| cm_first | sf | drive20 tpHL | 1461 ps | at most 500 ps |
| cm_first | sf | drive20 \|tpLH - tpHL\| | 125 ps | at most 10 ps |
| cm_first | sf | fast5 tpLH | 1517 ps | at most 500 ps |
| cm_first | sf | fast5 tpHL | 1393 ps | at most 500 ps |
| cm_first | sf | fast5 \|tpLH - tpHL\| | 123.8 ps | at most 10 ps |
| cm_first | sf | fast20 tpLH | 1567 ps | at most 500 ps |
| cm_first | sf | fast20 tpHL | 1444 ps | at most 500 ps |
| cm_first | sf | fast20 \|tpLH - tpHL\| | 122.9 ps | at most 10 ps |
| cm_first | sf | slow5 tpLH | 1588 ps | at most 500 ps |
| cm_first | sf | slow5 tpHL | 1460 ps | at most 500 ps |
| cm_first | sf | slow5 \|tpLH - tpHL\| | 128.5 ps | at most 10 ps |
| cm_first | sf | slow20 tpLH | 1639 ps | at most 500 ps |
| cm_first | sf | slow20 tpHL | 1511 ps | at most 500 ps |
| cm_first | sf | slow20 \|tpLH - tpHL\| | 127.9 ps | at most 10 ps |
| cm_first | sf | distortion 500 MHz | 8.136 % | at most 1 % |
| cm_first | sf | distortion 100 MHz | 0.8994 % | at most 0.2 % |
| cm_first | sf | tpLH change over VDDH +-0.1 V | 14.16 ps | at most 3 ps |
| cm_first | sf | tpHL change over VDDH +-0.1 V | 12.17 ps | at most 3 ps |
| cm_first | sf | X, VDDH ramp, 1 us, VDD off | 64.86 % of VDDH | at most 10 % of VDDH |
| cm_first | sf | X, VDDH ramp, 100 us, VDD off | 62.28 % of VDDH | at most 10 % of VDDH |
| cm_first | fs | drive5 tpLH | 1507 ps | at most 500 ps |
| cm_first | fs | drive5 tpHL | 1384 ps | at most 500 ps |
| cm_first | fs | drive5 \|tpLH - tpHL\| | 122.6 ps | at most 10 ps |
| cm_first | fs | drive20 tpLH | 1560 ps | at most 500 ps |
| cm_first | fs | drive20 tpHL | 1436 ps | at most 500 ps |
| cm_first | fs | drive20 \|tpLH - tpHL\| | 124.2 ps | at most 10 ps |
| cm_first | fs | fast5 tpLH | 1487 ps | at most 500 ps |
| cm_first | fs | fast5 tpHL | 1369 ps | at most 500 ps |
| cm_first | fs | fast5 \|tpLH - tpHL\| | 118.5 ps | at most 10 ps |
| cm_first | fs | fast20 tpLH | 1540 ps | at most 500 ps |
| cm_first | fs | fast20 tpHL | 1420 ps | at most 500 ps |
| cm_first | fs | fast20 \|tpLH - tpHL\| | 120.3 ps | at most 10 ps |
| cm_first | fs | slow5 tpLH | 1547 ps | at most 500 ps |
| cm_first | fs | slow5 tpHL | 1441 ps | at most 500 ps |
| cm_first | fs | slow5 \|tpLH - tpHL\| | 106.3 ps | at most 10 ps |
| cm_first | fs | slow20 tpLH | 1600 ps | at most 500 ps |
| cm_first | fs | slow20 tpHL | 1492 ps | at most 500 ps |
| cm_first | fs | slow20 \|tpLH - tpHL\| | 108.2 ps | at most 10 ps |
| cm_first | fs | distortion 500 MHz | 7.288 % | at most 1 % |
| cm_first | fs | distortion 100 MHz | 0.6037 % | at most 0.2 % |
| cm_first | fs | tpLH change over VDDH +-0.1 V | 14.51 ps | at most 3 ps |
| cm_first | fs | tpHL change over VDDH +-0.1 V | 13.46 ps | at most 3 ps |
| cm_first | fs | X, VDDH ramp, 1 us, VDD off | 50.46 % of VDDH | at most 10 % of VDDH |
| cm_first | fs | X, VDDH ramp, 100 us, VDD off | 42.05 % of VDDH | at most 10 % of VDDH |
| cm_feasible | tt | drive5 tpLH | 1003 ps | at most 500 ps |
| cm_feasible | tt | drive5 tpHL | 997.2 ps | at most 500 ps |
| cm_feasible | tt | drive20 tpLH | 1045 ps | at most 500 ps |
| cm_feasible | tt | drive20 tpHL | 1038 ps | at most 500 ps |
| cm_feasible | tt | fast5 tpLH | 975.6 ps | at most 500 ps |
| cm_feasible | tt | fast5 tpHL | 965.1 ps | at most 500 ps |
| cm_feasible | tt | fast5 \|tpLH - tpHL\| | 10.51 ps | at most 10 ps |
| cm_feasible | tt | fast20 tpLH | 1017 ps | at most 500 ps |
| cm_feasible | tt | fast20 tpHL | 1006 ps | at most 500 ps |
| cm_feasible | tt | fast20 \|tpLH - tpHL\| | 11.08 ps | at most 10 ps |
| cm_feasible | tt | slow5 tpLH | 1039 ps | at most 500 ps |
| cm_feasible | tt | slow5 tpHL | 1042 ps | at most 500 ps |
| cm_feasible | tt | slow20 tpLH | 1080 ps | at most 500 ps |
| cm_feasible | tt | slow20 tpHL | 1082 ps | at most 500 ps |
| cm_feasible | tt | swing | 1.002 V | at least 1.05 V |
| cm_feasible | tt | X, VDDH ramp, 1 us, VDD off | 36.46 % of VDDH | at most 10 % of VDDH |
| cm_feasible | tt | X, VDDH ramp, 100 us, VDD off | 37.1 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_hot | drive5 tpLH | 1568 ps | at most 500 ps |
| cm_feasible | ss_hot | drive5 tpHL | 1550 ps | at most 500 ps |
| cm_feasible | ss_hot | drive5 \|tpLH - tpHL\| | 17.77 ps | at most 10 ps |
| cm_feasible | ss_hot | drive20 tpLH | 1630 ps | at most 500 ps |
| cm_feasible | ss_hot | drive20 tpHL | 1612 ps | at most 500 ps |
| cm_feasible | ss_hot | drive20 \|tpLH - tpHL\| | 18.06 ps | at most 10 ps |
| cm_feasible | ss_hot | fast5 tpLH | 1518 ps | at most 500 ps |
| cm_feasible | ss_hot | fast5 tpHL | 1494 ps | at most 500 ps |
| cm_feasible | ss_hot | fast5 \|tpLH - tpHL\| | 24.2 ps | at most 10 ps |
| cm_feasible | ss_hot | fast20 tpLH | 1581 ps | at most 500 ps |
| cm_feasible | ss_hot | fast20 tpHL | 1556 ps | at most 500 ps |
| cm_feasible | ss_hot | fast20 \|tpLH - tpHL\| | 24.59 ps | at most 10 ps |
| cm_feasible | ss_hot | slow5 tpLH | 1592 ps | at most 500 ps |
| cm_feasible | ss_hot | slow5 tpHL | 1569 ps | at most 500 ps |
| cm_feasible | ss_hot | slow5 \|tpLH - tpHL\| | 22.56 ps | at most 10 ps |
| cm_feasible | ss_hot | slow20 tpLH | 1655 ps | at most 500 ps |
| cm_feasible | ss_hot | slow20 tpHL | 1632 ps | at most 500 ps |
| cm_feasible | ss_hot | slow20 \|tpLH - tpHL\| | 22.9 ps | at most 10 ps |
| cm_feasible | ss_hot | distortion 500 MHz | 1.827 % | at most 1 % |
| cm_feasible | ss_hot | tpLH change over VDDH +-0.1 V | 3.567 ps | at most 3 ps |
| cm_feasible | ss_hot | swing | 1.032 V | at least 1.05 V |
| cm_feasible | ss_hot | X, VDDH ramp, 1 us, VDD off | 43.13 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold | drive5 tpLH | 1357 ps | at most 500 ps |
| cm_feasible | ss_cold | drive5 tpHL | 1340 ps | at most 500 ps |
| cm_feasible | ss_cold | drive5 \|tpLH - tpHL\| | 17.57 ps | at most 10 ps |
| cm_feasible | ss_cold | drive20 tpLH | 1398 ps | at most 500 ps |
| cm_feasible | ss_cold | drive20 tpHL | 1380 ps | at most 500 ps |
| cm_feasible | ss_cold | drive20 \|tpLH - tpHL\| | 17.12 ps | at most 10 ps |
| cm_feasible | ss_cold | fast5 tpLH | 1301 ps | at most 500 ps |
| cm_feasible | ss_cold | fast5 tpHL | 1280 ps | at most 500 ps |
| cm_feasible | ss_cold | fast5 \|tpLH - tpHL\| | 20.64 ps | at most 10 ps |
| cm_feasible | ss_cold | fast20 tpLH | 1341 ps | at most 500 ps |
| cm_feasible | ss_cold | fast20 tpHL | 1321 ps | at most 500 ps |
| cm_feasible | ss_cold | fast20 \|tpLH - tpHL\| | 20.08 ps | at most 10 ps |
| cm_feasible | ss_cold | slow5 tpLH | 1391 ps | at most 500 ps |
| cm_feasible | ss_cold | slow5 tpHL | 1370 ps | at most 500 ps |
| cm_feasible | ss_cold | slow5 \|tpLH - tpHL\| | 20.77 ps | at most 10 ps |
| cm_feasible | ss_cold | slow20 tpLH | 1431 ps | at most 500 ps |
| cm_feasible | ss_cold | slow20 tpHL | 1411 ps | at most 500 ps |
| cm_feasible | ss_cold | slow20 \|tpLH - tpHL\| | 20.19 ps | at most 10 ps |
| cm_feasible | ss_cold | distortion 500 MHz | 1.073 % | at most 1 % |
| cm_feasible | ss_cold | tpLH change over VDDH +-0.1 V | 5.925 ps | at most 3 ps |
| cm_feasible | ss_cold | tpHL change over VDDH +-0.1 V | 7.621 ps | at most 3 ps |
| cm_feasible | ss_cold | swing | 0.9508 V | at least 1.05 V |
| cm_feasible | ss_cold | X, VDDH ramp, 1 us, VDD off | 35.69 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.7 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold_hv | drive5 tpLH | 1364 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive5 tpHL | 1349 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive5 \|tpLH - tpHL\| | 14.12 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | drive20 tpLH | 1402 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive20 tpHL | 1388 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive20 \|tpLH - tpHL\| | 13.86 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | fast5 tpLH | 1307 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast5 tpHL | 1290 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast5 \|tpLH - tpHL\| | 16.94 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | fast20 tpLH | 1345 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast20 tpHL | 1328 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast20 \|tpLH - tpHL\| | 16.96 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | slow5 tpLH | 1397 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow5 tpHL | 1380 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow5 \|tpLH - tpHL\| | 17.07 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | slow20 tpLH | 1435 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow20 tpHL | 1418 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow20 \|tpLH - tpHL\| | 17.06 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | distortion 500 MHz | 1.627 % | at most 1 % |
| cm_feasible | ss_cold_hv | tpHL change over VDDH +-0.1 V | 4.361 ps | at most 3 ps |
| cm_feasible | ss_cold_hv | swing | 0.9502 V | at least 1.05 V |
| cm_feasible | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 35.7 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.7 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_cold | drive5 tpLH | 658.9 ps | at most 500 ps |
| cm_feasible | ff_cold | drive5 tpHL | 659.6 ps | at most 500 ps |
| cm_feasible | ff_cold | drive20 tpLH | 689.7 ps | at most 500 ps |
| cm_feasible | ff_cold | drive20 tpHL | 689.8 ps | at most 500 ps |
| cm_feasible | ff_cold | fast5 tpLH | 642.8 ps | at most 500 ps |
| cm_feasible | ff_cold | fast5 tpHL | 639.4 ps | at most 500 ps |
| cm_feasible | ff_cold | fast20 tpLH | 673.9 ps | at most 500 ps |
| cm_feasible | ff_cold | fast20 tpHL | 669.9 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 tpLH | 694.1 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 tpHL | 710.2 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 \|tpLH - tpHL\| | 16.08 ps | at most 10 ps |
| cm_feasible | ff_cold | slow20 tpLH | 725.2 ps | at most 500 ps |
| cm_feasible | ff_cold | slow20 tpHL | 740.9 ps | at most 500 ps |
| cm_feasible | ff_cold | slow20 \|tpLH - tpHL\| | 15.71 ps | at most 10 ps |
| cm_feasible | ff_cold | swing | 0.9312 V | at least 1.05 V |
| cm_feasible | ff_cold | X, VDDH ramp, 1 us, VDD off | 33.59 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.61 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_hot | drive5 tpLH | 862.6 ps | at most 500 ps |
| cm_feasible | ff_hot | drive5 tpHL | 869.9 ps | at most 500 ps |
| cm_feasible | ff_hot | drive20 tpLH | 912.6 ps | at most 500 ps |
| cm_feasible | ff_hot | drive20 tpHL | 916 ps | at most 500 ps |
| cm_feasible | ff_hot | fast5 tpLH | 846.6 ps | at most 500 ps |
| cm_feasible | ff_hot | fast5 tpHL | 847.2 ps | at most 500 ps |
| cm_feasible | ff_hot | fast20 tpLH | 896.5 ps | at most 500 ps |
| cm_feasible | ff_hot | fast20 tpHL | 893.5 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 tpLH | 892.9 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 tpHL | 907.7 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 \|tpLH - tpHL\| | 14.77 ps | at most 10 ps |
| cm_feasible | ff_hot | slow20 tpLH | 943 ps | at most 500 ps |
| cm_feasible | ff_hot | slow20 tpHL | 953.8 ps | at most 500 ps |
| cm_feasible | ff_hot | slow20 \|tpLH - tpHL\| | 10.85 ps | at most 10 ps |
| cm_feasible | ff_hot | distortion 500 MHz | 1.516 % | at most 1 % |
| cm_feasible | ff_hot | tpLH change over VDDH +-0.1 V | 3.791 ps | at most 3 ps |
| cm_feasible | ff_hot | X, VDDH ramp, 1 us, VDD off | 47.55 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_low_cold | drive5 tpLH | 658.6 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive5 tpHL | 655.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive20 tpLH | 690.8 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive20 tpHL | 686.9 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast5 tpLH | 642.6 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast5 tpHL | 635.7 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast20 tpLH | 675.1 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast20 tpHL | 667.3 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 tpLH | 693.5 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 tpHL | 706.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 \|tpLH - tpHL\| | 12.96 ps | at most 10 ps |
| cm_feasible | ff_low_cold | slow20 tpLH | 726 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow20 tpHL | 738.2 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow20 \|tpLH - tpHL\| | 12.15 ps | at most 10 ps |
| cm_feasible | ff_low_cold | swing | 0.9316 V | at least 1.05 V |
| cm_feasible | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 33.58 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.6 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_low_hot | drive5 tpLH | 867.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive5 tpHL | 871.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive20 tpLH | 920.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive20 tpHL | 920.6 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast5 tpLH | 851.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast5 tpHL | 848.5 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast20 tpLH | 904.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast20 tpHL | 898.1 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 tpLH | 897.3 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 tpHL | 908.9 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 \|tpLH - tpHL\| | 11.6 ps | at most 10 ps |
| cm_feasible | ff_low_hot | slow20 tpLH | 950.3 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow20 tpHL | 958.4 ps | at most 500 ps |
| cm_feasible | ff_low_hot | distortion 500 MHz | 1.395 % | at most 1 % |
| cm_feasible | ff_low_hot | tpLH change over VDDH +-0.1 V | 6.498 ps | at most 3 ps |
| cm_feasible | ff_low_hot | tpHL change over VDDH +-0.1 V | 4.466 ps | at most 3 ps |
| cm_feasible | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 48.04 % of VDDH | at most 10 % of VDDH |
| cm_feasible | sf | drive5 tpLH | 1005 ps | at most 500 ps |
| cm_feasible | sf | drive5 tpHL | 1000 ps | at most 500 ps |
| cm_feasible | sf | drive20 tpLH | 1046 ps | at most 500 ps |
| cm_feasible | sf | drive20 tpHL | 1042 ps | at most 500 ps |
| cm_feasible | sf | fast5 tpLH | 977.3 ps | at most 500 ps |
| cm_feasible | sf | fast5 tpHL | 967.1 ps | at most 500 ps |
| cm_feasible | sf | fast5 \|tpLH - tpHL\| | 10.24 ps | at most 10 ps |
| cm_feasible | sf | fast20 tpLH | 1019 ps | at most 500 ps |
| cm_feasible | sf | fast20 tpHL | 1009 ps | at most 500 ps |
| cm_feasible | sf | slow5 tpLH | 1046 ps | at most 500 ps |
| cm_feasible | sf | slow5 tpHL | 1042 ps | at most 500 ps |
| cm_feasible | sf | slow20 tpLH | 1087 ps | at most 500 ps |
| cm_feasible | sf | slow20 tpHL | 1084 ps | at most 500 ps |
| cm_feasible | sf | swing | 0.9573 V | at least 1.05 V |
| cm_feasible | sf | X, VDDH ramp, 1 us, VDD off | 36.88 % of VDDH | at most 10 % of VDDH |
| cm_feasible | sf | X, VDDH ramp, 100 us, VDD off | 38.6 % of VDDH | at most 10 % of VDDH |
| cm_feasible | fs | drive5 tpLH | 1002 ps | at most 500 ps |
| cm_feasible | fs | drive5 tpHL | 995.7 ps | at most 500 ps |
| cm_feasible | fs | drive20 tpLH | 1043 ps | at most 500 ps |
| cm_feasible | fs | drive20 tpHL | 1035 ps | at most 500 ps |
| cm_feasible | fs | fast5 tpLH | 974.5 ps | at most 500 ps |
| cm_feasible | fs | fast5 tpHL | 964.5 ps | at most 500 ps |
| cm_feasible | fs | fast20 tpLH | 1016 ps | at most 500 ps |
| cm_feasible | fs | fast20 tpHL | 1004 ps | at most 500 ps |
| cm_feasible | fs | fast20 \|tpLH - tpHL\| | 12.02 ps | at most 10 ps |
| cm_feasible | fs | slow5 tpLH | 1031 ps | at most 500 ps |
| cm_feasible | fs | slow5 tpHL | 1042 ps | at most 500 ps |
| cm_feasible | fs | slow5 \|tpLH - tpHL\| | 10.76 ps | at most 10 ps |
| cm_feasible | fs | slow20 tpLH | 1073 ps | at most 500 ps |
| cm_feasible | fs | slow20 tpHL | 1081 ps | at most 500 ps |
| cm_feasible | fs | swing | 1.047 V | at least 1.05 V |
| cm_feasible | fs | X, VDDH ramp, 1 us, VDD off | 35.98 % of VDDH | at most 10 % of VDDH |
| cm_feasible | fs | X, VDDH ramp, 100 us, VDD off | 36.3 % of VDDH | at most 10 % of VDDH |
| cm_feasible | grid | thin-oxide grid | 1.678 V | at most 1.65 V |
| cm_fixed | tt | drive5 tpLH | 1135 ps | at most 500 ps |
| cm_fixed | tt | drive5 tpHL | 1129 ps | at most 500 ps |
| cm_fixed | tt | drive20 tpLH | 1175 ps | at most 500 ps |
| cm_fixed | tt | drive20 tpHL | 1169 ps | at most 500 ps |
| cm_fixed | tt | fast5 tpLH | 1119 ps | at most 500 ps |
| cm_fixed | tt | fast5 tpHL | 1120 ps | at most 500 ps |
| cm_fixed | tt | fast20 tpLH | 1159 ps | at most 500 ps |
| cm_fixed | tt | fast20 tpHL | 1160 ps | at most 500 ps |
| cm_fixed | tt | slow5 tpLH | 1182 ps | at most 500 ps |
| cm_fixed | tt | slow5 tpHL | 1183 ps | at most 500 ps |
| cm_fixed | tt | slow20 tpLH | 1222 ps | at most 500 ps |
| cm_fixed | tt | slow20 tpHL | 1223 ps | at most 500 ps |
| cm_fixed | tt | swing | 0.972 V | at least 1.05 V |
| cm_fixed | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_fixed | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_hot | drive5 tpLH | 1804 ps | at most 500 ps |
| cm_fixed | ss_hot | drive5 tpHL | 1787 ps | at most 500 ps |
| cm_fixed | ss_hot | drive5 \|tpLH - tpHL\| | 17.2 ps | at most 10 ps |
| cm_fixed | ss_hot | drive20 tpLH | 1866 ps | at most 500 ps |
| cm_fixed | ss_hot | drive20 tpHL | 1849 ps | at most 500 ps |
| cm_fixed | ss_hot | drive20 \|tpLH - tpHL\| | 16.88 ps | at most 10 ps |
| cm_fixed | ss_hot | fast5 tpLH | 1775 ps | at most 500 ps |
| cm_fixed | ss_hot | fast5 tpHL | 1767 ps | at most 500 ps |
| cm_fixed | ss_hot | fast20 tpLH | 1837 ps | at most 500 ps |
| cm_fixed | ss_hot | fast20 tpHL | 1829 ps | at most 500 ps |
| cm_fixed | ss_hot | slow5 tpLH | 1847 ps | at most 500 ps |
| cm_fixed | ss_hot | slow5 tpHL | 1841 ps | at most 500 ps |
| cm_fixed | ss_hot | slow20 tpLH | 1908 ps | at most 500 ps |
| cm_fixed | ss_hot | slow20 tpHL | 1903 ps | at most 500 ps |
| cm_fixed | ss_hot | tpLH change over VDDH +-0.1 V | 6.343 ps | at most 3 ps |
| cm_fixed | ss_hot | swing | 0.9903 V | at least 1.05 V |
| cm_fixed | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.42 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold | drive5 tpLH | 1618 ps | at most 500 ps |
| cm_fixed | ss_cold | drive5 tpHL | 1610 ps | at most 500 ps |
| cm_fixed | ss_cold | drive20 tpLH | 1657 ps | at most 500 ps |
| cm_fixed | ss_cold | drive20 tpHL | 1651 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 tpLH | 1581 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 tpHL | 1589 ps | at most 500 ps |
| cm_fixed | ss_cold | fast20 tpLH | 1620 ps | at most 500 ps |
| cm_fixed | ss_cold | fast20 tpHL | 1629 ps | at most 500 ps |
| cm_fixed | ss_cold | slow5 tpLH | 1671 ps | at most 500 ps |
| cm_fixed | ss_cold | slow5 tpHL | 1680 ps | at most 500 ps |
| cm_fixed | ss_cold | slow20 tpLH | 1711 ps | at most 500 ps |
| cm_fixed | ss_cold | slow20 tpHL | 1720 ps | at most 500 ps |
| cm_fixed | ss_cold | distortion 500 MHz | 1.417 % | at most 1 % |
| cm_fixed | ss_cold | swing | 0.912 V | at least 1.05 V |
| cm_fixed | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold_hv | drive5 tpLH | 1619 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive5 tpHL | 1617 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive20 tpLH | 1657 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive20 tpHL | 1655 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 tpLH | 1582 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 tpHL | 1596 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 \|tpLH - tpHL\| | 13.47 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | fast20 tpLH | 1620 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast20 tpHL | 1634 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast20 \|tpLH - tpHL\| | 13.71 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | slow5 tpLH | 1672 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow5 tpHL | 1686 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow5 \|tpLH - tpHL\| | 14.07 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | slow20 tpLH | 1711 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow20 tpHL | 1725 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow20 \|tpLH - tpHL\| | 14.34 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | distortion 500 MHz | 2.092 % | at most 1 % |
| cm_fixed | ss_cold_hv | distortion 100 MHz | 0.2525 % | at most 0.2 % |
| cm_fixed | ss_cold_hv | tpHL change over VDDH +-0.1 V | 4.711 ps | at most 3 ps |
| cm_fixed | ss_cold_hv | swing | 0.9114 V | at least 1.05 V |
| cm_fixed | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_cold | drive5 tpLH | 732.1 ps | at most 500 ps |
| cm_fixed | ff_cold | drive5 tpHL | 732.2 ps | at most 500 ps |
| cm_fixed | ff_cold | drive20 tpLH | 762.7 ps | at most 500 ps |
| cm_fixed | ff_cold | drive20 tpHL | 762.7 ps | at most 500 ps |
| cm_fixed | ff_cold | fast5 tpLH | 724.5 ps | at most 500 ps |
| cm_fixed | ff_cold | fast5 tpHL | 728.3 ps | at most 500 ps |
| cm_fixed | ff_cold | fast20 tpLH | 755 ps | at most 500 ps |
| cm_fixed | ff_cold | fast20 tpHL | 758.3 ps | at most 500 ps |
| cm_fixed | ff_cold | slow5 tpLH | 769.5 ps | at most 500 ps |
| cm_fixed | ff_cold | slow5 tpHL | 771.3 ps | at most 500 ps |
| cm_fixed | ff_cold | slow20 tpLH | 800 ps | at most 500 ps |
| cm_fixed | ff_cold | slow20 tpHL | 801.7 ps | at most 500 ps |
| cm_fixed | ff_cold | swing | 0.9084 V | at least 1.05 V |
| cm_fixed | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_hot | drive5 tpLH | 937.8 ps | at most 500 ps |
| cm_fixed | ff_hot | drive5 tpHL | 942.7 ps | at most 500 ps |
| cm_fixed | ff_hot | drive20 tpLH | 986.7 ps | at most 500 ps |
| cm_fixed | ff_hot | drive20 tpHL | 988.6 ps | at most 500 ps |
| cm_fixed | ff_hot | fast5 tpLH | 930.4 ps | at most 500 ps |
| cm_fixed | ff_hot | fast5 tpHL | 936.7 ps | at most 500 ps |
| cm_fixed | ff_hot | fast20 tpLH | 979.2 ps | at most 500 ps |
| cm_fixed | ff_hot | fast20 tpHL | 982.6 ps | at most 500 ps |
| cm_fixed | ff_hot | slow5 tpLH | 966.1 ps | at most 500 ps |
| cm_fixed | ff_hot | slow5 tpHL | 972.1 ps | at most 500 ps |
| cm_fixed | ff_hot | slow20 tpLH | 1015 ps | at most 500 ps |
| cm_fixed | ff_hot | slow20 tpHL | 1018 ps | at most 500 ps |
| cm_fixed | ff_hot | distortion 500 MHz | 1.033 % | at most 1 % |
| cm_fixed | ff_hot | tpLH change over VDDH +-0.1 V | 4.218 ps | at most 3 ps |
| cm_fixed | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_low_cold | drive5 tpLH | 734.7 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive5 tpHL | 730.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive20 tpLH | 766.5 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive20 tpHL | 762.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast5 tpLH | 727.2 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast5 tpHL | 726.2 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast20 tpLH | 758.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast20 tpHL | 758.1 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow5 tpLH | 771.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow5 tpHL | 769.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow20 tpLH | 803.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow20 tpHL | 801.7 ps | at most 500 ps |
| cm_fixed | ff_low_cold | tpLH change over VDDH +-0.1 V | 5.197 ps | at most 3 ps |
| cm_fixed | ff_low_cold | swing | 0.9088 V | at least 1.05 V |
| cm_fixed | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_low_hot | drive5 tpLH | 944.2 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive5 tpHL | 944.7 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive20 tpLH | 996.3 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive20 tpHL | 994.1 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast5 tpLH | 936.8 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast5 tpHL | 938.7 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast20 tpLH | 988.9 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast20 tpHL | 988 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow5 tpLH | 972.6 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow5 tpHL | 974.2 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow20 tpLH | 1025 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow20 tpHL | 1024 ps | at most 500 ps |
| cm_fixed | ff_low_hot | tpLH change over VDDH +-0.1 V | 8.846 ps | at most 3 ps |
| cm_fixed | ff_low_hot | tpHL change over VDDH +-0.1 V | 6.085 ps | at most 3 ps |
| cm_fixed | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_fixed | sf | drive5 tpLH | 1137 ps | at most 500 ps |
| cm_fixed | sf | drive5 tpHL | 1125 ps | at most 500 ps |
| cm_fixed | sf | drive5 \|tpLH - tpHL\| | 11.86 ps | at most 10 ps |
| cm_fixed | sf | drive20 tpLH | 1177 ps | at most 500 ps |
| cm_fixed | sf | drive20 tpHL | 1167 ps | at most 500 ps |
| cm_fixed | sf | drive20 \|tpLH - tpHL\| | 10.53 ps | at most 10 ps |
| cm_fixed | sf | fast5 tpLH | 1124 ps | at most 500 ps |
| cm_fixed | sf | fast5 tpHL | 1114 ps | at most 500 ps |
| cm_fixed | sf | fast20 tpLH | 1164 ps | at most 500 ps |
| cm_fixed | sf | fast20 tpHL | 1156 ps | at most 500 ps |
| cm_fixed | sf | slow5 tpLH | 1186 ps | at most 500 ps |
| cm_fixed | sf | slow5 tpHL | 1183 ps | at most 500 ps |
| cm_fixed | sf | slow20 tpLH | 1226 ps | at most 500 ps |
| cm_fixed | sf | slow20 tpHL | 1225 ps | at most 500 ps |
| cm_fixed | sf | swing | 0.9261 V | at least 1.05 V |
| cm_fixed | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_fixed | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_fixed | fs | drive5 tpLH | 1117 ps | at most 500 ps |
| cm_fixed | fs | drive5 tpHL | 1118 ps | at most 500 ps |
| cm_fixed | fs | drive20 tpLH | 1158 ps | at most 500 ps |
| cm_fixed | fs | drive20 tpHL | 1157 ps | at most 500 ps |
| cm_fixed | fs | fast5 tpLH | 1099 ps | at most 500 ps |
| cm_fixed | fs | fast5 tpHL | 1110 ps | at most 500 ps |
| cm_fixed | fs | fast5 \|tpLH - tpHL\| | 11.44 ps | at most 10 ps |
| cm_fixed | fs | fast20 tpLH | 1139 ps | at most 500 ps |
| cm_fixed | fs | fast20 tpHL | 1149 ps | at most 500 ps |
| cm_fixed | fs | slow5 tpLH | 1163 ps | at most 500 ps |
| cm_fixed | fs | slow5 tpHL | 1174 ps | at most 500 ps |
| cm_fixed | fs | slow5 \|tpLH - tpHL\| | 10.62 ps | at most 10 ps |
| cm_fixed | fs | slow20 tpLH | 1204 ps | at most 500 ps |
| cm_fixed | fs | slow20 tpHL | 1213 ps | at most 500 ps |
| cm_fixed | fs | swing | 1.019 V | at least 1.05 V |
| cm_fixed | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_fixed | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | tt | drive5 tpLH | 1166 ps | at most 500 ps |
| cm_fixed_en | tt | drive5 tpHL | 1159 ps | at most 500 ps |
| cm_fixed_en | tt | drive20 tpLH | 1206 ps | at most 500 ps |
| cm_fixed_en | tt | drive20 tpHL | 1199 ps | at most 500 ps |
| cm_fixed_en | tt | fast5 tpLH | 1150 ps | at most 500 ps |
| cm_fixed_en | tt | fast5 tpHL | 1150 ps | at most 500 ps |
| cm_fixed_en | tt | fast20 tpLH | 1190 ps | at most 500 ps |
| cm_fixed_en | tt | fast20 tpHL | 1190 ps | at most 500 ps |
| cm_fixed_en | tt | slow5 tpLH | 1212 ps | at most 500 ps |
| cm_fixed_en | tt | slow5 tpHL | 1212 ps | at most 500 ps |
| cm_fixed_en | tt | slow20 tpLH | 1252 ps | at most 500 ps |
| cm_fixed_en | tt | slow20 tpHL | 1253 ps | at most 500 ps |
| cm_fixed_en | tt | swing | 0.968 V | at least 1.05 V |
| cm_fixed_en | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_hot | drive5 tpLH | 1860 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive5 tpHL | 1841 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive5 \|tpLH - tpHL\| | 18.81 ps | at most 10 ps |
| cm_fixed_en | ss_hot | drive20 tpLH | 1922 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 tpHL | 1903 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 \|tpLH - tpHL\| | 18.86 ps | at most 10 ps |
| cm_fixed_en | ss_hot | fast5 tpLH | 1831 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast5 tpHL | 1821 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast20 tpLH | 1893 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast20 tpHL | 1883 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow5 tpLH | 1902 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow5 tpHL | 1895 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow20 tpLH | 1964 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow20 tpHL | 1957 ps | at most 500 ps |
| cm_fixed_en | ss_hot | tpLH change over VDDH +-0.1 V | 5.737 ps | at most 3 ps |
| cm_fixed_en | ss_hot | swing | 0.9819 V | at least 1.05 V |
| cm_fixed_en | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.42 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold | drive5 tpLH | 1671 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive5 tpHL | 1664 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive20 tpLH | 1711 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive20 tpHL | 1704 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 tpLH | 1635 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 tpHL | 1642 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast20 tpLH | 1674 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast20 tpHL | 1683 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow5 tpLH | 1725 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow5 tpHL | 1733 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow20 tpLH | 1765 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow20 tpHL | 1774 ps | at most 500 ps |
| cm_fixed_en | ss_cold | distortion 500 MHz | 1.487 % | at most 1 % |
| cm_fixed_en | ss_cold | swing | 0.9102 V | at least 1.05 V |
| cm_fixed_en | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold_hv | drive5 tpLH | 1674 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive5 tpHL | 1671 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive20 tpLH | 1712 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive20 tpHL | 1709 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 tpLH | 1637 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 tpHL | 1650 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 \|tpLH - tpHL\| | 13.09 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | fast20 tpLH | 1675 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast20 tpHL | 1688 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast20 \|tpLH - tpHL\| | 13 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | slow5 tpLH | 1727 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow5 tpHL | 1741 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow5 \|tpLH - tpHL\| | 13.72 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | slow20 tpLH | 1765 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow20 tpHL | 1779 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow20 \|tpLH - tpHL\| | 13.63 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | distortion 500 MHz | 2.139 % | at most 1 % |
| cm_fixed_en | ss_cold_hv | distortion 100 MHz | 0.2524 % | at most 0.2 % |
| cm_fixed_en | ss_cold_hv | tpHL change over VDDH +-0.1 V | 5 ps | at most 3 ps |
| cm_fixed_en | ss_cold_hv | swing | 0.9096 V | at least 1.05 V |
| cm_fixed_en | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_cold | drive5 tpLH | 747.2 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive5 tpHL | 747.9 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive20 tpLH | 777.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive20 tpHL | 778.1 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast5 tpLH | 739.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast5 tpHL | 743.7 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast20 tpLH | 770.1 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast20 tpHL | 774.2 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow5 tpLH | 784.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow5 tpHL | 787.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow20 tpLH | 814.8 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow20 tpHL | 817.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | swing | 0.9053 V | at least 1.05 V |
| cm_fixed_en | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.53 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_hot | drive5 tpLH | 956.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive5 tpHL | 960.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive20 tpLH | 1005 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive20 tpHL | 1007 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast5 tpLH | 948.5 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast5 tpHL | 954.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast20 tpLH | 997.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast20 tpHL | 1001 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow5 tpLH | 984.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow5 tpHL | 989.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow20 tpLH | 1033 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow20 tpHL | 1036 ps | at most 500 ps |
| cm_fixed_en | ff_hot | tpLH change over VDDH +-0.1 V | 3.928 ps | at most 3 ps |
| cm_fixed_en | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_low_cold | drive5 tpLH | 749.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive5 tpHL | 745.8 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive20 tpLH | 781.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive20 tpHL | 777.4 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast5 tpLH | 741.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast5 tpHL | 741.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast20 tpLH | 773.6 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast20 tpHL | 773.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow5 tpLH | 786.7 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow5 tpHL | 784.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow20 tpLH | 818.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow20 tpHL | 816.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | tpLH change over VDDH +-0.1 V | 4.696 ps | at most 3 ps |
| cm_fixed_en | ff_low_cold | swing | 0.9057 V | at least 1.05 V |
| cm_fixed_en | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_low_hot | drive5 tpLH | 962.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive5 tpHL | 962.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive20 tpLH | 1015 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive20 tpHL | 1011 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast5 tpLH | 954.7 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast5 tpHL | 956.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast20 tpLH | 1007 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast20 tpHL | 1005 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow5 tpLH | 990.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow5 tpHL | 991.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow20 tpLH | 1043 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow20 tpHL | 1041 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | tpLH change over VDDH +-0.1 V | 8.514 ps | at most 3 ps |
| cm_fixed_en | ff_low_hot | tpHL change over VDDH +-0.1 V | 5.572 ps | at most 3 ps |
| cm_fixed_en | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | sf | drive5 tpLH | 1164 ps | at most 500 ps |
| cm_fixed_en | sf | drive5 tpHL | 1151 ps | at most 500 ps |
| cm_fixed_en | sf | drive5 \|tpLH - tpHL\| | 13.03 ps | at most 10 ps |
| cm_fixed_en | sf | drive20 tpLH | 1205 ps | at most 500 ps |
| cm_fixed_en | sf | drive20 tpHL | 1193 ps | at most 500 ps |
| cm_fixed_en | sf | drive20 \|tpLH - tpHL\| | 11.55 ps | at most 10 ps |
| cm_fixed_en | sf | fast5 tpLH | 1151 ps | at most 500 ps |
| cm_fixed_en | sf | fast5 tpHL | 1140 ps | at most 500 ps |
| cm_fixed_en | sf | fast5 \|tpLH - tpHL\| | 10.75 ps | at most 10 ps |
| cm_fixed_en | sf | fast20 tpLH | 1192 ps | at most 500 ps |
| cm_fixed_en | sf | fast20 tpHL | 1183 ps | at most 500 ps |
| cm_fixed_en | sf | slow5 tpLH | 1213 ps | at most 500 ps |
| cm_fixed_en | sf | slow5 tpHL | 1210 ps | at most 500 ps |
| cm_fixed_en | sf | slow20 tpLH | 1253 ps | at most 500 ps |
| cm_fixed_en | sf | slow20 tpHL | 1252 ps | at most 500 ps |
| cm_fixed_en | sf | distortion 500 MHz | 1.054 % | at most 1 % |
| cm_fixed_en | sf | swing | 0.9228 V | at least 1.05 V |
| cm_fixed_en | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | fs | drive5 tpLH | 1151 ps | at most 500 ps |
| cm_fixed_en | fs | drive5 tpHL | 1151 ps | at most 500 ps |
| cm_fixed_en | fs | drive20 tpLH | 1191 ps | at most 500 ps |
| cm_fixed_en | fs | drive20 tpHL | 1190 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 tpLH | 1133 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 tpHL | 1142 ps | at most 500 ps |
| cm_fixed_en | fs | fast20 tpLH | 1174 ps | at most 500 ps |
| cm_fixed_en | fs | fast20 tpHL | 1181 ps | at most 500 ps |
| cm_fixed_en | fs | slow5 tpLH | 1197 ps | at most 500 ps |
| cm_fixed_en | fs | slow5 tpHL | 1207 ps | at most 500 ps |
| cm_fixed_en | fs | slow20 tpLH | 1238 ps | at most 500 ps |
| cm_fixed_en | fs | slow20 tpHL | 1246 ps | at most 500 ps |
| cm_fixed_en | fs | swing | 1.014 V | at least 1.05 V |
| cm_fixed_en | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_ratio | tt | drive5 tpLH | 1096 ps | at most 500 ps |
| cm_ratio | tt | drive5 tpHL | 1087 ps | at most 500 ps |
| cm_ratio | tt | drive20 tpLH | 1136 ps | at most 500 ps |
| cm_ratio | tt | drive20 tpHL | 1127 ps | at most 500 ps |
| cm_ratio | tt | fast5 tpLH | 1080 ps | at most 500 ps |
| cm_ratio | tt | fast5 tpHL | 1078 ps | at most 500 ps |
| cm_ratio | tt | fast20 tpLH | 1120 ps | at most 500 ps |
| cm_ratio | tt | fast20 tpHL | 1118 ps | at most 500 ps |
| cm_ratio | tt | slow5 tpLH | 1143 ps | at most 500 ps |
| cm_ratio | tt | slow5 tpHL | 1141 ps | at most 500 ps |
| cm_ratio | tt | slow20 tpLH | 1182 ps | at most 500 ps |
| cm_ratio | tt | slow20 tpHL | 1181 ps | at most 500 ps |
| cm_ratio | tt | tpLH change over VDDH +-0.1 V | 3.501 ps | at most 3 ps |
| cm_ratio | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_ratio | tt | X, VDDH ramp, 100 us, VDD off | 36.05 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_hot | drive5 tpLH | 1746 ps | at most 500 ps |
| cm_ratio | ss_hot | drive5 tpHL | 1723 ps | at most 500 ps |
| cm_ratio | ss_hot | drive5 \|tpLH - tpHL\| | 23.12 ps | at most 10 ps |
| cm_ratio | ss_hot | drive20 tpLH | 1807 ps | at most 500 ps |
| cm_ratio | ss_hot | drive20 tpHL | 1785 ps | at most 500 ps |
| cm_ratio | ss_hot | drive20 \|tpLH - tpHL\| | 21.66 ps | at most 10 ps |
| cm_ratio | ss_hot | fast5 tpLH | 1717 ps | at most 500 ps |
| cm_ratio | ss_hot | fast5 tpHL | 1704 ps | at most 500 ps |
| cm_ratio | ss_hot | fast5 \|tpLH - tpHL\| | 13.67 ps | at most 10 ps |
| cm_ratio | ss_hot | fast20 tpLH | 1778 ps | at most 500 ps |
| cm_ratio | ss_hot | fast20 tpHL | 1766 ps | at most 500 ps |
| cm_ratio | ss_hot | fast20 \|tpLH - tpHL\| | 12.19 ps | at most 10 ps |
| cm_ratio | ss_hot | slow5 tpLH | 1789 ps | at most 500 ps |
| cm_ratio | ss_hot | slow5 tpHL | 1777 ps | at most 500 ps |
| cm_ratio | ss_hot | slow5 \|tpLH - tpHL\| | 11.3 ps | at most 10 ps |
| cm_ratio | ss_hot | slow20 tpLH | 1849 ps | at most 500 ps |
| cm_ratio | ss_hot | slow20 tpHL | 1839 ps | at most 500 ps |
| cm_ratio | ss_hot | tpLH change over VDDH +-0.1 V | 8.858 ps | at most 3 ps |
| cm_ratio | ss_hot | tpHL change over VDDH +-0.1 V | 4.371 ps | at most 3 ps |
| cm_ratio | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.87 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold | drive5 tpLH | 1577 ps | at most 500 ps |
| cm_ratio | ss_cold | drive5 tpHL | 1566 ps | at most 500 ps |
| cm_ratio | ss_cold | drive5 \|tpLH - tpHL\| | 10.71 ps | at most 10 ps |
| cm_ratio | ss_cold | drive20 tpLH | 1615 ps | at most 500 ps |
| cm_ratio | ss_cold | drive20 tpHL | 1606 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 tpLH | 1540 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 tpHL | 1545 ps | at most 500 ps |
| cm_ratio | ss_cold | fast20 tpLH | 1579 ps | at most 500 ps |
| cm_ratio | ss_cold | fast20 tpHL | 1585 ps | at most 500 ps |
| cm_ratio | ss_cold | slow5 tpLH | 1630 ps | at most 500 ps |
| cm_ratio | ss_cold | slow5 tpHL | 1635 ps | at most 500 ps |
| cm_ratio | ss_cold | slow20 tpLH | 1669 ps | at most 500 ps |
| cm_ratio | ss_cold | slow20 tpHL | 1676 ps | at most 500 ps |
| cm_ratio | ss_cold | distortion 500 MHz | 1.044 % | at most 1 % |
| cm_ratio | ss_cold | swing | 1.01 V | at least 1.05 V |
| cm_ratio | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold_hv | drive5 tpLH | 1575 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive5 tpHL | 1569 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive20 tpLH | 1612 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive20 tpHL | 1607 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast5 tpLH | 1538 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast5 tpHL | 1547 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 tpLH | 1575 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 tpHL | 1586 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 \|tpLH - tpHL\| | 10.21 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | slow5 tpLH | 1629 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow5 tpHL | 1638 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 tpLH | 1666 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 tpHL | 1676 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 \|tpLH - tpHL\| | 10.83 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | distortion 500 MHz | 1.589 % | at most 1 % |
| cm_ratio | ss_cold_hv | distortion 100 MHz | 0.2785 % | at most 0.2 % |
| cm_ratio | ss_cold_hv | swing | 1.009 V | at least 1.05 V |
| cm_ratio | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.22 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_cold | drive5 tpLH | 703.2 ps | at most 500 ps |
| cm_ratio | ff_cold | drive5 tpHL | 702.8 ps | at most 500 ps |
| cm_ratio | ff_cold | drive20 tpLH | 732.6 ps | at most 500 ps |
| cm_ratio | ff_cold | drive20 tpHL | 732.3 ps | at most 500 ps |
| cm_ratio | ff_cold | fast5 tpLH | 695.6 ps | at most 500 ps |
| cm_ratio | ff_cold | fast5 tpHL | 698.4 ps | at most 500 ps |
| cm_ratio | ff_cold | fast20 tpLH | 725.1 ps | at most 500 ps |
| cm_ratio | ff_cold | fast20 tpHL | 728.3 ps | at most 500 ps |
| cm_ratio | ff_cold | slow5 tpLH | 740.7 ps | at most 500 ps |
| cm_ratio | ff_cold | slow5 tpHL | 741.9 ps | at most 500 ps |
| cm_ratio | ff_cold | slow20 tpLH | 770 ps | at most 500 ps |
| cm_ratio | ff_cold | slow20 tpHL | 771.4 ps | at most 500 ps |
| cm_ratio | ff_cold | swing | 1.047 V | at least 1.05 V |
| cm_ratio | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_hot | drive5 tpLH | 898.9 ps | at most 500 ps |
| cm_ratio | ff_hot | drive5 tpHL | 906.4 ps | at most 500 ps |
| cm_ratio | ff_hot | drive20 tpLH | 947 ps | at most 500 ps |
| cm_ratio | ff_hot | drive20 tpHL | 952.2 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 tpLH | 891.4 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 tpHL | 900.4 ps | at most 500 ps |
| cm_ratio | ff_hot | fast20 tpLH | 939.4 ps | at most 500 ps |
| cm_ratio | ff_hot | fast20 tpHL | 946.1 ps | at most 500 ps |
| cm_ratio | ff_hot | slow5 tpLH | 927.1 ps | at most 500 ps |
| cm_ratio | ff_hot | slow5 tpHL | 935.6 ps | at most 500 ps |
| cm_ratio | ff_hot | slow20 tpLH | 975.3 ps | at most 500 ps |
| cm_ratio | ff_hot | slow20 tpHL | 981.5 ps | at most 500 ps |
| cm_ratio | ff_hot | distortion 500 MHz | 2.868 % | at most 1 % |
| cm_ratio | ff_hot | tpLH change over VDDH +-0.1 V | 6.405 ps | at most 3 ps |
| cm_ratio | ff_hot | tpHL change over VDDH +-0.1 V | 5.612 ps | at most 3 ps |
| cm_ratio | ff_hot | X, VDDH ramp, 1 us, VDD off | 45.78 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_low_cold | drive5 tpLH | 707.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive5 tpHL | 702.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive20 tpLH | 738.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive20 tpHL | 733.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast5 tpLH | 699.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast5 tpHL | 698.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast20 tpLH | 731.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast20 tpHL | 729.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow5 tpLH | 744.7 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow5 tpHL | 741.5 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow20 tpLH | 776.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow20 tpHL | 772.5 ps | at most 500 ps |
| cm_ratio | ff_low_cold | tpLH change over VDDH +-0.1 V | 6.514 ps | at most 3 ps |
| cm_ratio | ff_low_cold | tpHL change over VDDH +-0.1 V | 3.58 ps | at most 3 ps |
| cm_ratio | ff_low_cold | swing | 1.048 V | at least 1.05 V |
| cm_ratio | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_low_hot | drive5 tpLH | 907.6 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive5 tpHL | 914.2 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive20 tpLH | 959.1 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive20 tpHL | 963.6 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast5 tpLH | 899.9 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast5 tpHL | 908 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast20 tpLH | 951.5 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast20 tpHL | 957.5 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow5 tpLH | 936 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow5 tpHL | 943.7 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow20 tpLH | 987.4 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow20 tpHL | 993 ps | at most 500 ps |
| cm_ratio | ff_low_hot | distortion 500 MHz | 3.005 % | at most 1 % |
| cm_ratio | ff_low_hot | tpLH change over VDDH +-0.1 V | 9.989 ps | at most 3 ps |
| cm_ratio | ff_low_hot | tpHL change over VDDH +-0.1 V | 9.615 ps | at most 3 ps |
| cm_ratio | ff_low_hot | cascode VDS - vdss | -0.02966 V | at least 0 V |
| cm_ratio | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 46.29 % of VDDH | at most 10 % of VDDH |
| cm_ratio | sf | drive5 tpLH | 1097 ps | at most 500 ps |
| cm_ratio | sf | drive5 tpHL | 1081 ps | at most 500 ps |
| cm_ratio | sf | drive5 \|tpLH - tpHL\| | 15.56 ps | at most 10 ps |
| cm_ratio | sf | drive20 tpLH | 1136 ps | at most 500 ps |
| cm_ratio | sf | drive20 tpHL | 1123 ps | at most 500 ps |
| cm_ratio | sf | drive20 \|tpLH - tpHL\| | 13.27 ps | at most 10 ps |
| cm_ratio | sf | fast5 tpLH | 1083 ps | at most 500 ps |
| cm_ratio | sf | fast5 tpHL | 1070 ps | at most 500 ps |
| cm_ratio | sf | fast5 \|tpLH - tpHL\| | 12.88 ps | at most 10 ps |
| cm_ratio | sf | fast20 tpLH | 1123 ps | at most 500 ps |
| cm_ratio | sf | fast20 tpHL | 1112 ps | at most 500 ps |
| cm_ratio | sf | fast20 \|tpLH - tpHL\| | 10.66 ps | at most 10 ps |
| cm_ratio | sf | slow5 tpLH | 1145 ps | at most 500 ps |
| cm_ratio | sf | slow5 tpHL | 1139 ps | at most 500 ps |
| cm_ratio | sf | slow20 tpLH | 1184 ps | at most 500 ps |
| cm_ratio | sf | slow20 tpHL | 1181 ps | at most 500 ps |
| cm_ratio | sf | distortion 500 MHz | 1.003 % | at most 1 % |
| cm_ratio | sf | tpLH change over VDDH +-0.1 V | 3.56 ps | at most 3 ps |
| cm_ratio | sf | X, VDDH ramp, 1 us, VDD off | 33.87 % of VDDH | at most 10 % of VDDH |
| cm_ratio | sf | X, VDDH ramp, 100 us, VDD off | 37.14 % of VDDH | at most 10 % of VDDH |
| cm_ratio | fs | drive5 tpLH | 1080 ps | at most 500 ps |
| cm_ratio | fs | drive5 tpHL | 1078 ps | at most 500 ps |
| cm_ratio | fs | drive20 tpLH | 1120 ps | at most 500 ps |
| cm_ratio | fs | drive20 tpHL | 1117 ps | at most 500 ps |
| cm_ratio | fs | fast5 tpLH | 1062 ps | at most 500 ps |
| cm_ratio | fs | fast5 tpHL | 1070 ps | at most 500 ps |
| cm_ratio | fs | fast20 tpLH | 1102 ps | at most 500 ps |
| cm_ratio | fs | fast20 tpHL | 1109 ps | at most 500 ps |
| cm_ratio | fs | slow5 tpLH | 1126 ps | at most 500 ps |
| cm_ratio | fs | slow5 tpHL | 1134 ps | at most 500 ps |
| cm_ratio | fs | slow20 tpLH | 1166 ps | at most 500 ps |
| cm_ratio | fs | slow20 tpHL | 1173 ps | at most 500 ps |
| cm_ratio | fs | tpLH change over VDDH +-0.1 V | 3.606 ps | at most 3 ps |
| cm_ratio | fs | X, VDDH ramp, 1 us, VDD off | 34.5 % of VDDH | at most 10 % of VDDH |
| cm_ratio | fs | X, VDDH ramp, 100 us, VDD off | 35.51 % of VDDH | at most 10 % of VDDH |
| cm_flat | tt | drive5 tpLH | 1017 ps | at most 500 ps |
| cm_flat | tt | drive5 tpHL | 1011 ps | at most 500 ps |
| cm_flat | tt | drive20 tpLH | 1057 ps | at most 500 ps |
| cm_flat | tt | drive20 tpHL | 1051 ps | at most 500 ps |
| cm_flat | tt | fast5 tpLH | 1001 ps | at most 500 ps |
| cm_flat | tt | fast5 tpHL | 1001 ps | at most 500 ps |
| cm_flat | tt | fast20 tpLH | 1041 ps | at most 500 ps |
| cm_flat | tt | fast20 tpHL | 1042 ps | at most 500 ps |
| cm_flat | tt | slow5 tpLH | 1064 ps | at most 500 ps |
| cm_flat | tt | slow5 tpHL | 1065 ps | at most 500 ps |
| cm_flat | tt | slow20 tpLH | 1103 ps | at most 500 ps |
| cm_flat | tt | slow20 tpHL | 1105 ps | at most 500 ps |
| cm_flat | tt | tpLH change over VDDH +-0.1 V | 39.83 ps | at most 3 ps |
| cm_flat | tt | tpHL change over VDDH +-0.1 V | 36.81 ps | at most 3 ps |
| cm_flat | tt | swing | 0.9961 V | at least 1.05 V |
| cm_flat | tt | X, VDDH ramp, 1 us, VDD off | 34.19 % of VDDH | at most 10 % of VDDH |
| cm_flat | tt | X, VDDH ramp, 100 us, VDD off | 36.04 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_hot | drive5 tpLH | 1551 ps | at most 500 ps |
| cm_flat | ss_hot | drive5 tpHL | 1536 ps | at most 500 ps |
| cm_flat | ss_hot | drive5 \|tpLH - tpHL\| | 15.59 ps | at most 10 ps |
| cm_flat | ss_hot | drive20 tpLH | 1612 ps | at most 500 ps |
| cm_flat | ss_hot | drive20 tpHL | 1597 ps | at most 500 ps |
| cm_flat | ss_hot | drive20 \|tpLH - tpHL\| | 14.37 ps | at most 10 ps |
| cm_flat | ss_hot | fast5 tpLH | 1522 ps | at most 500 ps |
| cm_flat | ss_hot | fast5 tpHL | 1516 ps | at most 500 ps |
| cm_flat | ss_hot | fast20 tpLH | 1583 ps | at most 500 ps |
| cm_flat | ss_hot | fast20 tpHL | 1578 ps | at most 500 ps |
| cm_flat | ss_hot | slow5 tpLH | 1594 ps | at most 500 ps |
| cm_flat | ss_hot | slow5 tpHL | 1590 ps | at most 500 ps |
| cm_flat | ss_hot | slow20 tpLH | 1654 ps | at most 500 ps |
| cm_flat | ss_hot | slow20 tpHL | 1651 ps | at most 500 ps |
| cm_flat | ss_hot | tpLH change over VDDH +-0.1 V | 62.2 ps | at most 3 ps |
| cm_flat | ss_hot | tpHL change over VDDH +-0.1 V | 55.75 ps | at most 3 ps |
| cm_flat | ss_hot | swing | 1.048 V | at least 1.05 V |
| cm_flat | ss_hot | tail VDS - vdss | -0.001437 V | at least 0 V |
| cm_flat | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.39 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold | drive5 tpLH | 1307 ps | at most 500 ps |
| cm_flat | ss_cold | drive5 tpHL | 1303 ps | at most 500 ps |
| cm_flat | ss_cold | drive20 tpLH | 1346 ps | at most 500 ps |
| cm_flat | ss_cold | drive20 tpHL | 1344 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 tpLH | 1271 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 tpHL | 1282 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 \|tpLH - tpHL\| | 11.16 ps | at most 10 ps |
| cm_flat | ss_cold | fast20 tpLH | 1309 ps | at most 500 ps |
| cm_flat | ss_cold | fast20 tpHL | 1323 ps | at most 500 ps |
| cm_flat | ss_cold | fast20 \|tpLH - tpHL\| | 13.47 ps | at most 10 ps |
| cm_flat | ss_cold | slow5 tpLH | 1361 ps | at most 500 ps |
| cm_flat | ss_cold | slow5 tpHL | 1373 ps | at most 500 ps |
| cm_flat | ss_cold | slow5 \|tpLH - tpHL\| | 11.7 ps | at most 10 ps |
| cm_flat | ss_cold | slow20 tpLH | 1399 ps | at most 500 ps |
| cm_flat | ss_cold | slow20 tpHL | 1413 ps | at most 500 ps |
| cm_flat | ss_cold | slow20 \|tpLH - tpHL\| | 14 ps | at most 10 ps |
| cm_flat | ss_cold | tpLH change over VDDH +-0.1 V | 52.08 ps | at most 3 ps |
| cm_flat | ss_cold | tpHL change over VDDH +-0.1 V | 46.26 ps | at most 3 ps |
| cm_flat | ss_cold | swing | 0.916 V | at least 1.05 V |
| cm_flat | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.7 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.3 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold_hv | drive5 tpLH | 1242 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive5 tpHL | 1245 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive20 tpLH | 1278 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive20 tpHL | 1284 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 tpLH | 1205 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 tpHL | 1224 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 \|tpLH - tpHL\| | 18.8 ps | at most 10 ps |
| cm_flat | ss_cold_hv | fast20 tpLH | 1241 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast20 tpHL | 1262 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast20 \|tpLH - tpHL\| | 20.89 ps | at most 10 ps |
| cm_flat | ss_cold_hv | slow5 tpLH | 1295 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow5 tpHL | 1314 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow5 \|tpLH - tpHL\| | 19.38 ps | at most 10 ps |
| cm_flat | ss_cold_hv | slow20 tpLH | 1332 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow20 tpHL | 1353 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow20 \|tpLH - tpHL\| | 21.44 ps | at most 10 ps |
| cm_flat | ss_cold_hv | distortion 500 MHz | 1.785 % | at most 1 % |
| cm_flat | ss_cold_hv | distortion 100 MHz | 0.2805 % | at most 0.2 % |
| cm_flat | ss_cold_hv | tpLH change over VDDH +-0.1 V | 38.86 ps | at most 3 ps |
| cm_flat | ss_cold_hv | tpHL change over VDDH +-0.1 V | 34.89 ps | at most 3 ps |
| cm_flat | ss_cold_hv | swing | 0.9138 V | at least 1.05 V |
| cm_flat | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.67 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.19 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_cold | drive5 tpLH | 733.7 ps | at most 500 ps |
| cm_flat | ff_cold | drive5 tpHL | 733.6 ps | at most 500 ps |
| cm_flat | ff_cold | drive20 tpLH | 764.2 ps | at most 500 ps |
| cm_flat | ff_cold | drive20 tpHL | 764.1 ps | at most 500 ps |
| cm_flat | ff_cold | fast5 tpLH | 726.1 ps | at most 500 ps |
| cm_flat | ff_cold | fast5 tpHL | 729.9 ps | at most 500 ps |
| cm_flat | ff_cold | fast20 tpLH | 756.5 ps | at most 500 ps |
| cm_flat | ff_cold | fast20 tpHL | 759.7 ps | at most 500 ps |
| cm_flat | ff_cold | slow5 tpLH | 771.1 ps | at most 500 ps |
| cm_flat | ff_cold | slow5 tpHL | 772.6 ps | at most 500 ps |
| cm_flat | ff_cold | slow20 tpLH | 801.7 ps | at most 500 ps |
| cm_flat | ff_cold | slow20 tpHL | 803.1 ps | at most 500 ps |
| cm_flat | ff_cold | tpLH change over VDDH +-0.1 V | 30.46 ps | at most 3 ps |
| cm_flat | ff_cold | tpHL change over VDDH +-0.1 V | 28.03 ps | at most 3 ps |
| cm_flat | ff_cold | swing | 0.9085 V | at least 1.05 V |
| cm_flat | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.94 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_hot | drive5 tpLH | 942.7 ps | at most 500 ps |
| cm_flat | ff_hot | drive5 tpHL | 947.3 ps | at most 500 ps |
| cm_flat | ff_hot | drive20 tpLH | 991.8 ps | at most 500 ps |
| cm_flat | ff_hot | drive20 tpHL | 993.4 ps | at most 500 ps |
| cm_flat | ff_hot | fast5 tpLH | 935.2 ps | at most 500 ps |
| cm_flat | ff_hot | fast5 tpHL | 941.3 ps | at most 500 ps |
| cm_flat | ff_hot | fast20 tpLH | 984.3 ps | at most 500 ps |
| cm_flat | ff_hot | fast20 tpHL | 987.3 ps | at most 500 ps |
| cm_flat | ff_hot | slow5 tpLH | 971 ps | at most 500 ps |
| cm_flat | ff_hot | slow5 tpHL | 976.9 ps | at most 500 ps |
| cm_flat | ff_hot | slow20 tpLH | 1020 ps | at most 500 ps |
| cm_flat | ff_hot | slow20 tpHL | 1023 ps | at most 500 ps |
| cm_flat | ff_hot | distortion 500 MHz | 1.013 % | at most 1 % |
| cm_flat | ff_hot | tpLH change over VDDH +-0.1 V | 36.45 ps | at most 3 ps |
| cm_flat | ff_hot | tpHL change over VDDH +-0.1 V | 32.84 ps | at most 3 ps |
| cm_flat | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.98 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_low_cold | drive5 tpLH | 785.6 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive5 tpHL | 781.8 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive20 tpLH | 817.5 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive20 tpHL | 813.1 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast5 tpLH | 778 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast5 tpHL | 777.4 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast20 tpLH | 810 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast20 tpHL | 809.1 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow5 tpLH | 823 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow5 tpHL | 820.8 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow20 tpLH | 854.7 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow20 tpHL | 852.2 ps | at most 500 ps |
| cm_flat | ff_low_cold | tpLH change over VDDH +-0.1 V | 42 ps | at most 3 ps |
| cm_flat | ff_low_cold | tpHL change over VDDH +-0.1 V | 38.79 ps | at most 3 ps |
| cm_flat | ff_low_cold | swing | 0.8984 V | at least 1.05 V |
| cm_flat | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.48 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_low_hot | drive5 tpLH | 1002 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive5 tpHL | 1001 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive20 tpLH | 1055 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive20 tpHL | 1050 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast5 tpLH | 994.7 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast5 tpHL | 995.1 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast20 tpLH | 1047 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast20 tpHL | 1044 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow5 tpLH | 1030 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow5 tpHL | 1031 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow20 tpLH | 1083 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow20 tpHL | 1080 ps | at most 500 ps |
| cm_flat | ff_low_hot | tpLH change over VDDH +-0.1 V | 47.88 ps | at most 3 ps |
| cm_flat | ff_low_hot | tpHL change over VDDH +-0.1 V | 43.79 ps | at most 3 ps |
| cm_flat | ff_low_hot | swing | 1.044 V | at least 1.05 V |
| cm_flat | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.43 % of VDDH | at most 10 % of VDDH |
| cm_flat | sf | drive5 tpLH | 997.2 ps | at most 500 ps |
| cm_flat | sf | drive5 tpHL | 984 ps | at most 500 ps |
| cm_flat | sf | drive5 \|tpLH - tpHL\| | 13.19 ps | at most 10 ps |
| cm_flat | sf | drive20 tpLH | 1037 ps | at most 500 ps |
| cm_flat | sf | drive20 tpHL | 1026 ps | at most 500 ps |
| cm_flat | sf | drive20 \|tpLH - tpHL\| | 11.19 ps | at most 10 ps |
| cm_flat | sf | fast5 tpLH | 983.8 ps | at most 500 ps |
| cm_flat | sf | fast5 tpHL | 973.2 ps | at most 500 ps |
| cm_flat | sf | fast5 \|tpLH - tpHL\| | 10.57 ps | at most 10 ps |
| cm_flat | sf | fast20 tpLH | 1023 ps | at most 500 ps |
| cm_flat | sf | fast20 tpHL | 1015 ps | at most 500 ps |
| cm_flat | sf | slow5 tpLH | 1046 ps | at most 500 ps |
| cm_flat | sf | slow5 tpHL | 1042 ps | at most 500 ps |
| cm_flat | sf | slow20 tpLH | 1085 ps | at most 500 ps |
| cm_flat | sf | slow20 tpHL | 1084 ps | at most 500 ps |
| cm_flat | sf | distortion 100 MHz | 0.203 % | at most 0.2 % |
| cm_flat | sf | tpLH change over VDDH +-0.1 V | 37.06 ps | at most 3 ps |
| cm_flat | sf | tpHL change over VDDH +-0.1 V | 33.78 ps | at most 3 ps |
| cm_flat | sf | swing | 0.9568 V | at least 1.05 V |
| cm_flat | sf | X, VDDH ramp, 1 us, VDD off | 33.88 % of VDDH | at most 10 % of VDDH |
| cm_flat | sf | X, VDDH ramp, 100 us, VDD off | 37.18 % of VDDH | at most 10 % of VDDH |
| cm_flat | fs | drive5 tpLH | 1023 ps | at most 500 ps |
| cm_flat | fs | drive5 tpHL | 1024 ps | at most 500 ps |
| cm_flat | fs | drive20 tpLH | 1063 ps | at most 500 ps |
| cm_flat | fs | drive20 tpHL | 1063 ps | at most 500 ps |
| cm_flat | fs | fast5 tpLH | 1004 ps | at most 500 ps |
| cm_flat | fs | fast5 tpHL | 1016 ps | at most 500 ps |
| cm_flat | fs | fast5 \|tpLH - tpHL\| | 11.46 ps | at most 10 ps |
| cm_flat | fs | fast20 tpLH | 1045 ps | at most 500 ps |
| cm_flat | fs | fast20 tpHL | 1054 ps | at most 500 ps |
| cm_flat | fs | slow5 tpLH | 1069 ps | at most 500 ps |
| cm_flat | fs | slow5 tpHL | 1080 ps | at most 500 ps |
| cm_flat | fs | slow5 \|tpLH - tpHL\| | 11.07 ps | at most 10 ps |
| cm_flat | fs | slow20 tpLH | 1109 ps | at most 500 ps |
| cm_flat | fs | slow20 tpHL | 1119 ps | at most 500 ps |
| cm_flat | fs | tpLH change over VDDH +-0.1 V | 42.4 ps | at most 3 ps |
| cm_flat | fs | tpHL change over VDDH +-0.1 V | 39.02 ps | at most 3 ps |
| cm_flat | fs | swing | 1.038 V | at least 1.05 V |
| cm_flat | fs | X, VDDH ramp, 1 us, VDD off | 34.48 % of VDDH | at most 10 % of VDDH |
| cm_flat | fs | X, VDDH ramp, 100 us, VDD off | 35.47 % of VDDH | at most 10 % of VDDH |
| cm_matched | tt | drive5 tpLH | 1110 ps | at most 500 ps |
| cm_matched | tt | drive5 tpHL | 1104 ps | at most 500 ps |
| cm_matched | tt | drive20 tpLH | 1150 ps | at most 500 ps |
| cm_matched | tt | drive20 tpHL | 1144 ps | at most 500 ps |
| cm_matched | tt | fast5 tpLH | 1094 ps | at most 500 ps |
| cm_matched | tt | fast5 tpHL | 1095 ps | at most 500 ps |
| cm_matched | tt | fast20 tpLH | 1134 ps | at most 500 ps |
| cm_matched | tt | fast20 tpHL | 1135 ps | at most 500 ps |
| cm_matched | tt | slow5 tpLH | 1156 ps | at most 500 ps |
| cm_matched | tt | slow5 tpHL | 1157 ps | at most 500 ps |
| cm_matched | tt | slow20 tpLH | 1196 ps | at most 500 ps |
| cm_matched | tt | slow20 tpHL | 1197 ps | at most 500 ps |
| cm_matched | tt | swing | 0.9448 V | at least 1.05 V |
| cm_matched | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_matched | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_hot | drive5 tpLH | 1762 ps | at most 500 ps |
| cm_matched | ss_hot | drive5 tpHL | 1746 ps | at most 500 ps |
| cm_matched | ss_hot | drive5 \|tpLH - tpHL\| | 16.79 ps | at most 10 ps |
| cm_matched | ss_hot | drive20 tpLH | 1824 ps | at most 500 ps |
| cm_matched | ss_hot | drive20 tpHL | 1808 ps | at most 500 ps |
| cm_matched | ss_hot | drive20 \|tpLH - tpHL\| | 16.14 ps | at most 10 ps |
| cm_matched | ss_hot | fast5 tpLH | 1733 ps | at most 500 ps |
| cm_matched | ss_hot | fast5 tpHL | 1726 ps | at most 500 ps |
| cm_matched | ss_hot | fast20 tpLH | 1795 ps | at most 500 ps |
| cm_matched | ss_hot | fast20 tpHL | 1788 ps | at most 500 ps |
| cm_matched | ss_hot | slow5 tpLH | 1805 ps | at most 500 ps |
| cm_matched | ss_hot | slow5 tpHL | 1800 ps | at most 500 ps |
| cm_matched | ss_hot | slow20 tpLH | 1866 ps | at most 500 ps |
| cm_matched | ss_hot | slow20 tpHL | 1862 ps | at most 500 ps |
| cm_matched | ss_hot | tpLH change over VDDH +-0.1 V | 7.456 ps | at most 3 ps |
| cm_matched | ss_hot | swing | 0.9755 V | at least 1.05 V |
| cm_matched | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold | drive5 tpLH | 1503 ps | at most 500 ps |
| cm_matched | ss_cold | drive5 tpHL | 1495 ps | at most 500 ps |
| cm_matched | ss_cold | drive20 tpLH | 1542 ps | at most 500 ps |
| cm_matched | ss_cold | drive20 tpHL | 1535 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 tpLH | 1466 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 tpHL | 1474 ps | at most 500 ps |
| cm_matched | ss_cold | fast20 tpLH | 1506 ps | at most 500 ps |
| cm_matched | ss_cold | fast20 tpHL | 1514 ps | at most 500 ps |
| cm_matched | ss_cold | slow5 tpLH | 1556 ps | at most 500 ps |
| cm_matched | ss_cold | slow5 tpHL | 1565 ps | at most 500 ps |
| cm_matched | ss_cold | slow20 tpLH | 1596 ps | at most 500 ps |
| cm_matched | ss_cold | slow20 tpHL | 1605 ps | at most 500 ps |
| cm_matched | ss_cold | swing | 0.8368 V | at least 1.05 V |
| cm_matched | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold_hv | drive5 tpLH | 1504 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive5 tpHL | 1501 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive20 tpLH | 1541 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive20 tpHL | 1540 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 tpLH | 1467 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 tpHL | 1480 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 \|tpLH - tpHL\| | 12.51 ps | at most 10 ps |
| cm_matched | ss_cold_hv | fast20 tpLH | 1505 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast20 tpHL | 1518 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast20 \|tpLH - tpHL\| | 13.53 ps | at most 10 ps |
| cm_matched | ss_cold_hv | slow5 tpLH | 1557 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow5 tpHL | 1571 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow5 \|tpLH - tpHL\| | 13.06 ps | at most 10 ps |
| cm_matched | ss_cold_hv | slow20 tpLH | 1595 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow20 tpHL | 1609 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow20 \|tpLH - tpHL\| | 14.11 ps | at most 10 ps |
| cm_matched | ss_cold_hv | distortion 500 MHz | 1.417 % | at most 1 % |
| cm_matched | ss_cold_hv | tpHL change over VDDH +-0.1 V | 4.381 ps | at most 3 ps |
| cm_matched | ss_cold_hv | swing | 0.8362 V | at least 1.05 V |
| cm_matched | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_cold | drive5 tpLH | 723.7 ps | at most 500 ps |
| cm_matched | ff_cold | drive5 tpHL | 723.7 ps | at most 500 ps |
| cm_matched | ff_cold | drive20 tpLH | 753.5 ps | at most 500 ps |
| cm_matched | ff_cold | drive20 tpHL | 753.4 ps | at most 500 ps |
| cm_matched | ff_cold | fast5 tpLH | 716.2 ps | at most 500 ps |
| cm_matched | ff_cold | fast5 tpHL | 718.9 ps | at most 500 ps |
| cm_matched | ff_cold | fast20 tpLH | 746.2 ps | at most 500 ps |
| cm_matched | ff_cold | fast20 tpHL | 749.1 ps | at most 500 ps |
| cm_matched | ff_cold | slow5 tpLH | 761 ps | at most 500 ps |
| cm_matched | ff_cold | slow5 tpHL | 762.7 ps | at most 500 ps |
| cm_matched | ff_cold | slow20 tpLH | 790.8 ps | at most 500 ps |
| cm_matched | ff_cold | slow20 tpHL | 792.4 ps | at most 500 ps |
| cm_matched | ff_cold | swing | 0.8898 V | at least 1.05 V |
| cm_matched | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_hot | drive5 tpLH | 956.5 ps | at most 500 ps |
| cm_matched | ff_hot | drive5 tpHL | 960.1 ps | at most 500 ps |
| cm_matched | ff_hot | drive20 tpLH | 1005 ps | at most 500 ps |
| cm_matched | ff_hot | drive20 tpHL | 1006 ps | at most 500 ps |
| cm_matched | ff_hot | fast5 tpLH | 948.9 ps | at most 500 ps |
| cm_matched | ff_hot | fast5 tpHL | 954.1 ps | at most 500 ps |
| cm_matched | ff_hot | fast20 tpLH | 997.6 ps | at most 500 ps |
| cm_matched | ff_hot | fast20 tpHL | 1000 ps | at most 500 ps |
| cm_matched | ff_hot | slow5 tpLH | 984.7 ps | at most 500 ps |
| cm_matched | ff_hot | slow5 tpHL | 989 ps | at most 500 ps |
| cm_matched | ff_hot | slow20 tpLH | 1034 ps | at most 500 ps |
| cm_matched | ff_hot | slow20 tpHL | 1035 ps | at most 500 ps |
| cm_matched | ff_hot | tpLH change over VDDH +-0.1 V | 4.991 ps | at most 3 ps |
| cm_matched | ff_hot | pair VDS - vdss | -0.072 V | at least 0 V |
| cm_matched | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_low_cold | drive5 tpLH | 726.8 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive5 tpHL | 722.5 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive20 tpLH | 758.5 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive20 tpHL | 753.8 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast5 tpLH | 719.3 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast5 tpHL | 718.2 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast20 tpLH | 751.1 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast20 tpHL | 749.9 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow5 tpLH | 764.4 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow5 tpHL | 761.5 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow20 tpLH | 795.7 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow20 tpHL | 792.8 ps | at most 500 ps |
| cm_matched | ff_low_cold | tpLH change over VDDH +-0.1 V | 6.523 ps | at most 3 ps |
| cm_matched | ff_low_cold | tpHL change over VDDH +-0.1 V | 3.504 ps | at most 3 ps |
| cm_matched | ff_low_cold | swing | 0.89 V | at least 1.05 V |
| cm_matched | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_low_hot | drive5 tpLH | 963.9 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive5 tpHL | 963.1 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive20 tpLH | 1016 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive20 tpHL | 1012 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast5 tpLH | 956.4 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast5 tpHL | 957.1 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast20 tpLH | 1008 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast20 tpHL | 1006 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow5 tpLH | 992.3 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow5 tpHL | 992 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow20 tpLH | 1044 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow20 tpHL | 1042 ps | at most 500 ps |
| cm_matched | ff_low_hot | tpLH change over VDDH +-0.1 V | 9.5 ps | at most 3 ps |
| cm_matched | ff_low_hot | tpHL change over VDDH +-0.1 V | 6.649 ps | at most 3 ps |
| cm_matched | ff_low_hot | pair VDS - vdss | -0.09922 V | at least 0 V |
| cm_matched | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_matched | sf | drive5 tpLH | 1104 ps | at most 500 ps |
| cm_matched | sf | drive5 tpHL | 1092 ps | at most 500 ps |
| cm_matched | sf | drive5 \|tpLH - tpHL\| | 11.97 ps | at most 10 ps |
| cm_matched | sf | drive20 tpLH | 1144 ps | at most 500 ps |
| cm_matched | sf | drive20 tpHL | 1134 ps | at most 500 ps |
| cm_matched | sf | drive20 \|tpLH - tpHL\| | 10.05 ps | at most 10 ps |
| cm_matched | sf | fast5 tpLH | 1091 ps | at most 500 ps |
| cm_matched | sf | fast5 tpHL | 1081 ps | at most 500 ps |
| cm_matched | sf | fast20 tpLH | 1131 ps | at most 500 ps |
| cm_matched | sf | fast20 tpHL | 1123 ps | at most 500 ps |
| cm_matched | sf | slow5 tpLH | 1152 ps | at most 500 ps |
| cm_matched | sf | slow5 tpHL | 1150 ps | at most 500 ps |
| cm_matched | sf | slow20 tpLH | 1192 ps | at most 500 ps |
| cm_matched | sf | slow20 tpHL | 1192 ps | at most 500 ps |
| cm_matched | sf | distortion 500 MHz | 1.034 % | at most 1 % |
| cm_matched | sf | swing | 0.892 V | at least 1.05 V |
| cm_matched | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_matched | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_matched | fs | drive5 tpLH | 1100 ps | at most 500 ps |
| cm_matched | fs | drive5 tpHL | 1101 ps | at most 500 ps |
| cm_matched | fs | drive20 tpLH | 1141 ps | at most 500 ps |
| cm_matched | fs | drive20 tpHL | 1140 ps | at most 500 ps |
| cm_matched | fs | fast5 tpLH | 1082 ps | at most 500 ps |
| cm_matched | fs | fast5 tpHL | 1093 ps | at most 500 ps |
| cm_matched | fs | fast5 \|tpLH - tpHL\| | 10.55 ps | at most 10 ps |
| cm_matched | fs | fast20 tpLH | 1123 ps | at most 500 ps |
| cm_matched | fs | fast20 tpHL | 1132 ps | at most 500 ps |
| cm_matched | fs | slow5 tpLH | 1147 ps | at most 500 ps |
| cm_matched | fs | slow5 tpHL | 1157 ps | at most 500 ps |
| cm_matched | fs | slow20 tpLH | 1187 ps | at most 500 ps |
| cm_matched | fs | slow20 tpHL | 1196 ps | at most 500 ps |
| cm_matched | fs | swing | 0.999 V | at least 1.05 V |
| cm_matched | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_matched | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | tt | drive5 tpLH | 1064 ps | at most 500 ps |
| cm_matched_ratio | tt | drive5 tpHL | 1057 ps | at most 500 ps |
| cm_matched_ratio | tt | drive20 tpLH | 1104 ps | at most 500 ps |
| cm_matched_ratio | tt | drive20 tpHL | 1097 ps | at most 500 ps |
| cm_matched_ratio | tt | fast5 tpLH | 1048 ps | at most 500 ps |
| cm_matched_ratio | tt | fast5 tpHL | 1048 ps | at most 500 ps |
| cm_matched_ratio | tt | fast20 tpLH | 1088 ps | at most 500 ps |
| cm_matched_ratio | tt | fast20 tpHL | 1088 ps | at most 500 ps |
| cm_matched_ratio | tt | slow5 tpLH | 1110 ps | at most 500 ps |
| cm_matched_ratio | tt | slow5 tpHL | 1111 ps | at most 500 ps |
| cm_matched_ratio | tt | slow20 tpLH | 1150 ps | at most 500 ps |
| cm_matched_ratio | tt | slow20 tpHL | 1151 ps | at most 500 ps |
| cm_matched_ratio | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_hot | drive5 tpLH | 1695 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive5 tpHL | 1678 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive5 \|tpLH - tpHL\| | 17.36 ps | at most 10 ps |
| cm_matched_ratio | ss_hot | drive20 tpLH | 1756 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive20 tpHL | 1740 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive20 \|tpLH - tpHL\| | 16.16 ps | at most 10 ps |
| cm_matched_ratio | ss_hot | fast5 tpLH | 1666 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast5 tpHL | 1658 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast20 tpLH | 1727 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast20 tpHL | 1720 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow5 tpLH | 1738 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow5 tpHL | 1732 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow20 tpLH | 1798 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow20 tpHL | 1794 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | tpLH change over VDDH +-0.1 V | 8.519 ps | at most 3 ps |
| cm_matched_ratio | ss_hot | tpHL change over VDDH +-0.1 V | 4.004 ps | at most 3 ps |
| cm_matched_ratio | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold | drive5 tpLH | 1444 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive5 tpHL | 1436 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive20 tpLH | 1483 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive20 tpHL | 1477 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 tpLH | 1408 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 tpHL | 1415 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast20 tpLH | 1446 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast20 tpHL | 1455 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow5 tpLH | 1498 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow5 tpHL | 1506 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow20 tpLH | 1536 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow20 tpHL | 1546 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | tpLH change over VDDH +-0.1 V | 3.108 ps | at most 3 ps |
| cm_matched_ratio | ss_cold | swing | 0.9411 V | at least 1.05 V |
| cm_matched_ratio | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold_hv | drive5 tpLH | 1444 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive5 tpHL | 1441 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive20 tpLH | 1481 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive20 tpHL | 1480 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 tpLH | 1407 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 tpHL | 1420 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 \|tpLH - tpHL\| | 12.42 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | fast20 tpLH | 1444 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast20 tpHL | 1458 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast20 \|tpLH - tpHL\| | 13.97 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | slow5 tpLH | 1497 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow5 tpHL | 1510 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow5 \|tpLH - tpHL\| | 12.97 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | slow20 tpLH | 1534 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow20 tpHL | 1549 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow20 \|tpLH - tpHL\| | 14.55 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | distortion 500 MHz | 1.263 % | at most 1 % |
| cm_matched_ratio | ss_cold_hv | distortion 100 MHz | 0.2103 % | at most 0.2 % |
| cm_matched_ratio | ss_cold_hv | tpHL change over VDDH +-0.1 V | 3.089 ps | at most 3 ps |
| cm_matched_ratio | ss_cold_hv | swing | 0.9405 V | at least 1.05 V |
| cm_matched_ratio | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_cold | drive5 tpLH | 691.3 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive5 tpHL | 690.8 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive20 tpLH | 721.4 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive20 tpHL | 721 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast5 tpLH | 683.9 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast5 tpHL | 686.5 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast20 tpLH | 714 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast20 tpHL | 716.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow5 tpLH | 728.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow5 tpHL | 730 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow20 tpLH | 758.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow20 tpHL | 760.1 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | swing | 1.031 V | at least 1.05 V |
| cm_matched_ratio | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_hot | drive5 tpLH | 918.1 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive5 tpHL | 925.7 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive20 tpLH | 966.5 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive20 tpHL | 971.5 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast5 tpLH | 910.6 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast5 tpHL | 919.7 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast20 tpLH | 958.9 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast20 tpHL | 965.5 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow5 tpLH | 946.4 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow5 tpHL | 954.8 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow20 tpLH | 994.9 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow20 tpHL | 1001 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | distortion 500 MHz | 2.326 % | at most 1 % |
| cm_matched_ratio | ff_hot | tpLH change over VDDH +-0.1 V | 5.857 ps | at most 3 ps |
| cm_matched_ratio | ff_hot | tpHL change over VDDH +-0.1 V | 4.864 ps | at most 3 ps |
| cm_matched_ratio | ff_hot | pair VDS - vdss | -0.07795 V | at least 0 V |
| cm_matched_ratio | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_low_cold | drive5 tpLH | 695.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive5 tpHL | 691.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive20 tpLH | 726.8 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive20 tpHL | 723.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast5 tpLH | 688.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast5 tpHL | 686.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast20 tpLH | 719.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast20 tpHL | 718.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow5 tpLH | 732.5 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow5 tpHL | 730.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow20 tpLH | 764.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow20 tpHL | 762.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | tpLH change over VDDH +-0.1 V | 6.886 ps | at most 3 ps |
| cm_matched_ratio | ff_low_cold | tpHL change over VDDH +-0.1 V | 4.187 ps | at most 3 ps |
| cm_matched_ratio | ff_low_cold | swing | 1.031 V | at least 1.05 V |
| cm_matched_ratio | ff_low_cold | cascode VDS - vdss | -0.01202 V | at least 0 V |
| cm_matched_ratio | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_low_hot | drive5 tpLH | 926 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive5 tpHL | 932.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive20 tpLH | 977.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive20 tpHL | 981.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast5 tpLH | 918.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast5 tpHL | 926.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast20 tpLH | 970.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast20 tpHL | 975.8 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow5 tpLH | 954.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow5 tpHL | 961.7 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow20 tpLH | 1006 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow20 tpHL | 1011 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | distortion 500 MHz | 2.438 % | at most 1 % |
| cm_matched_ratio | ff_low_hot | tpLH change over VDDH +-0.1 V | 9.133 ps | at most 3 ps |
| cm_matched_ratio | ff_low_hot | tpHL change over VDDH +-0.1 V | 8.51 ps | at most 3 ps |
| cm_matched_ratio | ff_low_hot | pair VDS - vdss | -0.1163 V | at least 0 V |
| cm_matched_ratio | ff_low_hot | cascode VDS - vdss | -0.04745 V | at least 0 V |
| cm_matched_ratio | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | sf | drive5 tpLH | 1057 ps | at most 500 ps |
| cm_matched_ratio | sf | drive5 tpHL | 1045 ps | at most 500 ps |
| cm_matched_ratio | sf | drive5 \|tpLH - tpHL\| | 12.26 ps | at most 10 ps |
| cm_matched_ratio | sf | drive20 tpLH | 1097 ps | at most 500 ps |
| cm_matched_ratio | sf | drive20 tpHL | 1086 ps | at most 500 ps |
| cm_matched_ratio | sf | drive20 \|tpLH - tpHL\| | 10.27 ps | at most 10 ps |
| cm_matched_ratio | sf | fast5 tpLH | 1044 ps | at most 500 ps |
| cm_matched_ratio | sf | fast5 tpHL | 1034 ps | at most 500 ps |
| cm_matched_ratio | sf | fast20 tpLH | 1083 ps | at most 500 ps |
| cm_matched_ratio | sf | fast20 tpHL | 1076 ps | at most 500 ps |
| cm_matched_ratio | sf | slow5 tpLH | 1105 ps | at most 500 ps |
| cm_matched_ratio | sf | slow5 tpHL | 1103 ps | at most 500 ps |
| cm_matched_ratio | sf | slow20 tpLH | 1145 ps | at most 500 ps |
| cm_matched_ratio | sf | slow20 tpHL | 1145 ps | at most 500 ps |
| cm_matched_ratio | sf | swing | 1.02 V | at least 1.05 V |
| cm_matched_ratio | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | fs | drive5 tpLH | 1055 ps | at most 500 ps |
| cm_matched_ratio | fs | drive5 tpHL | 1056 ps | at most 500 ps |
| cm_matched_ratio | fs | drive20 tpLH | 1096 ps | at most 500 ps |
| cm_matched_ratio | fs | drive20 tpHL | 1095 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 tpLH | 1038 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 tpHL | 1048 ps | at most 500 ps |
| cm_matched_ratio | fs | fast20 tpLH | 1078 ps | at most 500 ps |
| cm_matched_ratio | fs | fast20 tpHL | 1086 ps | at most 500 ps |
| cm_matched_ratio | fs | slow5 tpLH | 1102 ps | at most 500 ps |
| cm_matched_ratio | fs | slow5 tpHL | 1112 ps | at most 500 ps |
| cm_matched_ratio | fs | slow20 tpLH | 1142 ps | at most 500 ps |
| cm_matched_ratio | fs | slow20 tpHL | 1150 ps | at most 500 ps |
| cm_matched_ratio | fs | tpLH change over VDDH +-0.1 V | 3.008 ps | at most 3 ps |
| cm_matched_ratio | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | tt | drive5 tpLH | 1091 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive5 tpHL | 1084 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive20 tpLH | 1131 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive20 tpHL | 1124 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast5 tpLH | 1076 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast5 tpHL | 1075 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast20 tpLH | 1115 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast20 tpHL | 1115 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow5 tpLH | 1137 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow5 tpHL | 1138 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow20 tpLH | 1177 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow20 tpHL | 1178 ps | at most 500 ps |
| cm_matched_ratio_en | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_hot | drive5 tpLH | 1744 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive5 tpHL | 1725 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive5 \|tpLH - tpHL\| | 19.07 ps | at most 10 ps |
| cm_matched_ratio_en | ss_hot | drive20 tpLH | 1805 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive20 tpHL | 1786 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive20 \|tpLH - tpHL\| | 18.16 ps | at most 10 ps |
| cm_matched_ratio_en | ss_hot | fast5 tpLH | 1715 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast5 tpHL | 1705 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast20 tpLH | 1776 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast20 tpHL | 1767 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow5 tpLH | 1786 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow5 tpHL | 1779 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow20 tpLH | 1847 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow20 tpHL | 1840 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | distortion 100 MHz | 0.2037 % | at most 0.2 % |
| cm_matched_ratio_en | ss_hot | tpLH change over VDDH +-0.1 V | 8.055 ps | at most 3 ps |
| cm_matched_ratio_en | ss_hot | tpHL change over VDDH +-0.1 V | 3.52 ps | at most 3 ps |
| cm_matched_ratio_en | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold | drive5 tpLH | 1487 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive5 tpHL | 1478 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive20 tpLH | 1526 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive20 tpHL | 1518 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 tpLH | 1451 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 tpHL | 1457 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast20 tpLH | 1490 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast20 tpHL | 1497 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow5 tpLH | 1541 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow5 tpHL | 1547 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow20 tpLH | 1580 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow20 tpHL | 1588 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | swing | 0.9379 V | at least 1.05 V |
| cm_matched_ratio_en | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold_hv | drive5 tpLH | 1487 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive5 tpHL | 1483 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 tpLH | 1525 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 tpHL | 1522 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 tpLH | 1451 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 tpHL | 1462 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 \|tpLH - tpHL\| | 10.45 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 tpLH | 1488 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 tpHL | 1500 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 \|tpLH - tpHL\| | 11.95 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 tpLH | 1541 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 tpHL | 1552 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 \|tpLH - tpHL\| | 11.01 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 tpLH | 1578 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 tpHL | 1591 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 \|tpLH - tpHL\| | 12.5 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | distortion 500 MHz | 1.193 % | at most 1 % |
| cm_matched_ratio_en | ss_cold_hv | tpHL change over VDDH +-0.1 V | 3.392 ps | at most 3 ps |
| cm_matched_ratio_en | ss_cold_hv | swing | 0.9374 V | at least 1.05 V |
| cm_matched_ratio_en | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_cold | drive5 tpLH | 705 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive5 tpHL | 705.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive20 tpLH | 734.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive20 tpHL | 734.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast5 tpLH | 697.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast5 tpHL | 700.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast20 tpLH | 727.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast20 tpHL | 730.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow5 tpLH | 742.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow5 tpHL | 744.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow20 tpLH | 771.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow20 tpHL | 774.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | swing | 1.024 V | at least 1.05 V |
| cm_matched_ratio_en | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_hot | drive5 tpLH | 935.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive5 tpHL | 941.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive20 tpLH | 983.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive20 tpHL | 987.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast5 tpLH | 927.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast5 tpHL | 935.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast20 tpLH | 976.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast20 tpHL | 981.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow5 tpLH | 962.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow5 tpHL | 970.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow20 tpLH | 1011 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow20 tpHL | 1016 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | distortion 500 MHz | 2.086 % | at most 1 % |
| cm_matched_ratio_en | ff_hot | tpLH change over VDDH +-0.1 V | 5.581 ps | at most 3 ps |
| cm_matched_ratio_en | ff_hot | tpHL change over VDDH +-0.1 V | 4.102 ps | at most 3 ps |
| cm_matched_ratio_en | ff_hot | pair VDS - vdss | -0.07307 V | at least 0 V |
| cm_matched_ratio_en | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_low_cold | drive5 tpLH | 708.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive5 tpHL | 704.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive20 tpLH | 739.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive20 tpHL | 735.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast5 tpLH | 700.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast5 tpHL | 700.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast20 tpLH | 732.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast20 tpHL | 732.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow5 tpLH | 745.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow5 tpHL | 743.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow20 tpLH | 777.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow20 tpHL | 774.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | tpLH change over VDDH +-0.1 V | 6.535 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_cold | tpHL change over VDDH +-0.1 V | 3.484 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_cold | swing | 1.024 V | at least 1.05 V |
| cm_matched_ratio_en | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_low_hot | drive5 tpLH | 942.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive5 tpHL | 947.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive20 tpLH | 994.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive20 tpHL | 996.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast5 tpLH | 935.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast5 tpHL | 941.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast20 tpLH | 987.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast20 tpHL | 990.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow5 tpLH | 970.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow5 tpHL | 976.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow20 tpLH | 1023 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow20 tpHL | 1026 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | distortion 500 MHz | 2.144 % | at most 1 % |
| cm_matched_ratio_en | ff_low_hot | tpLH change over VDDH +-0.1 V | 9.202 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_hot | tpHL change over VDDH +-0.1 V | 8.541 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_hot | pair VDS - vdss | -0.1093 V | at least 0 V |
| cm_matched_ratio_en | ff_low_hot | cascode VDS - vdss | -0.02831 V | at least 0 V |
| cm_matched_ratio_en | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | sf | drive5 tpLH | 1080 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive5 tpHL | 1068 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive5 \|tpLH - tpHL\| | 12.53 ps | at most 10 ps |
| cm_matched_ratio_en | sf | drive20 tpLH | 1120 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive20 tpHL | 1110 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive20 \|tpLH - tpHL\| | 10.56 ps | at most 10 ps |
| cm_matched_ratio_en | sf | fast5 tpLH | 1068 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast5 tpHL | 1057 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast5 \|tpLH - tpHL\| | 10.36 ps | at most 10 ps |
| cm_matched_ratio_en | sf | fast20 tpLH | 1107 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast20 tpHL | 1099 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow5 tpLH | 1129 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow5 tpHL | 1127 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow20 tpLH | 1169 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow20 tpHL | 1168 ps | at most 500 ps |
| cm_matched_ratio_en | sf | distortion 500 MHz | 1.011 % | at most 1 % |
| cm_matched_ratio_en | sf | swing | 1.014 V | at least 1.05 V |
| cm_matched_ratio_en | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | fs | drive5 tpLH | 1086 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive5 tpHL | 1086 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive20 tpLH | 1126 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive20 tpHL | 1124 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 tpLH | 1068 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 tpHL | 1077 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast20 tpLH | 1108 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast20 tpHL | 1116 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow5 tpLH | 1133 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow5 tpHL | 1142 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow20 tpLH | 1173 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow20 tpHL | 1180 ps | at most 500 ps |
| cm_matched_ratio_en | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_second | tt | drive5 tpLH | 1127 ps | at most 500 ps |
| cm_second | tt | drive5 tpHL | 1121 ps | at most 500 ps |
| cm_second | tt | drive20 tpLH | 1167 ps | at most 500 ps |
| cm_second | tt | drive20 tpHL | 1161 ps | at most 500 ps |
| cm_second | tt | fast5 tpLH | 1112 ps | at most 500 ps |
| cm_second | tt | fast5 tpHL | 1112 ps | at most 500 ps |
| cm_second | tt | fast20 tpLH | 1152 ps | at most 500 ps |
| cm_second | tt | fast20 tpHL | 1152 ps | at most 500 ps |
| cm_second | tt | slow5 tpLH | 1174 ps | at most 500 ps |
| cm_second | tt | slow5 tpHL | 1174 ps | at most 500 ps |
| cm_second | tt | slow20 tpLH | 1214 ps | at most 500 ps |
| cm_second | tt | slow20 tpHL | 1214 ps | at most 500 ps |
| cm_second | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_second | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_hot | drive5 tpLH | 1787 ps | at most 500 ps |
| cm_second | ss_hot | drive5 tpHL | 1768 ps | at most 500 ps |
| cm_second | ss_hot | drive5 \|tpLH - tpHL\| | 18.33 ps | at most 10 ps |
| cm_second | ss_hot | drive20 tpLH | 1848 ps | at most 500 ps |
| cm_second | ss_hot | drive20 tpHL | 1830 ps | at most 500 ps |
| cm_second | ss_hot | drive20 \|tpLH - tpHL\| | 17.74 ps | at most 10 ps |
| cm_second | ss_hot | fast5 tpLH | 1758 ps | at most 500 ps |
| cm_second | ss_hot | fast5 tpHL | 1749 ps | at most 500 ps |
| cm_second | ss_hot | fast20 tpLH | 1819 ps | at most 500 ps |
| cm_second | ss_hot | fast20 tpHL | 1811 ps | at most 500 ps |
| cm_second | ss_hot | slow5 tpLH | 1829 ps | at most 500 ps |
| cm_second | ss_hot | slow5 tpHL | 1823 ps | at most 500 ps |
| cm_second | ss_hot | slow20 tpLH | 1890 ps | at most 500 ps |
| cm_second | ss_hot | slow20 tpHL | 1884 ps | at most 500 ps |
| cm_second | ss_hot | tpLH change over VDDH +-0.1 V | 6.559 ps | at most 3 ps |
| cm_second | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold | drive5 tpLH | 1564 ps | at most 500 ps |
| cm_second | ss_cold | drive5 tpHL | 1557 ps | at most 500 ps |
| cm_second | ss_cold | drive20 tpLH | 1603 ps | at most 500 ps |
| cm_second | ss_cold | drive20 tpHL | 1598 ps | at most 500 ps |
| cm_second | ss_cold | fast5 tpLH | 1528 ps | at most 500 ps |
| cm_second | ss_cold | fast5 tpHL | 1536 ps | at most 500 ps |
| cm_second | ss_cold | fast20 tpLH | 1567 ps | at most 500 ps |
| cm_second | ss_cold | fast20 tpHL | 1576 ps | at most 500 ps |
| cm_second | ss_cold | slow5 tpLH | 1618 ps | at most 500 ps |
| cm_second | ss_cold | slow5 tpHL | 1627 ps | at most 500 ps |
| cm_second | ss_cold | slow20 tpLH | 1657 ps | at most 500 ps |
| cm_second | ss_cold | slow20 tpHL | 1667 ps | at most 500 ps |
| cm_second | ss_cold | distortion 500 MHz | 1.267 % | at most 1 % |
| cm_second | ss_cold | swing | 0.9366 V | at least 1.05 V |
| cm_second | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold_hv | drive5 tpLH | 1565 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive5 tpHL | 1564 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive20 tpLH | 1603 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive20 tpHL | 1602 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 tpLH | 1529 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 tpHL | 1542 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 \|tpLH - tpHL\| | 13.15 ps | at most 10 ps |
| cm_second | ss_cold_hv | fast20 tpLH | 1567 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast20 tpHL | 1581 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast20 \|tpLH - tpHL\| | 14.19 ps | at most 10 ps |
| cm_second | ss_cold_hv | slow5 tpLH | 1619 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow5 tpHL | 1633 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow5 \|tpLH - tpHL\| | 13.7 ps | at most 10 ps |
| cm_second | ss_cold_hv | slow20 tpLH | 1657 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow20 tpHL | 1671 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow20 \|tpLH - tpHL\| | 14.73 ps | at most 10 ps |
| cm_second | ss_cold_hv | distortion 500 MHz | 1.938 % | at most 1 % |
| cm_second | ss_cold_hv | distortion 100 MHz | 0.2599 % | at most 0.2 % |
| cm_second | ss_cold_hv | tpHL change over VDDH +-0.1 V | 4.037 ps | at most 3 ps |
| cm_second | ss_cold_hv | swing | 0.9362 V | at least 1.05 V |
| cm_second | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_cold | drive5 tpLH | 730.9 ps | at most 500 ps |
| cm_second | ff_cold | drive5 tpHL | 730.7 ps | at most 500 ps |
| cm_second | ff_cold | drive20 tpLH | 761.3 ps | at most 500 ps |
| cm_second | ff_cold | drive20 tpHL | 761.1 ps | at most 500 ps |
| cm_second | ff_cold | fast5 tpLH | 723.3 ps | at most 500 ps |
| cm_second | ff_cold | fast5 tpHL | 726.3 ps | at most 500 ps |
| cm_second | ff_cold | fast20 tpLH | 753.7 ps | at most 500 ps |
| cm_second | ff_cold | fast20 tpHL | 756.6 ps | at most 500 ps |
| cm_second | ff_cold | slow5 tpLH | 768.3 ps | at most 500 ps |
| cm_second | ff_cold | slow5 tpHL | 769.8 ps | at most 500 ps |
| cm_second | ff_cold | slow20 tpLH | 798.5 ps | at most 500 ps |
| cm_second | ff_cold | slow20 tpHL | 800.1 ps | at most 500 ps |
| cm_second | ff_cold | swing | 0.9977 V | at least 1.05 V |
| cm_second | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_hot | drive5 tpLH | 942.6 ps | at most 500 ps |
| cm_second | ff_hot | drive5 tpHL | 947.4 ps | at most 500 ps |
| cm_second | ff_hot | drive20 tpLH | 991.5 ps | at most 500 ps |
| cm_second | ff_hot | drive20 tpHL | 993.5 ps | at most 500 ps |
| cm_second | ff_hot | fast5 tpLH | 935.2 ps | at most 500 ps |
| cm_second | ff_hot | fast5 tpHL | 941.4 ps | at most 500 ps |
| cm_second | ff_hot | fast20 tpLH | 983.9 ps | at most 500 ps |
| cm_second | ff_hot | fast20 tpHL | 987.3 ps | at most 500 ps |
| cm_second | ff_hot | slow5 tpLH | 970.9 ps | at most 500 ps |
| cm_second | ff_hot | slow5 tpHL | 977 ps | at most 500 ps |
| cm_second | ff_hot | slow20 tpLH | 1020 ps | at most 500 ps |
| cm_second | ff_hot | slow20 tpHL | 1023 ps | at most 500 ps |
| cm_second | ff_hot | distortion 500 MHz | 1.407 % | at most 1 % |
| cm_second | ff_hot | tpLH change over VDDH +-0.1 V | 4.558 ps | at most 3 ps |
| cm_second | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_low_cold | drive5 tpLH | 733.3 ps | at most 500 ps |
| cm_second | ff_low_cold | drive5 tpHL | 729.4 ps | at most 500 ps |
| cm_second | ff_low_cold | drive20 tpLH | 765.2 ps | at most 500 ps |
| cm_second | ff_low_cold | drive20 tpHL | 761.2 ps | at most 500 ps |
| cm_second | ff_low_cold | fast5 tpLH | 725.8 ps | at most 500 ps |
| cm_second | ff_low_cold | fast5 tpHL | 724.5 ps | at most 500 ps |
| cm_second | ff_low_cold | fast20 tpLH | 757.5 ps | at most 500 ps |
| cm_second | ff_low_cold | fast20 tpHL | 756.4 ps | at most 500 ps |
| cm_second | ff_low_cold | slow5 tpLH | 770.8 ps | at most 500 ps |
| cm_second | ff_low_cold | slow5 tpHL | 768.3 ps | at most 500 ps |
| cm_second | ff_low_cold | slow20 tpLH | 802.6 ps | at most 500 ps |
| cm_second | ff_low_cold | slow20 tpHL | 800 ps | at most 500 ps |
| cm_second | ff_low_cold | tpLH change over VDDH +-0.1 V | 4.852 ps | at most 3 ps |
| cm_second | ff_low_cold | swing | 0.998 V | at least 1.05 V |
| cm_second | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_low_hot | drive5 tpLH | 949.4 ps | at most 500 ps |
| cm_second | ff_low_hot | drive5 tpHL | 950.1 ps | at most 500 ps |
| cm_second | ff_low_hot | drive20 tpLH | 1001 ps | at most 500 ps |
| cm_second | ff_low_hot | drive20 tpHL | 999.6 ps | at most 500 ps |
| cm_second | ff_low_hot | fast5 tpLH | 941.9 ps | at most 500 ps |
| cm_second | ff_low_hot | fast5 tpHL | 944.1 ps | at most 500 ps |
| cm_second | ff_low_hot | fast20 tpLH | 993.9 ps | at most 500 ps |
| cm_second | ff_low_hot | fast20 tpHL | 993.5 ps | at most 500 ps |
| cm_second | ff_low_hot | slow5 tpLH | 977.8 ps | at most 500 ps |
| cm_second | ff_low_hot | slow5 tpHL | 980 ps | at most 500 ps |
| cm_second | ff_low_hot | slow20 tpLH | 1030 ps | at most 500 ps |
| cm_second | ff_low_hot | slow20 tpHL | 1029 ps | at most 500 ps |
| cm_second | ff_low_hot | distortion 500 MHz | 1.244 % | at most 1 % |
| cm_second | ff_low_hot | tpLH change over VDDH +-0.1 V | 8.848 ps | at most 3 ps |
| cm_second | ff_low_hot | tpHL change over VDDH +-0.1 V | 6.103 ps | at most 3 ps |
| cm_second | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_second | sf | drive5 tpLH | 1123 ps | at most 500 ps |
| cm_second | sf | drive5 tpHL | 1110 ps | at most 500 ps |
| cm_second | sf | drive5 \|tpLH - tpHL\| | 12.96 ps | at most 10 ps |
| cm_second | sf | drive20 tpLH | 1163 ps | at most 500 ps |
| cm_second | sf | drive20 tpHL | 1152 ps | at most 500 ps |
| cm_second | sf | drive20 \|tpLH - tpHL\| | 11.12 ps | at most 10 ps |
| cm_second | sf | fast5 tpLH | 1110 ps | at most 500 ps |
| cm_second | sf | fast5 tpHL | 1099 ps | at most 500 ps |
| cm_second | sf | fast5 \|tpLH - tpHL\| | 10.36 ps | at most 10 ps |
| cm_second | sf | fast20 tpLH | 1150 ps | at most 500 ps |
| cm_second | sf | fast20 tpHL | 1141 ps | at most 500 ps |
| cm_second | sf | slow5 tpLH | 1172 ps | at most 500 ps |
| cm_second | sf | slow5 tpHL | 1168 ps | at most 500 ps |
| cm_second | sf | slow20 tpLH | 1212 ps | at most 500 ps |
| cm_second | sf | slow20 tpHL | 1210 ps | at most 500 ps |
| cm_second | sf | swing | 0.9936 V | at least 1.05 V |
| cm_second | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_second | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_second | fs | drive5 tpLH | 1116 ps | at most 500 ps |
| cm_second | fs | drive5 tpHL | 1116 ps | at most 500 ps |
| cm_second | fs | drive20 tpLH | 1156 ps | at most 500 ps |
| cm_second | fs | drive20 tpHL | 1155 ps | at most 500 ps |
| cm_second | fs | fast5 tpLH | 1097 ps | at most 500 ps |
| cm_second | fs | fast5 tpHL | 1108 ps | at most 500 ps |
| cm_second | fs | fast5 \|tpLH - tpHL\| | 10.56 ps | at most 10 ps |
| cm_second | fs | fast20 tpLH | 1138 ps | at most 500 ps |
| cm_second | fs | fast20 tpHL | 1147 ps | at most 500 ps |
| cm_second | fs | slow5 tpLH | 1162 ps | at most 500 ps |
| cm_second | fs | slow5 tpHL | 1172 ps | at most 500 ps |
| cm_second | fs | slow5 \|tpLH - tpHL\| | 10 ps | at most 10 ps |
| cm_second | fs | slow20 tpLH | 1203 ps | at most 500 ps |
| cm_second | fs | slow20 tpHL | 1211 ps | at most 500 ps |
| cm_second | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_second | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_second_en | tt | drive5 tpLH | 1157 ps | at most 500 ps |
| cm_second_en | tt | drive5 tpHL | 1150 ps | at most 500 ps |
| cm_second_en | tt | drive20 tpLH | 1198 ps | at most 500 ps |
| cm_second_en | tt | drive20 tpHL | 1190 ps | at most 500 ps |
| cm_second_en | tt | fast5 tpLH | 1141 ps | at most 500 ps |
| cm_second_en | tt | fast5 tpHL | 1141 ps | at most 500 ps |
| cm_second_en | tt | fast20 tpLH | 1182 ps | at most 500 ps |
| cm_second_en | tt | fast20 tpHL | 1181 ps | at most 500 ps |
| cm_second_en | tt | slow5 tpLH | 1204 ps | at most 500 ps |
| cm_second_en | tt | slow5 tpHL | 1204 ps | at most 500 ps |
| cm_second_en | tt | slow20 tpLH | 1244 ps | at most 500 ps |
| cm_second_en | tt | slow20 tpHL | 1244 ps | at most 500 ps |
| cm_second_en | tt | swing | 1.044 V | at least 1.05 V |
| cm_second_en | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_second_en | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_hot | drive5 tpLH | 1841 ps | at most 500 ps |
| cm_second_en | ss_hot | drive5 tpHL | 1821 ps | at most 500 ps |
| cm_second_en | ss_hot | drive5 \|tpLH - tpHL\| | 19.91 ps | at most 10 ps |
| cm_second_en | ss_hot | drive20 tpLH | 1902 ps | at most 500 ps |
| cm_second_en | ss_hot | drive20 tpHL | 1883 ps | at most 500 ps |
| cm_second_en | ss_hot | drive20 \|tpLH - tpHL\| | 19.7 ps | at most 10 ps |
| cm_second_en | ss_hot | fast5 tpLH | 1812 ps | at most 500 ps |
| cm_second_en | ss_hot | fast5 tpHL | 1801 ps | at most 500 ps |
| cm_second_en | ss_hot | fast5 \|tpLH - tpHL\| | 10.44 ps | at most 10 ps |
| cm_second_en | ss_hot | fast20 tpLH | 1873 ps | at most 500 ps |
| cm_second_en | ss_hot | fast20 tpHL | 1863 ps | at most 500 ps |
| cm_second_en | ss_hot | fast20 \|tpLH - tpHL\| | 10.16 ps | at most 10 ps |
| cm_second_en | ss_hot | slow5 tpLH | 1883 ps | at most 500 ps |
| cm_second_en | ss_hot | slow5 tpHL | 1875 ps | at most 500 ps |
| cm_second_en | ss_hot | slow20 tpLH | 1945 ps | at most 500 ps |
| cm_second_en | ss_hot | slow20 tpHL | 1937 ps | at most 500 ps |
| cm_second_en | ss_hot | distortion 100 MHz | 0.2017 % | at most 0.2 % |
| cm_second_en | ss_hot | tpLH change over VDDH +-0.1 V | 5.932 ps | at most 3 ps |
| cm_second_en | ss_hot | swing | 1.045 V | at least 1.05 V |
| cm_second_en | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold | drive5 tpLH | 1616 ps | at most 500 ps |
| cm_second_en | ss_cold | drive5 tpHL | 1608 ps | at most 500 ps |
| cm_second_en | ss_cold | drive20 tpLH | 1655 ps | at most 500 ps |
| cm_second_en | ss_cold | drive20 tpHL | 1649 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 tpLH | 1579 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 tpHL | 1587 ps | at most 500 ps |
| cm_second_en | ss_cold | fast20 tpLH | 1618 ps | at most 500 ps |
| cm_second_en | ss_cold | fast20 tpHL | 1627 ps | at most 500 ps |
| cm_second_en | ss_cold | slow5 tpLH | 1669 ps | at most 500 ps |
| cm_second_en | ss_cold | slow5 tpHL | 1678 ps | at most 500 ps |
| cm_second_en | ss_cold | slow20 tpLH | 1708 ps | at most 500 ps |
| cm_second_en | ss_cold | slow20 tpHL | 1718 ps | at most 500 ps |
| cm_second_en | ss_cold | distortion 500 MHz | 1.353 % | at most 1 % |
| cm_second_en | ss_cold | swing | 0.9332 V | at least 1.05 V |
| cm_second_en | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold_hv | drive5 tpLH | 1618 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive5 tpHL | 1616 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive20 tpLH | 1655 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive20 tpHL | 1654 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 tpLH | 1580 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 tpHL | 1594 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 \|tpLH - tpHL\| | 13.96 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | fast20 tpLH | 1619 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast20 tpHL | 1633 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast20 \|tpLH - tpHL\| | 14.22 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | slow5 tpLH | 1671 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow5 tpHL | 1685 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow5 \|tpLH - tpHL\| | 14.53 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | slow20 tpLH | 1709 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow20 tpHL | 1724 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow20 \|tpLH - tpHL\| | 14.83 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | distortion 500 MHz | 2.013 % | at most 1 % |
| cm_second_en | ss_cold_hv | distortion 100 MHz | 0.2631 % | at most 0.2 % |
| cm_second_en | ss_cold_hv | tpHL change over VDDH +-0.1 V | 5.017 ps | at most 3 ps |
| cm_second_en | ss_cold_hv | swing | 0.9328 V | at least 1.05 V |
| cm_second_en | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_cold | drive5 tpLH | 745.9 ps | at most 500 ps |
| cm_second_en | ff_cold | drive5 tpHL | 746.3 ps | at most 500 ps |
| cm_second_en | ff_cold | drive20 tpLH | 776.1 ps | at most 500 ps |
| cm_second_en | ff_cold | drive20 tpHL | 776.3 ps | at most 500 ps |
| cm_second_en | ff_cold | fast5 tpLH | 738.3 ps | at most 500 ps |
| cm_second_en | ff_cold | fast5 tpHL | 741.9 ps | at most 500 ps |
| cm_second_en | ff_cold | fast20 tpLH | 768.7 ps | at most 500 ps |
| cm_second_en | ff_cold | fast20 tpHL | 772.4 ps | at most 500 ps |
| cm_second_en | ff_cold | slow5 tpLH | 783.4 ps | at most 500 ps |
| cm_second_en | ff_cold | slow5 tpHL | 785.6 ps | at most 500 ps |
| cm_second_en | ff_cold | slow20 tpLH | 813.3 ps | at most 500 ps |
| cm_second_en | ff_cold | slow20 tpHL | 815.4 ps | at most 500 ps |
| cm_second_en | ff_cold | swing | 0.994 V | at least 1.05 V |
| cm_second_en | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.53 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_hot | drive5 tpLH | 960.8 ps | at most 500 ps |
| cm_second_en | ff_hot | drive5 tpHL | 964.9 ps | at most 500 ps |
| cm_second_en | ff_hot | drive20 tpLH | 1010 ps | at most 500 ps |
| cm_second_en | ff_hot | drive20 tpHL | 1011 ps | at most 500 ps |
| cm_second_en | ff_hot | fast5 tpLH | 953.2 ps | at most 500 ps |
| cm_second_en | ff_hot | fast5 tpHL | 959 ps | at most 500 ps |
| cm_second_en | ff_hot | fast20 tpLH | 1002 ps | at most 500 ps |
| cm_second_en | ff_hot | fast20 tpHL | 1005 ps | at most 500 ps |
| cm_second_en | ff_hot | slow5 tpLH | 988.8 ps | at most 500 ps |
| cm_second_en | ff_hot | slow5 tpHL | 994 ps | at most 500 ps |
| cm_second_en | ff_hot | slow20 tpLH | 1038 ps | at most 500 ps |
| cm_second_en | ff_hot | slow20 tpHL | 1040 ps | at most 500 ps |
| cm_second_en | ff_hot | distortion 500 MHz | 1.207 % | at most 1 % |
| cm_second_en | ff_hot | tpLH change over VDDH +-0.1 V | 4.298 ps | at most 3 ps |
| cm_second_en | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_low_cold | drive5 tpLH | 747.8 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive5 tpHL | 744.1 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive20 tpLH | 779.7 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive20 tpHL | 775.4 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast5 tpLH | 740.3 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast5 tpHL | 740.2 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast20 tpLH | 772.1 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast20 tpHL | 772.1 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow5 tpLH | 785.4 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow5 tpHL | 783.2 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow20 tpLH | 816.9 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow20 tpHL | 814.5 ps | at most 500 ps |
| cm_second_en | ff_low_cold | tpLH change over VDDH +-0.1 V | 4.605 ps | at most 3 ps |
| cm_second_en | ff_low_cold | swing | 0.9943 V | at least 1.05 V |
| cm_second_en | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_low_hot | drive5 tpLH | 967.1 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive5 tpHL | 967 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive20 tpLH | 1019 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive20 tpHL | 1016 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast5 tpLH | 959.5 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast5 tpHL | 961 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast20 tpLH | 1012 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast20 tpHL | 1010 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow5 tpLH | 995.3 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow5 tpHL | 996 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow20 tpLH | 1047 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow20 tpHL | 1046 ps | at most 500 ps |
| cm_second_en | ff_low_hot | distortion 500 MHz | 1.02 % | at most 1 % |
| cm_second_en | ff_low_hot | tpLH change over VDDH +-0.1 V | 8.435 ps | at most 3 ps |
| cm_second_en | ff_low_hot | tpHL change over VDDH +-0.1 V | 5.928 ps | at most 3 ps |
| cm_second_en | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.43 % of VDDH | at most 10 % of VDDH |
| cm_second_en | sf | drive5 tpLH | 1149 ps | at most 500 ps |
| cm_second_en | sf | drive5 tpHL | 1135 ps | at most 500 ps |
| cm_second_en | sf | drive5 \|tpLH - tpHL\| | 13.99 ps | at most 10 ps |
| cm_second_en | sf | drive20 tpLH | 1190 ps | at most 500 ps |
| cm_second_en | sf | drive20 tpHL | 1177 ps | at most 500 ps |
| cm_second_en | sf | drive20 \|tpLH - tpHL\| | 12.32 ps | at most 10 ps |
| cm_second_en | sf | fast5 tpLH | 1136 ps | at most 500 ps |
| cm_second_en | sf | fast5 tpHL | 1124 ps | at most 500 ps |
| cm_second_en | sf | fast5 \|tpLH - tpHL\| | 11.63 ps | at most 10 ps |
| cm_second_en | sf | fast20 tpLH | 1176 ps | at most 500 ps |
| cm_second_en | sf | fast20 tpHL | 1166 ps | at most 500 ps |
| cm_second_en | sf | slow5 tpLH | 1198 ps | at most 500 ps |
| cm_second_en | sf | slow5 tpHL | 1194 ps | at most 500 ps |
| cm_second_en | sf | slow20 tpLH | 1238 ps | at most 500 ps |
| cm_second_en | sf | slow20 tpHL | 1236 ps | at most 500 ps |
| cm_second_en | sf | distortion 500 MHz | 1.064 % | at most 1 % |
| cm_second_en | sf | swing | 0.9885 V | at least 1.05 V |
| cm_second_en | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_second_en | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_second_en | fs | drive5 tpLH | 1149 ps | at most 500 ps |
| cm_second_en | fs | drive5 tpHL | 1148 ps | at most 500 ps |
| cm_second_en | fs | drive20 tpLH | 1189 ps | at most 500 ps |
| cm_second_en | fs | drive20 tpHL | 1187 ps | at most 500 ps |
| cm_second_en | fs | fast5 tpLH | 1131 ps | at most 500 ps |
| cm_second_en | fs | fast5 tpHL | 1140 ps | at most 500 ps |
| cm_second_en | fs | fast20 tpLH | 1172 ps | at most 500 ps |
| cm_second_en | fs | fast20 tpHL | 1179 ps | at most 500 ps |
| cm_second_en | fs | slow5 tpLH | 1195 ps | at most 500 ps |
| cm_second_en | fs | slow5 tpHL | 1204 ps | at most 500 ps |
| cm_second_en | fs | slow20 tpLH | 1236 ps | at most 500 ps |
| cm_second_en | fs | slow20 tpHL | 1243 ps | at most 500 ps |
| cm_second_en | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_second_en | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |

### Figures that could not be measured

Each of these is a miss of its candidate, because the figure has no value.

| Candidate | Point | Run and reason |
|---|---|---|
| cm_first | ss_hot | clock_500: X does not fall after the settling periods |
| cm_first | ss_cold | clock_500: X does not fall after the settling periods |
| cm_first | ss_cold_hv | clock_500: X completes 3 of 8 measured periods |
<!-- study figures: end -->
