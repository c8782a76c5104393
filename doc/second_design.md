# Second design of the current-mode restoring stage

The second design keeps the current-steering core of the first one (a thin-oxide pair with a mirrored tail, thick-oxide cascodes and rppd loads to VDDH) and replaces its restoring stage and its input stage. The candidate chosen for the study, cm_fixed, is the feasibility candidate of the plan with the findings R17 to R22 of its review addressed. R18 and R21 are fixed only in part, as described below. Its stages are listed below, with widths and lengths in um. You find the schematic in `xschem/study/cm_fixed.sch` and its enable variant in `xschem/study/cm_fixed_en.sch`. Every figure on this page comes from the run of `make study` that the generated section at the end names.

| Stage | Devices | What it does |
|---|---|---|
| sensing gate | three lv units, each a two-high NMOS and PMOS stack plus a third path switched by the trim node | detects both edges of A at one threshold |
| threshold loop | a replica unit with input tied to output, a half-supply reference of two lv PMOS diodes (0.3/5, the lower one in its own NWell), a two-stage error amplifier with a 5 x 5 MIM capacitor for compensation and a 2/2 MOS capacitor on the trim node | holds the threshold of the sensing gate and of the buffer after it at VDD/2 |
| split and pair drivers | a trimmed buffer, an inverter (1.2/1.2) on one side and a pass gate (0.8 NMOS, 2 PMOS) on the other, then inverters with a strong pull-up (4.5) and a weak pull-down (2) | makes AP and AN, which overlap high |
| bias, tail, pair | rppd 0.5 x 10.5 with 3 bends into an lv diode 1/0.5, tail 3/0.5, pair 2/0.13, pair-drain bleeds 0.93/2 | I0 of 60 uA to 120 uA over the ten points |
| cascodes and VC | hv NMOS 7/0.6, VC one hv NMOS diode (2/0.6) above VDD fed from VDDH by an hv PMOS 0.3/12 | keeps the pair saturated |
| loads | rppd 0.5 x 15 with 5 bends in parallel with a diode-connected hv PMOS 2.8/0.5 | swing of one PMOS VGS at about I0 |
| kick capacitors | hv NMOS 4/1, gate on a load node, channel on the opposite drive | push each load node the right way on both edges |
| restoring nodes | hv PMOS 8/0.5 mirroring each load diode, pulled down by an lv 2/0.13 switch on the opposite drive under an hv 3/0.6 cascode on VC, with its source bled (0.3/2), and cross-coupled hv keepers 0.3/0.6 | each node rises late and falls early |
| supply-off park | hv detector of VDD (1/0.6) with an hv pull-up 0.3/5, its inverter, and an NMOS and a PMOS on the restoring nodes | holds X at 0 while VDD is off |
| output | an hv inverter on each restoring node, a pass gate on the pull-up side that matches the second inverter on the pull-down side, hv PMOS 7.5/0.5 and NMOS 1.7/0.6 on X, and an hv NMOS 1/0.6 on X driven by the park | X is set by the two late edges only |

## Candidates

The study runs three candidates and the enable variant through the same benches. Each is an xschem schematic under `xschem/study/`.

| Candidate | Design | Devices | rppd length (um) |
|---|---|---|---|
| cm_first | the first design, which is the drawn `sp_lsup_cm_x1`, kept so that its figures stay reproducible | 43 | 63 |
| cm_feasible | the feasibility candidate of the plan's section "Second design of the restoring stage" | 53 | 282 |
| cm_fixed | cm_feasible with R17 to R22 addressed | 101 | 222 |
| cm_fixed_en | cm_fixed with its tail, bias and pair drivers gated by EN and its park driven by EN | 110 | 222 |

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

## Misses of cm_fixed before layout

These specification rows are missed by cm_fixed on the study's bench. Each value is the worst over the ten points, drive variants and loads.

| Row | Limit | cm_fixed | Where |
|---|---|---|---|
| tpLH, tpHL (`cm_x1_tplh`, `cm_x1_tphl`) | 500 ps | 1908 ps | ss_hot, 200 ps ramp, 20 fF |
| rise/fall mismatch (`cm_x1_mismatch`) | 10 ps | 17.2 ps | ss_hot, standard driver, 5 fF |
| distortion at 500 MHz (`cm_x1_dcd_500`) | 1 % | 2.09 % | ss_cold_hv |
| distortion at 100 MHz (`cm_x1_dcd_100`) | 0.2 % | 0.25 % | ss_cold_hv |
| supply-induced delay shift (`cm_x1_ripple_tplh`, `cm_x1_ripple_tphl`), here as VDDH steps of 0.1 V | 3 ps | 8.8 ps (tpLH), 6.1 ps (tpHL) | ff_low_hot |
| swing (`cm_x1_swing`) | 1.05 V | 0.908 V | ff_cold |
| sequencing (`cm_x1_sequencing`) | 10 % of VDDH | 44 % | ff_low_hot, VDDH ramp of 1 us with VDD off |

It meets the static VDDH current (166.5 uA at ff_cold against 200 uA), the thin-oxide rating over the grid and with VDD off (1.320 V and 0.405 V against 1.65 V), and the saturation of the pair, tail and cascodes at all ten points (least margin 18 mV, at the pair at ff_low_hot). The swing row was written for the first design, whose restoring PMOS needed 1.05 V of gate drive. In the second design the swing is one PMOS VGS at about I0, so the row must be reconsidered with the design that is drawn, and its limit stays until then. X undershoots to -0.51 V (ff_cold) and overshoots VDDH by 0.35 V (ss_cold_hv) in the delay runs.

## Mismatch

The draw of cm_fixed gives a standard deviation of 14.4 ps for tpLH - tpHL at tt with the standard driver, about half the spread of its mismatch over the ten points (-14.3 ps to +17.2 ps). The thin-oxide NMOS devices alone give 12.0 ps. The largest single contributions come from the two pair-drain bleeds (5.1 ps each), which set the idle level of the load nodes and so the moment each mirror turns on, the NMOS of the trimmed buffer (4.9 ps), the restoring mirrors (2.7 ps each) and the pair (2.5 ps each). Matching area pays most in the bleeds and the trimmed buffer.

## Study figures

<!-- study figures: begin, written by python3 -m spshift.studies.study -->
These figures were written by `python3 -m spshift.studies.study --workers 8 --draw cm_fixed` on commit 74e4c7e. Each run has its own folder under `build/study/CANDIDATE/POINT/RUN/`, and every figure is also in `build/study/report.json`. You regenerate this section with `make study`, which runs every registered candidate, or with `make study CANDIDATES="cm_first cm_feasible"` for the listed ones. `STUDY_DRAW=NAME` picks the candidate of the mismatch draw, cm_fixed by default.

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

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|
| tt | 1518 / 1395 / +123 | 1003 / 997 / +6 | 1135 / 1129 / +6 | 1166 / 1159 / +7 |
| ss_hot | 2436 / 2247 / +189 | 1568 / 1550 / +18 | 1804 / 1787 / +17 | 1860 / 1841 / +19 |
| ss_cold | 2544 / 2252 / +292 | 1357 / 1340 / +18 | 1618 / 1610 / +7 | 1671 / 1664 / +8 |
| ss_cold_hv | 2547 / 2228 / +319 | 1364 / 1349 / +14 | 1619 / 1617 / +2 | 1674 / 1671 / +3 |
| ff_cold | 998 / 947 / +51 | 659 / 660 / -1 | 732 / 732 / -0 | 747 / 748 / -1 |
| ff_hot | 1265 / 1211 / +54 | 863 / 870 / -7 | 938 / 943 / -5 | 956 / 961 / -4 |
| ff_low_cold | 1014 / 964 / +51 | 659 / 655 / +3 | 735 / 731 / +4 | 749 / 746 / +3 |
| ff_low_hot | 1292 / 1240 / +52 | 867 / 871 / -4 | 944 / 945 / -0 | 962 / 962 / +0 |
| sf | 1535 / 1409 / +126 | 1005 / 1000 / +5 | 1137 / 1125 / +12 | 1164 / 1151 / +13 |
| fs | 1507 / 1384 / +123 | 1002 / 996 / +6 | 1117 / 1118 / -1 | 1151 / 1151 / -1 |

### Delay, standard driver, 20 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|
| tt | 1570 / 1446 / +124 | 1045 / 1038 / +7 | 1175 / 1169 / +6 | 1206 / 1199 / +7 |
| ss_hot | 2517 / 2327 / +190 | 1630 / 1612 / +18 | 1866 / 1849 / +17 | 1922 / 1903 / +19 |
| ss_cold | 2600 / 2307 / +293 | 1398 / 1380 / +17 | 1657 / 1651 / +6 | 1711 / 1704 / +7 |
| ss_cold_hv | 2598 / 2278 / +319 | 1402 / 1388 / +14 | 1657 / 1655 / +2 | 1712 / 1709 / +2 |
| ff_cold | 1036 / 986 / +50 | 690 / 690 / -0 | 763 / 763 / -0 | 778 / 778 / -1 |
| ff_hot | 1323 / 1268 / +55 | 913 / 916 / -3 | 987 / 989 / -2 | 1005 / 1007 / -1 |
| ff_low_cold | 1057 / 1005 / +51 | 691 / 687 / +4 | 766 / 763 / +4 | 781 / 777 / +4 |
| ff_low_hot | 1356 / 1303 / +53 | 920 / 921 / -0 | 996 / 994 / +2 | 1015 / 1011 / +3 |
| sf | 1586 / 1461 / +125 | 1046 / 1042 / +4 | 1177 / 1167 / +11 | 1205 / 1193 / +12 |
| fs | 1560 / 1436 / +124 | 1043 / 1035 / +9 | 1158 / 1157 / +1 | 1191 / 1190 / +2 |

### Delay, 20 ps ramp, 5 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|
| tt | 1499 / 1379 / +120 | 976 / 965 / +11 | 1119 / 1120 / -1 | 1150 / 1150 / -0 |
| ss_hot | 2400 / 2217 / +183 | 1518 / 1494 / +24 | 1775 / 1767 / +8 | 1831 / 1821 / +9 |
| ss_cold | 2504 / 2220 / +284 | 1301 / 1280 / +21 | 1581 / 1589 / -8 | 1635 / 1642 / -8 |
| ss_cold_hv | 2507 / 2196 / +311 | 1307 / 1290 / +17 | 1582 / 1596 / -13 | 1637 / 1650 / -13 |
| ff_cold | 989 / 939 / +49 | 643 / 639 / +3 | 724 / 728 / -4 | 740 / 744 / -4 |
| ff_hot | 1254 / 1201 / +53 | 847 / 847 / -1 | 930 / 937 / -6 | 949 / 955 / -6 |
| ff_low_cold | 1005 / 956 / +49 | 643 / 636 / +7 | 727 / 726 / +1 | 742 / 742 / -0 |
| ff_low_hot | 1282 / 1231 / +50 | 851 / 849 / +3 | 937 / 939 / -2 | 955 / 956 / -1 |
| sf | 1517 / 1393 / +124 | 977 / 967 / +10 | 1124 / 1114 / +9 | 1151 / 1140 / +11 |
| fs | 1487 / 1369 / +118 | 974 / 964 / +10 | 1099 / 1110 / -11 | 1133 / 1142 / -10 |

### Delay, 20 ps ramp, 20 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|
| tt | 1551 / 1430 / +120 | 1017 / 1006 / +11 | 1159 / 1160 / -1 | 1190 / 1190 / +0 |
| ss_hot | 2482 / 2298 / +184 | 1581 / 1556 / +25 | 1837 / 1829 / +7 | 1893 / 1883 / +9 |
| ss_cold | 2559 / 2275 / +284 | 1341 / 1321 / +20 | 1620 / 1629 / -9 | 1674 / 1683 / -8 |
| ss_cold_hv | 2558 / 2247 / +311 | 1345 / 1328 / +17 | 1620 / 1634 / -14 | 1675 / 1688 / -13 |
| ff_cold | 1026 / 978 / +49 | 674 / 670 / +4 | 755 / 758 / -3 | 770 / 774 / -4 |
| ff_hot | 1312 / 1259 / +54 | 896 / 894 / +3 | 979 / 983 / -3 | 998 / 1001 / -3 |
| ff_low_cold | 1047 / 997 / +50 | 675 / 667 / +8 | 759 / 758 / +1 | 774 / 774 / -0 |
| ff_low_hot | 1346 / 1294 / +52 | 904 / 898 / +6 | 989 / 988 / +1 | 1007 / 1005 / +1 |
| sf | 1567 / 1444 / +123 | 1019 / 1009 / +9 | 1164 / 1156 / +8 | 1192 / 1183 / +9 |
| fs | 1540 / 1420 / +120 | 1016 / 1004 / +12 | 1139 / 1149 / -9 | 1174 / 1181 / -8 |

### Delay, 200 ps ramp, 5 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|
| tt | 1565 / 1449 / +116 | 1039 / 1042 / -3 | 1182 / 1183 / -1 | 1212 / 1212 / -1 |
| ss_hot | 2478 / 2296 / +182 | 1592 / 1569 / +23 | 1847 / 1841 / +5 | 1902 / 1895 / +7 |
| ss_cold | 2596 / 2313 / +283 | 1391 / 1370 / +21 | 1671 / 1680 / -9 | 1725 / 1733 / -8 |
| ss_cold_hv | 2599 / 2289 / +310 | 1397 / 1380 / +17 | 1672 / 1686 / -14 | 1727 / 1741 / -14 |
| ff_cold | 1043 / 994 / +49 | 694 / 710 / -16 | 770 / 771 / -2 | 785 / 787 / -3 |
| ff_hot | 1303 / 1244 / +59 | 893 / 908 / -15 | 966 / 972 / -6 | 984 / 990 / -5 |
| ff_low_cold | 1060 / 1010 / +50 | 693 / 706 / -13 | 772 / 770 / +2 | 787 / 785 / +2 |
| ff_low_hot | 1330 / 1273 / +57 | 897 / 909 / -12 | 973 / 974 / -2 | 990 / 991 / -1 |
| sf | 1588 / 1460 / +129 | 1046 / 1042 / +4 | 1186 / 1183 / +2 | 1213 / 1210 / +3 |
| fs | 1547 / 1441 / +106 | 1031 / 1042 / -11 | 1163 / 1174 / -11 | 1197 / 1207 / -10 |

### Delay, 200 ps ramp, 20 fF

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|
| tt | 1616 / 1500 / +116 | 1080 / 1082 / -2 | 1222 / 1223 / -1 | 1252 / 1253 / -0 |
| ss_hot | 2560 / 2376 / +183 | 1655 / 1632 / +23 | 1908 / 1903 / +5 | 1964 / 1957 / +7 |
| ss_cold | 2652 / 2368 / +283 | 1431 / 1411 / +20 | 1711 / 1720 / -10 | 1765 / 1774 / -9 |
| ss_cold_hv | 2650 / 2340 / +310 | 1435 / 1418 / +17 | 1711 / 1725 / -14 | 1765 / 1779 / -14 |
| ff_cold | 1081 / 1032 / +49 | 725 / 741 / -16 | 800 / 802 / -2 | 815 / 817 / -2 |
| ff_hot | 1361 / 1301 / +60 | 943 / 954 / -11 | 1015 / 1018 / -3 | 1033 / 1036 / -2 |
| ff_low_cold | 1102 / 1052 / +50 | 726 / 738 / -12 | 804 / 802 / +2 | 818 / 816 / +2 |
| ff_low_hot | 1395 / 1336 / +58 | 950 / 958 / -8 | 1025 / 1024 / +1 | 1043 / 1041 / +2 |
| sf | 1639 / 1511 / +128 | 1087 / 1084 / +3 | 1226 / 1225 / +1 | 1253 / 1252 / +2 |
| fs | 1600 / 1492 / +108 | 1073 / 1081 / -8 | 1204 / 1213 / -9 | 1238 / 1246 / -8 |

### tpLH change with VDDH, standard driver, 20 fF

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|
| tt | +7.8 / -7.0 / 14.8 | +0.6 / -0.4 / 1.0 | +1.0 / -0.5 / 1.5 | +0.9 / -0.4 / 1.2 |
| ss_hot | +10.7 / -8.9 / 19.7 | +1.8 / -1.8 / 3.6 | +3.7 / -2.7 / 6.3 | +3.4 / -2.4 / 5.7 |
| ss_cold | +3.2 / -1.8 / 5.0 | -3.5 / +2.4 / 5.9 | +0.9 / -0.5 / 1.4 | +0.8 / -0.3 / 1.0 |
| ss_cold_hv | -0.5 / +1.3 / 1.8 | -0.9 / +1.1 / 2.0 | -0.5 / +1.0 / 1.5 | -0.8 / +1.3 / 2.1 |
| ff_cold | +6.2 / -5.5 / 11.7 | +0.1 / -0.1 / 0.2 | +0.7 / -0.3 / 1.0 | +0.7 / -0.2 / 0.9 |
| ff_hot | +10.0 / -8.9 / 18.9 | +2.1 / -1.6 / 3.8 | +2.5 / -1.8 / 4.2 | +2.3 / -1.6 / 3.9 |
| ff_low_cold | +8.9 / -7.8 / 16.7 | +1.9 / -0.8 / 2.6 | +3.3 / -1.9 / 5.2 | +2.9 / -1.8 / 4.7 |
| ff_low_hot | +14.2 / -12.5 / 26.7 | +3.6 / -2.9 / 6.5 | +4.9 / -3.9 / 8.8 | +4.7 / -3.8 / 8.5 |
| sf | +7.4 / -6.7 / 14.2 | +0.6 / -0.3 / 1.0 | +0.9 / -0.3 / 1.2 | +0.7 / -0.2 / 0.9 |
| fs | +7.6 / -6.9 / 14.5 | +0.7 / -0.5 / 1.2 | +1.2 / -0.7 / 1.8 | +0.9 / -0.5 / 1.4 |

### tpHL change with VDDH, standard driver, 20 fF

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|
| tt | +6.9 / -5.9 / 12.8 | -0.9 / +1.0 / 1.9 | -0.6 / +0.9 / 1.5 | -0.6 / +1.2 / 1.8 |
| ss_hot | +12.1 / -10.4 / 22.5 | -0.1 / +0.2 / 0.3 | +1.3 / -0.5 / 1.8 | +1.1 / -0.2 / 1.3 |
| ss_cold | +11.8 / -10.5 / 22.3 | -4.4 / +3.2 / 7.6 | -0.8 / +1.0 / 1.8 | -1.0 / +1.5 / 2.4 |
| ss_cold_hv | +8.6 / -7.6 / 16.2 | -2.2 / +2.2 / 4.4 | -2.2 / +2.6 / 4.7 | -2.2 / +2.8 / 5.0 |
| ff_cold | +5.7 / -4.9 / 10.6 | -0.9 / +0.9 / 1.8 | -0.4 / +0.9 / 1.3 | -0.6 / +0.9 / 1.5 |
| ff_hot | +10.1 / -8.9 / 19.1 | +1.1 / -0.5 / 1.6 | +1.1 / -0.4 / 1.5 | +0.9 / -0.3 / 1.1 |
| ff_low_cold | +8.8 / -7.3 / 16.1 | +0.2 / +1.0 / 1.0 | +1.8 / -0.5 / 2.2 | +1.4 / -0.2 / 1.6 |
| ff_low_hot | +16.9 / -13.5 / 30.4 | +2.6 / -1.9 / 4.5 | +3.5 / -2.6 / 6.1 | +3.3 / -2.3 / 5.6 |
| sf | +6.5 / -5.7 / 12.2 | -0.9 / +1.2 / 2.1 | -0.8 / +1.3 / 2.0 | -0.9 / +1.3 / 2.3 |
| fs | +7.1 / -6.3 / 13.5 | -0.8 / +0.9 / 1.7 | -0.3 / +0.8 / 1.0 | -0.5 / +0.8 / 1.3 |

### Output undershoot and overshoot

| Point | cm_first: lowest X / highest X above its VDDH (mV) | cm_feasible: lowest X / highest X above its VDDH (mV) | cm_fixed: lowest X / highest X above its VDDH (mV) | cm_fixed_en: lowest X / highest X above its VDDH (mV) |
|---|---|---|---|---|
| tt | -65 / +86 | -525 / +312 | -494 / +316 | -488 / +320 |
| ss_hot | -59 / +78 | -455 / +252 | -424 / +260 | -417 / +265 |
| ss_cold | -52 / +79 | -483 / +343 | -458 / +331 | -458 / +340 |
| ss_cold_hv | -51 / +81 | -503 / +356 | -476 / +348 | -474 / +345 |
| ff_cold | -63 / +88 | -541 / +281 | -511 / +285 | -507 / +297 |
| ff_hot | -69 / +83 | -482 / +153 | -448 / +168 | -443 / +176 |
| ff_low_cold | -60 / +84 | -526 / +238 | -499 / +250 | -490 / +262 |
| ff_low_hot | -65 / +79 | -460 / +130 | -432 / +144 | -430 / +149 |
| sf | -62 / +86 | -520 / +325 | -493 / +326 | -488 / +327 |
| fs | -65 / +87 | -523 / +293 | -492 / +302 | -486 / +309 |

### Clock distortion, X less A

| Point | cm_first: 500 MHz / 100 MHz (%) | cm_feasible: 500 MHz / 100 MHz (%) | cm_fixed: 500 MHz / 100 MHz (%) | cm_fixed_en: 500 MHz / 100 MHz (%) |
|---|---|---|---|---|
| tt | +7.64 / -0.74 | +0.26 / +0.02 | -0.30 / -0.08 | -0.44 / -0.09 |
| ss_hot | no value / -0.22 | +1.83 / +0.06 | +0.11 / -0.16 | -0.14 / -0.20 |
| ss_cold | no value / +0.33 | +1.07 / +0.10 | +1.42 / +0.15 | +1.49 / +0.15 |
| ss_cold_hv | no value / -0.34 | +1.63 / +0.19 | +2.09 / +0.25 | +2.14 / +0.25 |
| ff_cold | +0.78 / -0.44 | +0.33 / +0.04 | +0.15 / +0.02 | +0.25 / +0.03 |
| ff_hot | +3.68 / -0.48 | +1.52 / +0.11 | +1.03 / +0.05 | +0.89 / +0.03 |
| ff_low_cold | +1.15 / -0.38 | -0.06 / -0.03 | -0.30 / -0.07 | -0.22 / -0.06 |
| ff_low_hot | +4.01 / -0.40 | +1.40 / +0.05 | +0.78 / -0.03 | +0.61 / -0.05 |
| sf | +8.14 / -0.90 | +0.70 / +0.08 | -0.90 / -0.16 | -1.05 / -0.18 |
| fs | +7.29 / -0.60 | +0.13 / -0.00 | +0.57 / +0.04 | +0.48 / +0.02 |

### Static current

| Point | cm_first: VDDH with A low / with A high / I0 (uA) | cm_feasible: VDDH with A low / with A high / I0 (uA) | cm_fixed: VDDH with A low / with A high / I0 (uA) | cm_fixed_en: VDDH with A low / with A high / I0 (uA) |
|---|---|---|---|---|
| tt | 110.2 / 140.0 / 100.5 | 105.6 / 105.6 / 86.6 | 118.7 / 118.7 / 86.6 | 115.3 / 115.3 / 83.9 |
| ss_hot | 78.8 / 95.9 / 72.2 | 72.1 / 72.1 / 60.0 | 80.2 / 80.2 / 60.0 | 77.5 / 77.5 / 57.8 |
| ss_cold | 76.8 / 91.8 / 71.9 | 79.1 / 79.1 / 62.6 | 90.8 / 90.8 / 62.6 | 87.9 / 87.9 / 60.3 |
| ss_cold_hv | 76.9 / 93.0 / 71.9 | 80.2 / 80.2 / 62.6 | 92.9 / 92.9 / 62.6 | 90.0 / 90.0 / 60.3 |
| ff_cold | 151.7 / 196.1 / 137.0 | 148.0 / 148.0 / 120.1 | 166.5 / 166.5 / 120.1 | 162.6 / 162.6 / 117.1 |
| ff_hot | 144.7 / 188.1 / 129.4 | 131.7 / 131.7 / 110.4 | 144.5 / 144.5 / 110.4 | 140.9 / 140.9 / 107.5 |
| ff_low_cold | 151.7 / 194.8 / 137.0 | 146.7 / 146.7 / 120.0 | 164.0 / 164.0 / 120.0 | 160.1 / 160.1 / 117.1 |
| ff_low_hot | 144.6 / 187.2 / 129.3 | 130.9 / 130.9 / 110.3 | 143.0 / 143.0 / 110.3 | 139.3 / 139.3 / 107.4 |
| sf | 105.6 / 132.7 / 97.0 | 102.5 / 102.5 / 83.7 | 115.5 / 115.5 / 83.7 | 112.6 / 112.6 / 81.4 |
| fs | 115.0 / 147.6 / 103.9 | 108.7 / 108.7 / 89.4 | 121.7 / 121.7 / 89.4 | 117.9 / 117.9 / 86.4 |

### Load nodes

| Point | cm_first: swing / low level / high level / VC (V) | cm_feasible: swing / low level / high level / VC (V) | cm_fixed: swing / low level / high level / VC (V) | cm_fixed_en: swing / low level / high level / VC (V) |
|---|---|---|---|---|
| tt | 1.410 / 1.871 / 3.281 / 1.730 | 1.002 / 1.808 / 2.810 / 2.137 | 0.972 / 1.838 / 2.810 / 2.137 | 0.968 / 1.856 / 2.824 / 2.137 |
| ss_hot | 1.136 / 1.851 / 2.986 / 1.630 | 1.032 / 1.604 / 2.636 / 1.980 | 0.990 / 1.645 / 2.635 / 1.980 | 0.982 / 1.665 / 2.647 / 1.980 |
| ss_cold | 1.100 / 1.890 / 2.990 / 1.536 | 0.951 / 1.587 / 2.538 / 2.064 | 0.912 / 1.615 / 2.527 / 2.064 | 0.910 / 1.631 / 2.542 / 2.064 |
| ss_cold_hv | 1.100 / 2.190 / 3.290 / 1.535 | 0.950 / 1.887 / 2.837 / 2.078 | 0.911 / 1.915 / 2.826 / 2.078 | 0.910 / 1.931 / 2.841 / 2.078 |
| ff_cold | 1.718 / 1.557 / 3.274 / 1.837 | 0.931 / 1.751 / 2.682 / 2.236 | 0.908 / 1.774 / 2.683 / 2.236 | 0.905 / 1.788 / 2.694 / 2.236 |
| ff_hot | 1.668 / 1.605 / 3.273 / 1.944 | 1.115 / 1.725 / 2.839 / 2.164 | 1.078 / 1.761 / 2.840 / 2.164 | 1.069 / 1.779 / 2.849 / 2.164 |
| ff_low_cold | 1.718 / 1.257 / 2.974 / 1.840 | 0.932 / 1.451 / 2.383 / 2.221 | 0.909 / 1.475 / 2.383 / 2.221 | 0.906 / 1.489 / 2.394 / 2.221 |
| ff_low_hot | 1.668 / 1.306 / 2.973 / 1.947 | 1.114 / 1.425 / 2.540 / 2.144 | 1.078 / 1.462 / 2.540 / 2.144 | 1.069 / 1.480 / 2.549 / 2.144 |
| sf | 1.361 / 1.922 / 3.284 / 1.721 | 0.957 / 1.865 / 2.823 / 2.168 | 0.926 / 1.894 / 2.820 / 2.168 | 0.923 / 1.909 / 2.832 / 2.168 |
| fs | 1.458 / 1.820 / 3.279 / 1.736 | 1.047 / 1.750 / 2.797 / 2.105 | 1.019 / 1.783 / 2.801 / 2.105 | 1.014 / 1.803 / 2.817 / 2.105 |

### Saturation margins, conducting side

| Point | cm_first: pair / tail / cascode VDS - vdss (V) | cm_feasible: pair / tail / cascode VDS - vdss (V) | cm_fixed: pair / tail / cascode VDS - vdss (V) | cm_fixed_en: pair / tail / cascode VDS - vdss (V) |
|---|---|---|---|---|
| tt | +0.068 / +0.165 / +0.932 | +0.237 / +0.192 / +0.567 | +0.233 / +0.192 / +0.599 | +0.237 / +0.199 / +0.615 |
| ss_hot | +0.071 / +0.028 / +0.969 | +0.190 / +0.069 / +0.481 | +0.187 / +0.068 / +0.521 | +0.191 / +0.077 / +0.540 |
| ss_cold | +0.069 / +0.087 / +1.183 | +0.347 / +0.112 / +0.479 | +0.343 / +0.112 / +0.508 | +0.347 / +0.119 / +0.523 |
| ss_cold_hv | +0.072 / +0.087 / +1.480 | +0.363 / +0.113 / +0.763 | +0.360 / +0.113 / +0.792 | +0.363 / +0.120 / +0.807 |
| ff_cold | +0.061 / +0.289 / +0.519 | +0.218 / +0.304 / +0.411 | +0.215 / +0.304 / +0.435 | +0.218 / +0.310 / +0.448 |
| ff_hot | +0.054 / +0.217 / +0.392 | +0.048 / +0.240 / +0.372 | +0.045 / +0.239 / +0.409 | +0.049 / +0.247 / +0.426 |
| ff_low_cold | +0.056 / +0.289 / +0.221 | +0.196 / +0.303 / +0.129 | +0.193 / +0.303 / +0.153 | +0.197 / +0.308 / +0.166 |
| ff_low_hot | +0.047 / +0.216 / +0.095 | +0.019 / +0.236 / +0.096 | +0.018 / +0.236 / +0.133 | +0.023 / +0.244 / +0.149 |
| sf | +0.067 / +0.145 / +1.013 | +0.266 / +0.175 / +0.623 | +0.263 / +0.175 / +0.652 | +0.266 / +0.181 / +0.666 |
| fs | +0.068 / +0.187 / +0.852 | +0.207 / +0.212 / +0.512 | +0.204 / +0.212 / +0.545 | +0.208 / +0.220 / +0.564 |

### Off-side pair drain and thin oxide

| Point | cm_first: off-side drain / largest thin-oxide terminal voltage (V) | cm_feasible: off-side drain / largest thin-oxide terminal voltage (V) | cm_fixed: off-side drain / largest thin-oxide terminal voltage (V) | cm_fixed_en: off-side drain / largest thin-oxide terminal voltage (V) |
|---|---|---|---|---|
| tt | 0.967 / 1.200 | 1.185 / 1.512 | 1.168 / 1.203 | 1.170 / 1.204 |
| ss_hot | 0.912 / 1.080 | 1.063 / 1.390 | 1.045 / 1.080 | 1.048 / 1.080 |
| ss_cold | 0.735 / 1.080 | 1.057 / 1.412 | 1.041 / 1.082 | 1.043 / 1.083 |
| ss_cold_hv | 0.737 / 1.080 | 1.072 / 1.426 | 1.056 / 1.098 | 1.058 / 1.099 |
| ff_cold | 1.065 / 1.320 | 1.283 / 1.590 | 1.266 / 1.320 | 1.268 / 1.320 |
| ff_hot | 1.243 / 1.320 | 1.290 / 1.528 | 1.270 / 1.320 | 1.272 / 1.320 |
| ff_low_cold | 1.064 / 1.320 | 1.265 / 1.574 | 1.249 / 1.320 | 1.250 / 1.320 |
| ff_low_hot | 1.241 / 1.320 | 1.268 / 1.506 | 1.249 / 1.320 | 1.251 / 1.320 |
| sf | 0.940 / 1.200 | 1.186 / 1.546 | 1.169 / 1.206 | 1.171 / 1.208 |
| fs | 0.994 / 1.200 | 1.183 / 1.488 | 1.166 / 1.200 | 1.169 / 1.201 |

### Sequencing, VDD off, settled

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Sequencing, VDD ramp, 1 us

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Sequencing, VDD ramp, 100 us

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Sequencing, VDDH ramp, 1 us, VDD off

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|
| tt | 0.518 / 54.9 | 0.433 / 36.5 | 0.294 / 34.2 | 0.294 / 34.2 |
| ss_hot | 0.908 / 101.6 | 0.509 / 43.1 | 0.310 / 39.4 | 0.310 / 39.4 |
| ss_cold | 0.216 / 20.7 | 0.412 / 35.7 | 0.336 / 34.7 | 0.336 / 34.7 |
| ss_cold_hv | 0.229 / 21.7 | 0.416 / 35.7 | 0.339 / 34.7 | 0.339 / 34.7 |
| ff_cold | 0.296 / 32.1 | 0.367 / 33.6 | 0.281 / 32.9 | 0.281 / 32.9 |
| ff_hot | 0.806 / 102.7 | 0.504 / 47.5 | 0.295 / 44.0 | 0.295 / 44.0 |
| ff_low_cold | 0.284 / 30.9 | 0.355 / 33.6 | 0.279 / 33.0 | 0.279 / 33.0 |
| ff_low_hot | 0.777 / 101.2 | 0.493 / 48.0 | 0.293 / 44.4 | 0.293 / 44.4 |
| sf | 0.603 / 64.9 | 0.431 / 36.9 | 0.286 / 33.9 | 0.285 / 33.9 |
| fs | 0.483 / 50.5 | 0.429 / 36.0 | 0.303 / 34.5 | 0.303 / 34.5 |

### Sequencing, VDDH ramp, 100 us, VDD off

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|
| tt | 0.305 / 50.3 | 0.228 / 37.1 | 0.202 / 36.1 | 0.202 / 36.1 |
| ss_hot | 0.470 / 0.1 | 0.412 / 1.7 | 0.306 / 0.2 | 0.306 / 0.2 |
| ss_cold | 0.133 / 17.9 | 0.264 / 35.7 | 0.252 / 35.3 | 0.252 / 35.3 |
| ss_cold_hv | 0.133 / 17.8 | 0.265 / 35.7 | 0.253 / 35.2 | 0.253 / 35.2 |
| ff_cold | 0.144 / 22.7 | 0.216 / 33.6 | 0.203 / 33.5 | 0.203 / 33.5 |
| ff_hot | 0.396 / 0.3 | 0.177 / 0.0 | 0.174 / 0.0 | 0.174 / 0.0 |
| ff_low_cold | 0.163 / 25.6 | 0.214 / 33.6 | 0.202 / 33.5 | 0.202 / 33.5 |
| ff_low_hot | 0.396 / 0.3 | 0.173 / 0.0 | 0.171 / 0.0 | 0.171 / 0.0 |
| sf | 0.366 / 62.3 | 0.229 / 38.6 | 0.201 / 37.2 | 0.201 / 37.2 |
| fs | 0.261 / 42.1 | 0.229 / 36.3 | 0.206 / 35.5 | 0.206 / 35.5 |

### Sequencing, VDD lost from X = 1

| Point | cm_first: largest X (V) / largest X over VDDH (%) | cm_feasible: largest X (V) / largest X over VDDH (%) | cm_fixed: largest X (V) / largest X over VDDH (%) | cm_fixed_en: largest X (V) / largest X over VDDH (%) |
|---|---|---|---|---|
| tt | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ss_cold_hv | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_cold | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| ff_low_hot | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| sf | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |
| fs | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 | 0.000 / 0.0 |

### Thin oxide with VDD off

| Point | cm_first: largest thin-oxide terminal voltage (V) | cm_feasible: largest thin-oxide terminal voltage (V) | cm_fixed: largest thin-oxide terminal voltage (V) | cm_fixed_en: largest thin-oxide terminal voltage (V) |
|---|---|---|---|---|
| tt | 0.005 | 0.360 | 0.332 | 0.332 |
| ss_hot | 0.031 | 0.359 | 0.318 | 0.318 |
| ss_cold | 0.047 | 0.427 | 0.393 | 0.392 |
| ss_cold_hv | 0.053 | 0.438 | 0.405 | 0.404 |
| ff_cold | 0.030 | 0.332 | 0.312 | 0.312 |
| ff_hot | 0.009 | 0.268 | 0.250 | 0.250 |
| ff_low_cold | 0.017 | 0.320 | 0.300 | 0.300 |
| ff_low_hot | 0.008 | 0.253 | 0.235 | 0.235 |
| sf | 0.032 | 0.398 | 0.363 | 0.363 |
| fs | 0.001 | 0.335 | 0.309 | 0.309 |

### Enable variant, EN high

| Point | cm_first: tpLH / tpHL, standard driver, 20 fF (ps) | cm_feasible: tpLH / tpHL, standard driver, 20 fF (ps) | cm_fixed: tpLH / tpHL, standard driver, 20 fF (ps) | cm_fixed_en: tpLH / tpHL, standard driver, 20 fF (ps) |
|---|---|---|---|---|
| tt | no EN | no EN | no EN | 1206 / 1199 |
| ss_hot | no EN | no EN | no EN | 1922 / 1903 |
| ss_cold | no EN | no EN | no EN | 1711 / 1704 |
| ss_cold_hv | no EN | no EN | no EN | 1712 / 1709 |
| ff_cold | no EN | no EN | no EN | 778 / 778 |
| ff_hot | no EN | no EN | no EN | 1005 / 1007 |
| ff_low_cold | no EN | no EN | no EN | 781 / 777 |
| ff_low_hot | no EN | no EN | no EN | 1015 / 1011 |
| sf | no EN | no EN | no EN | 1205 / 1193 |
| fs | no EN | no EN | no EN | 1191 / 1190 |

### Enable variant, X after EN falls

| Point | cm_first: A low / A high (V) | cm_feasible: A low / A high (V) | cm_fixed: A low / A high (V) | cm_fixed_en: A low / A high (V) |
|---|---|---|---|---|
| tt | no EN | no EN | no EN | 0.000 / 0.000 |
| ss_hot | no EN | no EN | no EN | 0.000 / 0.000 |
| ss_cold | no EN | no EN | no EN | 0.000 / 0.000 |
| ss_cold_hv | no EN | no EN | no EN | 0.000 / 0.000 |
| ff_cold | no EN | no EN | no EN | 0.000 / 0.000 |
| ff_hot | no EN | no EN | no EN | 0.000 / 0.000 |
| ff_low_cold | no EN | no EN | no EN | 0.000 / 0.000 |
| ff_low_hot | no EN | no EN | no EN | 0.000 / 0.000 |
| sf | no EN | no EN | no EN | 0.000 / 0.000 |
| fs | no EN | no EN | no EN | 0.000 / 0.000 |

### Enable variant, VDDH current with EN low

| Point | cm_first: A low / A high (uA) | cm_feasible: A low / A high (uA) | cm_fixed: A low / A high (uA) | cm_fixed_en: A low / A high (uA) |
|---|---|---|---|---|
| tt | no EN | no EN | no EN | 2.16 / 2.16 |
| ss_hot | no EN | no EN | no EN | 1.20 / 1.20 |
| ss_cold | no EN | no EN | no EN | 1.97 / 1.97 |
| ss_cold_hv | no EN | no EN | no EN | 2.63 / 2.63 |
| ff_cold | no EN | no EN | no EN | 2.73 / 2.73 |
| ff_hot | no EN | no EN | no EN | 1.76 / 1.76 |
| ff_low_cold | no EN | no EN | no EN | 1.96 / 1.96 |
| ff_low_hot | no EN | no EN | no EN | 1.32 / 1.32 |
| sf | no EN | no EN | no EN | 2.19 / 2.19 |
| fs | no EN | no EN | no EN | 2.13 / 2.13 |

### Enable variant, settled nodes with EN low

| Point | cm_first: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_feasible: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_fixed: highest node / highest node less VDDH / thick-oxide terminal voltage (V) | cm_fixed_en: highest node / highest node less VDDH / thick-oxide terminal voltage (V) |
|---|---|---|---|---|
| tt | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 |
| ss_hot | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 |
| ss_cold | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 |
| ss_cold_hv | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 |
| ff_cold | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 |
| ff_hot | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 |
| ff_low_cold | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 |
| ff_low_hot | no EN | no EN | no EN | 3.000 / 0.000 / 3.000 |
| sf | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 |
| fs | no EN | no EN | no EN | 3.300 / 0.000 / 3.300 |

### rppd resistors

The drawn segment length is the sum of (b + 1) l m over every rppd instance, because the kit model adds the bend lengths. The area is estimated as the sum of ((b + 1) l + 2 x 0.86 um) (w + 0.18 um) m, with the model's head length lhead and segment spacing ps.

| Candidate | Resistors (w/l) | Drawn length (um) | Estimated area (um2) |
|---|---|---|---|
| cm_first | XRB 0.5/6.3 um b=1 m=1, XRL1 0.5/6.3 um b=3 m=1, XRL2 0.5/6.3 um b=3 m=1 | 63.0 | 46.3 |
| cm_feasible | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=7 m=1, XRL2 0.5/15 um b=7 m=1 | 282.0 | 195.3 |
| cm_fixed | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |
| cm_fixed_en | XRB 0.5/10.5 um b=3 m=1, XRL1 0.5/15 um b=5 m=1, XRL2 0.5/15 um b=5 m=1 | 222.0 | 154.5 |

### Thin-oxide grid

| Candidate | Largest thin-oxide voltage (V) | Corner | VDD (V) | VDDH (V) | Temperature (C) | Input | Device and terminals |
|---|---|---|---|---|---|---|---|
| cm_first | 1.320 | tt | 1.32 | 3 | -40 | A low | XMINVN dg |
| cm_feasible | 1.678 | ss | 1.32 | 3.3 | 40 | A low | XMRS2 ds |
| cm_fixed | 1.320 | tt | 1.32 | 3 | -40 | A low | XMIS0N0 dg |
| cm_fixed_en | 1.320 | tt | 1.32 | 3 | -40 | A low | XMENBN gs |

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

### Figures that could not be measured

Each of these is a miss of its candidate, because the figure has no value.

| Candidate | Point | Run and reason |
|---|---|---|
| cm_first | ss_hot | clock_500: X does not fall after the settling periods |
| cm_first | ss_cold | clock_500: X does not fall after the settling periods |
| cm_first | ss_cold_hv | clock_500: X completes 3 of 8 measured periods |
<!-- study figures: end -->
