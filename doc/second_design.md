# Second design of the current-mode restoring stage

The second design keeps the current-steering core of the first one (a thin-oxide pair with a mirrored tail, thick-oxide cascodes and rppd loads to VDDH) and replaces its restoring stage and its input stage. The design chosen for layout is cm_second. It is the feasibility candidate of the plan with the findings R17 to R22 of its review addressed (cm_fixed), with longer pair-drain bleeds for a smaller mismatch draw and narrower load diodes for a larger restoring mirror ratio. R18 and R21 are fixed only in part, as described below. Its stages are listed below, with widths and lengths in um. You find the schematic in `xschem/study/cm_second.sch` and its enable variant in `xschem/study/cm_second_en.sch`. The sections from "Candidates" to "The choice" quote the run of `make study` at commit fbbddc6, whose delay runs timed a rising edge from a settled state and the falling edge 10 ns later, so that their rise/fall mismatch carries the difference of two edge histories of up to 23 ps. The choice was made on those figures. The section "Misses of cm_second before layout" and the generated section at the end come from the run at commit 85200d0 on edges with equal history, and the choice is to be made again on them.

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

These specification rows are missed by cm_second on the study's bench, whose delays are now taken from edges with equal history: settled (each edge in its own transient from the operating point) and clocked (each edge 10 ns after the last). Each value is the worst over the ten points, drive variants, loads and both histories, from the run at commit 85200d0 that the generated section names.

| Row | Limit | cm_second | Where |
|---|---|---|---|
| tpLH, tpHL (`cm_x1_tplh`, `cm_x1_tphl`) | 500 ps | 1894 ps | ss_hot, 200 ps ramp, 20 fF, settled |
| rise/fall mismatch (`cm_x1_mismatch`) | 10 ps | -27.2 ps (settled), -24.4 ps (clocked) | ss_cold_hv, 200 ps ramp, 20 fF |
| the same with the standard driver | 10 ps | -13.4 ps (settled), -11.9 ps (clocked) | ss_cold_hv, 20 fF |
| history (`cm_x1_history`) | 10 ps | 342 ps (tpLH), no value at ss_hot | ss_cold_hv |
| least pulse width (`cm_x1_pulse`) | 1000 ps | 1156 ps | ss_hot |
| distortion at 500 MHz (`cm_x1_dcd_500`) | 1 % | 1.94 % | ss_cold_hv |
| distortion at 100 MHz (`cm_x1_dcd_100`) | 0.2 % | 0.26 % | ss_cold_hv |
| supply-induced delay shift (`cm_x1_ripple_tplh`, `cm_x1_ripple_tphl`), here as VDDH steps of 0.1 V | 3 ps | 8.9 ps (tpLH, clocked), 8.8 ps (settled) | ff_low_hot |
| swing (`cm_x1_swing`) | 1.05 V | 0.936 V | ss_cold_hv |
| sequencing (`cm_x1_sequencing`) | 10 % of VDDH | 44 % | ff_low_hot, VDDH ramp of 1 us with VDD off |

It meets the static VDDH current (164.3 uA at ff_cold against 200 uA), the thin-oxide rating over the grid and with VDD off (1.320 V and 0.405 V against 1.65 V), and the saturation of the pair, tail and cascodes at all ten points (least margin 15 mV, at the pair at ff_low_hot). The swing row was written for the first design, whose restoring PMOS needed 1.05 V of gate drive. In the second design the swing is one PMOS VGS at about I0, so the row must be reconsidered with the design that is drawn, and its limit stays until then. X undershoots to -0.515 V (ff_cold) and overshoots VDDH by 0.347 V (ss_cold_hv) in the delay runs.

On equal histories the mismatch of cm_second no longer depends on how the edges are timed: settled and clocked figures agree within 3 ps at every point. Its worst mismatch is at ss_cold_hv, -13.4 ps with the standard driver and -27.2 ps with the 200 ps ramp, where the earlier run, which timed the falling edge 10 ns after a settled rising one, had put it at +18.3 ps at ss_hot. That is the case of finding V8 of the design review.

### Edge history of cm_second

The delay of cm_second after 10 ns of idle is within 3 ps of its settled delay at every point, but shorter idle times and fast clocks take it far off. At tt it takes 1128 ps from a settled state, 1124 ps 10 ns after an edge, 1099 ps after 5 ns, 1008 ps after 2 ns and 868 ps after its least pulse width of 751 ps, and 928 ps in a steady 500 MHz clock. The history row therefore misses by 150 ps to 340 ps at every point. At ss_hot the first pulse of the 500 MHz clock after a settled state does not reach X, which is finding V9 of the design review, so the row has no value there, and the least pulse width at ss_hot is 1156 ps.

The recovery tables of the generated section name the nodes that set this. Two nanoseconds after an edge the load nodes are still 260 mV (tt) to 380 mV (ss_hot) below the level they settle at, because the off-side load node rises through the rppd load alone once its diode turns off, with a time constant of 1.5 ns to 2 ns (the load1 time constant of the switching table). At ss_hot the output stage's gates (pug, nr) have not finished their own edge by then either. Ten nanoseconds after an edge the load nodes are within 12 mV of their settled level, and the nodes furthest from it are the middle nodes of the stacked transistors of the three sensing units (s0n1 to s2n1 and s0p1 to s2p1). These have no DC path while their stack is off, so they sit 200 mV (tt) to 590 mV (ss_cold_hv) from the level of the operating point, and they are the nodes without a DC path that D8 of the plan names.

## Mismatch

The draw of cm_second gives a standard deviation of 12.03 ps for tpLH - tpHL of settled edges at tt with the standard driver, and 12.07 ps for clocked edges, against 14.36 ps and 14.34 ps for cm_fixed in the run at commit 85200d0. The rest of this section quotes the run at commit fbbddc6, whose draw timed a settled rising edge and a falling edge 10 ns later and gave 12.07 ps and 14.38 ps. The thin-oxide NMOS devices alone give 9.78 ps against 12.03 ps. The bleeds now contribute 2.5 ps each instead of 5.1 ps, and the largest single contribution is the NMOS of the trimmed buffer (4.9 ps), followed by the bleeds, the restoring mirrors and the pair (2.3 ps to 2.5 ps each). A larger trimmed buffer would pay next, but it also loads the sensing gate, whose slew dependence R18 removed, so it needs a study of its own.

## Study figures

<!-- study figures: begin, written by python3 -m spshift.studies.study -->
These figures were written by `python3 -m spshift.studies.study --workers 6` on commit 85200d0. Each run has its own folder under `build/study/CANDIDATE/POINT/RUN/`, and every figure is also in `build/study/report.json`. You regenerate this section with `make study`, which runs every registered candidate, or with `make study CANDIDATES="cm_first cm_feasible"` for the listed ones. `STUDY_DRAW="NAME ..."` lists the candidates of the mismatch draw, cm_fixed and cm_second by default.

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
| delay | each edge of A settled, in its own transient from the operating point, and clocked, as the third and fourth edges of a clock of 10 ns half periods; the standard driver (two inverters sized as sg13g2_inv_1) and ideal ramps of 20 ps and 200 ps (20% to 80%) into 5 fF and 20 fF, and the standard driver into 20 fF with VDDH lowered and raised by 0.1 V from sources of their own |
| history | the history bench of signoff on the standard driver into 5 fF: the least pulse width from a settled state and inside a clock, each edge after idle times from the least pulse width to 100 ns and from a settled state, and the last period of steady clocks of 500 MHz and 100 MHz |
| clock | 50% clock at 500 MHz and 100 MHz through the standard driver into 20 fF, 5 periods to settle and 10 measured |
| op | operating points with A low and A high |
| switching | A rising from its settled low and falling from its settled high, one transient per edge, ideal ramps of 20 ps and 200 ps (20% to 80%) into 5 fF |
| vdd_off | operating point with VDDH on, VDD, A and EN at 0 V |
| vdd_ramp | VDDH on, A low, VDD ramped from 0 V in 1 us and in 100 us, EN following VDD |
| vddh_ramp | VDD, A and EN at 0 V, VDDH ramped from 0 V in 1 us and in 100 us |
| vdd_loss | A and EN following VDD, VDD falling to 0 V in 100 ns at 2 us, X judged from 1 us after VDD reaches 0 V to 6 us |
| grid | operating points at tt, ss, ff, sf and fs over VDD 1.08 and 1.32 V, VDDH 3 and 3.3 V, -40, -20, 0, 20, 40, 60, 80, 100, 120, 125 C, A low and high |
| enable | EN falling at 1 us with A low and with A high, X judged from 1 us after EN falls to 4 us, and the operating points with EN low |

The ramps run with a largest time step of a 500th of the ramp, and each deck reports the time it reached, so a run that stops early is an error. X during sequencing is judged as a share of the instantaneous VDDH only where VDDH is at least 0.5 V, because below that no device conducts and the ratio means nothing. The signoff ripple bench puts a 10 MHz sine on VDDH, while this study steps VDDH by 0.1 V at DC, and the peak-to-peak delay change over the three VDDH values is judged against the ripple rows. Saturation margins use the vdss operating-point value of the PSP model. The thick-oxide rating of 3.3 V is the process specification's. The least tail current while A switches must stay at least 70% of its value at the operating point before the edge (finding R4 of the design review), and the time constant of load1, its 10% to 90% rise after A falls with the 20 ps ramp over ln 9, at most 280 ps (the plan's load-node row). Neither is a row of the specification.

### Delay, standard driver, 5 fF, settled edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1518 / 1392 / +126 | 1003 / 1005 / -1 | 1135 / 1133 / +1 | 1166 / 1163 / +2 | 1096 / 1094 / +2 | 1017 / 1014 / +3 | 1110 / 1107 / +2 | 1064 / 1061 / +3 | 1091 / 1088 / +3 | 1127 / 1126 / +2 | 1157 / 1154 / +3 |
| ss_hot | 2436 / 2245 / +190 | 1568 / 1570 / -2 | 1804 / 1797 / +7 | 1860 / 1852 / +8 | 1746 / 1739 / +7 | 1551 / 1542 / +9 | 1762 / 1755 / +8 | 1695 / 1687 / +8 | 1744 / 1735 / +9 | 1787 / 1779 / +8 | 1841 / 1832 / +9 |
| ss_cold | 2544 / 2255 / +289 | 1357 / 1360 / -3 | 1618 / 1625 / -7 | 1671 / 1679 / -7 | 1577 / 1585 / -8 | 1307 / 1314 / -7 | 1503 / 1508 / -5 | 1444 / 1449 / -5 | 1487 / 1491 / -4 | 1564 / 1571 / -7 | 1616 / 1623 / -7 |
| ss_cold_hv | 2547 / 2232 / +316 | 1364 / 1371 / -7 | 1619 / 1632 / -12 | 1674 / 1686 / -12 | 1575 / 1588 / -13 | 1242 / 1255 / -14 | 1504 / 1514 / -10 | 1444 / 1454 / -10 | 1487 / 1497 / -9 | 1565 / 1578 / -13 | 1618 / 1630 / -13 |
| ff_cold | 998 / 946 / +52 | 659 / 661 / -2 | 732 / 733 / -1 | 747 / 749 / -2 | 703 / 705 / -1 | 734 / 735 / -1 | 724 / 725 / -1 | 691 / 692 / -1 | 705 / 706 / -2 | 731 / 732 / -1 | 746 / 748 / -2 |
| ff_hot | 1265 / 1204 / +61 | 863 / 871 / -9 | 938 / 943 / -5 | 956 / 961 / -5 | 899 / 908 / -9 | 943 / 948 / -5 | 956 / 960 / -4 | 918 / 926 / -8 | 935 / 942 / -7 | 943 / 948 / -6 | 961 / 966 / -5 |
| ff_low_cold | 1014 / 962 / +52 | 659 / 657 / +2 | 735 / 732 / +3 | 749 / 747 / +2 | 707 / 704 / +3 | 786 / 783 / +2 | 727 / 724 / +3 | 695 / 692 / +3 | 708 / 706 / +2 | 733 / 731 / +3 | 748 / 746 / +2 |
| ff_low_hot | 1292 / 1233 / +59 | 867 / 872 / -5 | 944 / 945 / -1 | 962 / 963 / -0 | 908 / 915 / -8 | 1002 / 1002 / +0 | 964 / 963 / +0 | 926 / 933 / -7 | 943 / 948 / -5 | 949 / 951 / -2 | 967 / 968 / -1 |
| sf | 1535 / 1406 / +129 | 1005 / 1007 / -2 | 1137 / 1129 / +8 | 1164 / 1155 / +9 | 1097 / 1087 / +9 | 997 / 986 / +11 | 1104 / 1095 / +9 | 1057 / 1048 / +9 | 1080 / 1071 / +9 | 1123 / 1114 / +9 | 1149 / 1139 / +10 |
| fs | 1507 / 1382 / +125 | 1002 / 1004 / -2 | 1117 / 1123 / -6 | 1151 / 1156 / -5 | 1080 / 1086 / -6 | 1023 / 1028 / -5 | 1100 / 1106 / -5 | 1055 / 1060 / -5 | 1086 / 1090 / -5 | 1116 / 1122 / -6 | 1149 / 1153 / -5 |

### Delay, standard driver, 20 fF, settled edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1570 / 1444 / +126 | 1045 / 1045 / -1 | 1175 / 1173 / +2 | 1206 / 1203 / +3 | 1136 / 1134 / +2 | 1057 / 1054 / +3 | 1150 / 1147 / +2 | 1104 / 1101 / +3 | 1131 / 1128 / +3 | 1167 / 1166 / +2 | 1198 / 1195 / +3 |
| ss_hot | 2517 / 2326 / +191 | 1630 / 1632 / -2 | 1866 / 1859 / +7 | 1922 / 1914 / +8 | 1807 / 1801 / +6 | 1612 / 1604 / +8 | 1824 / 1817 / +7 | 1756 / 1749 / +7 | 1805 / 1796 / +8 | 1848 / 1841 / +7 | 1902 / 1894 / +9 |
| ss_cold | 2600 / 2310 / +289 | 1398 / 1401 / -3 | 1657 / 1665 / -8 | 1711 / 1719 / -8 | 1615 / 1625 / -10 | 1346 / 1355 / -9 | 1542 / 1548 / -6 | 1483 / 1489 / -7 | 1526 / 1531 / -5 | 1603 / 1612 / -8 | 1655 / 1663 / -8 |
| ss_cold_hv | 2598 / 2282 / +316 | 1402 / 1410 / -8 | 1657 / 1670 / -13 | 1712 / 1725 / -13 | 1612 / 1627 / -14 | 1278 / 1294 / -16 | 1541 / 1552 / -11 | 1481 / 1492 / -11 | 1525 / 1535 / -10 | 1603 / 1617 / -13 | 1655 / 1669 / -13 |
| ff_cold | 1036 / 984 / +52 | 690 / 691 / -1 | 763 / 764 / -1 | 778 / 780 / -2 | 733 / 734 / -2 | 764 / 765 / -1 | 754 / 755 / -1 | 721 / 722 / -1 | 735 / 736 / -2 | 761 / 763 / -1 | 776 / 778 / -2 |
| ff_hot | 1323 / 1261 / +62 | 913 / 917 / -5 | 987 / 989 / -2 | 1005 / 1007 / -2 | 947 / 954 / -7 | 992 / 994 / -2 | 1005 / 1006 / -1 | 967 / 972 / -6 | 984 / 988 / -4 | 991 / 994 / -3 | 1010 / 1012 / -2 |
| ff_low_cold | 1057 / 1004 / +53 | 691 / 688 / +3 | 766 / 764 / +3 | 781 / 779 / +2 | 739 / 735 / +3 | 818 / 815 / +3 | 758 / 755 / +4 | 727 / 724 / +3 | 740 / 737 / +3 | 765 / 763 / +3 | 780 / 777 / +2 |
| ff_low_hot | 1356 / 1295 / +61 | 920 / 922 / -2 | 996 / 995 / +2 | 1015 / 1012 / +3 | 959 / 965 / -6 | 1055 / 1051 / +3 | 1016 / 1013 / +3 | 978 / 982 / -5 | 995 / 997 / -2 | 1001 / 1000 / +1 | 1019 / 1017 / +2 |
| sf | 1586 / 1457 / +128 | 1046 / 1049 / -3 | 1177 / 1171 / +7 | 1205 / 1197 / +8 | 1136 / 1129 / +7 | 1037 / 1028 / +9 | 1144 / 1137 / +7 | 1097 / 1089 / +7 | 1120 / 1113 / +7 | 1163 / 1156 / +7 | 1190 / 1181 / +8 |
| fs | 1560 / 1434 / +126 | 1043 / 1043 / -0 | 1158 / 1162 / -4 | 1191 / 1195 / -3 | 1120 / 1124 / -4 | 1063 / 1067 / -4 | 1141 / 1144 / -3 | 1096 / 1099 / -3 | 1126 / 1129 / -3 | 1156 / 1160 / -4 | 1189 / 1192 / -3 |

### Delay, 20 ps ramp, 5 fF, settled edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1499 / 1377 / +122 | 976 / 974 / +2 | 1119 / 1124 / -5 | 1150 / 1154 / -4 | 1080 / 1084 / -4 | 1001 / 1004 / -3 | 1094 / 1098 / -4 | 1048 / 1052 / -4 | 1076 / 1078 / -3 | 1112 / 1116 / -4 | 1141 / 1145 / -4 |
| ss_hot | 2400 / 2216 / +184 | 1518 / 1514 / +4 | 1775 / 1777 / -1 | 1831 / 1831 / -0 | 1717 / 1719 / -1 | 1522 / 1522 / +0 | 1733 / 1734 / -1 | 1666 / 1667 / -1 | 1715 / 1714 / +1 | 1758 / 1759 / -1 | 1812 / 1811 / +0 |
| ss_cold | 2504 / 2225 / +279 | 1301 / 1301 / -0 | 1581 / 1601 / -20 | 1635 / 1655 / -20 | 1540 / 1561 / -21 | 1271 / 1291 / -20 | 1466 / 1484 / -18 | 1408 / 1425 / -18 | 1451 / 1467 / -16 | 1528 / 1548 / -20 | 1579 / 1599 / -21 |
| ss_cold_hv | 2507 / 2200 / +307 | 1307 / 1312 / -5 | 1582 / 1608 / -26 | 1637 / 1662 / -26 | 1538 / 1564 / -26 | 1205 / 1232 / -27 | 1467 / 1491 / -23 | 1407 / 1431 / -23 | 1451 / 1473 / -22 | 1529 / 1555 / -26 | 1580 / 1607 / -26 |
| ff_cold | 989 / 937 / +51 | 643 / 641 / +2 | 724 / 729 / -5 | 740 / 745 / -5 | 696 / 700 / -4 | 726 / 731 / -5 | 716 / 720 / -3 | 684 / 688 / -4 | 698 / 701 / -4 | 723 / 728 / -5 | 738 / 743 / -5 |
| ff_hot | 1254 / 1195 / +60 | 847 / 849 / -2 | 930 / 937 / -7 | 949 / 955 / -7 | 891 / 902 / -10 | 935 / 942 / -6 | 949 / 954 / -6 | 911 / 920 / -10 | 928 / 936 / -9 | 935 / 942 / -7 | 953 / 960 / -7 |
| ff_low_cold | 1005 / 954 / +51 | 643 / 637 / +6 | 727 / 727 / -0 | 742 / 743 / -1 | 700 / 699 / +0 | 778 / 779 / -1 | 719 / 719 / +0 | 688 / 687 / +1 | 701 / 701 / -1 | 726 / 726 / +0 | 740 / 741 / -1 |
| ff_low_hot | 1282 / 1224 / +58 | 851 / 850 / +1 | 937 / 939 / -2 | 955 / 957 / -2 | 900 / 909 / -9 | 995 / 996 / -1 | 956 / 957 / -1 | 918 / 927 / -8 | 935 / 942 / -7 | 942 / 945 / -3 | 959 / 962 / -2 |
| sf | 1517 / 1390 / +127 | 977 / 975 / +3 | 1124 / 1118 / +6 | 1151 / 1144 / +7 | 1083 / 1076 / +7 | 984 / 975 / +9 | 1091 / 1083 / +7 | 1044 / 1037 / +7 | 1068 / 1060 / +8 | 1110 / 1103 / +7 | 1136 / 1128 / +8 |
| fs | 1487 / 1367 / +120 | 974 / 974 / +1 | 1099 / 1114 / -16 | 1133 / 1147 / -14 | 1062 / 1077 / -15 | 1004 / 1019 / -14 | 1082 / 1097 / -14 | 1038 / 1052 / -14 | 1068 / 1081 / -13 | 1097 / 1113 / -15 | 1131 / 1144 / -14 |

### Delay, 20 ps ramp, 20 fF, settled edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1551 / 1428 / +123 | 1017 / 1014 / +3 | 1159 / 1164 / -5 | 1190 / 1194 / -4 | 1120 / 1124 / -4 | 1041 / 1044 / -3 | 1134 / 1138 / -4 | 1088 / 1092 / -4 | 1115 / 1119 / -3 | 1152 / 1156 / -4 | 1182 / 1185 / -3 |
| ss_hot | 2482 / 2297 / +185 | 1581 / 1576 / +4 | 1837 / 1839 / -2 | 1893 / 1893 / -0 | 1778 / 1781 / -3 | 1583 / 1583 / -1 | 1795 / 1796 / -2 | 1727 / 1729 / -2 | 1776 / 1776 / -0 | 1819 / 1820 / -1 | 1873 / 1873 / -0 |
| ss_cold | 2559 / 2279 / +280 | 1341 / 1342 / -1 | 1620 / 1642 / -21 | 1674 / 1695 / -21 | 1579 / 1601 / -23 | 1309 / 1331 / -22 | 1506 / 1524 / -19 | 1446 / 1466 / -20 | 1490 / 1507 / -18 | 1567 / 1588 / -21 | 1618 / 1640 / -22 |
| ss_cold_hv | 2558 / 2251 / +307 | 1345 / 1350 / -5 | 1620 / 1646 / -26 | 1675 / 1701 / -26 | 1575 / 1603 / -27 | 1241 / 1270 / -29 | 1505 / 1529 / -24 | 1444 / 1469 / -25 | 1488 / 1511 / -23 | 1567 / 1593 / -27 | 1619 / 1645 / -27 |
| ff_cold | 1026 / 976 / +51 | 674 / 671 / +3 | 755 / 759 / -4 | 770 / 775 / -5 | 725 / 730 / -5 | 757 / 761 / -4 | 746 / 750 / -4 | 714 / 718 / -3 | 727 / 732 / -4 | 754 / 758 / -4 | 769 / 774 / -5 |
| ff_hot | 1312 / 1252 / +60 | 896 / 895 / +2 | 979 / 983 / -4 | 998 / 1001 / -3 | 939 / 947 / -8 | 984 / 988 / -4 | 998 / 1000 / -3 | 959 / 966 / -7 | 976 / 982 / -6 | 984 / 988 / -4 | 1002 / 1006 / -4 |
| ff_low_cold | 1047 / 995 / +52 | 675 / 669 / +6 | 759 / 759 / -0 | 774 / 775 / -1 | 731 / 731 / -0 | 810 / 810 / -0 | 751 / 751 / +0 | 719 / 719 / +1 | 733 / 733 / -1 | 757 / 757 / -0 | 772 / 773 / -1 |
| ff_low_hot | 1346 / 1286 / +59 | 904 / 899 / +5 | 989 / 988 / +0 | 1007 / 1006 / +1 | 951 / 959 / -7 | 1047 / 1045 / +2 | 1008 / 1007 / +2 | 970 / 976 / -6 | 987 / 991 / -4 | 994 / 994 / -0 | 1012 / 1011 / +0 |
| sf | 1567 / 1441 / +126 | 1019 / 1017 / +2 | 1164 / 1159 / +5 | 1192 / 1186 / +6 | 1123 / 1118 / +5 | 1023 / 1017 / +7 | 1131 / 1126 / +5 | 1083 / 1078 / +5 | 1107 / 1102 / +5 | 1150 / 1145 / +5 | 1176 / 1170 / +6 |
| fs | 1540 / 1418 / +122 | 1016 / 1013 / +3 | 1139 / 1153 / -14 | 1174 / 1186 / -12 | 1102 / 1115 / -14 | 1045 / 1058 / -13 | 1123 / 1135 / -12 | 1078 / 1090 / -12 | 1108 / 1120 / -12 | 1138 / 1151 / -13 | 1172 / 1183 / -12 |

### Delay, 200 ps ramp, 5 fF, settled edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1565 / 1446 / +119 | 1039 / 1049 / -11 | 1182 / 1187 / -5 | 1212 / 1217 / -5 | 1143 / 1147 / -5 | 1064 / 1067 / -4 | 1156 / 1161 / -5 | 1110 / 1115 / -4 | 1137 / 1142 / -4 | 1174 / 1179 / -5 | 1204 / 1208 / -5 |
| ss_hot | 2478 / 2294 / +184 | 1592 / 1590 / +2 | 1847 / 1850 / -4 | 1902 / 1905 / -3 | 1789 / 1792 / -4 | 1594 / 1595 / -2 | 1805 / 1808 / -3 | 1738 / 1741 / -3 | 1786 / 1788 / -2 | 1829 / 1832 / -3 | 1883 / 1885 / -2 |
| ss_cold | 2596 / 2317 / +279 | 1391 / 1391 / +0 | 1671 / 1692 / -21 | 1725 / 1746 / -21 | 1630 / 1652 / -22 | 1361 / 1381 / -20 | 1556 / 1575 / -18 | 1498 / 1516 / -19 | 1541 / 1558 / -17 | 1618 / 1639 / -21 | 1669 / 1690 / -21 |
| ss_cold_hv | 2599 / 2293 / +307 | 1397 / 1402 / -5 | 1672 / 1699 / -27 | 1727 / 1753 / -26 | 1629 / 1655 / -27 | 1295 / 1323 / -28 | 1557 / 1581 / -24 | 1497 / 1521 / -24 | 1541 / 1564 / -23 | 1619 / 1645 / -26 | 1671 / 1697 / -27 |
| ff_cold | 1043 / 992 / +51 | 694 / 711 / -17 | 770 / 772 / -3 | 785 / 788 / -4 | 741 / 744 / -3 | 771 / 774 / -3 | 761 / 764 / -3 | 729 / 731 / -2 | 742 / 745 / -3 | 768 / 771 / -3 | 783 / 787 / -4 |
| ff_hot | 1303 / 1237 / +66 | 893 / 909 / -16 | 966 / 972 / -6 | 984 / 990 / -6 | 927 / 937 / -10 | 971 / 977 / -6 | 985 / 989 / -5 | 946 / 955 / -9 | 963 / 971 / -8 | 971 / 978 / -7 | 989 / 995 / -6 |
| ff_low_cold | 1060 / 1008 / +52 | 693 / 708 / -14 | 772 / 771 / +1 | 787 / 786 / +1 | 745 / 743 / +2 | 823 / 822 / +1 | 764 / 762 / +2 | 733 / 731 / +1 | 746 / 745 / +1 | 771 / 769 / +1 | 785 / 785 / +1 |
| ff_low_hot | 1330 / 1266 / +64 | 897 / 910 / -13 | 973 / 975 / -2 | 990 / 991 / -1 | 936 / 945 / -9 | 1030 / 1031 / -1 | 992 / 992 / -0 | 954 / 962 / -8 | 971 / 977 / -6 | 978 / 981 / -3 | 995 / 997 / -1 |
| sf | 1588 / 1456 / +132 | 1046 / 1049 / -3 | 1186 / 1187 / -1 | 1213 / 1213 / -1 | 1145 / 1145 / -0 | 1046 / 1044 / +2 | 1152 / 1153 / -1 | 1105 / 1106 / -0 | 1129 / 1129 / -1 | 1172 / 1172 / -0 | 1198 / 1198 / +0 |
| fs | 1547 / 1439 / +108 | 1031 / 1050 / -19 | 1163 / 1179 / -15 | 1197 / 1212 / -14 | 1126 / 1141 / -15 | 1069 / 1084 / -15 | 1147 / 1161 / -14 | 1102 / 1116 / -13 | 1133 / 1146 / -14 | 1162 / 1177 / -15 | 1195 / 1209 / -14 |

### Delay, 200 ps ramp, 20 fF, settled edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1616 / 1497 / +119 | 1080 / 1090 / -10 | 1222 / 1227 / -5 | 1252 / 1257 / -5 | 1182 / 1187 / -5 | 1103 / 1108 / -4 | 1196 / 1201 / -5 | 1150 / 1155 / -5 | 1177 / 1182 / -4 | 1214 / 1219 / -5 | 1244 / 1249 / -5 |
| ss_hot | 2560 / 2375 / +185 | 1655 / 1652 / +3 | 1908 / 1912 / -4 | 1964 / 1967 / -3 | 1849 / 1854 / -5 | 1654 / 1657 / -3 | 1866 / 1870 / -4 | 1798 / 1802 / -4 | 1847 / 1849 / -3 | 1890 / 1894 / -4 | 1945 / 1947 / -2 |
| ss_cold | 2652 / 2372 / +280 | 1431 / 1432 / -1 | 1711 / 1732 / -22 | 1765 / 1786 / -22 | 1669 / 1692 / -23 | 1399 / 1422 / -22 | 1596 / 1615 / -20 | 1536 / 1557 / -20 | 1580 / 1598 / -18 | 1657 / 1679 / -22 | 1708 / 1730 / -22 |
| ss_cold_hv | 2650 / 2343 / +307 | 1435 / 1440 / -5 | 1711 / 1737 / -27 | 1765 / 1792 / -26 | 1666 / 1694 / -28 | 1332 / 1361 / -29 | 1595 / 1620 / -25 | 1534 / 1560 / -25 | 1578 / 1602 / -24 | 1657 / 1684 / -27 | 1709 / 1736 / -27 |
| ff_cold | 1081 / 1030 / +51 | 725 / 742 / -17 | 800 / 803 / -3 | 815 / 818 / -4 | 770 / 773 / -3 | 802 / 804 / -2 | 791 / 793 / -2 | 759 / 761 / -2 | 772 / 775 / -3 | 799 / 801 / -3 | 813 / 817 / -4 |
| ff_hot | 1361 / 1294 / +67 | 943 / 955 / -12 | 1015 / 1019 / -3 | 1033 / 1036 / -3 | 975 / 983 / -7 | 1020 / 1023 / -3 | 1034 / 1035 / -2 | 995 / 1001 / -6 | 1011 / 1017 / -6 | 1020 / 1024 / -4 | 1038 / 1041 / -3 |
| ff_low_cold | 1102 / 1050 / +52 | 726 / 739 / -13 | 804 / 803 / +1 | 818 / 818 / +1 | 776 / 774 / +2 | 855 / 853 / +1 | 796 / 794 / +2 | 764 / 763 / +1 | 777 / 776 / +1 | 803 / 801 / +1 | 817 / 816 / +1 |
| ff_low_hot | 1395 / 1329 / +66 | 950 / 960 / -9 | 1025 / 1024 / +1 | 1043 / 1041 / +2 | 987 / 994 / -7 | 1083 / 1081 / +2 | 1044 / 1042 / +2 | 1006 / 1011 / -5 | 1023 / 1026 / -4 | 1030 / 1030 / -0 | 1047 / 1046 / +1 |
| sf | 1639 / 1507 / +132 | 1087 / 1091 / -4 | 1226 / 1229 / -3 | 1253 / 1255 / -2 | 1184 / 1187 / -2 | 1085 / 1086 / -0 | 1192 / 1195 / -2 | 1145 / 1148 / -3 | 1169 / 1171 / -3 | 1212 / 1214 / -2 | 1238 / 1240 / -2 |
| fs | 1600 / 1490 / +110 | 1073 / 1089 / -17 | 1204 / 1217 / -13 | 1238 / 1251 / -12 | 1166 / 1180 / -13 | 1109 / 1122 / -13 | 1187 / 1200 / -12 | 1142 / 1155 / -12 | 1173 / 1185 / -12 | 1203 / 1216 / -13 | 1236 / 1248 / -12 |

### Delay, standard driver, 5 fF, clocked edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1436 / 1393 / +43 | 996 / 997 / -2 | 1131 / 1129 / +2 | 1162 / 1159 / +3 | 1090 / 1087 / +3 | 1015 / 1011 / +4 | 1107 / 1104 / +3 | 1061 / 1057 / +4 | 1088 / 1084 / +4 | 1124 / 1121 / +3 | 1153 / 1150 / +3 |
| ss_hot | 2286 / 2246 / +40 | 1547 / 1550 / -3 | 1796 / 1787 / +9 | 1851 / 1841 / +10 | 1732 / 1723 / +9 | 1546 / 1536 / +11 | 1755 / 1746 / +10 | 1688 / 1678 / +10 | 1736 / 1725 / +11 | 1778 / 1768 / +10 | 1831 / 1821 / +11 |
| ss_cold | 2260 / 2252 / +8 | 1336 / 1340 / -4 | 1605 / 1610 / -6 | 1658 / 1664 / -5 | 1560 / 1566 / -6 | 1298 / 1304 / -5 | 1492 / 1495 / -3 | 1433 / 1437 / -3 | 1476 / 1478 / -2 | 1552 / 1557 / -6 | 1603 / 1608 / -6 |
| ss_cold_hv | 2270 / 2227 / +42 | 1341 / 1350 / -9 | 1606 / 1617 / -11 | 1660 / 1671 / -11 | 1557 / 1569 / -11 | 1233 / 1245 / -12 | 1493 / 1501 / -9 | 1433 / 1441 / -9 | 1476 / 1483 / -7 | 1553 / 1564 / -11 | 1604 / 1616 / -12 |
| ff_cold | 970 / 947 / +23 | 658 / 660 / -2 | 731 / 732 / -1 | 746 / 748 / -2 | 702 / 703 / -1 | 733 / 734 / -1 | 723 / 724 / -1 | 691 / 691 / -0 | 704 / 706 / -1 | 730 / 731 / -1 | 745 / 747 / -2 |
| ff_hot | 1240 / 1209 / +31 | 861 / 870 / -9 | 937 / 943 / -6 | 956 / 961 / -5 | 898 / 906 / -9 | 942 / 948 / -5 | 956 / 960 / -4 | 918 / 926 / -8 | 935 / 941 / -7 | 942 / 948 / -6 | 960 / 965 / -5 |
| ff_low_cold | 983 / 963 / +20 | 657 / 655 / +2 | 734 / 731 / +3 | 749 / 746 / +2 | 706 / 703 / +3 | 785 / 782 / +3 | 726 / 723 / +4 | 695 / 691 / +3 | 708 / 705 / +3 | 733 / 729 / +3 | 747 / 744 / +3 |
| ff_low_hot | 1265 / 1238 / +27 | 866 / 871 / -5 | 944 / 945 / -1 | 962 / 962 / -0 | 906 / 915 / -8 | 1001 / 1001 / +0 | 964 / 963 / +0 | 926 / 933 / -7 | 942 / 947 / -5 | 949 / 950 / -2 | 966 / 967 / -1 |
| sf | 1459 / 1407 / +52 | 998 / 1000 / -2 | 1134 / 1125 / +9 | 1161 / 1151 / +10 | 1091 / 1081 / +10 | 996 / 984 / +12 | 1101 / 1092 / +10 | 1054 / 1045 / +10 | 1078 / 1068 / +10 | 1120 / 1110 / +9 | 1146 / 1135 / +11 |
| fs | 1418 / 1383 / +35 | 993 / 996 / -2 | 1114 / 1118 / -5 | 1147 / 1151 / -4 | 1074 / 1078 / -4 | 1021 / 1024 / -4 | 1097 / 1101 / -4 | 1052 / 1055 / -3 | 1082 / 1086 / -3 | 1112 / 1116 / -4 | 1145 / 1148 / -3 |

### Delay, standard driver, 20 fF, clocked edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1488 / 1445 / +43 | 1037 / 1037 / -1 | 1172 / 1169 / +3 | 1203 / 1199 / +4 | 1130 / 1127 / +3 | 1055 / 1051 / +4 | 1147 / 1144 / +4 | 1101 / 1097 / +4 | 1128 / 1124 / +4 | 1164 / 1161 / +3 | 1194 / 1190 / +4 |
| ss_hot | 2367 / 2326 / +41 | 1610 / 1612 / -2 | 1858 / 1849 / +9 | 1913 / 1903 / +10 | 1793 / 1785 / +8 | 1607 / 1597 / +10 | 1817 / 1808 / +9 | 1748 / 1740 / +8 | 1797 / 1786 / +10 | 1839 / 1830 / +9 | 1893 / 1883 / +10 |
| ss_cold | 2315 / 2306 / +9 | 1376 / 1381 / -4 | 1644 / 1651 / -7 | 1698 / 1704 / -6 | 1598 / 1606 / -8 | 1337 / 1344 / -7 | 1531 / 1536 / -4 | 1472 / 1477 / -5 | 1515 / 1518 / -3 | 1591 / 1598 / -7 | 1642 / 1649 / -7 |
| ss_cold_hv | 2320 / 2278 / +42 | 1379 / 1388 / -9 | 1644 / 1656 / -12 | 1698 / 1709 / -11 | 1594 / 1607 / -13 | 1270 / 1284 / -14 | 1530 / 1540 / -9 | 1470 / 1480 / -10 | 1513 / 1522 / -9 | 1590 / 1602 / -12 | 1642 / 1654 / -12 |
| ff_cold | 1008 / 985 / +23 | 688 / 690 / -2 | 762 / 763 / -1 | 777 / 778 / -2 | 731 / 733 / -1 | 764 / 764 / -1 | 753 / 754 / -1 | 721 / 721 / -0 | 734 / 735 / -1 | 760 / 761 / -1 | 775 / 777 / -2 |
| ff_hot | 1298 / 1266 / +32 | 911 / 916 / -5 | 986 / 989 / -3 | 1005 / 1007 / -2 | 946 / 952 / -7 | 991 / 994 / -2 | 1005 / 1006 / -1 | 966 / 972 / -6 | 983 / 987 / -4 | 991 / 994 / -3 | 1009 / 1011 / -2 |
| ff_low_cold | 1025 / 1005 / +20 | 689 / 687 / +3 | 766 / 763 / +3 | 781 / 778 / +3 | 738 / 734 / +4 | 817 / 813 / +3 | 758 / 754 / +4 | 726 / 723 / +3 | 739 / 736 / +3 | 764 / 761 / +3 | 779 / 776 / +3 |
| ff_low_hot | 1330 / 1301 / +29 | 919 / 921 / -2 | 996 / 994 / +2 | 1014 / 1011 / +3 | 958 / 964 / -6 | 1054 / 1051 / +3 | 1016 / 1012 / +3 | 977 / 982 / -5 | 994 / 997 / -2 | 1001 / 1000 / +1 | 1018 / 1017 / +2 |
| sf | 1510 / 1459 / +51 | 1039 / 1042 / -3 | 1174 / 1167 / +7 | 1202 / 1193 / +8 | 1131 / 1123 / +8 | 1035 / 1026 / +10 | 1142 / 1134 / +8 | 1094 / 1086 / +8 | 1117 / 1110 / +8 | 1160 / 1152 / +8 | 1186 / 1177 / +9 |
| fs | 1471 / 1434 / +37 | 1035 / 1034 / +0 | 1154 / 1157 / -3 | 1188 / 1190 / -2 | 1114 / 1117 / -3 | 1061 / 1063 / -2 | 1138 / 1140 / -2 | 1093 / 1094 / -2 | 1123 / 1124 / -2 | 1153 / 1155 / -3 | 1185 / 1187 / -2 |

### Delay, 20 ps ramp, 5 fF, clocked edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1417 / 1378 / +39 | 968 / 965 / +3 | 1116 / 1120 / -4 | 1147 / 1150 / -3 | 1075 / 1078 / -3 | 1000 / 1001 / -2 | 1092 / 1095 / -3 | 1046 / 1048 / -3 | 1073 / 1075 / -2 | 1108 / 1112 / -4 | 1138 / 1141 / -3 |
| ss_hot | 2250 / 2216 / +34 | 1498 / 1494 / +4 | 1767 / 1767 / -0 | 1822 / 1821 / +1 | 1704 / 1704 / +0 | 1518 / 1516 / +2 | 1727 / 1726 / +1 | 1659 / 1658 / +1 | 1707 / 1705 / +2 | 1750 / 1749 / +1 | 1803 / 1801 / +2 |
| ss_cold | 2220 / 2220 / +0 | 1280 / 1280 / -1 | 1571 / 1589 / -18 | 1624 / 1642 / -18 | 1525 / 1545 / -19 | 1264 / 1282 / -18 | 1458 / 1474 / -16 | 1399 / 1415 / -16 | 1442 / 1456 / -15 | 1518 / 1536 / -18 | 1568 / 1587 / -19 |
| ss_cold_hv | 2230 / 2196 / +34 | 1284 / 1290 / -6 | 1572 / 1596 / -24 | 1626 / 1650 / -24 | 1523 / 1547 / -24 | 1199 / 1224 / -24 | 1458 / 1480 / -21 | 1398 / 1420 / -22 | 1442 / 1462 / -20 | 1518 / 1542 / -24 | 1570 / 1594 / -24 |
| ff_cold | 960 / 939 / +22 | 641 / 639 / +2 | 724 / 729 / -5 | 739 / 744 / -5 | 695 / 699 / -4 | 726 / 730 / -5 | 716 / 719 / -3 | 683 / 687 / -3 | 697 / 701 / -4 | 723 / 727 / -4 | 737 / 742 / -5 |
| ff_hot | 1229 / 1200 / +30 | 845 / 847 / -2 | 930 / 937 / -7 | 948 / 955 / -7 | 890 / 900 / -10 | 935 / 941 / -7 | 949 / 954 / -6 | 910 / 920 / -10 | 927 / 936 / -9 | 934 / 942 / -7 | 952 / 959 / -7 |
| ff_low_cold | 974 / 955 / +19 | 641 / 636 / +6 | 727 / 727 / +0 | 741 / 742 / -1 | 699 / 698 / +0 | 777 / 778 / -0 | 719 / 718 / +0 | 688 / 687 / +1 | 700 / 701 / -0 | 725 / 725 / +0 | 740 / 741 / -1 |
| ff_low_hot | 1255 / 1229 / +26 | 850 / 849 / +1 | 936 / 939 / -2 | 954 / 956 / -2 | 899 / 908 / -10 | 994 / 995 / -1 | 956 / 957 / -1 | 918 / 926 / -8 | 935 / 941 / -6 | 941 / 944 / -3 | 959 / 961 / -2 |
| sf | 1441 / 1392 / +50 | 970 / 967 / +3 | 1121 / 1114 / +7 | 1148 / 1140 / +8 | 1078 / 1070 / +8 | 982 / 973 / +9 | 1089 / 1081 / +7 | 1041 / 1034 / +7 | 1065 / 1057 / +8 | 1107 / 1099 / +7 | 1133 / 1124 / +8 |
| fs | 1398 / 1368 / +31 | 966 / 964 / +1 | 1096 / 1110 / -15 | 1130 / 1143 / -13 | 1056 / 1070 / -14 | 1002 / 1016 / -14 | 1080 / 1093 / -13 | 1035 / 1048 / -13 | 1065 / 1077 / -13 | 1094 / 1108 / -14 | 1127 / 1140 / -13 |

### Delay, 20 ps ramp, 20 fF, clocked edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1469 / 1429 / +40 | 1009 / 1006 / +3 | 1156 / 1160 / -4 | 1187 / 1190 / -3 | 1115 / 1118 / -4 | 1039 / 1042 / -2 | 1132 / 1135 / -3 | 1085 / 1088 / -3 | 1113 / 1115 / -2 | 1148 / 1152 / -4 | 1178 / 1181 / -3 |
| ss_hot | 2332 / 2297 / +35 | 1560 / 1556 / +4 | 1829 / 1829 / -0 | 1884 / 1883 / +1 | 1764 / 1766 / -1 | 1578 / 1578 / +1 | 1788 / 1788 / -0 | 1720 / 1720 / -0 | 1768 / 1767 / +1 | 1811 / 1811 / -0 | 1864 / 1863 / +1 |
| ss_cold | 2275 / 2275 / +1 | 1320 / 1321 / -1 | 1610 / 1629 / -19 | 1664 / 1683 / -19 | 1564 / 1585 / -21 | 1302 / 1323 / -20 | 1497 / 1514 / -17 | 1438 / 1455 / -18 | 1481 / 1497 / -16 | 1557 / 1576 / -19 | 1608 / 1627 / -20 |
| ss_cold_hv | 2280 / 2246 / +34 | 1323 / 1328 / -5 | 1610 / 1634 / -24 | 1664 / 1688 / -24 | 1560 / 1586 / -25 | 1236 / 1262 / -26 | 1496 / 1518 / -22 | 1435 / 1458 / -23 | 1479 / 1500 / -21 | 1556 / 1581 / -24 | 1608 / 1633 / -25 |
| ff_cold | 999 / 977 / +22 | 673 / 670 / +3 | 754 / 759 / -4 | 770 / 775 / -5 | 724 / 728 / -5 | 756 / 760 / -4 | 746 / 749 / -4 | 714 / 717 / -3 | 727 / 731 / -4 | 753 / 757 / -4 | 768 / 773 / -5 |
| ff_hot | 1287 / 1257 / +30 | 895 / 894 / +2 | 979 / 983 / -4 | 997 / 1001 / -3 | 938 / 946 / -8 | 984 / 987 / -4 | 997 / 1000 / -3 | 958 / 966 / -7 | 976 / 981 / -6 | 983 / 987 / -4 | 1001 / 1005 / -4 |
| ff_low_cold | 1016 / 997 / +19 | 674 / 667 / +7 | 758 / 758 / +0 | 773 / 774 / -1 | 730 / 730 / +0 | 809 / 809 / -0 | 751 / 750 / +1 | 719 / 718 / +1 | 732 / 732 / -0 | 757 / 757 / +0 | 771 / 772 / -1 |
| ff_low_hot | 1319 / 1292 / +27 | 903 / 898 / +5 | 989 / 988 / +0 | 1006 / 1005 / +1 | 950 / 958 / -7 | 1046 / 1045 / +2 | 1008 / 1006 / +2 | 970 / 976 / -6 | 987 / 991 / -4 | 993 / 994 / -1 | 1011 / 1010 / +0 |
| sf | 1492 / 1443 / +49 | 1011 / 1009 / +2 | 1161 / 1156 / +5 | 1189 / 1183 / +6 | 1118 / 1112 / +6 | 1022 / 1015 / +7 | 1129 / 1123 / +6 | 1081 / 1076 / +5 | 1105 / 1099 / +6 | 1147 / 1141 / +5 | 1173 / 1166 / +7 |
| fs | 1452 / 1419 / +33 | 1007 / 1004 / +3 | 1136 / 1149 / -13 | 1170 / 1182 / -11 | 1096 / 1109 / -13 | 1042 / 1055 / -12 | 1120 / 1132 / -11 | 1075 / 1086 / -11 | 1105 / 1116 / -11 | 1135 / 1147 / -12 | 1168 / 1179 / -11 |

### Delay, 200 ps ramp, 5 fF, clocked edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1483 / 1447 / +36 | 1031 / 1042 / -11 | 1179 / 1183 / -4 | 1209 / 1212 / -4 | 1137 / 1141 / -3 | 1062 / 1065 / -2 | 1154 / 1157 / -3 | 1108 / 1111 / -3 | 1135 / 1138 / -3 | 1171 / 1174 / -4 | 1200 / 1204 / -3 |
| ss_hot | 2329 / 2295 / +34 | 1572 / 1570 / +3 | 1839 / 1841 / -2 | 1894 / 1895 / -1 | 1775 / 1777 / -2 | 1590 / 1590 / -0 | 1798 / 1800 / -2 | 1731 / 1732 / -1 | 1779 / 1779 / -0 | 1821 / 1823 / -2 | 1874 / 1875 / -0 |
| ss_cold | 2312 / 2313 / -0 | 1370 / 1370 / -0 | 1662 / 1680 / -18 | 1714 / 1733 / -19 | 1616 / 1635 / -19 | 1355 / 1373 / -18 | 1549 / 1565 / -16 | 1490 / 1506 / -16 | 1533 / 1547 / -15 | 1608 / 1627 / -18 | 1659 / 1678 / -19 |
| ss_cold_hv | 2322 / 2289 / +34 | 1375 / 1380 / -5 | 1663 / 1686 / -24 | 1716 / 1741 / -24 | 1614 / 1638 / -25 | 1290 / 1314 / -25 | 1549 / 1571 / -21 | 1489 / 1510 / -22 | 1532 / 1552 / -20 | 1609 / 1633 / -24 | 1661 / 1685 / -24 |
| ff_cold | 1015 / 993 / +22 | 693 / 710 / -17 | 769 / 771 / -2 | 784 / 787 / -3 | 740 / 742 / -2 | 771 / 773 / -2 | 761 / 763 / -2 | 728 / 730 / -2 | 742 / 745 / -3 | 768 / 770 / -2 | 783 / 786 / -3 |
| ff_hot | 1278 / 1242 / +36 | 892 / 908 / -16 | 966 / 972 / -6 | 984 / 990 / -6 | 926 / 936 / -10 | 971 / 977 / -6 | 984 / 989 / -5 | 946 / 955 / -9 | 962 / 971 / -8 | 970 / 977 / -7 | 988 / 994 / -6 |
| ff_low_cold | 1028 / 1009 / +19 | 693 / 706 / -14 | 772 / 770 / +2 | 786 / 785 / +1 | 744 / 742 / +2 | 822 / 821 / +2 | 764 / 762 / +3 | 732 / 730 / +2 | 746 / 744 / +2 | 770 / 768 / +2 | 785 / 783 / +2 |
| ff_low_hot | 1304 / 1271 / +33 | 896 / 909 / -13 | 972 / 974 / -2 | 990 / 991 / -1 | 935 / 944 / -9 | 1030 / 1031 / -1 | 992 / 992 / -0 | 954 / 962 / -8 | 970 / 976 / -6 | 977 / 980 / -3 | 995 / 996 / -1 |
| sf | 1513 / 1458 / +55 | 1039 / 1042 / -3 | 1183 / 1183 / -0 | 1210 / 1210 / -0 | 1140 / 1139 / +1 | 1045 / 1042 / +2 | 1150 / 1150 / -0 | 1103 / 1103 / +0 | 1126 / 1127 / -0 | 1169 / 1168 / +0 | 1194 / 1194 / +1 |
| fs | 1459 / 1440 / +19 | 1023 / 1042 / -19 | 1160 / 1174 / -14 | 1194 / 1207 / -13 | 1121 / 1134 / -13 | 1067 / 1080 / -13 | 1145 / 1157 / -12 | 1100 / 1112 / -12 | 1130 / 1142 / -12 | 1159 / 1172 / -13 | 1191 / 1204 / -13 |

### Delay, 200 ps ramp, 20 fF, clocked edges

| Point | cm_first: tpLH / tpHL / tpLH - tpHL (ps) | cm_feasible: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed: tpLH / tpHL / tpLH - tpHL (ps) | cm_fixed_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_flat: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio: tpLH / tpHL / tpLH - tpHL (ps) | cm_matched_ratio_en: tpLH / tpHL / tpLH - tpHL (ps) | cm_second: tpLH / tpHL / tpLH - tpHL (ps) | cm_second_en: tpLH / tpHL / tpLH - tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1535 / 1499 / +36 | 1072 / 1082 / -10 | 1219 / 1223 / -4 | 1249 / 1253 / -3 | 1177 / 1181 / -4 | 1102 / 1105 / -3 | 1194 / 1197 / -3 | 1148 / 1151 / -3 | 1175 / 1178 / -3 | 1211 / 1214 / -3 | 1241 / 1244 / -3 |
| ss_hot | 2410 / 2375 / +35 | 1635 / 1632 / +3 | 1901 / 1903 / -3 | 1956 / 1957 / -1 | 1836 / 1839 / -4 | 1650 / 1651 / -1 | 1860 / 1862 / -2 | 1791 / 1794 / -3 | 1840 / 1840 / -1 | 1882 / 1884 / -2 | 1936 / 1937 / -1 |
| ss_cold | 2368 / 2368 / +0 | 1410 / 1411 / -1 | 1701 / 1720 / -19 | 1754 / 1774 / -19 | 1655 / 1676 / -21 | 1393 / 1413 / -20 | 1588 / 1605 / -17 | 1528 / 1546 / -18 | 1572 / 1588 / -16 | 1648 / 1667 / -19 | 1698 / 1718 / -20 |
| ss_cold_hv | 2373 / 2339 / +33 | 1413 / 1418 / -5 | 1701 / 1725 / -24 | 1755 / 1779 / -24 | 1651 / 1677 / -26 | 1326 / 1353 / -27 | 1587 / 1609 / -22 | 1526 / 1549 / -23 | 1570 / 1591 / -21 | 1647 / 1671 / -24 | 1699 / 1724 / -25 |
| ff_cold | 1053 / 1031 / +22 | 724 / 741 / -17 | 800 / 802 / -2 | 814 / 817 / -3 | 769 / 771 / -2 | 801 / 803 / -2 | 791 / 792 / -2 | 758 / 760 / -2 | 772 / 774 / -3 | 798 / 800 / -2 | 813 / 815 / -3 |
| ff_hot | 1336 / 1299 / +37 | 942 / 954 / -12 | 1015 / 1018 / -3 | 1033 / 1036 / -3 | 974 / 982 / -8 | 1020 / 1023 / -3 | 1033 / 1035 / -2 | 994 / 1001 / -6 | 1011 / 1016 / -6 | 1019 / 1023 / -4 | 1037 / 1040 / -3 |
| ff_low_cold | 1070 / 1051 / +20 | 725 / 738 / -13 | 803 / 802 / +2 | 818 / 816 / +2 | 775 / 773 / +3 | 854 / 852 / +2 | 796 / 793 / +3 | 764 / 762 / +2 | 777 / 775 / +2 | 802 / 800 / +2 | 816 / 815 / +2 |
| ff_low_hot | 1368 / 1334 / +34 | 949 / 958 / -9 | 1024 / 1024 / +1 | 1042 / 1041 / +2 | 986 / 993 / -7 | 1082 / 1080 / +2 | 1044 / 1041 / +2 | 1006 / 1011 / -5 | 1022 / 1026 / -4 | 1029 / 1029 / -0 | 1047 / 1046 / +1 |
| sf | 1564 / 1510 / +54 | 1080 / 1084 / -4 | 1224 / 1225 / -2 | 1250 / 1252 / -1 | 1180 / 1181 / -2 | 1084 / 1084 / +0 | 1191 / 1192 / -2 | 1143 / 1145 / -2 | 1166 / 1168 / -2 | 1209 / 1210 / -2 | 1235 / 1236 / -1 |
| fs | 1512 / 1491 / +21 | 1065 / 1081 / -16 | 1201 / 1213 / -12 | 1235 / 1246 / -11 | 1161 / 1173 / -12 | 1107 / 1118 / -11 | 1185 / 1196 / -10 | 1140 / 1150 / -11 | 1170 / 1180 / -10 | 1199 / 1211 / -12 | 1232 / 1243 / -11 |

### tpLH change with VDDH, standard driver, 20 fF, settled edges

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

### tpHL change with VDDH, standard driver, 20 fF, settled edges

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_flat: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +6.8 / -6.0 / 12.8 | -0.8 / +1.0 / 1.8 | -0.5 / +0.9 / 1.4 | -0.7 / +1.2 / 2.0 | +0.4 / -0.2 / 0.6 | +19.5 / -17.7 / 37.2 | -0.4 / +0.8 / 1.2 | +0.1 / +0.4 / 0.4 | -0.1 / +0.5 / 0.6 | -0.5 / +0.9 / 1.4 | -0.5 / +0.9 / 1.5 |
| ss_hot | +12.1 / -10.5 / 22.6 | -0.6 / +0.4 / 1.0 | +1.2 / -0.4 / 1.5 | +0.9 / -0.1 / 1.0 | +2.1 / -1.7 / 3.8 | +29.6 / -26.7 / 56.3 | +1.8 / -1.0 / 2.8 | +2.2 / -1.4 / 3.7 | +2.0 / -1.3 / 3.3 | +1.1 / -0.5 / 1.6 | +0.9 / -0.3 / 1.2 |
| ss_cold | +11.7 / -10.7 / 22.4 | -5.3 / +3.8 / 9.1 | -1.1 / +1.4 / 2.5 | -1.2 / +1.5 / 2.8 | -0.8 / +0.7 / 1.4 | +24.9 / -22.3 / 47.2 | -0.3 / +0.9 / 1.3 | -0.0 / +0.5 / 0.5 | -0.4 / +0.8 / 1.2 | -1.4 / +1.3 / 2.7 | -1.6 / +1.7 / 3.3 |
| ss_cold_hv | +8.7 / -7.8 / 16.5 | -2.3 / +2.2 / 4.5 | -2.0 / +2.6 / 4.5 | -2.3 / +2.6 / 4.9 | -0.5 / +0.8 / 1.3 | +18.2 / -16.5 / 34.7 | -2.0 / +2.6 / 4.6 | -1.5 / +2.0 / 3.5 | -1.8 / +2.2 / 4.0 | -2.1 / +2.4 / 4.5 | -2.1 / +2.6 / 4.7 |
| ff_cold | +5.7 / -4.9 / 10.6 | -0.9 / +0.9 / 1.8 | -0.5 / +0.9 / 1.4 | -0.6 / +0.9 / 1.5 | +0.1 / +0.1 / 0.1 | +15.0 / -13.1 / 28.2 | -0.4 / +0.6 / 1.0 | +0.2 / +0.3 / 0.3 | -0.1 / +0.3 / 0.4 | -0.4 / +0.8 / 1.1 | -0.5 / +0.8 / 1.3 |
| ff_hot | +10.1 / -8.8 / 18.9 | +1.1 / -0.5 / 1.5 | +1.1 / -0.4 / 1.5 | +0.9 / -0.2 / 1.1 | +3.1 / -2.5 / 5.6 | +17.2 / -15.7 / 33.0 | +1.4 / -0.8 / 2.2 | +2.8 / -2.0 / 4.9 | +2.4 / -1.7 / 4.1 | +1.4 / -0.7 / 2.0 | +1.1 / -0.5 / 1.6 |
| ff_low_cold | +8.7 / -7.3 / 15.9 | -0.0 / +1.1 / 1.1 | +1.7 / -0.5 / 2.2 | +1.3 / -0.2 / 1.5 | +2.4 / -0.9 / 3.3 | +20.6 / -18.0 / 38.7 | +2.7 / -0.8 / 3.5 | +2.9 / -1.3 / 4.2 | +2.5 / -0.8 / 3.3 | +1.5 / -0.4 / 1.9 | +0.9 / -0.1 / 1.0 |
| ff_low_hot | +15.8 / -13.2 / 29.0 | +2.5 / -1.9 / 4.4 | +3.4 / -2.6 / 6.0 | +3.3 / -2.3 / 5.5 | +5.1 / -4.4 / 9.4 | +23.1 / -20.9 / 44.0 | +3.8 / -2.8 / 6.6 | +4.4 / -4.0 / 8.5 | +4.6 / -3.9 / 8.5 | +3.3 / -2.7 / 6.0 | +3.3 / -2.5 / 5.8 |
| sf | +6.5 / -5.8 / 12.3 | -0.9 / +1.3 / 2.3 | -0.8 / +1.2 / 2.1 | -0.9 / +1.3 / 2.2 | +0.2 / +0.0 / 0.2 | +17.9 / -16.3 / 34.1 | -0.5 / +1.0 / 1.5 | -0.1 / +0.5 / 0.6 | -0.2 / +0.6 / 0.8 | -0.6 / +1.0 / 1.6 | -0.7 / +1.2 / 2.0 |
| fs | +7.2 / -6.3 / 13.5 | -0.7 / +0.8 / 1.6 | -0.4 / +0.8 / 1.3 | -0.5 / +0.9 / 1.3 | +0.3 / -0.1 / 0.4 | +20.6 / -19.0 / 39.6 | -0.2 / +0.6 / 0.8 | +0.1 / +0.3 / 0.3 | +0.0 / +0.3 / 0.3 | -0.4 / +0.8 / 1.1 | -0.4 / +0.7 / 1.1 |

### tpLH change with VDDH, standard driver, 20 fF, clocked edges

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_flat: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +5.7 / -5.0 / 10.7 | +0.7 / -0.5 / 1.2 | +1.0 / -0.5 / 1.6 | +0.9 / -0.4 / 1.3 | +2.0 / -1.6 / 3.6 | +20.7 / -18.8 / 39.5 | +1.3 / -0.8 / 2.1 | +1.7 / -1.3 / 3.0 | +1.6 / -1.0 / 2.6 | +1.2 / -0.7 / 1.9 | +1.0 / -0.5 / 1.5 |
| ss_hot | +9.5 / -7.7 / 17.2 | +2.2 / -2.0 / 4.3 | +3.8 / -2.8 / 6.6 | +3.5 / -2.5 / 6.0 | +5.2 / -4.4 / 9.5 | +32.3 / -29.3 / 61.6 | +4.4 / -3.3 / 7.7 | +5.0 / -3.9 / 8.9 | +4.7 / -3.7 / 8.4 | +3.9 / -2.9 / 6.8 | +3.6 / -2.7 / 6.3 |
| ss_cold | +1.0 / +0.4 / 1.0 | -2.5 / +1.7 / 4.3 | +1.3 / -0.7 / 2.0 | +1.0 / -0.4 / 1.5 | +1.9 / -1.7 / 3.6 | +27.3 / -24.6 / 51.9 | +1.9 / -1.0 / 2.9 | +2.2 / -1.3 / 3.6 | +2.0 / -1.2 / 3.1 | +1.2 / -0.7 / 1.9 | +0.9 / -0.5 / 1.4 |
| ss_cold_hv | -2.7 / +3.6 / 6.3 | -0.7 / +0.9 / 1.6 | -0.5 / +0.9 / 1.4 | -0.8 / +1.2 / 2.0 | +1.0 / -0.6 / 1.6 | +20.1 / -18.1 / 38.2 | -0.3 / +0.8 / 1.0 | +0.3 / +0.2 / 0.3 | +0.1 / +0.5 / 0.5 | -0.3 / +0.8 / 1.1 | -0.6 / +1.1 / 1.6 |
| ff_cold | +4.9 / -4.3 / 9.2 | +0.1 / -0.1 / 0.2 | +0.7 / -0.3 / 0.9 | +0.7 / -0.2 / 0.9 | +1.4 / -1.1 / 2.4 | +15.8 / -14.5 / 30.3 | +1.0 / -0.5 / 1.5 | +1.3 / -0.9 / 2.2 | +1.1 / -0.8 / 1.9 | +0.9 / -0.5 / 1.4 | +0.7 / -0.4 / 1.1 |
| ff_hot | +9.4 / -8.5 / 18.0 | +2.2 / -1.7 / 3.8 | +2.5 / -1.8 / 4.2 | +2.3 / -1.6 / 3.9 | +3.5 / -2.9 / 6.4 | +19.0 / -17.3 / 36.3 | +2.8 / -2.2 / 5.0 | +3.2 / -2.6 / 5.9 | +3.1 / -2.5 / 5.6 | +2.6 / -2.0 / 4.6 | +2.5 / -1.8 / 4.3 |
| ff_low_cold | +7.3 / -6.5 / 13.8 | +2.1 / -0.8 / 2.9 | +3.3 / -2.0 / 5.3 | +3.0 / -1.8 / 4.8 | +4.1 / -2.7 / 6.8 | +22.3 / -19.6 / 41.9 | +4.2 / -2.4 / 6.6 | +4.4 / -2.5 / 6.9 | +4.2 / -2.5 / 6.6 | +3.1 / -1.9 / 5.0 | +2.9 / -1.9 / 4.8 |
| ff_low_hot | +13.6 / -11.9 / 25.6 | +3.6 / -3.0 / 6.6 | +4.9 / -4.0 / 8.9 | +4.7 / -3.9 / 8.6 | +5.4 / -4.8 / 10.1 | +25.0 / -22.8 / 47.8 | +5.2 / -4.3 / 9.5 | +4.8 / -4.4 / 9.2 | +5.0 / -4.3 / 9.3 | +4.9 / -4.0 / 8.9 | +4.7 / -3.8 / 8.5 |
| sf | +5.2 / -4.4 / 9.6 | +0.7 / -0.3 / 1.0 | +0.9 / -0.4 / 1.3 | +0.8 / -0.2 / 0.9 | +2.0 / -1.6 / 3.6 | +19.3 / -17.5 / 36.8 | +1.2 / -0.5 / 1.7 | +1.7 / -1.1 / 2.8 | +1.5 / -0.9 / 2.4 | +1.1 / -0.5 / 1.6 | +0.9 / -0.4 / 1.3 |
| fs | +6.2 / -5.4 / 11.6 | +0.8 / -0.5 / 1.3 | +1.2 / -0.7 / 1.9 | +1.0 / -0.5 / 1.5 | +2.1 / -1.7 / 3.8 | +22.0 / -20.1 / 42.0 | +1.4 / -0.9 / 2.3 | +1.8 / -1.3 / 3.1 | +1.6 / -1.1 / 2.7 | +1.2 / -0.8 / 2.0 | +1.1 / -0.6 / 1.7 |

### tpHL change with VDDH, standard driver, 20 fF, clocked edges

| Point | cm_first: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_feasible: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_fixed_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_flat: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_matched_ratio_en: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second: at -0.1 V / at +0.1 V / peak to peak (ps) | cm_second_en: at -0.1 V / at +0.1 V / peak to peak (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +6.9 / -5.9 / 12.8 | -0.9 / +1.0 / 1.9 | -0.6 / +0.9 / 1.5 | -0.6 / +1.2 / 1.8 | +0.4 / -0.2 / 0.6 | +19.2 / -17.6 / 36.8 | -0.3 / +0.8 / 1.2 | +0.2 / +0.3 / 0.3 | -0.1 / +0.5 / 0.6 | -0.4 / +0.9 / 1.3 | -0.6 / +0.9 / 1.5 |
| ss_hot | +12.1 / -10.4 / 22.5 | -0.1 / +0.2 / 0.3 | +1.3 / -0.5 / 1.8 | +1.1 / -0.2 / 1.3 | +2.4 / -1.9 / 4.4 | +29.2 / -26.5 / 55.7 | +1.9 / -1.0 / 2.9 | +2.4 / -1.6 / 4.0 | +2.2 / -1.3 / 3.5 | +1.3 / -0.6 / 2.0 | +1.1 / -0.3 / 1.4 |
| ss_cold | +11.8 / -10.5 / 22.3 | -4.4 / +3.2 / 7.6 | -0.8 / +1.0 / 1.8 | -1.0 / +1.5 / 2.5 | -0.3 / +0.2 / 0.5 | +24.4 / -21.8 / 46.3 | +0.1 / +0.7 / 0.7 | +0.4 / +0.4 / 0.4 | +0.1 / +0.7 / 0.7 | -1.0 / +1.2 / 2.1 | -1.4 / +1.4 / 2.8 |
| ss_cold_hv | +8.6 / -7.7 / 16.2 | -2.2 / +2.2 / 4.4 | -2.2 / +2.6 / 4.7 | -2.2 / +2.8 / 5.0 | -0.4 / +0.8 / 1.2 | +18.5 / -16.4 / 34.9 | -2.1 / +2.3 / 4.4 | -1.5 / +1.6 / 3.1 | -1.6 / +1.8 / 3.4 | -1.9 / +2.1 / 4.0 | -2.3 / +2.7 / 5.0 |
| ff_cold | +5.7 / -4.9 / 10.6 | -1.0 / +0.9 / 1.9 | -0.4 / +0.9 / 1.3 | -0.6 / +0.9 / 1.5 | +0.0 / +0.1 / 0.1 | +15.0 / -13.1 / 28.0 | -0.5 / +0.6 / 1.1 | +0.2 / +0.3 / 0.3 | -0.1 / +0.3 / 0.5 | -0.3 / +0.7 / 1.0 | -0.6 / +0.8 / 1.4 |
| ff_hot | +10.1 / -8.9 / 19.0 | +1.1 / -0.5 / 1.6 | +1.1 / -0.4 / 1.5 | +0.9 / -0.3 / 1.1 | +3.2 / -2.5 / 5.6 | +17.2 / -15.7 / 32.9 | +1.4 / -0.8 / 2.2 | +2.9 / -2.0 / 4.9 | +2.4 / -1.7 / 4.1 | +1.4 / -0.7 / 2.1 | +1.1 / -0.5 / 1.6 |
| ff_low_cold | +8.8 / -7.3 / 16.1 | +0.3 / +1.0 / 1.0 | +1.7 / -0.4 / 2.1 | +1.3 / -0.2 / 1.5 | +2.5 / -0.9 / 3.4 | +20.7 / -18.1 / 38.8 | +2.6 / -0.8 / 3.4 | +2.9 / -1.3 / 4.2 | +2.5 / -0.8 / 3.3 | +1.5 / -0.3 / 1.8 | +1.0 / -0.2 / 1.1 |
| ff_low_hot | +16.5 / -13.4 / 30.0 | +2.6 / -1.9 / 4.5 | +3.5 / -2.6 / 6.1 | +3.3 / -2.3 / 5.6 | +5.2 / -4.6 / 9.8 | +23.0 / -20.8 / 43.9 | +3.8 / -2.9 / 6.7 | +4.6 / -4.1 / 8.7 | +4.6 / -3.9 / 8.5 | +3.5 / -2.8 / 6.3 | +3.4 / -2.6 / 5.9 |
| sf | +6.5 / -5.8 / 12.2 | -0.9 / +1.2 / 2.1 | -0.8 / +1.3 / 2.0 | -0.9 / +1.3 / 2.3 | +0.4 / +0.0 / 0.4 | +17.8 / -16.0 / 33.8 | -0.5 / +1.0 / 1.5 | -0.1 / +0.6 / 0.6 | -0.2 / +0.7 / 0.9 | -0.6 / +1.0 / 1.6 | -0.7 / +1.1 / 1.8 |
| fs | +7.2 / -6.3 / 13.5 | -0.8 / +0.9 / 1.7 | -0.3 / +0.8 / 1.0 | -0.5 / +0.8 / 1.3 | +0.5 / -0.2 / 0.7 | +20.4 / -18.6 / 39.0 | -0.1 / +0.6 / 0.7 | +0.3 / +0.1 / 0.3 | -0.0 / +0.3 / 0.4 | -0.2 / +0.6 / 0.8 | -0.5 / +0.8 / 1.2 |

### Least pulse width on A

| Point | cm_first: from a settled state / inside a clock (ps) | cm_feasible: from a settled state / inside a clock (ps) | cm_fixed: from a settled state / inside a clock (ps) | cm_fixed_en: from a settled state / inside a clock (ps) | cm_ratio: from a settled state / inside a clock (ps) | cm_flat: from a settled state / inside a clock (ps) | cm_matched: from a settled state / inside a clock (ps) | cm_matched_ratio: from a settled state / inside a clock (ps) | cm_matched_ratio_en: from a settled state / inside a clock (ps) | cm_second: from a settled state / inside a clock (ps) | cm_second_en: from a settled state / inside a clock (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 868 / 868 | 750 / 750 | 750 / 751 | 750 / 751 | 698 / 699 | 604 / 605 | 698 / 699 | 650 / 650 | 698 / 699 | 750 / 751 | 750 / 751 |
| ss_hot | 1436 / 1436 | 1156 / 1156 | 1155 / 1156 | 1242 / 1242 | 1075 / 1075 | 931 / 931 | 1155 / 1156 | 1075 / 1075 | 1075 / 1075 | 1155 / 1156 | 1155 / 1156 |
| ss_cold | 1659 / 1659 | 1002 / 1002 | 1002 / 1002 | 1077 / 1002 | 933 / 933 | 700 / 700 | 868 / 868 | 808 / 808 | 808 / 808 | 933 / 933 | 1002 / 1002 |
| ss_cold_hv | 1783 / 1783 | 1076 / 1002 | 1002 / 1002 | 1077 / 1002 | 1002 / 933 | 652 / 652 | 868 / 868 | 808 / 808 | 868 / 808 | 933 / 933 | 1002 / 1002 |
| ff_cold | 525 / 525 | 487 / 487 | 487 / 487 | 487 / 487 | 453 / 453 | 487 / 487 | 453 / 453 | 422 / 422 | 453 / 453 | 487 / 487 | 487 / 487 |
| ff_hot | 650 / 650 | 650 / 650 | 650 / 650 | 650 / 650 | 605 / 604 | 650 / 650 | 650 / 650 | 604 / 605 | 604 / 605 | 650 / 650 | 650 / 650 |
| ff_low_cold | 525 / 525 | 487 / 487 | 487 / 487 | 487 / 487 | 453 / 453 | 523 / 523 | 453 / 453 | 422 / 422 | 422 / 422 | 487 / 487 | 487 / 487 |
| ff_low_hot | 650 / 650 | 650 / 605 | 650 / 650 | 650 / 650 | 605 / 604 | 698 / 698 | 650 / 650 | 604 / 605 | 604 / 605 | 650 / 650 | 650 / 650 |
| sf | 869 / 869 | 753 / 753 | 751 / 751 | 807 / 807 | 699 / 699 | 605 / 605 | 699 / 699 | 650 / 650 | 699 / 699 | 751 / 751 | 751 / 751 |
| fs | 867 / 867 | 754 / 754 | 750 / 750 | 750 / 750 | 698 / 698 | 649 / 650 | 698 / 698 | 649 / 650 | 698 / 698 | 750 / 750 | 750 / 750 |

### Edge history, standard driver, 5 fF

| Point | cm_first: spread of tpLH / spread of tpHL (ps) | cm_feasible: spread of tpLH / spread of tpHL (ps) | cm_fixed: spread of tpLH / spread of tpHL (ps) | cm_fixed_en: spread of tpLH / spread of tpHL (ps) | cm_ratio: spread of tpLH / spread of tpHL (ps) | cm_flat: spread of tpLH / spread of tpHL (ps) | cm_matched: spread of tpLH / spread of tpHL (ps) | cm_matched_ratio: spread of tpLH / spread of tpHL (ps) | cm_matched_ratio_en: spread of tpLH / spread of tpHL (ps) | cm_second: spread of tpLH / spread of tpHL (ps) | cm_second_en: spread of tpLH / spread of tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 306.3 / 155.6 | 244.7 / 239.8 | 237.8 / 234.8 | 251.2 / 254.3 | 329.3 / 326.7 | 209.7 / 209.5 | 228.1 / 232.3 | 264.6 / 265.9 | 263.2 / 260.2 | 260.0 / 256.9 | 273.0 / 270.2 |
| ss_hot | no value / no value | no value / no value | no value / no value | no value / no value | no value / no value | 279.2 / 265.9 | no value / no value | no value / no value | no value / no value | no value / no value | no value / no value |
| ss_cold | no value / no value | 337.9 / 329.7 | 321.4 / 319.4 | 328.3 / 326.8 | 426.3 / 427.0 | 208.2 / 211.7 | 265.2 / 267.4 | 294.8 / 297.6 | 326.3 / 320.3 | 326.0 / 325.1 | 333.9 / 333.1 |
| ss_cold_hv | no value / no value | 344.9 / 336.5 | 333.0 / 330.5 | 337.8 / 336.8 | 431.1 / 432.9 | 202.8 / 210.7 | 279.7 / 283.3 | 314.4 / 319.4 | 319.3 / 323.5 | 341.8 / 340.8 | 347.8 / 347.0 |
| ff_cold | 227.3 / 114.1 | 145.7 / 140.0 | 146.5 / 140.1 | 154.3 / 146.4 | 205.6 / 196.9 | 147.8 / 141.3 | 145.8 / 141.0 | 169.9 / 158.5 | 166.8 / 157.7 | 165.2 / 158.6 | 173.6 / 165.6 |
| ff_hot | 258.6 / 113.3 | 210.1 / 196.4 | 207.9 / 191.8 | 215.4 / 199.0 | 309.1 / 278.1 | 210.9 / 194.6 | 217.7 / 201.6 | 274.7 / 245.0 | 283.0 / 254.3 | 239.5 / 221.4 | 247.2 / 229.0 |
| ff_low_cold | 225.6 / 109.2 | 131.0 / 123.0 | 130.8 / 122.7 | 138.5 / 130.1 | 197.0 / 182.6 | 152.4 / 145.4 | 131.1 / 120.7 | 161.1 / 142.9 | 168.5 / 155.4 | 149.2 / 140.5 | 157.5 / 148.7 |
| ff_low_hot | 262.1 / 125.2 | 200.2 / 182.2 | 198.0 / 178.9 | 205.5 / 186.3 | 308.5 / 268.8 | 212.9 / 197.6 | 206.9 / 187.5 | 272.4 / 233.7 | 280.5 / 241.0 | 229.6 / 207.1 | 237.2 / 214.9 |
| sf | 317.6 / 190.3 | 241.6 / 234.7 | 229.5 / 229.7 | 228.4 / 228.8 | 322.3 / 326.9 | 189.4 / 184.2 | 214.7 / 224.0 | 250.1 / 256.5 | 247.8 / 249.0 | 247.3 / 246.7 | 258.5 / 258.8 |
| fs | 299.7 / 128.5 | 248.7 / 243.8 | 247.8 / 239.2 | 262.7 / 254.1 | 339.6 / 329.7 | 219.4 / 206.6 | 246.0 / 241.6 | 283.8 / 276.0 | 282.4 / 271.9 | 274.3 / 266.0 | 289.7 / 280.7 |

### Output undershoot and overshoot

| Point | cm_first: lowest X / highest X above its VDDH (mV) | cm_feasible: lowest X / highest X above its VDDH (mV) | cm_fixed: lowest X / highest X above its VDDH (mV) | cm_fixed_en: lowest X / highest X above its VDDH (mV) | cm_ratio: lowest X / highest X above its VDDH (mV) | cm_flat: lowest X / highest X above its VDDH (mV) | cm_matched: lowest X / highest X above its VDDH (mV) | cm_matched_ratio: lowest X / highest X above its VDDH (mV) | cm_matched_ratio_en: lowest X / highest X above its VDDH (mV) | cm_second: lowest X / highest X above its VDDH (mV) | cm_second_en: lowest X / highest X above its VDDH (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -65 / +87 | -526 / +314 | -494 / +316 | -489 / +323 | -502 / +289 | -502 / +235 | -495 / +303 | -500 / +259 | -496 / +273 | -495 / +312 | -489 / +318 |
| ss_hot | -59 / +78 | -455 / +255 | -424 / +260 | -418 / +265 | -432 / +243 | -434 / +163 | -426 / +249 | -431 / +215 | -425 / +228 | -426 / +256 | -419 / +262 |
| ss_cold | -52 / +80 | -483 / +343 | -458 / +338 | -458 / +340 | -467 / +334 | -468 / +259 | -460 / +332 | -467 / +322 | -465 / +327 | -462 / +337 | -456 / +339 |
| ss_cold_hv | -52 / +81 | -503 / +358 | -476 / +348 | -474 / +346 | -481 / +341 | -493 / +206 | -482 / +341 | -484 / +334 | -476 / +338 | -479 / +347 | -474 / +348 |
| ff_cold | -63 / +88 | -541 / +281 | -511 / +285 | -507 / +297 | -515 / +225 | -512 / +283 | -510 / +268 | -512 / +192 | -515 / +207 | -515 / +276 | -511 / +289 |
| ff_hot | -69 / +83 | -482 / +154 | -448 / +168 | -443 / +177 | -450 / +128 | -446 / +172 | -449 / +171 | -445 / +130 | -444 / +136 | -449 / +162 | -443 / +171 |
| ff_low_cold | -61 / +84 | -527 / +240 | -499 / +250 | -490 / +262 | -502 / +184 | -483 / +304 | -489 / +230 | -493 / +160 | -494 / +170 | -496 / +238 | -490 / +251 |
| ff_low_hot | -65 / +79 | -460 / +130 | -432 / +144 | -430 / +149 | -419 / +110 | -431 / +178 | -433 / +144 | -416 / +111 | -419 / +113 | -432 / +137 | -428 / +145 |
| sf | -63 / +87 | -525 / +326 | -494 / +326 | -488 / +327 | -502 / +305 | -504 / +235 | -496 / +308 | -501 / +270 | -496 / +281 | -495 / +317 | -491 / +320 |
| fs | -65 / +87 | -523 / +296 | -492 / +304 | -487 / +309 | -499 / +272 | -498 / +238 | -493 / +291 | -497 / +243 | -492 / +258 | -492 / +300 | -488 / +307 |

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

### Switching from a settled start

| Point | cm_first: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_feasible: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_fixed: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_fixed_en: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_ratio: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_flat: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_matched: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_matched_ratio: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_matched_ratio_en: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_second: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) | cm_second_en: least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 97.2 / 96.7 / 288 | 90.0 / 89.9 / 1913 | 80.7 / 80.7 / 1527 | 74.8 / 74.8 / 1570 | 80.2 / 80.1 / 1788 | 77.5 / 77.4 / 1213 | 90.7 / 90.7 / 1372 | 90.8 / 90.8 / 1416 | 88.1 / 88.1 / 1463 | 83.1 / 83.1 / 1601 | 77.3 / 77.2 / 1635 |
| ss_hot | 97.0 / 96.9 / 338 | 90.7 / 90.7 / 2472 | 72.8 / 72.7 / 1917 | 66.3 / 66.3 / 1947 | 72.9 / 72.8 / 2201 | 65.4 / 65.4 / 1566 | 90.1 / 90.1 / 1833 | 90.3 / 90.4 / 1853 | 86.5 / 86.5 / 1890 | 74.4 / 74.4 / 1954 | 68.0 / 68.0 / 1979 |
| ss_cold | 96.8 / 96.8 / 309 | 91.5 / 91.5 / 2631 | 66.8 / 66.8 / 1955 | 52.7 / 52.7 / 1977 | 64.9 / 64.9 / 2183 | 57.7 / 57.7 / 1428 | 86.6 / 86.6 / 1760 | 86.9 / 86.9 / 1746 | 81.8 / 81.8 / 1793 | 69.7 / 69.7 / 1915 | 55.1 / 55.2 / 1939 |
| ss_cold_hv | 96.8 / 96.8 / 306 | 89.9 / 89.9 / 2704 | 66.3 / 66.3 / 1999 | 52.3 / 52.3 / 2017 | 63.8 / 63.8 / 2252 | 52.6 / 52.7 / 1237 | 86.4 / 86.4 / 1815 | 86.5 / 86.5 / 1820 | 81.5 / 81.5 / 1861 | 69.0 / 69.0 / 1968 | 54.6 / 54.6 / 1986 |
| ff_cold | 97.1 / 95.2 / 254 | 89.7 / 89.4 / 1069 | 83.5 / 83.4 / 918 | 79.6 / 79.5 / 955 | 82.5 / 82.4 / 1140 | 84.1 / 84.0 / 919 | 90.7 / 90.7 / 809 | 90.9 / 90.9 / 867 | 88.4 / 88.4 / 896 | 86.6 / 86.6 / 1042 | 82.9 / 82.8 / 1082 |
| ff_hot | 98.2 / 96.5 / 279 | 92.3 / 91.7 / 1240 | 84.1 / 84.1 / 1061 | 80.1 / 80.0 / 1084 | 83.5 / 83.4 / 1317 | 84.6 / 84.6 / 1068 | 92.7 / 92.7 / 1051 | 92.8 / 92.8 / 1121 | 90.6 / 90.6 / 1144 | 86.4 / 86.3 / 1193 | 82.5 / 82.4 / 1217 |
| ff_low_cold | 97.1 / 95.2 / 258 | 91.7 / 91.3 / 954 | 83.7 / 83.6 / 821 | 79.8 / 79.7 / 860 | 84.4 / 84.4 / 1024 | 84.4 / 84.3 / 1000 | 91.6 / 91.6 / 710 | 92.4 / 92.3 / 753 | 89.9 / 89.8 / 781 | 87.0 / 86.9 / 938 | 83.1 / 83.0 / 980 |
| ff_low_hot | 98.2 / 96.5 / 283 | 93.7 / 93.1 / 1184 | 84.3 / 84.2 / 1016 | 80.2 / 80.1 / 1040 | 84.5 / 84.5 / 1257 | 85.8 / 85.8 / 1125 | 92.9 / 92.9 / 1004 | 93.4 / 93.4 / 1060 | 91.2 / 91.1 / 1084 | 86.6 / 86.5 / 1142 | 82.7 / 82.6 / 1167 |
| sf | 97.8 / 97.2 / 290 | 91.2 / 91.1 / 1845 | 77.5 / 77.4 / 1472 | 72.0 / 72.0 / 1512 | 77.5 / 77.5 / 1742 | 71.8 / 71.8 / 1097 | 91.0 / 91.0 / 1279 | 91.0 / 91.0 / 1336 | 88.9 / 88.8 / 1377 | 79.6 / 79.5 / 1531 | 74.2 / 74.1 / 1565 |
| fs | 96.7 / 96.2 / 286 | 88.9 / 88.8 / 1975 | 81.6 / 81.5 / 1578 | 74.8 / 74.7 / 1621 | 80.5 / 80.5 / 1829 | 79.9 / 79.9 / 1338 | 90.4 / 90.4 / 1463 | 90.6 / 90.6 / 1494 | 87.5 / 87.5 / 1543 | 84.2 / 84.2 / 1661 | 77.5 / 77.4 / 1693 |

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

| Point | cm_first: largest thin-oxide terminal voltage / VC (V) | cm_feasible: largest thin-oxide terminal voltage / VC (V) | cm_fixed: largest thin-oxide terminal voltage / VC (V) | cm_fixed_en: largest thin-oxide terminal voltage / VC (V) | cm_ratio: largest thin-oxide terminal voltage / VC (V) | cm_flat: largest thin-oxide terminal voltage / VC (V) | cm_matched: largest thin-oxide terminal voltage / VC (V) | cm_matched_ratio: largest thin-oxide terminal voltage / VC (V) | cm_matched_ratio_en: largest thin-oxide terminal voltage / VC (V) | cm_second: largest thin-oxide terminal voltage / VC (V) | cm_second_en: largest thin-oxide terminal voltage / VC (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.005 / 0.130 | 0.360 / 0.701 | 0.332 / 0.701 | 0.332 / 0.701 | 0.334 / 0.701 | 0.616 / 0.701 | 0.332 / 0.701 | 0.332 / 0.701 | 0.332 / 0.701 | 0.332 / 0.701 | 0.332 / 0.701 |
| ss_hot | 0.031 / 0.116 | 0.359 / 0.657 | 0.318 / 0.657 | 0.318 / 0.657 | 0.322 / 0.657 | 0.644 / 0.657 | 0.318 / 0.657 | 0.318 / 0.657 | 0.318 / 0.657 | 0.318 / 0.657 | 0.318 / 0.657 |
| ss_cold | 0.047 / 0.242 | 0.427 / 0.772 | 0.393 / 0.772 | 0.392 / 0.772 | 0.394 / 0.772 | 0.648 / 0.772 | 0.393 / 0.772 | 0.393 / 0.772 | 0.391 / 0.772 | 0.393 / 0.772 | 0.392 / 0.772 |
| ss_cold_hv | 0.053 / 0.246 | 0.438 / 0.783 | 0.405 / 0.783 | 0.404 / 0.783 | 0.406 / 0.783 | 0.664 / 0.783 | 0.405 / 0.783 | 0.405 / 0.783 | 0.403 / 0.783 | 0.405 / 0.783 | 0.404 / 0.783 |
| ff_cold | 0.030 / 0.265 | 0.332 / 0.680 | 0.312 / 0.680 | 0.312 / 0.680 | 0.312 / 0.680 | 0.572 / 0.680 | 0.308 / 0.680 | 0.308 / 0.680 | 0.307 / 0.680 | 0.308 / 0.680 | 0.308 / 0.680 |
| ff_hot | 0.009 / 0.091 | 0.268 / 0.574 | 0.250 / 0.574 | 0.250 / 0.574 | 0.250 / 0.574 | 0.587 / 0.574 | 0.237 / 0.574 | 0.237 / 0.574 | 0.237 / 0.574 | 0.248 / 0.574 | 0.248 / 0.574 |
| ff_low_cold | 0.017 / 0.244 | 0.320 / 0.669 | 0.300 / 0.669 | 0.300 / 0.669 | 0.300 / 0.669 | 0.556 / 0.669 | 0.296 / 0.669 | 0.296 / 0.669 | 0.295 / 0.669 | 0.296 / 0.669 | 0.296 / 0.669 |
| ff_low_hot | 0.008 / 0.086 | 0.253 / 0.559 | 0.235 / 0.559 | 0.235 / 0.559 | 0.235 / 0.559 | 0.564 / 0.559 | 0.223 / 0.559 | 0.223 / 0.559 | 0.223 / 0.559 | 0.233 / 0.559 | 0.233 / 0.559 |
| sf | 0.032 / 0.198 | 0.398 / 0.731 | 0.363 / 0.731 | 0.363 / 0.731 | 0.365 / 0.731 | 0.647 / 0.731 | 0.363 / 0.731 | 0.363 / 0.731 | 0.363 / 0.731 | 0.363 / 0.731 | 0.363 / 0.731 |
| fs | 0.001 / 0.071 | 0.335 / 0.670 | 0.309 / 0.670 | 0.309 / 0.670 | 0.309 / 0.670 | 0.587 / 0.670 | 0.306 / 0.670 | 0.306 / 0.670 | 0.306 / 0.670 | 0.306 / 0.670 | 0.306 / 0.670 |

### Enable variant, EN high

| Point | cm_first: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_feasible: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_fixed: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_fixed_en: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_ratio: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_flat: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_matched: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_matched_ratio: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_matched_ratio_en: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_second: settled tpLH / tpHL, standard driver, 20 fF (ps) | cm_second_en: settled tpLH / tpHL, standard driver, 20 fF (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no EN | no EN | no EN | 1206 / 1203 | no EN | no EN | no EN | no EN | 1131 / 1128 | no EN | 1198 / 1195 |
| ss_hot | no EN | no EN | no EN | 1922 / 1914 | no EN | no EN | no EN | no EN | 1805 / 1796 | no EN | 1902 / 1894 |
| ss_cold | no EN | no EN | no EN | 1711 / 1719 | no EN | no EN | no EN | no EN | 1526 / 1531 | no EN | 1655 / 1663 |
| ss_cold_hv | no EN | no EN | no EN | 1712 / 1725 | no EN | no EN | no EN | no EN | 1525 / 1535 | no EN | 1655 / 1669 |
| ff_cold | no EN | no EN | no EN | 778 / 780 | no EN | no EN | no EN | no EN | 735 / 736 | no EN | 776 / 778 |
| ff_hot | no EN | no EN | no EN | 1005 / 1007 | no EN | no EN | no EN | no EN | 984 / 988 | no EN | 1010 / 1012 |
| ff_low_cold | no EN | no EN | no EN | 781 / 779 | no EN | no EN | no EN | no EN | 740 / 737 | no EN | 780 / 777 |
| ff_low_hot | no EN | no EN | no EN | 1015 / 1012 | no EN | no EN | no EN | no EN | 995 / 997 | no EN | 1019 / 1017 |
| sf | no EN | no EN | no EN | 1205 / 1197 | no EN | no EN | no EN | no EN | 1120 / 1113 | no EN | 1190 / 1181 |
| fs | no EN | no EN | no EN | 1191 / 1195 | no EN | no EN | no EN | no EN | 1126 / 1129 | no EN | 1189 / 1192 |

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

### Delay against the time since the last edge

Each entry reads tpLH / tpHL in ps, the standard driver into 5 fF, after the idle time of its column (a negative pulse on A for tpLH and a positive one for tpHL, each from a settled state), from a settled state, or in the last period of a steady clock. The least pulse width is the column of the shortest idle time, and an idle time shorter than it is not run.

#### cm_first

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1212 / 1244 | 1519 / 1391 | 1317 / 1356 | 1423 / 1399 | 1443 / 1397 | 1443 / 1394 | 1441 / 1391 | 1445 / 1390 | 1450 / 1390 | 1303 / 1380 | 1431 / 1394 |
| ss_hot | 1855 / 1933 | 2436 / 2245 | n/a | 2163 / 2230 | 2273 / 2248 | 2300 / 2247 | 2313 / 2245 | 2327 / 2243 | 2343 / 2243 | n/a | 2256 / 2246 |
| ss_cold | 1864 / 1678 | 2544 / 2255 | n/a | 2027 / 2193 | 2252 / 2253 | 2271 / 2252 | 2279 / 2251 | 2289 / 2250 | 2302 / 2250 | n/a | 2235 / 2252 |
| ss_cold_hv | 1921 / 1801 | 2547 / 2232 | n/a | 2019 / 2111 | 2263 / 2229 | 2282 / 2228 | 2288 / 2227 | 2299 / 2225 | 2311 / 2225 | n/a | 2245 / 2228 |
| ff_cold | 769 / 839 | 997 / 944 | 956 / 948 | 975 / 953 | 975 / 949 | 970 / 945 | 967 / 943 | 969 / 942 | 972 / 943 | 937 / 944 | 969 / 947 |
| ff_hot | 1004 / 1105 | 1263 / 1203 | 1185 / 1206 | 1226 / 1218 | 1241 / 1214 | 1242 / 1210 | 1241 / 1205 | 1245 / 1203 | 1249 / 1203 | 1168 / 1204 | 1233 / 1210 |
| ff_low_cold | 787 / 860 | 1013 / 960 | 966 / 964 | 986 / 969 | 987 / 965 | 983 / 962 | 981 / 959 | 983 / 959 | 985 / 959 | 949 / 961 | 982 / 963 |
| ff_low_hot | 1028 / 1123 | 1290 / 1232 | 1208 / 1234 | 1250 / 1248 | 1265 / 1245 | 1267 / 1239 | 1268 / 1234 | 1271 / 1232 | 1276 / 1232 | 1192 / 1233 | 1258 / 1239 |
| sf | 1218 / 1224 | 1535 / 1405 | 1330 / 1365 | 1449 / 1414 | 1470 / 1412 | 1469 / 1409 | 1465 / 1405 | 1466 / 1403 | 1472 / 1403 | 1313 / 1393 | 1455 / 1409 |
| fs | 1207 / 1259 | 1507 / 1381 | 1306 / 1349 | 1402 / 1387 | 1421 / 1386 | 1423 / 1383 | 1423 / 1381 | 1427 / 1380 | 1433 / 1380 | 1295 / 1369 | 1412 / 1384 |

#### cm_feasible

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 759 / 765 | 1003 / 1005 | 802 / 805 | 881 / 883 | 963 / 964 | 996 / 997 | 1002 / 1003 | 1002 / 1004 | 1003 / 1004 | 811 / 814 | 963 / 965 |
| ss_hot | 1198 / 1213 | 1568 / 1570 | n/a | 1322 / 1328 | 1476 / 1480 | 1547 / 1550 | 1565 / 1568 | 1566 / 1569 | 1567 / 1569 | n/a | 1477 / 1480 |
| ss_cold | 1020 / 1030 | 1357 / 1360 | n/a | 1127 / 1132 | 1265 / 1269 | 1336 / 1340 | 1354 / 1357 | 1355 / 1358 | 1355 / 1358 | 1035 / 1045 | 1265 / 1270 |
| ss_cold_hv | 1019 / 1034 | 1364 / 1371 | n/a | 1123 / 1134 | 1267 / 1276 | 1341 / 1349 | 1359 / 1368 | 1360 / 1369 | 1360 / 1369 | 1030 / 1045 | 1267 / 1276 |
| ff_cold | 512 / 520 | 658 / 660 | 572 / 576 | 614 / 617 | 649 / 651 | 657 / 659 | 657 / 660 | 657 / 660 | 657 / 660 | 573 / 577 | 649 / 651 |
| ff_hot | 652 / 675 | 863 / 871 | 722 / 740 | 792 / 805 | 849 / 858 | 861 / 870 | 863 / 871 | 863 / 871 | 863 / 871 | 727 / 746 | 849 / 858 |
| ff_low_cold | 527 / 533 | 658 / 656 | 585 / 584 | 621 / 620 | 650 / 648 | 656 / 655 | 657 / 656 | 657 / 656 | 657 / 656 | 585 / 585 | 650 / 648 |
| ff_low_hot | 667 / 690 | 867 / 873 | 736 / 754 | 801 / 813 | 854 / 860 | 866 / 871 | 867 / 873 | 867 / 873 | 867 / 873 | 740 / 758 | 854 / 860 |
| sf | 763 / 772 | 1005 / 1007 | 807 / 813 | 886 / 890 | 967 / 970 | 997 / 1000 | 1003 / 1006 | 1004 / 1006 | 1004 / 1006 | 816 / 822 | 967 / 970 |
| fs | 753 / 760 | 1002 / 1004 | 796 / 800 | 875 / 877 | 959 / 961 | 993 / 995 | 1001 / 1003 | 1001 / 1003 | 1001 / 1003 | 805 / 808 | 959 / 961 |

#### cm_fixed

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 897 / 898 | 1135 / 1133 | 946 / 944 | 1030 / 1027 | 1110 / 1107 | 1132 / 1128 | 1134 / 1131 | 1134 / 1131 | 1134 / 1131 | 956 / 953 | 1110 / 1107 |
| ss_hot | 1456 / 1454 | 1804 / 1797 | n/a | 1591 / 1584 | 1746 / 1738 | 1796 / 1787 | 1802 / 1794 | 1803 / 1795 | 1803 / 1796 | n/a | 1747 / 1738 |
| ss_cold | 1296 / 1305 | 1618 / 1625 | n/a | 1418 / 1427 | 1558 / 1565 | 1604 / 1610 | 1610 / 1617 | 1610 / 1617 | 1611 / 1618 | 1322 / 1334 | 1558 / 1565 |
| ss_cold_hv | 1286 / 1301 | 1619 / 1631 | n/a | 1414 / 1429 | 1557 / 1570 | 1605 / 1617 | 1612 / 1623 | 1612 / 1624 | 1612 / 1625 | 1319 / 1339 | 1558 / 1570 |
| ff_cold | 584 / 592 | 730 / 732 | 650 / 651 | 694 / 695 | 725 / 726 | 730 / 731 | 730 / 731 | 730 / 731 | 730 / 731 | 651 / 653 | 725 / 726 |
| ff_hot | 729 / 751 | 937 / 943 | 804 / 818 | 877 / 885 | 929 / 935 | 937 / 942 | 937 / 943 | 937 / 943 | 937 / 943 | 811 / 824 | 929 / 935 |
| ff_low_cold | 602 / 608 | 733 / 730 | 665 / 663 | 702 / 699 | 728 / 725 | 732 / 729 | 733 / 729 | 733 / 730 | 733 / 730 | 666 / 664 | 728 / 725 |
| ff_low_hot | 746 / 766 | 944 / 945 | 819 / 829 | 888 / 892 | 936 / 937 | 943 / 944 | 944 / 945 | 944 / 945 | 944 / 945 | 824 / 835 | 936 / 937 |
| sf | 908 / 899 | 1137 / 1129 | 955 / 945 | 1038 / 1028 | 1114 / 1105 | 1134 / 1125 | 1136 / 1127 | 1136 / 1128 | 1136 / 1128 | 966 / 956 | 1114 / 1105 |
| fs | 869 / 883 | 1117 / 1122 | 920 / 928 | 1006 / 1011 | 1090 / 1094 | 1114 / 1117 | 1116 / 1120 | 1117 / 1121 | 1117 / 1121 | 930 / 937 | 1090 / 1094 |

#### cm_fixed_en

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 915 / 909 | 1166 / 1163 | 966 / 963 | 1054 / 1050 | 1139 / 1135 | 1163 / 1158 | 1165 / 1161 | 1165 / 1161 | 1166 / 1162 | 979 / 975 | 1139 / 1135 |
| ss_hot | 1513 / 1508 | 1860 / 1851 | n/a | 1635 / 1626 | 1798 / 1788 | 1851 / 1841 | 1858 / 1848 | 1858 / 1849 | 1859 / 1850 | n/a | 1798 / 1789 |
| ss_cold | 1343 / 1352 | 1671 / 1679 | n/a | 1460 / 1469 | 1608 / 1615 | 1658 / 1664 | 1664 / 1670 | 1664 / 1671 | 1665 / 1671 | 1360 / 1373 | 1608 / 1615 |
| ss_cold_hv | 1336 / 1349 | 1673 / 1686 | n/a | 1457 / 1473 | 1608 / 1621 | 1660 / 1671 | 1666 / 1678 | 1666 / 1679 | 1667 / 1679 | 1359 / 1380 | 1609 / 1621 |
| ff_cold | 591 / 602 | 746 / 748 | 661 / 664 | 706 / 707 | 739 / 741 | 745 / 747 | 745 / 747 | 745 / 747 | 745 / 747 | 662 / 665 | 739 / 741 |
| ff_hot | 740 / 761 | 956 / 960 | 817 / 830 | 893 / 900 | 946 / 951 | 955 / 960 | 956 / 960 | 956 / 960 | 956 / 960 | 825 / 837 | 946 / 951 |
| ff_low_cold | 609 / 616 | 748 / 746 | 675 / 673 | 714 / 711 | 743 / 740 | 747 / 744 | 747 / 745 | 747 / 745 | 747 / 745 | 677 / 674 | 743 / 740 |
| ff_low_hot | 756 / 775 | 962 / 962 | 832 / 841 | 903 / 906 | 953 / 954 | 961 / 961 | 962 / 962 | 962 / 962 | 962 / 962 | 838 / 846 | 953 / 954 |
| sf | 937 / 926 | 1165 / 1155 | 974 / 963 | 1060 / 1049 | 1140 / 1130 | 1162 / 1151 | 1164 / 1154 | 1164 / 1154 | 1164 / 1154 | 986 / 975 | 1140 / 1130 |
| fs | 888 / 901 | 1151 / 1155 | 941 / 949 | 1032 / 1036 | 1122 / 1125 | 1147 / 1150 | 1150 / 1153 | 1150 / 1153 | 1150 / 1154 | 954 / 961 | 1122 / 1125 |

#### cm_ratio

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 767 / 766 | 1097 / 1093 | 832 / 829 | 940 / 934 | 1055 / 1050 | 1091 / 1087 | 1095 / 1091 | 1096 / 1092 | 1096 / 1092 | 848 / 845 | 1055 / 1050 |
| ss_hot | 1259 / 1247 | 1746 / 1739 | n/a | 1441 / 1433 | 1655 / 1646 | 1732 / 1723 | 1744 / 1736 | 1745 / 1737 | 1745 / 1738 | n/a | 1655 / 1646 |
| ss_cold | 1150 / 1158 | 1576 / 1585 | 1167 / 1174 | 1310 / 1317 | 1491 / 1499 | 1559 / 1566 | 1569 / 1576 | 1569 / 1577 | 1570 / 1578 | 1199 / 1207 | 1492 / 1499 |
| ss_cold_hv | 1144 / 1155 | 1575 / 1588 | n/a | 1295 / 1308 | 1485 / 1498 | 1557 / 1569 | 1568 / 1580 | 1568 / 1581 | 1568 / 1582 | 1183 / 1197 | 1485 / 1498 |
| ff_cold | 496 / 507 | 702 / 704 | 579 / 584 | 640 / 641 | 690 / 690 | 700 / 702 | 701 / 702 | 701 / 703 | 701 / 703 | 583 / 587 | 690 / 690 |
| ff_hot | 589 / 629 | 898 / 907 | 696 / 724 | 796 / 815 | 880 / 890 | 897 / 906 | 898 / 907 | 898 / 907 | 898 / 907 | 709 / 739 | 880 / 890 |
| ff_low_cold | 509 / 520 | 706 / 703 | 600 / 600 | 654 / 651 | 696 / 692 | 705 / 701 | 705 / 702 | 705 / 702 | 705 / 702 | 603 / 603 | 696 / 692 |
| ff_low_hot | 599 / 646 | 907 / 915 | 718 / 746 | 812 / 833 | 890 / 900 | 906 / 914 | 907 / 915 | 907 / 915 | 907 / 915 | 731 / 761 | 890 / 900 |
| sf | 775 / 760 | 1097 / 1087 | 839 / 826 | 946 / 933 | 1058 / 1047 | 1092 / 1081 | 1096 / 1085 | 1096 / 1086 | 1096 / 1086 | 854 / 842 | 1058 / 1047 |
| fs | 741 / 755 | 1080 / 1085 | 808 / 818 | 917 / 922 | 1036 / 1039 | 1074 / 1077 | 1079 / 1082 | 1080 / 1083 | 1080 / 1083 | 823 / 833 | 1036 / 1039 |

#### cm_flat

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 808 / 804 | 1018 / 1013 | 883 / 880 | 949 / 944 | 1004 / 998 | 1015 / 1010 | 1016 / 1011 | 1017 / 1012 | 1017 / 1012 | 888 / 885 | 1004 / 998 |
| ss_hot | 1272 / 1276 | 1551 / 1542 | 1294 / 1296 | 1420 / 1414 | 1519 / 1509 | 1546 / 1536 | 1550 / 1539 | 1550 / 1540 | 1550 / 1541 | 1320 / 1326 | 1520 / 1509 |
| ss_cold | 1099 / 1103 | 1307 / 1314 | 1155 / 1164 | 1219 / 1225 | 1280 / 1286 | 1298 / 1303 | 1300 / 1306 | 1301 / 1307 | 1301 / 1307 | 1161 / 1169 | 1280 / 1286 |
| ss_cold_hv | 1039 / 1045 | 1241 / 1255 | 1112 / 1129 | 1172 / 1185 | 1221 / 1234 | 1233 / 1245 | 1234 / 1247 | 1235 / 1247 | 1235 / 1248 | 1118 / 1134 | 1222 / 1234 |
| ff_cold | 584 / 592 | 732 / 734 | 650 / 651 | 694 / 695 | 726 / 727 | 731 / 732 | 732 / 732 | 732 / 733 | 732 / 733 | 651 / 653 | 726 / 727 |
| ff_hot | 731 / 753 | 942 / 947 | 806 / 819 | 880 / 888 | 934 / 939 | 942 / 947 | 942 / 947 | 942 / 947 | 942 / 947 | 813 / 826 | 934 / 939 |
| ff_low_cold | 632 / 636 | 784 / 782 | 692 / 690 | 738 / 735 | 776 / 773 | 783 / 780 | 784 / 781 | 784 / 781 | 784 / 781 | 694 / 692 | 776 / 773 |
| ff_low_hot | 789 / 804 | 1002 / 1001 | 851 / 858 | 930 / 932 | 990 / 990 | 1001 / 1001 | 1002 / 1001 | 1002 / 1001 | 1002 / 1001 | 859 / 865 | 990 / 990 |
| sf | 808 / 802 | 998 / 986 | 878 / 867 | 940 / 928 | 987 / 975 | 996 / 984 | 996 / 985 | 996 / 985 | 997 / 985 | 883 / 872 | 987 / 975 |
| fs | 804 / 821 | 1023 / 1027 | 870 / 878 | 942 / 946 | 1005 / 1008 | 1021 / 1023 | 1022 / 1025 | 1022 / 1025 | 1023 / 1026 | 876 / 884 | 1005 / 1008 |

#### cm_matched

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 882 / 875 | 1110 / 1107 | 941 / 937 | 1022 / 1016 | 1091 / 1086 | 1108 / 1103 | 1109 / 1105 | 1109 / 1105 | 1110 / 1106 | 950 / 946 | 1091 / 1086 |
| ss_hot | 1442 / 1437 | 1762 / 1755 | n/a | 1569 / 1560 | 1712 / 1703 | 1755 / 1746 | 1761 / 1752 | 1761 / 1753 | 1761 / 1753 | n/a | 1713 / 1703 |
| ss_cold | 1238 / 1240 | 1503 / 1508 | 1262 / 1268 | 1361 / 1365 | 1461 / 1464 | 1492 / 1495 | 1496 / 1499 | 1496 / 1500 | 1496 / 1501 | 1281 / 1287 | 1461 / 1464 |
| ss_cold_hv | 1224 / 1231 | 1504 / 1514 | 1249 / 1260 | 1356 / 1366 | 1459 / 1468 | 1492 / 1501 | 1497 / 1506 | 1497 / 1506 | 1497 / 1507 | 1275 / 1287 | 1460 / 1468 |
| ff_cold | 577 / 582 | 722 / 723 | 651 / 652 | 693 / 693 | 719 / 719 | 722 / 722 | 722 / 722 | 722 / 723 | 722 / 723 | 653 / 653 | 719 / 719 |
| ff_hot | 738 / 758 | 956 / 960 | 817 / 829 | 895 / 901 | 948 / 952 | 956 / 959 | 956 / 960 | 956 / 960 | 956 / 960 | 823 / 835 | 948 / 952 |
| ff_low_cold | 594 / 602 | 726 / 722 | 668 / 665 | 703 / 698 | 723 / 719 | 725 / 721 | 725 / 721 | 725 / 721 | 725 / 721 | 669 / 666 | 723 / 719 |
| ff_low_hot | 757 / 775 | 963 / 963 | 834 / 843 | 907 / 909 | 956 / 956 | 963 / 962 | 963 / 963 | 963 / 963 | 963 / 963 | 839 / 848 | 956 / 956 |
| sf | 890 / 871 | 1105 / 1095 | 947 / 935 | 1025 / 1014 | 1088 / 1078 | 1102 / 1092 | 1103 / 1093 | 1103 / 1094 | 1103 / 1094 | 956 / 944 | 1088 / 1078 |
| fs | 855 / 863 | 1101 / 1105 | 918 / 925 | 1002 / 1005 | 1078 / 1081 | 1098 / 1100 | 1100 / 1103 | 1100 / 1103 | 1100 / 1103 | 927 / 933 | 1078 / 1081 |

#### cm_matched_ratio

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 800 / 795 | 1065 / 1061 | 876 / 873 | 964 / 958 | 1043 / 1037 | 1062 / 1057 | 1064 / 1059 | 1064 / 1059 | 1064 / 1059 | 886 / 883 | 1043 / 1037 |
| ss_hot | 1325 / 1322 | 1695 / 1687 | n/a | 1483 / 1475 | 1640 / 1630 | 1687 / 1678 | 1694 / 1684 | 1694 / 1685 | 1694 / 1686 | n/a | 1640 / 1631 |
| ss_cold | 1149 / 1152 | 1444 / 1449 | 1192 / 1198 | 1292 / 1296 | 1400 / 1403 | 1433 / 1436 | 1437 / 1441 | 1437 / 1441 | 1438 / 1442 | 1209 / 1213 | 1400 / 1403 |
| ss_cold_hv | 1129 / 1135 | 1444 / 1454 | 1174 / 1185 | 1283 / 1292 | 1396 / 1405 | 1432 / 1441 | 1437 / 1446 | 1437 / 1446 | 1437 / 1447 | 1196 / 1207 | 1396 / 1405 |
| ff_cold | 520 / 532 | 690 / 690 | 608 / 611 | 654 / 655 | 685 / 686 | 689 / 689 | 689 / 689 | 689 / 690 | 690 / 690 | 610 / 613 | 685 / 686 |
| ff_hot | 643 / 680 | 918 / 925 | 755 / 780 | 844 / 859 | 907 / 916 | 917 / 925 | 918 / 925 | 918 / 925 | 918 / 925 | 764 / 790 | 907 / 916 |
| ff_low_cold | 533 / 548 | 694 / 691 | 627 / 627 | 667 / 664 | 690 / 687 | 693 / 690 | 693 / 690 | 693 / 690 | 694 / 690 | 629 / 628 | 690 / 687 |
| ff_low_hot | 653 / 699 | 925 / 932 | 776 / 801 | 859 / 874 | 916 / 924 | 925 / 932 | 925 / 932 | 925 / 932 | 925 / 932 | 784 / 810 | 916 / 924 |
| sf | 807 / 791 | 1058 / 1048 | 880 / 869 | 966 / 954 | 1038 / 1028 | 1055 / 1045 | 1056 / 1046 | 1056 / 1047 | 1056 / 1047 | 890 / 878 | 1038 / 1028 |
| fs | 772 / 784 | 1056 / 1060 | 854 / 863 | 945 / 949 | 1031 / 1033 | 1053 / 1055 | 1055 / 1057 | 1055 / 1058 | 1055 / 1058 | 864 / 873 | 1031 / 1033 |

#### cm_matched_ratio_en

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 828 / 827 | 1091 / 1088 | 893 / 889 | 984 / 978 | 1067 / 1062 | 1089 / 1083 | 1091 / 1086 | 1091 / 1086 | 1091 / 1086 | 904 / 900 | 1067 / 1062 |
| ss_hot | 1351 / 1347 | 1743 / 1734 | n/a | 1518 / 1507 | 1684 / 1673 | 1735 / 1724 | 1742 / 1731 | 1742 / 1732 | 1742 / 1733 | n/a | 1685 / 1674 |
| ss_cold | 1161 / 1170 | 1487 / 1491 | 1216 / 1221 | 1324 / 1326 | 1439 / 1442 | 1476 / 1478 | 1480 / 1483 | 1481 / 1483 | 1481 / 1484 | 1237 / 1241 | 1440 / 1442 |
| ss_cold_hv | 1168 / 1173 | 1487 / 1497 | 1199 / 1209 | 1316 / 1325 | 1437 / 1445 | 1476 / 1483 | 1481 / 1488 | 1481 / 1489 | 1481 / 1489 | 1228 / 1238 | 1437 / 1445 |
| ff_cold | 537 / 548 | 704 / 705 | 617 / 621 | 665 / 667 | 699 / 700 | 703 / 704 | 703 / 704 | 703 / 704 | 703 / 705 | 619 / 623 | 699 / 700 |
| ff_hot | 651 / 687 | 934 / 941 | 766 / 789 | 857 / 870 | 923 / 930 | 934 / 941 | 934 / 941 | 934 / 941 | 934 / 941 | 776 / 799 | 923 / 930 |
| ff_low_cold | 539 / 549 | 707 / 705 | 636 / 636 | 677 / 674 | 703 / 700 | 706 / 703 | 706 / 704 | 707 / 704 | 707 / 704 | 638 / 638 | 703 / 700 |
| ff_low_hot | 662 / 706 | 942 / 947 | 786 / 809 | 872 / 885 | 932 / 938 | 942 / 946 | 942 / 947 | 942 / 947 | 942 / 947 | 795 / 819 | 932 / 938 |
| sf | 833 / 822 | 1081 / 1071 | 895 / 884 | 983 / 971 | 1060 / 1050 | 1078 / 1068 | 1080 / 1070 | 1080 / 1070 | 1080 / 1070 | 906 / 894 | 1060 / 1050 |
| fs | 804 / 818 | 1086 / 1090 | 872 / 881 | 967 / 971 | 1058 / 1061 | 1083 / 1085 | 1085 / 1088 | 1085 / 1088 | 1085 / 1088 | 884 / 892 | 1058 / 1061 |

#### cm_second

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 868 / 868 | 1128 / 1125 | 918 / 915 | 1008 / 1004 | 1099 / 1095 | 1124 / 1120 | 1127 / 1123 | 1127 / 1123 | 1127 / 1124 | 928 / 926 | 1099 / 1095 |
| ss_hot | 1414 / 1412 | 1786 / 1779 | n/a | 1554 / 1546 | 1724 / 1715 | 1778 / 1768 | 1785 / 1776 | 1785 / 1777 | 1786 / 1777 | n/a | 1724 / 1715 |
| ss_cold | 1238 / 1246 | 1564 / 1571 | 1251 / 1260 | 1369 / 1378 | 1507 / 1513 | 1551 / 1557 | 1557 / 1563 | 1557 / 1564 | 1558 / 1564 | 1275 / 1285 | 1507 / 1513 |
| ss_cold_hv | 1223 / 1238 | 1565 / 1578 | 1238 / 1252 | 1364 / 1379 | 1505 / 1518 | 1552 / 1564 | 1558 / 1570 | 1559 / 1570 | 1559 / 1571 | 1269 / 1287 | 1505 / 1518 |
| ff_cold | 564 / 572 | 729 / 731 | 633 / 635 | 682 / 684 | 721 / 722 | 728 / 729 | 729 / 730 | 729 / 730 | 729 / 730 | 635 / 637 | 721 / 722 |
| ff_hot | 703 / 726 | 942 / 948 | 783 / 800 | 866 / 876 | 929 / 936 | 941 / 947 | 942 / 948 | 942 / 948 | 942 / 948 | 791 / 808 | 929 / 936 |
| ff_low_cold | 583 / 588 | 732 / 729 | 649 / 647 | 692 / 689 | 725 / 721 | 731 / 728 | 731 / 728 | 731 / 728 | 731 / 728 | 651 / 649 | 725 / 721 |
| ff_low_hot | 719 / 743 | 949 / 950 | 800 / 815 | 878 / 885 | 937 / 940 | 948 / 950 | 949 / 950 | 949 / 950 | 949 / 950 | 806 / 822 | 937 / 940 |
| sf | 876 / 867 | 1123 / 1114 | 925 / 914 | 1013 / 1002 | 1097 / 1088 | 1120 / 1110 | 1122 / 1112 | 1122 / 1113 | 1122 / 1113 | 935 / 925 | 1097 / 1088 |
| fs | 842 / 855 | 1116 / 1121 | 894 / 902 | 988 / 992 | 1085 / 1088 | 1112 / 1115 | 1115 / 1119 | 1115 / 1119 | 1115 / 1119 | 905 / 912 | 1085 / 1088 |

#### cm_second_en

| Point | least pulse width | settled | 1 ns | 2 ns | 5 ns | 10 ns | 20 ns | 50 ns | 100 ns | 500 MHz clock | 100 MHz clock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 885 / 884 | 1158 / 1154 | 937 / 933 | 1031 / 1027 | 1127 / 1122 | 1154 / 1149 | 1157 / 1152 | 1157 / 1153 | 1157 / 1153 | 950 / 946 | 1127 / 1122 |
| ss_hot | 1447 / 1434 | 1840 / 1832 | n/a | 1596 / 1587 | 1774 / 1763 | 1831 / 1821 | 1839 / 1829 | 1839 / 1829 | 1839 / 1830 | n/a | 1774 / 1764 |
| ss_cold | 1281 / 1290 | 1615 / 1623 | n/a | 1408 / 1417 | 1554 / 1561 | 1602 / 1608 | 1608 / 1615 | 1608 / 1615 | 1609 / 1616 | 1310 / 1322 | 1555 / 1561 |
| ss_cold_hv | 1270 / 1283 | 1617 / 1630 | n/a | 1404 / 1419 | 1554 / 1566 | 1604 / 1616 | 1610 / 1622 | 1610 / 1623 | 1610 / 1623 | 1307 / 1326 | 1554 / 1566 |
| ff_cold | 571 / 581 | 744 / 747 | 643 / 646 | 693 / 695 | 735 / 737 | 743 / 745 | 744 / 746 | 744 / 746 | 744 / 746 | 645 / 647 | 735 / 737 |
| ff_hot | 713 / 736 | 960 / 965 | 796 / 810 | 880 / 888 | 946 / 952 | 959 / 964 | 960 / 965 | 960 / 965 | 960 / 965 | 804 / 819 | 947 / 952 |
| ff_low_cold | 589 / 596 | 746 / 745 | 659 / 657 | 703 / 700 | 739 / 736 | 745 / 743 | 746 / 743 | 746 / 744 | 746 / 744 | 661 / 659 | 739 / 736 |
| ff_low_hot | 729 / 752 | 967 / 967 | 812 / 824 | 892 / 897 | 954 / 955 | 966 / 966 | 967 / 967 | 967 / 967 | 967 / 967 | 819 / 832 | 954 / 955 |
| sf | 891 / 881 | 1150 / 1139 | 943 / 931 | 1033 / 1022 | 1122 / 1111 | 1146 / 1135 | 1149 / 1138 | 1149 / 1138 | 1149 / 1138 | 955 / 943 | 1122 / 1111 |
| fs | 859 / 872 | 1149 / 1153 | 914 / 922 | 1012 / 1016 | 1115 / 1118 | 1145 / 1148 | 1148 / 1151 | 1148 / 1151 | 1148 / 1151 | 927 / 934 | 1115 / 1118 |

### Nodes that recover after an edge

Each row names a node of the cell 50 ps before the edge of the source that ends an idle time of 2 ns or 10 ns, against the same node at the operating point with A at the same level, the 10 largest departures at each point. A node still far from its settled level when the next edge comes makes that edge's delay depend on the time since the last one.

#### cm_second, 2 ns after an edge

| Point | Node | A for the idle time | Settled (V) | At the edge (V) | Departure (mV) |
|---|---|---|---|---|---|
| tt | load1 | A low | 2.834 | 2.569 | -265.1 |
| tt | load2 | A high | 2.834 | 2.572 | -261.6 |
| tt | s0p1 | A high | 1.158 | 1.408 | +250.9 |
| tt | s1p1 | A high | 1.158 | 1.408 | +250.9 |
| tt | s2p1 | A high | 1.158 | 1.408 | +250.9 |
| tt | s0n1 | A low | 0.035 | -0.213 | -248.3 |
| tt | s1n1 | A low | 0.035 | -0.213 | -248.3 |
| tt | s2n1 | A low | 0.035 | -0.213 | -248.3 |
| tt | load2 | A low | 1.784 | 1.804 | +20.8 |
| tt | load1 | A high | 1.784 | 1.804 | +20.3 |
| ss_hot | pug | A high | 0.000 | 0.819 | +818.7 |
| ss_hot | load1 | A low | 2.649 | 2.272 | -377.3 |
| ss_hot | load2 | A high | 2.649 | 2.278 | -371.2 |
| ss_hot | nr | A high | 0.000 | 0.238 | +237.8 |
| ss_hot | s0n1 | A low | 0.040 | -0.195 | -235.0 |
| ss_hot | s1n1 | A low | 0.040 | -0.195 | -235.0 |
| ss_hot | s2n1 | A low | 0.040 | -0.195 | -235.0 |
| ss_hot | s0p1 | A high | 1.039 | 1.265 | +226.3 |
| ss_hot | s1p1 | A high | 1.039 | 1.265 | +226.3 |
| ss_hot | s2p1 | A high | 1.039 | 1.265 | +226.3 |
| ss_cold | s0n1 | A low | 0.266 | -0.350 | -616.3 |
| ss_cold | s1n1 | A low | 0.266 | -0.350 | -616.3 |
| ss_cold | s2n1 | A low | 0.266 | -0.350 | -616.3 |
| ss_cold | s0p1 | A high | 1.047 | 1.424 | +377.0 |
| ss_cold | s1p1 | A high | 1.047 | 1.424 | +377.0 |
| ss_cold | s2p1 | A high | 1.047 | 1.424 | +377.0 |
| ss_cold | load1 | A low | 2.505 | 2.177 | -328.0 |
| ss_cold | load2 | A high | 2.505 | 2.182 | -322.7 |
| ss_cold | load2 | A low | 1.568 | 1.636 | +67.6 |
| ss_cold | load1 | A high | 1.568 | 1.632 | +63.1 |
| ss_cold_hv | s0n1 | A low | 0.266 | -0.350 | -616.3 |
| ss_cold_hv | s1n1 | A low | 0.266 | -0.350 | -616.3 |
| ss_cold_hv | s2n1 | A low | 0.266 | -0.350 | -616.3 |
| ss_cold_hv | s0p1 | A high | 1.047 | 1.424 | +377.0 |
| ss_cold_hv | s1p1 | A high | 1.047 | 1.424 | +377.0 |
| ss_cold_hv | s2p1 | A high | 1.047 | 1.424 | +377.0 |
| ss_cold_hv | load1 | A low | 2.804 | 2.464 | -339.9 |
| ss_cold_hv | load2 | A high | 2.804 | 2.470 | -334.0 |
| ss_cold_hv | load2 | A low | 1.868 | 1.941 | +73.1 |
| ss_cold_hv | load1 | A high | 1.868 | 1.937 | +68.7 |
| ff_cold | s0p1 | A high | 1.277 | 1.515 | +238.0 |
| ff_cold | s1p1 | A high | 1.277 | 1.515 | +238.0 |
| ff_cold | s2p1 | A high | 1.277 | 1.515 | +238.0 |
| ff_cold | s0n1 | A low | 0.031 | -0.201 | -232.2 |
| ff_cold | s1n1 | A low | 0.031 | -0.201 | -232.2 |
| ff_cold | s2n1 | A low | 0.031 | -0.201 | -232.2 |
| ff_cold | load1 | A low | 2.713 | 2.570 | -142.8 |
| ff_cold | load2 | A high | 2.713 | 2.572 | -140.8 |
| ff_cold | vc | A high | 2.236 | 2.241 | +4.8 |
| ff_cold | vc | A low | 2.236 | 2.241 | +4.8 |
| ff_hot | load1 | A low | 2.881 | 2.671 | -210.4 |
| ff_hot | load2 | A high | 2.881 | 2.674 | -207.1 |
| ff_hot | s0p1 | A high | 1.269 | 1.348 | +79.4 |
| ff_hot | s1p1 | A high | 1.269 | 1.348 | +79.4 |
| ff_hot | s2p1 | A high | 1.269 | 1.348 | +79.4 |
| ff_hot | s0n1 | A low | 0.045 | -0.033 | -78.6 |
| ff_hot | s1n1 | A low | 0.045 | -0.033 | -78.6 |
| ff_hot | s2n1 | A low | 0.045 | -0.033 | -78.6 |
| ff_hot | load2 | A low | 1.694 | 1.710 | +15.8 |
| ff_hot | load1 | A high | 1.694 | 1.709 | +15.4 |
| ff_low_cold | s0p1 | A high | 1.277 | 1.515 | +238.0 |
| ff_low_cold | s1p1 | A high | 1.277 | 1.515 | +238.0 |
| ff_low_cold | s2p1 | A high | 1.277 | 1.515 | +238.0 |
| ff_low_cold | s0n1 | A low | 0.031 | -0.201 | -232.2 |
| ff_low_cold | s1n1 | A low | 0.031 | -0.201 | -232.2 |
| ff_low_cold | s2n1 | A low | 0.031 | -0.201 | -232.2 |
| ff_low_cold | load1 | A low | 2.414 | 2.290 | -123.7 |
| ff_low_cold | load2 | A high | 2.414 | 2.292 | -122.3 |
| ff_low_cold | vc | A high | 2.221 | 2.225 | +4.2 |
| ff_low_cold | vc | A low | 2.221 | 2.225 | +4.2 |
| ff_low_hot | load1 | A low | 2.581 | 2.384 | -196.9 |
| ff_low_hot | load2 | A high | 2.581 | 2.387 | -194.4 |
| ff_low_hot | s0p1 | A high | 1.269 | 1.348 | +79.4 |
| ff_low_hot | s1p1 | A high | 1.269 | 1.348 | +79.4 |
| ff_low_hot | s2p1 | A high | 1.269 | 1.348 | +79.4 |
| ff_low_hot | s0n1 | A low | 0.045 | -0.033 | -78.6 |
| ff_low_hot | s1n1 | A low | 0.045 | -0.033 | -78.6 |
| ff_low_hot | s2n1 | A low | 0.045 | -0.033 | -78.6 |
| ff_low_hot | load2 | A low | 1.395 | 1.411 | +16.2 |
| ff_low_hot | load1 | A high | 1.395 | 1.411 | +15.8 |
| sf | s0n1 | A low | 0.034 | -0.253 | -287.8 |
| sf | s1n1 | A low | 0.034 | -0.253 | -287.8 |
| sf | s2n1 | A low | 0.034 | -0.253 | -287.8 |
| sf | load1 | A low | 2.834 | 2.595 | -238.9 |
| sf | load2 | A high | 2.834 | 2.597 | -236.3 |
| sf | s0p1 | A high | 1.157 | 1.372 | +215.3 |
| sf | s1p1 | A high | 1.157 | 1.372 | +215.3 |
| sf | s2p1 | A high | 1.157 | 1.372 | +215.3 |
| sf | load2 | A low | 1.840 | 1.859 | +18.9 |
| sf | load1 | A high | 1.840 | 1.859 | +18.8 |
| fs | load1 | A low | 2.834 | 2.545 | -289.1 |
| fs | s0p1 | A high | 1.158 | 1.447 | +288.7 |
| fs | s1p1 | A high | 1.158 | 1.447 | +288.7 |
| fs | s2p1 | A high | 1.158 | 1.447 | +288.7 |
| fs | load2 | A high | 2.834 | 2.550 | -284.4 |
| fs | s0n1 | A low | 0.036 | -0.177 | -212.8 |
| fs | s1n1 | A low | 0.036 | -0.177 | -212.8 |
| fs | s2n1 | A low | 0.036 | -0.177 | -212.8 |
| fs | load2 | A low | 1.727 | 1.749 | +21.9 |
| fs | load1 | A high | 1.727 | 1.748 | +21.0 |

#### cm_second, 10 ns after an edge

| Point | Node | A for the idle time | Settled (V) | At the edge (V) | Departure (mV) |
|---|---|---|---|---|---|
| tt | s0n1 | A low | 0.035 | -0.165 | -200.0 |
| tt | s1n1 | A low | 0.035 | -0.165 | -200.0 |
| tt | s2n1 | A low | 0.035 | -0.165 | -200.0 |
| tt | s0p1 | A high | 1.158 | 1.353 | +195.2 |
| tt | s1p1 | A high | 1.158 | 1.353 | +195.2 |
| tt | s2p1 | A high | 1.158 | 1.353 | +195.2 |
| tt | load1 | A low | 2.834 | 2.828 | -5.8 |
| tt | load2 | A high | 2.834 | 2.828 | -5.7 |
| tt | vc | A low | 2.137 | 2.137 | +0.3 |
| tt | vc | A high | 2.137 | 2.137 | +0.3 |
| ss_hot | s0n1 | A low | 0.040 | -0.135 | -175.5 |
| ss_hot | s1n1 | A low | 0.040 | -0.135 | -175.5 |
| ss_hot | s2n1 | A low | 0.040 | -0.135 | -175.5 |
| ss_hot | s0p1 | A high | 1.039 | 1.199 | +160.0 |
| ss_hot | s1p1 | A high | 1.039 | 1.199 | +160.0 |
| ss_hot | s2p1 | A high | 1.039 | 1.199 | +160.0 |
| ss_hot | load1 | A low | 2.649 | 2.638 | -11.6 |
| ss_hot | load2 | A high | 2.649 | 2.638 | -11.4 |
| ss_hot | vc | A low | 1.980 | 1.982 | +1.7 |
| ss_hot | vc | A high | 1.980 | 1.982 | +1.7 |
| ss_cold | s0n1 | A low | 0.266 | -0.321 | -587.0 |
| ss_cold | s1n1 | A low | 0.266 | -0.321 | -587.0 |
| ss_cold | s2n1 | A low | 0.266 | -0.321 | -587.0 |
| ss_cold | s0p1 | A high | 1.047 | 1.384 | +337.2 |
| ss_cold | s1p1 | A high | 1.047 | 1.384 | +337.2 |
| ss_cold | s2p1 | A high | 1.047 | 1.384 | +337.2 |
| ss_cold | load1 | A low | 2.505 | 2.496 | -9.5 |
| ss_cold | load2 | A high | 2.505 | 2.496 | -9.3 |
| ss_cold | vc | A low | 2.064 | 2.064 | +0.4 |
| ss_cold | vc | A high | 2.064 | 2.064 | +0.3 |
| ss_cold_hv | s0n1 | A low | 0.266 | -0.321 | -587.0 |
| ss_cold_hv | s1n1 | A low | 0.266 | -0.321 | -587.0 |
| ss_cold_hv | s2n1 | A low | 0.266 | -0.321 | -587.0 |
| ss_cold_hv | s0p1 | A high | 1.047 | 1.384 | +337.2 |
| ss_cold_hv | s1p1 | A high | 1.047 | 1.384 | +337.2 |
| ss_cold_hv | s2p1 | A high | 1.047 | 1.384 | +337.2 |
| ss_cold_hv | load1 | A low | 2.804 | 2.794 | -10.1 |
| ss_cold_hv | load2 | A high | 2.804 | 2.794 | -10.0 |
| ss_cold_hv | vc | A low | 2.078 | 2.078 | +0.3 |
| ss_cold_hv | vc | A high | 2.078 | 2.078 | +0.3 |
| ff_cold | s0n1 | A low | 0.031 | -0.160 | -191.6 |
| ff_cold | s1n1 | A low | 0.031 | -0.160 | -191.6 |
| ff_cold | s2n1 | A low | 0.031 | -0.160 | -191.6 |
| ff_cold | s0p1 | A high | 1.277 | 1.465 | +188.2 |
| ff_cold | s1p1 | A high | 1.277 | 1.465 | +188.2 |
| ff_cold | s2p1 | A high | 1.277 | 1.465 | +188.2 |
| ff_cold | load1 | A low | 2.713 | 2.712 | -1.4 |
| ff_cold | load2 | A high | 2.713 | 2.712 | -1.4 |
| ff_cold | nrb | A low | 0.000 | 0.000 | +0.1 |
| ff_cold | vc | A low | 2.236 | 2.236 | +0.1 |
| ff_hot | s0n1 | A low | 0.045 | 0.020 | -25.1 |
| ff_hot | s1n1 | A low | 0.045 | 0.020 | -25.1 |
| ff_hot | s2n1 | A low | 0.045 | 0.020 | -25.1 |
| ff_hot | s0p1 | A high | 1.269 | 1.289 | +20.6 |
| ff_hot | s1p1 | A high | 1.269 | 1.289 | +20.6 |
| ff_hot | s2p1 | A high | 1.269 | 1.289 | +20.6 |
| ff_hot | load1 | A low | 2.881 | 2.879 | -2.0 |
| ff_hot | load2 | A high | 2.881 | 2.879 | -2.0 |
| ff_hot | vc | A high | 2.164 | 2.164 | +0.4 |
| ff_hot | vc | A low | 2.164 | 2.164 | +0.4 |
| ff_low_cold | s0n1 | A low | 0.031 | -0.160 | -191.6 |
| ff_low_cold | s1n1 | A low | 0.031 | -0.160 | -191.6 |
| ff_low_cold | s2n1 | A low | 0.031 | -0.160 | -191.6 |
| ff_low_cold | s0p1 | A high | 1.277 | 1.465 | +188.3 |
| ff_low_cold | s1p1 | A high | 1.277 | 1.465 | +188.3 |
| ff_low_cold | s2p1 | A high | 1.277 | 1.465 | +188.3 |
| ff_low_cold | load1 | A low | 2.414 | 2.413 | -1.1 |
| ff_low_cold | load2 | A high | 2.414 | 2.413 | -1.1 |
| ff_low_cold | vc | A low | 2.221 | 2.221 | +0.1 |
| ff_low_cold | vc | A high | 2.221 | 2.221 | +0.1 |
| ff_low_hot | s0n1 | A low | 0.045 | 0.020 | -25.1 |
| ff_low_hot | s1n1 | A low | 0.045 | 0.020 | -25.1 |
| ff_low_hot | s2n1 | A low | 0.045 | 0.020 | -25.1 |
| ff_low_hot | s0p1 | A high | 1.269 | 1.289 | +20.6 |
| ff_low_hot | s1p1 | A high | 1.269 | 1.289 | +20.6 |
| ff_low_hot | s2p1 | A high | 1.269 | 1.289 | +20.6 |
| ff_low_hot | load1 | A low | 2.581 | 2.580 | -1.8 |
| ff_low_hot | load2 | A high | 2.581 | 2.580 | -1.8 |
| ff_low_hot | vc | A low | 2.144 | 2.144 | +0.6 |
| ff_low_hot | vc | A high | 2.144 | 2.144 | +0.6 |
| sf | s0n1 | A low | 0.034 | -0.208 | -242.9 |
| sf | s1n1 | A low | 0.034 | -0.208 | -242.9 |
| sf | s2n1 | A low | 0.034 | -0.208 | -242.9 |
| sf | s0p1 | A high | 1.157 | 1.314 | +157.7 |
| sf | s1p1 | A high | 1.157 | 1.314 | +157.7 |
| sf | s2p1 | A high | 1.157 | 1.314 | +157.7 |
| sf | load1 | A low | 2.834 | 2.829 | -4.8 |
| sf | load2 | A high | 2.834 | 2.829 | -4.8 |
| sf | vc | A low | 2.168 | 2.168 | +0.3 |
| sf | vc | A high | 2.168 | 2.168 | +0.3 |
| fs | s0p1 | A high | 1.158 | 1.394 | +235.7 |
| fs | s1p1 | A high | 1.158 | 1.394 | +235.7 |
| fs | s2p1 | A high | 1.158 | 1.394 | +235.7 |
| fs | s0n1 | A low | 0.036 | -0.128 | -163.3 |
| fs | s1n1 | A low | 0.036 | -0.128 | -163.3 |
| fs | s2n1 | A low | 0.036 | -0.128 | -163.3 |
| fs | load1 | A low | 2.834 | 2.827 | -6.6 |
| fs | load2 | A high | 2.834 | 2.828 | -6.5 |
| fs | vc | A low | 2.105 | 2.106 | +0.3 |
| fs | vc | A high | 2.105 | 2.106 | +0.3 |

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

The draw runs 100 samples at tt with the kit's mos_tt_mismatch and res_typ_mismatch sections, sample n with seed n, and measures tpLH - tpHL of the standard driver into 5 fF with settled edges (each from its own operating point) and with clocked edges (10 ns apart). The threshold sensitivities and their comparison below use the settled edges. Each group draw repeats the samples with mismatch on for one device model only (mm_ok=0 on every other device). The standard driver has no mismatch, and the largest time step is 5 ps rather than the delay deck's 20 ps, so that a 5 mV shift below stands clear of time-step noise. The capacitors XCICC take the cap_typ section and carry no mismatch. Every one of the 100 samples switched.

| Mismatch on | Settled mean (ps) | Settled sigma (ps) | Settled worst (ps) | Clocked mean (ps) | Clocked sigma (ps) | Failed samples | Threshold root-sum-square (ps) |
|---|---|---|---|---|---|---|---|
| every device | +0.50 | 14.36 | +37.42 (seed 83) | +1.51 | 14.34 | 0 | n/a |
| sg13_lv_nmos alone | +1.72 | 11.98 | +35.44 (seed 54) | +2.77 | 11.96 | 0 | 10.76 |
| sg13_lv_pmos alone | +3.30 | 4.48 | +13.93 (seed 27) | +4.37 | 4.49 | 0 | 2.83 |
| sg13_hv_nmos alone | +2.23 | 1.93 | +6.75 (seed 25) | +3.29 | 1.93 | 0 | 1.16 |
| sg13_hv_pmos alone | +2.13 | 6.71 | +20.81 (seed 10) | +3.19 | 6.72 | 0 | 4.71 |
| rppd alone | +2.48 | 1.54 | +5.56 (seed 96) | +3.54 | 1.55 | 0 | n/a |

The threshold sensitivities come from a 5 mV source in series with each gate, raised and lowered at tt without mismatch on settled edges, times the kit's threshold sigma delvto_mm / sqrt(m w l) of each device, with delvto_mm read from sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib. A positive sensitivity means that tpLH - tpHL grows with the device's threshold magnitude. These are the 10 largest contributions, which show where matching area pays.

| Device | Model | Sensitivity (ps/mV) | Threshold sigma (mV) | Contribution (ps) |
|---|---|---|---|---|
| XMBLEED2 | sg13_lv_nmos | -1.800 | 2.86 | -5.15 |
| XMBLEED1 | sg13_lv_nmos | +1.787 | 2.86 | +5.11 |
| XMIDN1 | sg13_lv_nmos | -0.288 | 17.10 | -4.92 |
| XMR2 | sg13_hv_pmos | -1.195 | 2.25 | -2.69 |
| XMR1 | sg13_hv_pmos | +1.184 | 2.25 | +2.66 |
| XM1 | sg13_lv_nmos | +0.326 | 7.65 | +2.50 |
| XM2 | sg13_lv_nmos | -0.324 | 7.65 | -2.48 |
| XMIDP1 | sg13_lv_pmos | +0.266 | 7.88 | +2.10 |
| XMLD2 | sg13_hv_pmos | +0.520 | 3.80 | +1.98 |
| XMLD1 | sg13_hv_pmos | -0.515 | 3.80 | -1.96 |

The root-sum-square of the threshold contributions of sg13_lv_nmos, the MOS group with the largest draw, is 10.76 ps against a draw of 11.98 ps, a ratio of 0.90. The ratio must lie within 0.7 to 1.43, because the kit also draws mobility and size mismatch and 100 samples give the standard deviation to about 7%. The study exits with an error when it does not, since that is a fault of the bench and not of the design. Result: pass.

### Mismatch draw of cm_second

The draw runs 100 samples at tt with the kit's mos_tt_mismatch and res_typ_mismatch sections, sample n with seed n, and measures tpLH - tpHL of the standard driver into 5 fF with settled edges (each from its own operating point) and with clocked edges (10 ns apart). The threshold sensitivities and their comparison below use the settled edges. Each group draw repeats the samples with mismatch on for one device model only (mm_ok=0 on every other device). The standard driver has no mismatch, and the largest time step is 5 ps rather than the delay deck's 20 ps, so that a 5 mV shift below stands clear of time-step noise. The capacitors XCICC take the cap_typ section and carry no mismatch. Every one of the 100 samples switched.

| Mismatch on | Settled mean (ps) | Settled sigma (ps) | Settled worst (ps) | Clocked mean (ps) | Clocked sigma (ps) | Failed samples | Threshold root-sum-square (ps) |
|---|---|---|---|---|---|---|---|
| every device | +0.74 | 12.03 | +28.82 (seed 83) | +1.75 | 12.07 | 0 | n/a |
| sg13_lv_nmos alone | +1.99 | 9.69 | +28.12 (seed 54) | +3.04 | 9.76 | 0 | 8.63 |
| sg13_lv_pmos alone | +3.72 | 4.49 | +14.44 (seed 27) | +4.80 | 4.51 | 0 | 2.84 |
| sg13_hv_nmos alone | +2.66 | 1.87 | +7.05 (seed 25) | +3.73 | 1.87 | 0 | 1.12 |
| sg13_hv_pmos alone | +2.58 | 6.37 | +20.28 (seed 10) | +3.63 | 6.37 | 0 | 4.36 |
| rppd alone | +2.90 | 1.48 | +5.87 (seed 96) | +3.96 | 1.50 | 0 | n/a |

The threshold sensitivities come from a 5 mV source in series with each gate, raised and lowered at tt without mismatch on settled edges, times the kit's threshold sigma delvto_mm / sqrt(m w l) of each device, with delvto_mm read from sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib. A positive sensitivity means that tpLH - tpHL grows with the device's threshold magnitude. These are the 10 largest contributions, which show where matching area pays.

| Device | Model | Sensitivity (ps/mV) | Threshold sigma (mV) | Contribution (ps) |
|---|---|---|---|---|
| XMIDN1 | sg13_lv_nmos | -0.289 | 17.10 | -4.94 |
| XMBLEED2 | sg13_lv_nmos | -1.656 | 1.54 | -2.55 |
| XMBLEED1 | sg13_lv_nmos | +1.645 | 1.54 | +2.54 |
| XMR2 | sg13_hv_pmos | -1.114 | 2.25 | -2.51 |
| XMR1 | sg13_hv_pmos | +1.105 | 2.25 | +2.49 |
| XM1 | sg13_lv_nmos | +0.301 | 7.65 | +2.30 |
| XM2 | sg13_lv_nmos | -0.298 | 7.65 | -2.28 |
| XMIDP1 | sg13_lv_pmos | +0.268 | 7.88 | +2.11 |
| XMIUN | sg13_lv_nmos | +0.197 | 9.87 | +1.94 |
| XMIAMP2 | sg13_lv_nmos | -0.347 | 5.52 | -1.91 |

The root-sum-square of the threshold contributions of sg13_lv_nmos, the MOS group with the largest draw, is 8.63 ps against a draw of 9.69 ps, a ratio of 0.89. The ratio must lie within 0.7 to 1.43, because the kit also draws mobility and size mismatch and 100 samples give the standard deviation to about 7%. The study exits with an error when it does not, since that is a fault of the bench and not of the design. Result: pass.

### Misses

| Candidate | Point | Figure | Value | Limit |
|---|---|---|---|---|
| cm_first | tt | drive5 settled tpLH | 1518 ps | at most 500 ps |
| cm_first | tt | drive5 settled tpHL | 1392 ps | at most 500 ps |
| cm_first | tt | drive5 settled \|tpLH - tpHL\| | 126.1 ps | at most 10 ps |
| cm_first | tt | drive20 settled tpLH | 1570 ps | at most 500 ps |
| cm_first | tt | drive20 settled tpHL | 1444 ps | at most 500 ps |
| cm_first | tt | drive20 settled \|tpLH - tpHL\| | 126.4 ps | at most 10 ps |
| cm_first | tt | fast5 settled tpLH | 1499 ps | at most 500 ps |
| cm_first | tt | fast5 settled tpHL | 1377 ps | at most 500 ps |
| cm_first | tt | fast5 settled \|tpLH - tpHL\| | 122.4 ps | at most 10 ps |
| cm_first | tt | fast20 settled tpLH | 1551 ps | at most 500 ps |
| cm_first | tt | fast20 settled tpHL | 1428 ps | at most 500 ps |
| cm_first | tt | fast20 settled \|tpLH - tpHL\| | 122.7 ps | at most 10 ps |
| cm_first | tt | slow5 settled tpLH | 1565 ps | at most 500 ps |
| cm_first | tt | slow5 settled tpHL | 1446 ps | at most 500 ps |
| cm_first | tt | slow5 settled \|tpLH - tpHL\| | 119.1 ps | at most 10 ps |
| cm_first | tt | slow20 settled tpLH | 1616 ps | at most 500 ps |
| cm_first | tt | slow20 settled tpHL | 1497 ps | at most 500 ps |
| cm_first | tt | slow20 settled \|tpLH - tpHL\| | 119.2 ps | at most 10 ps |
| cm_first | tt | drive5 clocked tpLH | 1436 ps | at most 500 ps |
| cm_first | tt | drive5 clocked tpHL | 1393 ps | at most 500 ps |
| cm_first | tt | drive5 clocked \|tpLH - tpHL\| | 42.83 ps | at most 10 ps |
| cm_first | tt | drive20 clocked tpLH | 1488 ps | at most 500 ps |
| cm_first | tt | drive20 clocked tpHL | 1445 ps | at most 500 ps |
| cm_first | tt | drive20 clocked \|tpLH - tpHL\| | 43.25 ps | at most 10 ps |
| cm_first | tt | fast5 clocked tpLH | 1417 ps | at most 500 ps |
| cm_first | tt | fast5 clocked tpHL | 1378 ps | at most 500 ps |
| cm_first | tt | fast5 clocked \|tpLH - tpHL\| | 39.29 ps | at most 10 ps |
| cm_first | tt | fast20 clocked tpLH | 1469 ps | at most 500 ps |
| cm_first | tt | fast20 clocked tpHL | 1429 ps | at most 500 ps |
| cm_first | tt | fast20 clocked \|tpLH - tpHL\| | 39.53 ps | at most 10 ps |
| cm_first | tt | slow5 clocked tpLH | 1483 ps | at most 500 ps |
| cm_first | tt | slow5 clocked tpHL | 1447 ps | at most 500 ps |
| cm_first | tt | slow5 clocked \|tpLH - tpHL\| | 36.03 ps | at most 10 ps |
| cm_first | tt | slow20 clocked tpLH | 1535 ps | at most 500 ps |
| cm_first | tt | slow20 clocked tpHL | 1499 ps | at most 500 ps |
| cm_first | tt | slow20 clocked \|tpLH - tpHL\| | 36.09 ps | at most 10 ps |
| cm_first | tt | distortion 500 MHz | 7.641 % | at most 1 % |
| cm_first | tt | distortion 100 MHz | 0.7363 % | at most 0.2 % |
| cm_first | tt | settled tpLH change over VDDH +-0.1 V | 14.77 ps | at most 3 ps |
| cm_first | tt | settled tpHL change over VDDH +-0.1 V | 12.82 ps | at most 3 ps |
| cm_first | tt | clocked tpLH change over VDDH +-0.1 V | 10.7 ps | at most 3 ps |
| cm_first | tt | clocked tpHL change over VDDH +-0.1 V | 12.79 ps | at most 3 ps |
| cm_first | tt | tpLH spread over the history | 306.3 ps | at most 10 ps |
| cm_first | tt | tpHL spread over the history | 155.6 ps | at most 10 ps |
| cm_first | tt | load1 time constant | 288 ps | at most 280 ps |
| cm_first | tt | X, VDDH ramp, 1 us, VDD off | 54.87 % of VDDH | at most 10 % of VDDH |
| cm_first | tt | X, VDDH ramp, 100 us, VDD off | 50.32 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_hot | drive5 settled tpLH | 2436 ps | at most 500 ps |
| cm_first | ss_hot | drive5 settled tpHL | 2245 ps | at most 500 ps |
| cm_first | ss_hot | drive5 settled \|tpLH - tpHL\| | 190.3 ps | at most 10 ps |
| cm_first | ss_hot | drive20 settled tpLH | 2517 ps | at most 500 ps |
| cm_first | ss_hot | drive20 settled tpHL | 2326 ps | at most 500 ps |
| cm_first | ss_hot | drive20 settled \|tpLH - tpHL\| | 191.5 ps | at most 10 ps |
| cm_first | ss_hot | fast5 settled tpLH | 2400 ps | at most 500 ps |
| cm_first | ss_hot | fast5 settled tpHL | 2216 ps | at most 500 ps |
| cm_first | ss_hot | fast5 settled \|tpLH - tpHL\| | 184 ps | at most 10 ps |
| cm_first | ss_hot | fast20 settled tpLH | 2482 ps | at most 500 ps |
| cm_first | ss_hot | fast20 settled tpHL | 2297 ps | at most 500 ps |
| cm_first | ss_hot | fast20 settled \|tpLH - tpHL\| | 185.2 ps | at most 10 ps |
| cm_first | ss_hot | slow5 settled tpLH | 2478 ps | at most 500 ps |
| cm_first | ss_hot | slow5 settled tpHL | 2294 ps | at most 500 ps |
| cm_first | ss_hot | slow5 settled \|tpLH - tpHL\| | 183.6 ps | at most 10 ps |
| cm_first | ss_hot | slow20 settled tpLH | 2560 ps | at most 500 ps |
| cm_first | ss_hot | slow20 settled tpHL | 2375 ps | at most 500 ps |
| cm_first | ss_hot | slow20 settled \|tpLH - tpHL\| | 184.8 ps | at most 10 ps |
| cm_first | ss_hot | drive5 clocked tpLH | 2286 ps | at most 500 ps |
| cm_first | ss_hot | drive5 clocked tpHL | 2246 ps | at most 500 ps |
| cm_first | ss_hot | drive5 clocked \|tpLH - tpHL\| | 39.74 ps | at most 10 ps |
| cm_first | ss_hot | drive20 clocked tpLH | 2367 ps | at most 500 ps |
| cm_first | ss_hot | drive20 clocked tpHL | 2326 ps | at most 500 ps |
| cm_first | ss_hot | drive20 clocked \|tpLH - tpHL\| | 41.02 ps | at most 10 ps |
| cm_first | ss_hot | fast5 clocked tpLH | 2250 ps | at most 500 ps |
| cm_first | ss_hot | fast5 clocked tpHL | 2216 ps | at most 500 ps |
| cm_first | ss_hot | fast5 clocked \|tpLH - tpHL\| | 34.07 ps | at most 10 ps |
| cm_first | ss_hot | fast20 clocked tpLH | 2332 ps | at most 500 ps |
| cm_first | ss_hot | fast20 clocked tpHL | 2297 ps | at most 500 ps |
| cm_first | ss_hot | fast20 clocked \|tpLH - tpHL\| | 35.19 ps | at most 10 ps |
| cm_first | ss_hot | slow5 clocked tpLH | 2329 ps | at most 500 ps |
| cm_first | ss_hot | slow5 clocked tpHL | 2295 ps | at most 500 ps |
| cm_first | ss_hot | slow5 clocked \|tpLH - tpHL\| | 33.72 ps | at most 10 ps |
| cm_first | ss_hot | slow20 clocked tpLH | 2410 ps | at most 500 ps |
| cm_first | ss_hot | slow20 clocked tpHL | 2375 ps | at most 500 ps |
| cm_first | ss_hot | slow20 clocked \|tpLH - tpHL\| | 35.01 ps | at most 10 ps |
| cm_first | ss_hot | distortion 100 MHz | 0.2214 % | at most 0.2 % |
| cm_first | ss_hot | settled tpLH change over VDDH +-0.1 V | 19.68 ps | at most 3 ps |
| cm_first | ss_hot | settled tpHL change over VDDH +-0.1 V | 22.6 ps | at most 3 ps |
| cm_first | ss_hot | clocked tpLH change over VDDH +-0.1 V | 17.22 ps | at most 3 ps |
| cm_first | ss_hot | clocked tpHL change over VDDH +-0.1 V | 22.54 ps | at most 3 ps |
| cm_first | ss_hot | least pulse width from a settled state | 1436 ps | at most 1000 ps |
| cm_first | ss_hot | least pulse width inside a clock | 1436 ps | at most 1000 ps |
| cm_first | ss_hot | load1 time constant | 338.1 ps | at most 280 ps |
| cm_first | ss_hot | X, VDDH ramp, 1 us, VDD off | 101.6 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold | drive5 settled tpLH | 2544 ps | at most 500 ps |
| cm_first | ss_cold | drive5 settled tpHL | 2255 ps | at most 500 ps |
| cm_first | ss_cold | drive5 settled \|tpLH - tpHL\| | 288.7 ps | at most 10 ps |
| cm_first | ss_cold | drive20 settled tpLH | 2600 ps | at most 500 ps |
| cm_first | ss_cold | drive20 settled tpHL | 2310 ps | at most 500 ps |
| cm_first | ss_cold | drive20 settled \|tpLH - tpHL\| | 289.2 ps | at most 10 ps |
| cm_first | ss_cold | fast5 settled tpLH | 2504 ps | at most 500 ps |
| cm_first | ss_cold | fast5 settled tpHL | 2225 ps | at most 500 ps |
| cm_first | ss_cold | fast5 settled \|tpLH - tpHL\| | 279.3 ps | at most 10 ps |
| cm_first | ss_cold | fast20 settled tpLH | 2559 ps | at most 500 ps |
| cm_first | ss_cold | fast20 settled tpHL | 2279 ps | at most 500 ps |
| cm_first | ss_cold | fast20 settled \|tpLH - tpHL\| | 280.1 ps | at most 10 ps |
| cm_first | ss_cold | slow5 settled tpLH | 2596 ps | at most 500 ps |
| cm_first | ss_cold | slow5 settled tpHL | 2317 ps | at most 500 ps |
| cm_first | ss_cold | slow5 settled \|tpLH - tpHL\| | 279 ps | at most 10 ps |
| cm_first | ss_cold | slow20 settled tpLH | 2652 ps | at most 500 ps |
| cm_first | ss_cold | slow20 settled tpHL | 2372 ps | at most 500 ps |
| cm_first | ss_cold | slow20 settled \|tpLH - tpHL\| | 279.8 ps | at most 10 ps |
| cm_first | ss_cold | drive5 clocked tpLH | 2260 ps | at most 500 ps |
| cm_first | ss_cold | drive5 clocked tpHL | 2252 ps | at most 500 ps |
| cm_first | ss_cold | drive20 clocked tpLH | 2315 ps | at most 500 ps |
| cm_first | ss_cold | drive20 clocked tpHL | 2306 ps | at most 500 ps |
| cm_first | ss_cold | fast5 clocked tpLH | 2220 ps | at most 500 ps |
| cm_first | ss_cold | fast5 clocked tpHL | 2220 ps | at most 500 ps |
| cm_first | ss_cold | fast20 clocked tpLH | 2275 ps | at most 500 ps |
| cm_first | ss_cold | fast20 clocked tpHL | 2275 ps | at most 500 ps |
| cm_first | ss_cold | slow5 clocked tpLH | 2312 ps | at most 500 ps |
| cm_first | ss_cold | slow5 clocked tpHL | 2313 ps | at most 500 ps |
| cm_first | ss_cold | slow20 clocked tpLH | 2368 ps | at most 500 ps |
| cm_first | ss_cold | slow20 clocked tpHL | 2368 ps | at most 500 ps |
| cm_first | ss_cold | distortion 100 MHz | 0.3274 % | at most 0.2 % |
| cm_first | ss_cold | settled tpLH change over VDDH +-0.1 V | 4.962 ps | at most 3 ps |
| cm_first | ss_cold | settled tpHL change over VDDH +-0.1 V | 22.44 ps | at most 3 ps |
| cm_first | ss_cold | clocked tpHL change over VDDH +-0.1 V | 22.34 ps | at most 3 ps |
| cm_first | ss_cold | least pulse width from a settled state | 1659 ps | at most 1000 ps |
| cm_first | ss_cold | least pulse width inside a clock | 1659 ps | at most 1000 ps |
| cm_first | ss_cold | load1 time constant | 309.2 ps | at most 280 ps |
| cm_first | ss_cold | X, VDDH ramp, 1 us, VDD off | 20.73 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold | X, VDDH ramp, 100 us, VDD off | 17.88 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold_hv | drive5 settled tpLH | 2547 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive5 settled tpHL | 2232 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 315.6 ps | at most 10 ps |
| cm_first | ss_cold_hv | drive20 settled tpLH | 2598 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive20 settled tpHL | 2282 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 316.1 ps | at most 10 ps |
| cm_first | ss_cold_hv | fast5 settled tpLH | 2507 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast5 settled tpHL | 2200 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 307 ps | at most 10 ps |
| cm_first | ss_cold_hv | fast20 settled tpLH | 2558 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast20 settled tpHL | 2251 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 306.8 ps | at most 10 ps |
| cm_first | ss_cold_hv | slow5 settled tpLH | 2599 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow5 settled tpHL | 2293 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 306.8 ps | at most 10 ps |
| cm_first | ss_cold_hv | slow20 settled tpLH | 2650 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow20 settled tpHL | 2343 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 306.6 ps | at most 10 ps |
| cm_first | ss_cold_hv | drive5 clocked tpLH | 2270 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive5 clocked tpHL | 2227 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 42.14 ps | at most 10 ps |
| cm_first | ss_cold_hv | drive20 clocked tpLH | 2320 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive20 clocked tpHL | 2278 ps | at most 500 ps |
| cm_first | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 42.41 ps | at most 10 ps |
| cm_first | ss_cold_hv | fast5 clocked tpLH | 2230 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast5 clocked tpHL | 2196 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 34.36 ps | at most 10 ps |
| cm_first | ss_cold_hv | fast20 clocked tpLH | 2280 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast20 clocked tpHL | 2246 ps | at most 500 ps |
| cm_first | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 33.94 ps | at most 10 ps |
| cm_first | ss_cold_hv | slow5 clocked tpLH | 2322 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow5 clocked tpHL | 2289 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 33.78 ps | at most 10 ps |
| cm_first | ss_cold_hv | slow20 clocked tpLH | 2373 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow20 clocked tpHL | 2339 ps | at most 500 ps |
| cm_first | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 33.38 ps | at most 10 ps |
| cm_first | ss_cold_hv | distortion 100 MHz | 0.3398 % | at most 0.2 % |
| cm_first | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 16.51 ps | at most 3 ps |
| cm_first | ss_cold_hv | clocked tpLH change over VDDH +-0.1 V | 6.326 ps | at most 3 ps |
| cm_first | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 16.22 ps | at most 3 ps |
| cm_first | ss_cold_hv | least pulse width from a settled state | 1783 ps | at most 1000 ps |
| cm_first | ss_cold_hv | least pulse width inside a clock | 1783 ps | at most 1000 ps |
| cm_first | ss_cold_hv | load1 time constant | 305.7 ps | at most 280 ps |
| cm_first | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 21.68 % of VDDH | at most 10 % of VDDH |
| cm_first | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 17.84 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_cold | drive5 settled tpLH | 998 ps | at most 500 ps |
| cm_first | ff_cold | drive5 settled tpHL | 945.8 ps | at most 500 ps |
| cm_first | ff_cold | drive5 settled \|tpLH - tpHL\| | 52.25 ps | at most 10 ps |
| cm_first | ff_cold | drive20 settled tpLH | 1036 ps | at most 500 ps |
| cm_first | ff_cold | drive20 settled tpHL | 984.2 ps | at most 500 ps |
| cm_first | ff_cold | drive20 settled \|tpLH - tpHL\| | 51.77 ps | at most 10 ps |
| cm_first | ff_cold | fast5 settled tpLH | 988.6 ps | at most 500 ps |
| cm_first | ff_cold | fast5 settled tpHL | 937.4 ps | at most 500 ps |
| cm_first | ff_cold | fast5 settled \|tpLH - tpHL\| | 51.23 ps | at most 10 ps |
| cm_first | ff_cold | fast20 settled tpLH | 1026 ps | at most 500 ps |
| cm_first | ff_cold | fast20 settled tpHL | 975.7 ps | at most 500 ps |
| cm_first | ff_cold | fast20 settled \|tpLH - tpHL\| | 50.73 ps | at most 10 ps |
| cm_first | ff_cold | slow5 settled tpLH | 1043 ps | at most 500 ps |
| cm_first | ff_cold | slow5 settled tpHL | 991.7 ps | at most 500 ps |
| cm_first | ff_cold | slow5 settled \|tpLH - tpHL\| | 51.31 ps | at most 10 ps |
| cm_first | ff_cold | slow20 settled tpLH | 1081 ps | at most 500 ps |
| cm_first | ff_cold | slow20 settled tpHL | 1030 ps | at most 500 ps |
| cm_first | ff_cold | slow20 settled \|tpLH - tpHL\| | 50.92 ps | at most 10 ps |
| cm_first | ff_cold | drive5 clocked tpLH | 969.7 ps | at most 500 ps |
| cm_first | ff_cold | drive5 clocked tpHL | 946.7 ps | at most 500 ps |
| cm_first | ff_cold | drive5 clocked \|tpLH - tpHL\| | 22.96 ps | at most 10 ps |
| cm_first | ff_cold | drive20 clocked tpLH | 1008 ps | at most 500 ps |
| cm_first | ff_cold | drive20 clocked tpHL | 985.1 ps | at most 500 ps |
| cm_first | ff_cold | drive20 clocked \|tpLH - tpHL\| | 22.82 ps | at most 10 ps |
| cm_first | ff_cold | fast5 clocked tpLH | 960.3 ps | at most 500 ps |
| cm_first | ff_cold | fast5 clocked tpHL | 938.5 ps | at most 500 ps |
| cm_first | ff_cold | fast5 clocked \|tpLH - tpHL\| | 21.76 ps | at most 10 ps |
| cm_first | ff_cold | fast20 clocked tpLH | 998.6 ps | at most 500 ps |
| cm_first | ff_cold | fast20 clocked tpHL | 976.9 ps | at most 500 ps |
| cm_first | ff_cold | fast20 clocked \|tpLH - tpHL\| | 21.62 ps | at most 10 ps |
| cm_first | ff_cold | slow5 clocked tpLH | 1015 ps | at most 500 ps |
| cm_first | ff_cold | slow5 clocked tpHL | 993 ps | at most 500 ps |
| cm_first | ff_cold | slow5 clocked \|tpLH - tpHL\| | 22.22 ps | at most 10 ps |
| cm_first | ff_cold | slow20 clocked tpLH | 1053 ps | at most 500 ps |
| cm_first | ff_cold | slow20 clocked tpHL | 1031 ps | at most 500 ps |
| cm_first | ff_cold | slow20 clocked \|tpLH - tpHL\| | 22.08 ps | at most 10 ps |
| cm_first | ff_cold | distortion 100 MHz | 0.439 % | at most 0.2 % |
| cm_first | ff_cold | settled tpLH change over VDDH +-0.1 V | 11.69 ps | at most 3 ps |
| cm_first | ff_cold | settled tpHL change over VDDH +-0.1 V | 10.57 ps | at most 3 ps |
| cm_first | ff_cold | clocked tpLH change over VDDH +-0.1 V | 9.202 ps | at most 3 ps |
| cm_first | ff_cold | clocked tpHL change over VDDH +-0.1 V | 10.62 ps | at most 3 ps |
| cm_first | ff_cold | tpLH spread over the history | 227.3 ps | at most 10 ps |
| cm_first | ff_cold | tpHL spread over the history | 114.1 ps | at most 10 ps |
| cm_first | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.05 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_cold | X, VDDH ramp, 100 us, VDD off | 22.67 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_hot | drive5 settled tpLH | 1265 ps | at most 500 ps |
| cm_first | ff_hot | drive5 settled tpHL | 1204 ps | at most 500 ps |
| cm_first | ff_hot | drive5 settled \|tpLH - tpHL\| | 60.95 ps | at most 10 ps |
| cm_first | ff_hot | drive20 settled tpLH | 1323 ps | at most 500 ps |
| cm_first | ff_hot | drive20 settled tpHL | 1261 ps | at most 500 ps |
| cm_first | ff_hot | drive20 settled \|tpLH - tpHL\| | 61.68 ps | at most 10 ps |
| cm_first | ff_hot | fast5 settled tpLH | 1254 ps | at most 500 ps |
| cm_first | ff_hot | fast5 settled tpHL | 1195 ps | at most 500 ps |
| cm_first | ff_hot | fast5 settled \|tpLH - tpHL\| | 59.71 ps | at most 10 ps |
| cm_first | ff_hot | fast20 settled tpLH | 1312 ps | at most 500 ps |
| cm_first | ff_hot | fast20 settled tpHL | 1252 ps | at most 500 ps |
| cm_first | ff_hot | fast20 settled \|tpLH - tpHL\| | 60.41 ps | at most 10 ps |
| cm_first | ff_hot | slow5 settled tpLH | 1303 ps | at most 500 ps |
| cm_first | ff_hot | slow5 settled tpHL | 1237 ps | at most 500 ps |
| cm_first | ff_hot | slow5 settled \|tpLH - tpHL\| | 65.9 ps | at most 10 ps |
| cm_first | ff_hot | slow20 settled tpLH | 1361 ps | at most 500 ps |
| cm_first | ff_hot | slow20 settled tpHL | 1294 ps | at most 500 ps |
| cm_first | ff_hot | slow20 settled \|tpLH - tpHL\| | 66.77 ps | at most 10 ps |
| cm_first | ff_hot | drive5 clocked tpLH | 1240 ps | at most 500 ps |
| cm_first | ff_hot | drive5 clocked tpHL | 1209 ps | at most 500 ps |
| cm_first | ff_hot | drive5 clocked \|tpLH - tpHL\| | 31.02 ps | at most 10 ps |
| cm_first | ff_hot | drive20 clocked tpLH | 1298 ps | at most 500 ps |
| cm_first | ff_hot | drive20 clocked tpHL | 1266 ps | at most 500 ps |
| cm_first | ff_hot | drive20 clocked \|tpLH - tpHL\| | 31.8 ps | at most 10 ps |
| cm_first | ff_hot | fast5 clocked tpLH | 1229 ps | at most 500 ps |
| cm_first | ff_hot | fast5 clocked tpHL | 1200 ps | at most 500 ps |
| cm_first | ff_hot | fast5 clocked \|tpLH - tpHL\| | 29.73 ps | at most 10 ps |
| cm_first | ff_hot | fast20 clocked tpLH | 1287 ps | at most 500 ps |
| cm_first | ff_hot | fast20 clocked tpHL | 1257 ps | at most 500 ps |
| cm_first | ff_hot | fast20 clocked \|tpLH - tpHL\| | 30.27 ps | at most 10 ps |
| cm_first | ff_hot | slow5 clocked tpLH | 1278 ps | at most 500 ps |
| cm_first | ff_hot | slow5 clocked tpHL | 1242 ps | at most 500 ps |
| cm_first | ff_hot | slow5 clocked \|tpLH - tpHL\| | 36.12 ps | at most 10 ps |
| cm_first | ff_hot | slow20 clocked tpLH | 1336 ps | at most 500 ps |
| cm_first | ff_hot | slow20 clocked tpHL | 1299 ps | at most 500 ps |
| cm_first | ff_hot | slow20 clocked \|tpLH - tpHL\| | 36.77 ps | at most 10 ps |
| cm_first | ff_hot | distortion 500 MHz | 3.682 % | at most 1 % |
| cm_first | ff_hot | distortion 100 MHz | 0.4755 % | at most 0.2 % |
| cm_first | ff_hot | settled tpLH change over VDDH +-0.1 V | 18.89 ps | at most 3 ps |
| cm_first | ff_hot | settled tpHL change over VDDH +-0.1 V | 18.86 ps | at most 3 ps |
| cm_first | ff_hot | clocked tpLH change over VDDH +-0.1 V | 17.97 ps | at most 3 ps |
| cm_first | ff_hot | clocked tpHL change over VDDH +-0.1 V | 19.01 ps | at most 3 ps |
| cm_first | ff_hot | tpLH spread over the history | 258.6 ps | at most 10 ps |
| cm_first | ff_hot | tpHL spread over the history | 113.3 ps | at most 10 ps |
| cm_first | ff_hot | X, VDDH ramp, 1 us, VDD off | 102.7 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_low_cold | drive5 settled tpLH | 1014 ps | at most 500 ps |
| cm_first | ff_low_cold | drive5 settled tpHL | 962.2 ps | at most 500 ps |
| cm_first | ff_low_cold | drive5 settled \|tpLH - tpHL\| | 52.3 ps | at most 10 ps |
| cm_first | ff_low_cold | drive20 settled tpLH | 1057 ps | at most 500 ps |
| cm_first | ff_low_cold | drive20 settled tpHL | 1004 ps | at most 500 ps |
| cm_first | ff_low_cold | drive20 settled \|tpLH - tpHL\| | 52.98 ps | at most 10 ps |
| cm_first | ff_low_cold | fast5 settled tpLH | 1005 ps | at most 500 ps |
| cm_first | ff_low_cold | fast5 settled tpHL | 953.7 ps | at most 500 ps |
| cm_first | ff_low_cold | fast5 settled \|tpLH - tpHL\| | 51.28 ps | at most 10 ps |
| cm_first | ff_low_cold | fast20 settled tpLH | 1047 ps | at most 500 ps |
| cm_first | ff_low_cold | fast20 settled tpHL | 995.3 ps | at most 500 ps |
| cm_first | ff_low_cold | fast20 settled \|tpLH - tpHL\| | 51.94 ps | at most 10 ps |
| cm_first | ff_low_cold | slow5 settled tpLH | 1060 ps | at most 500 ps |
| cm_first | ff_low_cold | slow5 settled tpHL | 1008 ps | at most 500 ps |
| cm_first | ff_low_cold | slow5 settled \|tpLH - tpHL\| | 51.87 ps | at most 10 ps |
| cm_first | ff_low_cold | slow20 settled tpLH | 1102 ps | at most 500 ps |
| cm_first | ff_low_cold | slow20 settled tpHL | 1050 ps | at most 500 ps |
| cm_first | ff_low_cold | slow20 settled \|tpLH - tpHL\| | 52.13 ps | at most 10 ps |
| cm_first | ff_low_cold | drive5 clocked tpLH | 983 ps | at most 500 ps |
| cm_first | ff_low_cold | drive5 clocked tpHL | 963.1 ps | at most 500 ps |
| cm_first | ff_low_cold | drive5 clocked \|tpLH - tpHL\| | 19.85 ps | at most 10 ps |
| cm_first | ff_low_cold | drive20 clocked tpLH | 1025 ps | at most 500 ps |
| cm_first | ff_low_cold | drive20 clocked tpHL | 1005 ps | at most 500 ps |
| cm_first | ff_low_cold | drive20 clocked \|tpLH - tpHL\| | 20.31 ps | at most 10 ps |
| cm_first | ff_low_cold | fast5 clocked tpLH | 973.6 ps | at most 500 ps |
| cm_first | ff_low_cold | fast5 clocked tpHL | 954.9 ps | at most 500 ps |
| cm_first | ff_low_cold | fast5 clocked \|tpLH - tpHL\| | 18.68 ps | at most 10 ps |
| cm_first | ff_low_cold | fast20 clocked tpLH | 1016 ps | at most 500 ps |
| cm_first | ff_low_cold | fast20 clocked tpHL | 996.6 ps | at most 500 ps |
| cm_first | ff_low_cold | fast20 clocked \|tpLH - tpHL\| | 19.12 ps | at most 10 ps |
| cm_first | ff_low_cold | slow5 clocked tpLH | 1028 ps | at most 500 ps |
| cm_first | ff_low_cold | slow5 clocked tpHL | 1009 ps | at most 500 ps |
| cm_first | ff_low_cold | slow5 clocked \|tpLH - tpHL\| | 19.09 ps | at most 10 ps |
| cm_first | ff_low_cold | slow20 clocked tpLH | 1070 ps | at most 500 ps |
| cm_first | ff_low_cold | slow20 clocked tpHL | 1051 ps | at most 500 ps |
| cm_first | ff_low_cold | slow20 clocked \|tpLH - tpHL\| | 19.53 ps | at most 10 ps |
| cm_first | ff_low_cold | distortion 500 MHz | 1.154 % | at most 1 % |
| cm_first | ff_low_cold | distortion 100 MHz | 0.379 % | at most 0.2 % |
| cm_first | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 16.66 ps | at most 3 ps |
| cm_first | ff_low_cold | settled tpHL change over VDDH +-0.1 V | 15.95 ps | at most 3 ps |
| cm_first | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 13.82 ps | at most 3 ps |
| cm_first | ff_low_cold | clocked tpHL change over VDDH +-0.1 V | 16.08 ps | at most 3 ps |
| cm_first | ff_low_cold | tpLH spread over the history | 225.6 ps | at most 10 ps |
| cm_first | ff_low_cold | tpHL spread over the history | 109.2 ps | at most 10 ps |
| cm_first | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 30.93 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 25.57 % of VDDH | at most 10 % of VDDH |
| cm_first | ff_low_hot | drive5 settled tpLH | 1292 ps | at most 500 ps |
| cm_first | ff_low_hot | drive5 settled tpHL | 1233 ps | at most 500 ps |
| cm_first | ff_low_hot | drive5 settled \|tpLH - tpHL\| | 59.24 ps | at most 10 ps |
| cm_first | ff_low_hot | drive20 settled tpLH | 1356 ps | at most 500 ps |
| cm_first | ff_low_hot | drive20 settled tpHL | 1295 ps | at most 500 ps |
| cm_first | ff_low_hot | drive20 settled \|tpLH - tpHL\| | 60.74 ps | at most 10 ps |
| cm_first | ff_low_hot | fast5 settled tpLH | 1282 ps | at most 500 ps |
| cm_first | ff_low_hot | fast5 settled tpHL | 1224 ps | at most 500 ps |
| cm_first | ff_low_hot | fast5 settled \|tpLH - tpHL\| | 57.98 ps | at most 10 ps |
| cm_first | ff_low_hot | fast20 settled tpLH | 1346 ps | at most 500 ps |
| cm_first | ff_low_hot | fast20 settled tpHL | 1286 ps | at most 500 ps |
| cm_first | ff_low_hot | fast20 settled \|tpLH - tpHL\| | 59.45 ps | at most 10 ps |
| cm_first | ff_low_hot | slow5 settled tpLH | 1330 ps | at most 500 ps |
| cm_first | ff_low_hot | slow5 settled tpHL | 1266 ps | at most 500 ps |
| cm_first | ff_low_hot | slow5 settled \|tpLH - tpHL\| | 64.31 ps | at most 10 ps |
| cm_first | ff_low_hot | slow20 settled tpLH | 1395 ps | at most 500 ps |
| cm_first | ff_low_hot | slow20 settled tpHL | 1329 ps | at most 500 ps |
| cm_first | ff_low_hot | slow20 settled \|tpLH - tpHL\| | 65.81 ps | at most 10 ps |
| cm_first | ff_low_hot | drive5 clocked tpLH | 1265 ps | at most 500 ps |
| cm_first | ff_low_hot | drive5 clocked tpHL | 1238 ps | at most 500 ps |
| cm_first | ff_low_hot | drive5 clocked \|tpLH - tpHL\| | 27.31 ps | at most 10 ps |
| cm_first | ff_low_hot | drive20 clocked tpLH | 1330 ps | at most 500 ps |
| cm_first | ff_low_hot | drive20 clocked tpHL | 1301 ps | at most 500 ps |
| cm_first | ff_low_hot | drive20 clocked \|tpLH - tpHL\| | 28.83 ps | at most 10 ps |
| cm_first | ff_low_hot | fast5 clocked tpLH | 1255 ps | at most 500 ps |
| cm_first | ff_low_hot | fast5 clocked tpHL | 1229 ps | at most 500 ps |
| cm_first | ff_low_hot | fast5 clocked \|tpLH - tpHL\| | 25.75 ps | at most 10 ps |
| cm_first | ff_low_hot | fast20 clocked tpLH | 1319 ps | at most 500 ps |
| cm_first | ff_low_hot | fast20 clocked tpHL | 1292 ps | at most 500 ps |
| cm_first | ff_low_hot | fast20 clocked \|tpLH - tpHL\| | 27.29 ps | at most 10 ps |
| cm_first | ff_low_hot | slow5 clocked tpLH | 1304 ps | at most 500 ps |
| cm_first | ff_low_hot | slow5 clocked tpHL | 1271 ps | at most 500 ps |
| cm_first | ff_low_hot | slow5 clocked \|tpLH - tpHL\| | 32.51 ps | at most 10 ps |
| cm_first | ff_low_hot | slow20 clocked tpLH | 1368 ps | at most 500 ps |
| cm_first | ff_low_hot | slow20 clocked tpHL | 1334 ps | at most 500 ps |
| cm_first | ff_low_hot | slow20 clocked \|tpLH - tpHL\| | 33.83 ps | at most 10 ps |
| cm_first | ff_low_hot | distortion 500 MHz | 4.008 % | at most 1 % |
| cm_first | ff_low_hot | distortion 100 MHz | 0.4026 % | at most 0.2 % |
| cm_first | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 26.7 ps | at most 3 ps |
| cm_first | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 29 ps | at most 3 ps |
| cm_first | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 25.57 ps | at most 3 ps |
| cm_first | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 29.96 ps | at most 3 ps |
| cm_first | ff_low_hot | tpLH spread over the history | 262.1 ps | at most 10 ps |
| cm_first | ff_low_hot | tpHL spread over the history | 125.2 ps | at most 10 ps |
| cm_first | ff_low_hot | load1 time constant | 283.2 ps | at most 280 ps |
| cm_first | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 101.2 % of VDDH | at most 10 % of VDDH |
| cm_first | sf | drive5 settled tpLH | 1535 ps | at most 500 ps |
| cm_first | sf | drive5 settled tpHL | 1406 ps | at most 500 ps |
| cm_first | sf | drive5 settled \|tpLH - tpHL\| | 129.2 ps | at most 10 ps |
| cm_first | sf | drive20 settled tpLH | 1586 ps | at most 500 ps |
| cm_first | sf | drive20 settled tpHL | 1457 ps | at most 500 ps |
| cm_first | sf | drive20 settled \|tpLH - tpHL\| | 128.4 ps | at most 10 ps |
| cm_first | sf | fast5 settled tpLH | 1517 ps | at most 500 ps |
| cm_first | sf | fast5 settled tpHL | 1390 ps | at most 500 ps |
| cm_first | sf | fast5 settled \|tpLH - tpHL\| | 126.9 ps | at most 10 ps |
| cm_first | sf | fast20 settled tpLH | 1567 ps | at most 500 ps |
| cm_first | sf | fast20 settled tpHL | 1441 ps | at most 500 ps |
| cm_first | sf | fast20 settled \|tpLH - tpHL\| | 126.2 ps | at most 10 ps |
| cm_first | sf | slow5 settled tpLH | 1588 ps | at most 500 ps |
| cm_first | sf | slow5 settled tpHL | 1456 ps | at most 500 ps |
| cm_first | sf | slow5 settled \|tpLH - tpHL\| | 132.3 ps | at most 10 ps |
| cm_first | sf | slow20 settled tpLH | 1639 ps | at most 500 ps |
| cm_first | sf | slow20 settled tpHL | 1507 ps | at most 500 ps |
| cm_first | sf | slow20 settled \|tpLH - tpHL\| | 131.7 ps | at most 10 ps |
| cm_first | sf | drive5 clocked tpLH | 1459 ps | at most 500 ps |
| cm_first | sf | drive5 clocked tpHL | 1407 ps | at most 500 ps |
| cm_first | sf | drive5 clocked \|tpLH - tpHL\| | 52.18 ps | at most 10 ps |
| cm_first | sf | drive20 clocked tpLH | 1510 ps | at most 500 ps |
| cm_first | sf | drive20 clocked tpHL | 1459 ps | at most 500 ps |
| cm_first | sf | drive20 clocked \|tpLH - tpHL\| | 51.11 ps | at most 10 ps |
| cm_first | sf | fast5 clocked tpLH | 1441 ps | at most 500 ps |
| cm_first | sf | fast5 clocked tpHL | 1392 ps | at most 500 ps |
| cm_first | sf | fast5 clocked \|tpLH - tpHL\| | 49.62 ps | at most 10 ps |
| cm_first | sf | fast20 clocked tpLH | 1492 ps | at most 500 ps |
| cm_first | sf | fast20 clocked tpHL | 1443 ps | at most 500 ps |
| cm_first | sf | fast20 clocked \|tpLH - tpHL\| | 48.95 ps | at most 10 ps |
| cm_first | sf | slow5 clocked tpLH | 1513 ps | at most 500 ps |
| cm_first | sf | slow5 clocked tpHL | 1458 ps | at most 500 ps |
| cm_first | sf | slow5 clocked \|tpLH - tpHL\| | 54.82 ps | at most 10 ps |
| cm_first | sf | slow20 clocked tpLH | 1564 ps | at most 500 ps |
| cm_first | sf | slow20 clocked tpHL | 1510 ps | at most 500 ps |
| cm_first | sf | slow20 clocked \|tpLH - tpHL\| | 54.26 ps | at most 10 ps |
| cm_first | sf | distortion 500 MHz | 8.136 % | at most 1 % |
| cm_first | sf | distortion 100 MHz | 0.8994 % | at most 0.2 % |
| cm_first | sf | settled tpLH change over VDDH +-0.1 V | 14.16 ps | at most 3 ps |
| cm_first | sf | settled tpHL change over VDDH +-0.1 V | 12.28 ps | at most 3 ps |
| cm_first | sf | clocked tpLH change over VDDH +-0.1 V | 9.553 ps | at most 3 ps |
| cm_first | sf | clocked tpHL change over VDDH +-0.1 V | 12.22 ps | at most 3 ps |
| cm_first | sf | tpLH spread over the history | 317.6 ps | at most 10 ps |
| cm_first | sf | tpHL spread over the history | 190.3 ps | at most 10 ps |
| cm_first | sf | load1 time constant | 289.7 ps | at most 280 ps |
| cm_first | sf | X, VDDH ramp, 1 us, VDD off | 64.86 % of VDDH | at most 10 % of VDDH |
| cm_first | sf | X, VDDH ramp, 100 us, VDD off | 62.28 % of VDDH | at most 10 % of VDDH |
| cm_first | fs | drive5 settled tpLH | 1507 ps | at most 500 ps |
| cm_first | fs | drive5 settled tpHL | 1382 ps | at most 500 ps |
| cm_first | fs | drive5 settled \|tpLH - tpHL\| | 124.6 ps | at most 10 ps |
| cm_first | fs | drive20 settled tpLH | 1560 ps | at most 500 ps |
| cm_first | fs | drive20 settled tpHL | 1434 ps | at most 500 ps |
| cm_first | fs | drive20 settled \|tpLH - tpHL\| | 126.3 ps | at most 10 ps |
| cm_first | fs | fast5 settled tpLH | 1487 ps | at most 500 ps |
| cm_first | fs | fast5 settled tpHL | 1367 ps | at most 500 ps |
| cm_first | fs | fast5 settled \|tpLH - tpHL\| | 120.4 ps | at most 10 ps |
| cm_first | fs | fast20 settled tpLH | 1540 ps | at most 500 ps |
| cm_first | fs | fast20 settled tpHL | 1418 ps | at most 500 ps |
| cm_first | fs | fast20 settled \|tpLH - tpHL\| | 122.2 ps | at most 10 ps |
| cm_first | fs | slow5 settled tpLH | 1547 ps | at most 500 ps |
| cm_first | fs | slow5 settled tpHL | 1439 ps | at most 500 ps |
| cm_first | fs | slow5 settled \|tpLH - tpHL\| | 108.3 ps | at most 10 ps |
| cm_first | fs | slow20 settled tpLH | 1600 ps | at most 500 ps |
| cm_first | fs | slow20 settled tpHL | 1490 ps | at most 500 ps |
| cm_first | fs | slow20 settled \|tpLH - tpHL\| | 110.2 ps | at most 10 ps |
| cm_first | fs | drive5 clocked tpLH | 1418 ps | at most 500 ps |
| cm_first | fs | drive5 clocked tpHL | 1383 ps | at most 500 ps |
| cm_first | fs | drive5 clocked \|tpLH - tpHL\| | 35.19 ps | at most 10 ps |
| cm_first | fs | drive20 clocked tpLH | 1471 ps | at most 500 ps |
| cm_first | fs | drive20 clocked tpHL | 1434 ps | at most 500 ps |
| cm_first | fs | drive20 clocked \|tpLH - tpHL\| | 36.92 ps | at most 10 ps |
| cm_first | fs | fast5 clocked tpLH | 1398 ps | at most 500 ps |
| cm_first | fs | fast5 clocked tpHL | 1368 ps | at most 500 ps |
| cm_first | fs | fast5 clocked \|tpLH - tpHL\| | 30.67 ps | at most 10 ps |
| cm_first | fs | fast20 clocked tpLH | 1452 ps | at most 500 ps |
| cm_first | fs | fast20 clocked tpHL | 1419 ps | at most 500 ps |
| cm_first | fs | fast20 clocked \|tpLH - tpHL\| | 32.73 ps | at most 10 ps |
| cm_first | fs | slow5 clocked tpLH | 1459 ps | at most 500 ps |
| cm_first | fs | slow5 clocked tpHL | 1440 ps | at most 500 ps |
| cm_first | fs | slow5 clocked \|tpLH - tpHL\| | 19.29 ps | at most 10 ps |
| cm_first | fs | slow20 clocked tpLH | 1512 ps | at most 500 ps |
| cm_first | fs | slow20 clocked tpHL | 1491 ps | at most 500 ps |
| cm_first | fs | slow20 clocked \|tpLH - tpHL\| | 20.96 ps | at most 10 ps |
| cm_first | fs | distortion 500 MHz | 7.288 % | at most 1 % |
| cm_first | fs | distortion 100 MHz | 0.6037 % | at most 0.2 % |
| cm_first | fs | settled tpLH change over VDDH +-0.1 V | 14.51 ps | at most 3 ps |
| cm_first | fs | settled tpHL change over VDDH +-0.1 V | 13.5 ps | at most 3 ps |
| cm_first | fs | clocked tpLH change over VDDH +-0.1 V | 11.58 ps | at most 3 ps |
| cm_first | fs | clocked tpHL change over VDDH +-0.1 V | 13.48 ps | at most 3 ps |
| cm_first | fs | tpLH spread over the history | 299.7 ps | at most 10 ps |
| cm_first | fs | tpHL spread over the history | 128.5 ps | at most 10 ps |
| cm_first | fs | load1 time constant | 286.3 ps | at most 280 ps |
| cm_first | fs | X, VDDH ramp, 1 us, VDD off | 50.46 % of VDDH | at most 10 % of VDDH |
| cm_first | fs | X, VDDH ramp, 100 us, VDD off | 42.05 % of VDDH | at most 10 % of VDDH |
| cm_feasible | tt | drive5 settled tpLH | 1003 ps | at most 500 ps |
| cm_feasible | tt | drive5 settled tpHL | 1005 ps | at most 500 ps |
| cm_feasible | tt | drive20 settled tpLH | 1045 ps | at most 500 ps |
| cm_feasible | tt | drive20 settled tpHL | 1045 ps | at most 500 ps |
| cm_feasible | tt | fast5 settled tpLH | 975.6 ps | at most 500 ps |
| cm_feasible | tt | fast5 settled tpHL | 973.6 ps | at most 500 ps |
| cm_feasible | tt | fast20 settled tpLH | 1017 ps | at most 500 ps |
| cm_feasible | tt | fast20 settled tpHL | 1014 ps | at most 500 ps |
| cm_feasible | tt | slow5 settled tpLH | 1039 ps | at most 500 ps |
| cm_feasible | tt | slow5 settled tpHL | 1049 ps | at most 500 ps |
| cm_feasible | tt | slow5 settled \|tpLH - tpHL\| | 10.53 ps | at most 10 ps |
| cm_feasible | tt | slow20 settled tpLH | 1080 ps | at most 500 ps |
| cm_feasible | tt | slow20 settled tpHL | 1090 ps | at most 500 ps |
| cm_feasible | tt | drive5 clocked tpLH | 995.5 ps | at most 500 ps |
| cm_feasible | tt | drive5 clocked tpHL | 997.1 ps | at most 500 ps |
| cm_feasible | tt | drive20 clocked tpLH | 1037 ps | at most 500 ps |
| cm_feasible | tt | drive20 clocked tpHL | 1037 ps | at most 500 ps |
| cm_feasible | tt | fast5 clocked tpLH | 967.6 ps | at most 500 ps |
| cm_feasible | tt | fast5 clocked tpHL | 965.1 ps | at most 500 ps |
| cm_feasible | tt | fast20 clocked tpLH | 1009 ps | at most 500 ps |
| cm_feasible | tt | fast20 clocked tpHL | 1006 ps | at most 500 ps |
| cm_feasible | tt | slow5 clocked tpLH | 1031 ps | at most 500 ps |
| cm_feasible | tt | slow5 clocked tpHL | 1042 ps | at most 500 ps |
| cm_feasible | tt | slow5 clocked \|tpLH - tpHL\| | 10.82 ps | at most 10 ps |
| cm_feasible | tt | slow20 clocked tpLH | 1072 ps | at most 500 ps |
| cm_feasible | tt | slow20 clocked tpHL | 1082 ps | at most 500 ps |
| cm_feasible | tt | tpLH spread over the history | 244.7 ps | at most 10 ps |
| cm_feasible | tt | tpHL spread over the history | 239.8 ps | at most 10 ps |
| cm_feasible | tt | swing | 1.002 V | at least 1.05 V |
| cm_feasible | tt | load1 time constant | 1913 ps | at most 280 ps |
| cm_feasible | tt | X, VDDH ramp, 1 us, VDD off | 36.46 % of VDDH | at most 10 % of VDDH |
| cm_feasible | tt | X, VDDH ramp, 100 us, VDD off | 37.1 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_hot | drive5 settled tpLH | 1568 ps | at most 500 ps |
| cm_feasible | ss_hot | drive5 settled tpHL | 1570 ps | at most 500 ps |
| cm_feasible | ss_hot | drive20 settled tpLH | 1630 ps | at most 500 ps |
| cm_feasible | ss_hot | drive20 settled tpHL | 1632 ps | at most 500 ps |
| cm_feasible | ss_hot | fast5 settled tpLH | 1518 ps | at most 500 ps |
| cm_feasible | ss_hot | fast5 settled tpHL | 1514 ps | at most 500 ps |
| cm_feasible | ss_hot | fast20 settled tpLH | 1581 ps | at most 500 ps |
| cm_feasible | ss_hot | fast20 settled tpHL | 1576 ps | at most 500 ps |
| cm_feasible | ss_hot | slow5 settled tpLH | 1592 ps | at most 500 ps |
| cm_feasible | ss_hot | slow5 settled tpHL | 1590 ps | at most 500 ps |
| cm_feasible | ss_hot | slow20 settled tpLH | 1655 ps | at most 500 ps |
| cm_feasible | ss_hot | slow20 settled tpHL | 1652 ps | at most 500 ps |
| cm_feasible | ss_hot | drive5 clocked tpLH | 1547 ps | at most 500 ps |
| cm_feasible | ss_hot | drive5 clocked tpHL | 1550 ps | at most 500 ps |
| cm_feasible | ss_hot | drive20 clocked tpLH | 1610 ps | at most 500 ps |
| cm_feasible | ss_hot | drive20 clocked tpHL | 1612 ps | at most 500 ps |
| cm_feasible | ss_hot | fast5 clocked tpLH | 1498 ps | at most 500 ps |
| cm_feasible | ss_hot | fast5 clocked tpHL | 1494 ps | at most 500 ps |
| cm_feasible | ss_hot | fast20 clocked tpLH | 1560 ps | at most 500 ps |
| cm_feasible | ss_hot | fast20 clocked tpHL | 1556 ps | at most 500 ps |
| cm_feasible | ss_hot | slow5 clocked tpLH | 1572 ps | at most 500 ps |
| cm_feasible | ss_hot | slow5 clocked tpHL | 1570 ps | at most 500 ps |
| cm_feasible | ss_hot | slow20 clocked tpLH | 1635 ps | at most 500 ps |
| cm_feasible | ss_hot | slow20 clocked tpHL | 1632 ps | at most 500 ps |
| cm_feasible | ss_hot | distortion 500 MHz | 1.827 % | at most 1 % |
| cm_feasible | ss_hot | settled tpLH change over VDDH +-0.1 V | 3.567 ps | at most 3 ps |
| cm_feasible | ss_hot | clocked tpLH change over VDDH +-0.1 V | 4.297 ps | at most 3 ps |
| cm_feasible | ss_hot | least pulse width from a settled state | 1156 ps | at most 1000 ps |
| cm_feasible | ss_hot | least pulse width inside a clock | 1156 ps | at most 1000 ps |
| cm_feasible | ss_hot | swing | 1.032 V | at least 1.05 V |
| cm_feasible | ss_hot | load1 time constant | 2472 ps | at most 280 ps |
| cm_feasible | ss_hot | X, VDDH ramp, 1 us, VDD off | 43.13 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold | drive5 settled tpLH | 1357 ps | at most 500 ps |
| cm_feasible | ss_cold | drive5 settled tpHL | 1360 ps | at most 500 ps |
| cm_feasible | ss_cold | drive20 settled tpLH | 1398 ps | at most 500 ps |
| cm_feasible | ss_cold | drive20 settled tpHL | 1401 ps | at most 500 ps |
| cm_feasible | ss_cold | fast5 settled tpLH | 1301 ps | at most 500 ps |
| cm_feasible | ss_cold | fast5 settled tpHL | 1301 ps | at most 500 ps |
| cm_feasible | ss_cold | fast20 settled tpLH | 1341 ps | at most 500 ps |
| cm_feasible | ss_cold | fast20 settled tpHL | 1342 ps | at most 500 ps |
| cm_feasible | ss_cold | slow5 settled tpLH | 1391 ps | at most 500 ps |
| cm_feasible | ss_cold | slow5 settled tpHL | 1391 ps | at most 500 ps |
| cm_feasible | ss_cold | slow20 settled tpLH | 1431 ps | at most 500 ps |
| cm_feasible | ss_cold | slow20 settled tpHL | 1432 ps | at most 500 ps |
| cm_feasible | ss_cold | drive5 clocked tpLH | 1336 ps | at most 500 ps |
| cm_feasible | ss_cold | drive5 clocked tpHL | 1340 ps | at most 500 ps |
| cm_feasible | ss_cold | drive20 clocked tpLH | 1376 ps | at most 500 ps |
| cm_feasible | ss_cold | drive20 clocked tpHL | 1381 ps | at most 500 ps |
| cm_feasible | ss_cold | fast5 clocked tpLH | 1280 ps | at most 500 ps |
| cm_feasible | ss_cold | fast5 clocked tpHL | 1280 ps | at most 500 ps |
| cm_feasible | ss_cold | fast20 clocked tpLH | 1320 ps | at most 500 ps |
| cm_feasible | ss_cold | fast20 clocked tpHL | 1321 ps | at most 500 ps |
| cm_feasible | ss_cold | slow5 clocked tpLH | 1370 ps | at most 500 ps |
| cm_feasible | ss_cold | slow5 clocked tpHL | 1370 ps | at most 500 ps |
| cm_feasible | ss_cold | slow20 clocked tpLH | 1410 ps | at most 500 ps |
| cm_feasible | ss_cold | slow20 clocked tpHL | 1411 ps | at most 500 ps |
| cm_feasible | ss_cold | distortion 500 MHz | 1.073 % | at most 1 % |
| cm_feasible | ss_cold | settled tpLH change over VDDH +-0.1 V | 5.925 ps | at most 3 ps |
| cm_feasible | ss_cold | settled tpHL change over VDDH +-0.1 V | 9.123 ps | at most 3 ps |
| cm_feasible | ss_cold | clocked tpLH change over VDDH +-0.1 V | 4.284 ps | at most 3 ps |
| cm_feasible | ss_cold | clocked tpHL change over VDDH +-0.1 V | 7.625 ps | at most 3 ps |
| cm_feasible | ss_cold | tpLH spread over the history | 337.9 ps | at most 10 ps |
| cm_feasible | ss_cold | tpHL spread over the history | 329.7 ps | at most 10 ps |
| cm_feasible | ss_cold | least pulse width from a settled state | 1002 ps | at most 1000 ps |
| cm_feasible | ss_cold | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_feasible | ss_cold | swing | 0.9508 V | at least 1.05 V |
| cm_feasible | ss_cold | load1 time constant | 2631 ps | at most 280 ps |
| cm_feasible | ss_cold | X, VDDH ramp, 1 us, VDD off | 35.69 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.7 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold_hv | drive5 settled tpLH | 1364 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive5 settled tpHL | 1371 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive20 settled tpLH | 1402 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive20 settled tpHL | 1410 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast5 settled tpLH | 1307 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast5 settled tpHL | 1312 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast20 settled tpLH | 1345 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast20 settled tpHL | 1350 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow5 settled tpLH | 1397 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow5 settled tpHL | 1402 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow20 settled tpLH | 1435 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow20 settled tpHL | 1440 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive5 clocked tpLH | 1341 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive5 clocked tpHL | 1350 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive20 clocked tpLH | 1379 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | drive20 clocked tpHL | 1388 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast5 clocked tpLH | 1284 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast5 clocked tpHL | 1290 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast20 clocked tpLH | 1323 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | fast20 clocked tpHL | 1328 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow5 clocked tpLH | 1375 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow5 clocked tpHL | 1380 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow20 clocked tpLH | 1413 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | slow20 clocked tpHL | 1418 ps | at most 500 ps |
| cm_feasible | ss_cold_hv | distortion 500 MHz | 1.627 % | at most 1 % |
| cm_feasible | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.488 ps | at most 3 ps |
| cm_feasible | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 4.353 ps | at most 3 ps |
| cm_feasible | ss_cold_hv | tpLH spread over the history | 344.9 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | tpHL spread over the history | 336.5 ps | at most 10 ps |
| cm_feasible | ss_cold_hv | least pulse width from a settled state | 1076 ps | at most 1000 ps |
| cm_feasible | ss_cold_hv | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_feasible | ss_cold_hv | swing | 0.9502 V | at least 1.05 V |
| cm_feasible | ss_cold_hv | load1 time constant | 2704 ps | at most 280 ps |
| cm_feasible | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 35.7 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.7 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_cold | drive5 settled tpLH | 658.9 ps | at most 500 ps |
| cm_feasible | ff_cold | drive5 settled tpHL | 660.7 ps | at most 500 ps |
| cm_feasible | ff_cold | drive20 settled tpLH | 689.7 ps | at most 500 ps |
| cm_feasible | ff_cold | drive20 settled tpHL | 691.1 ps | at most 500 ps |
| cm_feasible | ff_cold | fast5 settled tpLH | 642.8 ps | at most 500 ps |
| cm_feasible | ff_cold | fast5 settled tpHL | 640.7 ps | at most 500 ps |
| cm_feasible | ff_cold | fast20 settled tpLH | 673.9 ps | at most 500 ps |
| cm_feasible | ff_cold | fast20 settled tpHL | 671.3 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 settled tpLH | 694.1 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 settled tpHL | 711.4 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 settled \|tpLH - tpHL\| | 17.3 ps | at most 10 ps |
| cm_feasible | ff_cold | slow20 settled tpLH | 725.2 ps | at most 500 ps |
| cm_feasible | ff_cold | slow20 settled tpHL | 742.2 ps | at most 500 ps |
| cm_feasible | ff_cold | slow20 settled \|tpLH - tpHL\| | 16.96 ps | at most 10 ps |
| cm_feasible | ff_cold | drive5 clocked tpLH | 657.6 ps | at most 500 ps |
| cm_feasible | ff_cold | drive5 clocked tpHL | 659.5 ps | at most 500 ps |
| cm_feasible | ff_cold | drive20 clocked tpLH | 688.2 ps | at most 500 ps |
| cm_feasible | ff_cold | drive20 clocked tpHL | 689.8 ps | at most 500 ps |
| cm_feasible | ff_cold | fast5 clocked tpLH | 641.5 ps | at most 500 ps |
| cm_feasible | ff_cold | fast5 clocked tpHL | 639.4 ps | at most 500 ps |
| cm_feasible | ff_cold | fast20 clocked tpLH | 672.6 ps | at most 500 ps |
| cm_feasible | ff_cold | fast20 clocked tpHL | 669.9 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 clocked tpLH | 693.1 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 clocked tpHL | 710.2 ps | at most 500 ps |
| cm_feasible | ff_cold | slow5 clocked \|tpLH - tpHL\| | 17.12 ps | at most 10 ps |
| cm_feasible | ff_cold | slow20 clocked tpLH | 724.2 ps | at most 500 ps |
| cm_feasible | ff_cold | slow20 clocked tpHL | 740.9 ps | at most 500 ps |
| cm_feasible | ff_cold | slow20 clocked \|tpLH - tpHL\| | 16.71 ps | at most 10 ps |
| cm_feasible | ff_cold | tpLH spread over the history | 145.7 ps | at most 10 ps |
| cm_feasible | ff_cold | tpHL spread over the history | 140 ps | at most 10 ps |
| cm_feasible | ff_cold | swing | 0.9312 V | at least 1.05 V |
| cm_feasible | ff_cold | load1 time constant | 1069 ps | at most 280 ps |
| cm_feasible | ff_cold | X, VDDH ramp, 1 us, VDD off | 33.59 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.61 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_hot | drive5 settled tpLH | 862.6 ps | at most 500 ps |
| cm_feasible | ff_hot | drive5 settled tpHL | 871.2 ps | at most 500 ps |
| cm_feasible | ff_hot | drive20 settled tpLH | 912.6 ps | at most 500 ps |
| cm_feasible | ff_hot | drive20 settled tpHL | 917.3 ps | at most 500 ps |
| cm_feasible | ff_hot | fast5 settled tpLH | 846.6 ps | at most 500 ps |
| cm_feasible | ff_hot | fast5 settled tpHL | 848.6 ps | at most 500 ps |
| cm_feasible | ff_hot | fast20 settled tpLH | 896.5 ps | at most 500 ps |
| cm_feasible | ff_hot | fast20 settled tpHL | 894.8 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 settled tpLH | 892.9 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 settled tpHL | 908.9 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 settled \|tpLH - tpHL\| | 16.01 ps | at most 10 ps |
| cm_feasible | ff_hot | slow20 settled tpLH | 943 ps | at most 500 ps |
| cm_feasible | ff_hot | slow20 settled tpHL | 955.1 ps | at most 500 ps |
| cm_feasible | ff_hot | slow20 settled \|tpLH - tpHL\| | 12.11 ps | at most 10 ps |
| cm_feasible | ff_hot | drive5 clocked tpLH | 861.2 ps | at most 500 ps |
| cm_feasible | ff_hot | drive5 clocked tpHL | 870.1 ps | at most 500 ps |
| cm_feasible | ff_hot | drive20 clocked tpLH | 911.2 ps | at most 500 ps |
| cm_feasible | ff_hot | drive20 clocked tpHL | 916.2 ps | at most 500 ps |
| cm_feasible | ff_hot | fast5 clocked tpLH | 845.2 ps | at most 500 ps |
| cm_feasible | ff_hot | fast5 clocked tpHL | 847.2 ps | at most 500 ps |
| cm_feasible | ff_hot | fast20 clocked tpLH | 895.2 ps | at most 500 ps |
| cm_feasible | ff_hot | fast20 clocked tpHL | 893.5 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 clocked tpLH | 891.7 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 clocked tpHL | 907.7 ps | at most 500 ps |
| cm_feasible | ff_hot | slow5 clocked \|tpLH - tpHL\| | 15.99 ps | at most 10 ps |
| cm_feasible | ff_hot | slow20 clocked tpLH | 941.8 ps | at most 500 ps |
| cm_feasible | ff_hot | slow20 clocked tpHL | 953.8 ps | at most 500 ps |
| cm_feasible | ff_hot | slow20 clocked \|tpLH - tpHL\| | 12.06 ps | at most 10 ps |
| cm_feasible | ff_hot | distortion 500 MHz | 1.516 % | at most 1 % |
| cm_feasible | ff_hot | settled tpLH change over VDDH +-0.1 V | 3.791 ps | at most 3 ps |
| cm_feasible | ff_hot | clocked tpLH change over VDDH +-0.1 V | 3.836 ps | at most 3 ps |
| cm_feasible | ff_hot | tpLH spread over the history | 210.1 ps | at most 10 ps |
| cm_feasible | ff_hot | tpHL spread over the history | 196.4 ps | at most 10 ps |
| cm_feasible | ff_hot | load1 time constant | 1240 ps | at most 280 ps |
| cm_feasible | ff_hot | X, VDDH ramp, 1 us, VDD off | 47.55 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_low_cold | drive5 settled tpLH | 658.6 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive5 settled tpHL | 656.6 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive20 settled tpLH | 690.8 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive20 settled tpHL | 688.1 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast5 settled tpLH | 642.6 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast5 settled tpHL | 636.9 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast20 settled tpLH | 675.1 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast20 settled tpHL | 668.7 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 settled tpLH | 693.5 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 settled tpHL | 707.5 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 settled \|tpLH - tpHL\| | 14.05 ps | at most 10 ps |
| cm_feasible | ff_low_cold | slow20 settled tpLH | 726 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow20 settled tpHL | 739.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow20 settled \|tpLH - tpHL\| | 13.37 ps | at most 10 ps |
| cm_feasible | ff_low_cold | drive5 clocked tpLH | 657.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive5 clocked tpHL | 655.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive20 clocked tpLH | 689.5 ps | at most 500 ps |
| cm_feasible | ff_low_cold | drive20 clocked tpHL | 686.8 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast5 clocked tpLH | 641.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast5 clocked tpHL | 635.6 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast20 clocked tpLH | 674 ps | at most 500 ps |
| cm_feasible | ff_low_cold | fast20 clocked tpHL | 667.2 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 clocked tpLH | 692.7 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 clocked tpHL | 706.4 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow5 clocked \|tpLH - tpHL\| | 13.75 ps | at most 10 ps |
| cm_feasible | ff_low_cold | slow20 clocked tpLH | 725.2 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow20 clocked tpHL | 738.2 ps | at most 500 ps |
| cm_feasible | ff_low_cold | slow20 clocked \|tpLH - tpHL\| | 12.92 ps | at most 10 ps |
| cm_feasible | ff_low_cold | tpLH spread over the history | 131 ps | at most 10 ps |
| cm_feasible | ff_low_cold | tpHL spread over the history | 123 ps | at most 10 ps |
| cm_feasible | ff_low_cold | swing | 0.9316 V | at least 1.05 V |
| cm_feasible | ff_low_cold | load1 time constant | 954.4 ps | at most 280 ps |
| cm_feasible | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 33.58 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.6 % of VDDH | at most 10 % of VDDH |
| cm_feasible | ff_low_hot | drive5 settled tpLH | 867.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive5 settled tpHL | 872.3 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive20 settled tpLH | 920.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive20 settled tpHL | 921.7 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast5 settled tpLH | 851.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast5 settled tpHL | 849.8 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast20 settled tpLH | 904.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast20 settled tpHL | 899.3 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 settled tpLH | 897.3 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 settled tpHL | 910 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 settled \|tpLH - tpHL\| | 12.71 ps | at most 10 ps |
| cm_feasible | ff_low_hot | slow20 settled tpLH | 950.3 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow20 settled tpHL | 959.6 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive5 clocked tpLH | 865.9 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive5 clocked tpHL | 871.4 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive20 clocked tpLH | 918.9 ps | at most 500 ps |
| cm_feasible | ff_low_hot | drive20 clocked tpHL | 920.8 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast5 clocked tpLH | 850 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast5 clocked tpHL | 848.5 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast20 clocked tpLH | 902.9 ps | at most 500 ps |
| cm_feasible | ff_low_hot | fast20 clocked tpHL | 898.1 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 clocked tpLH | 896.1 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 clocked tpHL | 908.9 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow5 clocked \|tpLH - tpHL\| | 12.74 ps | at most 10 ps |
| cm_feasible | ff_low_hot | slow20 clocked tpLH | 949.2 ps | at most 500 ps |
| cm_feasible | ff_low_hot | slow20 clocked tpHL | 958.4 ps | at most 500 ps |
| cm_feasible | ff_low_hot | distortion 500 MHz | 1.395 % | at most 1 % |
| cm_feasible | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 6.498 ps | at most 3 ps |
| cm_feasible | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 4.36 ps | at most 3 ps |
| cm_feasible | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 6.615 ps | at most 3 ps |
| cm_feasible | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 4.494 ps | at most 3 ps |
| cm_feasible | ff_low_hot | tpLH spread over the history | 200.2 ps | at most 10 ps |
| cm_feasible | ff_low_hot | tpHL spread over the history | 182.2 ps | at most 10 ps |
| cm_feasible | ff_low_hot | load1 time constant | 1184 ps | at most 280 ps |
| cm_feasible | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 48.04 % of VDDH | at most 10 % of VDDH |
| cm_feasible | sf | drive5 settled tpLH | 1005 ps | at most 500 ps |
| cm_feasible | sf | drive5 settled tpHL | 1007 ps | at most 500 ps |
| cm_feasible | sf | drive20 settled tpLH | 1046 ps | at most 500 ps |
| cm_feasible | sf | drive20 settled tpHL | 1049 ps | at most 500 ps |
| cm_feasible | sf | fast5 settled tpLH | 977.3 ps | at most 500 ps |
| cm_feasible | sf | fast5 settled tpHL | 974.7 ps | at most 500 ps |
| cm_feasible | sf | fast20 settled tpLH | 1019 ps | at most 500 ps |
| cm_feasible | sf | fast20 settled tpHL | 1017 ps | at most 500 ps |
| cm_feasible | sf | slow5 settled tpLH | 1046 ps | at most 500 ps |
| cm_feasible | sf | slow5 settled tpHL | 1049 ps | at most 500 ps |
| cm_feasible | sf | slow20 settled tpLH | 1087 ps | at most 500 ps |
| cm_feasible | sf | slow20 settled tpHL | 1091 ps | at most 500 ps |
| cm_feasible | sf | drive5 clocked tpLH | 997.8 ps | at most 500 ps |
| cm_feasible | sf | drive5 clocked tpHL | 1000 ps | at most 500 ps |
| cm_feasible | sf | drive20 clocked tpLH | 1039 ps | at most 500 ps |
| cm_feasible | sf | drive20 clocked tpHL | 1042 ps | at most 500 ps |
| cm_feasible | sf | fast5 clocked tpLH | 970.3 ps | at most 500 ps |
| cm_feasible | sf | fast5 clocked tpHL | 967.1 ps | at most 500 ps |
| cm_feasible | sf | fast20 clocked tpLH | 1011 ps | at most 500 ps |
| cm_feasible | sf | fast20 clocked tpHL | 1009 ps | at most 500 ps |
| cm_feasible | sf | slow5 clocked tpLH | 1039 ps | at most 500 ps |
| cm_feasible | sf | slow5 clocked tpHL | 1042 ps | at most 500 ps |
| cm_feasible | sf | slow20 clocked tpLH | 1080 ps | at most 500 ps |
| cm_feasible | sf | slow20 clocked tpHL | 1084 ps | at most 500 ps |
| cm_feasible | sf | tpLH spread over the history | 241.6 ps | at most 10 ps |
| cm_feasible | sf | tpHL spread over the history | 234.7 ps | at most 10 ps |
| cm_feasible | sf | swing | 0.9573 V | at least 1.05 V |
| cm_feasible | sf | load1 time constant | 1845 ps | at most 280 ps |
| cm_feasible | sf | X, VDDH ramp, 1 us, VDD off | 36.88 % of VDDH | at most 10 % of VDDH |
| cm_feasible | sf | X, VDDH ramp, 100 us, VDD off | 38.6 % of VDDH | at most 10 % of VDDH |
| cm_feasible | fs | drive5 settled tpLH | 1002 ps | at most 500 ps |
| cm_feasible | fs | drive5 settled tpHL | 1004 ps | at most 500 ps |
| cm_feasible | fs | drive20 settled tpLH | 1043 ps | at most 500 ps |
| cm_feasible | fs | drive20 settled tpHL | 1043 ps | at most 500 ps |
| cm_feasible | fs | fast5 settled tpLH | 974.5 ps | at most 500 ps |
| cm_feasible | fs | fast5 settled tpHL | 973.7 ps | at most 500 ps |
| cm_feasible | fs | fast20 settled tpLH | 1016 ps | at most 500 ps |
| cm_feasible | fs | fast20 settled tpHL | 1013 ps | at most 500 ps |
| cm_feasible | fs | slow5 settled tpLH | 1031 ps | at most 500 ps |
| cm_feasible | fs | slow5 settled tpHL | 1050 ps | at most 500 ps |
| cm_feasible | fs | slow5 settled \|tpLH - tpHL\| | 18.86 ps | at most 10 ps |
| cm_feasible | fs | slow20 settled tpLH | 1073 ps | at most 500 ps |
| cm_feasible | fs | slow20 settled tpHL | 1089 ps | at most 500 ps |
| cm_feasible | fs | slow20 settled \|tpLH - tpHL\| | 16.64 ps | at most 10 ps |
| cm_feasible | fs | drive5 clocked tpLH | 993.3 ps | at most 500 ps |
| cm_feasible | fs | drive5 clocked tpHL | 995.6 ps | at most 500 ps |
| cm_feasible | fs | drive20 clocked tpLH | 1035 ps | at most 500 ps |
| cm_feasible | fs | drive20 clocked tpHL | 1034 ps | at most 500 ps |
| cm_feasible | fs | fast5 clocked tpLH | 965.6 ps | at most 500 ps |
| cm_feasible | fs | fast5 clocked tpHL | 964.4 ps | at most 500 ps |
| cm_feasible | fs | fast20 clocked tpLH | 1007 ps | at most 500 ps |
| cm_feasible | fs | fast20 clocked tpHL | 1004 ps | at most 500 ps |
| cm_feasible | fs | slow5 clocked tpLH | 1023 ps | at most 500 ps |
| cm_feasible | fs | slow5 clocked tpHL | 1042 ps | at most 500 ps |
| cm_feasible | fs | slow5 clocked \|tpLH - tpHL\| | 18.7 ps | at most 10 ps |
| cm_feasible | fs | slow20 clocked tpLH | 1065 ps | at most 500 ps |
| cm_feasible | fs | slow20 clocked tpHL | 1081 ps | at most 500 ps |
| cm_feasible | fs | slow20 clocked \|tpLH - tpHL\| | 16.34 ps | at most 10 ps |
| cm_feasible | fs | tpLH spread over the history | 248.7 ps | at most 10 ps |
| cm_feasible | fs | tpHL spread over the history | 243.8 ps | at most 10 ps |
| cm_feasible | fs | swing | 1.047 V | at least 1.05 V |
| cm_feasible | fs | load1 time constant | 1975 ps | at most 280 ps |
| cm_feasible | fs | X, VDDH ramp, 1 us, VDD off | 35.98 % of VDDH | at most 10 % of VDDH |
| cm_feasible | fs | X, VDDH ramp, 100 us, VDD off | 36.3 % of VDDH | at most 10 % of VDDH |
| cm_feasible | grid | thin-oxide grid | 1.678 V | at most 1.65 V |
| cm_fixed | tt | drive5 settled tpLH | 1135 ps | at most 500 ps |
| cm_fixed | tt | drive5 settled tpHL | 1133 ps | at most 500 ps |
| cm_fixed | tt | drive20 settled tpLH | 1175 ps | at most 500 ps |
| cm_fixed | tt | drive20 settled tpHL | 1173 ps | at most 500 ps |
| cm_fixed | tt | fast5 settled tpLH | 1119 ps | at most 500 ps |
| cm_fixed | tt | fast5 settled tpHL | 1124 ps | at most 500 ps |
| cm_fixed | tt | fast20 settled tpLH | 1159 ps | at most 500 ps |
| cm_fixed | tt | fast20 settled tpHL | 1164 ps | at most 500 ps |
| cm_fixed | tt | slow5 settled tpLH | 1182 ps | at most 500 ps |
| cm_fixed | tt | slow5 settled tpHL | 1187 ps | at most 500 ps |
| cm_fixed | tt | slow20 settled tpLH | 1222 ps | at most 500 ps |
| cm_fixed | tt | slow20 settled tpHL | 1227 ps | at most 500 ps |
| cm_fixed | tt | drive5 clocked tpLH | 1131 ps | at most 500 ps |
| cm_fixed | tt | drive5 clocked tpHL | 1129 ps | at most 500 ps |
| cm_fixed | tt | drive20 clocked tpLH | 1172 ps | at most 500 ps |
| cm_fixed | tt | drive20 clocked tpHL | 1169 ps | at most 500 ps |
| cm_fixed | tt | fast5 clocked tpLH | 1116 ps | at most 500 ps |
| cm_fixed | tt | fast5 clocked tpHL | 1120 ps | at most 500 ps |
| cm_fixed | tt | fast20 clocked tpLH | 1156 ps | at most 500 ps |
| cm_fixed | tt | fast20 clocked tpHL | 1160 ps | at most 500 ps |
| cm_fixed | tt | slow5 clocked tpLH | 1179 ps | at most 500 ps |
| cm_fixed | tt | slow5 clocked tpHL | 1183 ps | at most 500 ps |
| cm_fixed | tt | slow20 clocked tpLH | 1219 ps | at most 500 ps |
| cm_fixed | tt | slow20 clocked tpHL | 1223 ps | at most 500 ps |
| cm_fixed | tt | tpLH spread over the history | 237.8 ps | at most 10 ps |
| cm_fixed | tt | tpHL spread over the history | 234.8 ps | at most 10 ps |
| cm_fixed | tt | swing | 0.972 V | at least 1.05 V |
| cm_fixed | tt | load1 time constant | 1527 ps | at most 280 ps |
| cm_fixed | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_fixed | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_hot | drive5 settled tpLH | 1804 ps | at most 500 ps |
| cm_fixed | ss_hot | drive5 settled tpHL | 1797 ps | at most 500 ps |
| cm_fixed | ss_hot | drive20 settled tpLH | 1866 ps | at most 500 ps |
| cm_fixed | ss_hot | drive20 settled tpHL | 1859 ps | at most 500 ps |
| cm_fixed | ss_hot | fast5 settled tpLH | 1775 ps | at most 500 ps |
| cm_fixed | ss_hot | fast5 settled tpHL | 1777 ps | at most 500 ps |
| cm_fixed | ss_hot | fast20 settled tpLH | 1837 ps | at most 500 ps |
| cm_fixed | ss_hot | fast20 settled tpHL | 1839 ps | at most 500 ps |
| cm_fixed | ss_hot | slow5 settled tpLH | 1847 ps | at most 500 ps |
| cm_fixed | ss_hot | slow5 settled tpHL | 1850 ps | at most 500 ps |
| cm_fixed | ss_hot | slow20 settled tpLH | 1908 ps | at most 500 ps |
| cm_fixed | ss_hot | slow20 settled tpHL | 1912 ps | at most 500 ps |
| cm_fixed | ss_hot | drive5 clocked tpLH | 1796 ps | at most 500 ps |
| cm_fixed | ss_hot | drive5 clocked tpHL | 1787 ps | at most 500 ps |
| cm_fixed | ss_hot | drive20 clocked tpLH | 1858 ps | at most 500 ps |
| cm_fixed | ss_hot | drive20 clocked tpHL | 1849 ps | at most 500 ps |
| cm_fixed | ss_hot | fast5 clocked tpLH | 1767 ps | at most 500 ps |
| cm_fixed | ss_hot | fast5 clocked tpHL | 1767 ps | at most 500 ps |
| cm_fixed | ss_hot | fast20 clocked tpLH | 1829 ps | at most 500 ps |
| cm_fixed | ss_hot | fast20 clocked tpHL | 1829 ps | at most 500 ps |
| cm_fixed | ss_hot | slow5 clocked tpLH | 1839 ps | at most 500 ps |
| cm_fixed | ss_hot | slow5 clocked tpHL | 1841 ps | at most 500 ps |
| cm_fixed | ss_hot | slow20 clocked tpLH | 1901 ps | at most 500 ps |
| cm_fixed | ss_hot | slow20 clocked tpHL | 1903 ps | at most 500 ps |
| cm_fixed | ss_hot | settled tpLH change over VDDH +-0.1 V | 6.343 ps | at most 3 ps |
| cm_fixed | ss_hot | clocked tpLH change over VDDH +-0.1 V | 6.59 ps | at most 3 ps |
| cm_fixed | ss_hot | least pulse width from a settled state | 1155 ps | at most 1000 ps |
| cm_fixed | ss_hot | least pulse width inside a clock | 1156 ps | at most 1000 ps |
| cm_fixed | ss_hot | swing | 0.9903 V | at least 1.05 V |
| cm_fixed | ss_hot | load1 time constant | 1917 ps | at most 280 ps |
| cm_fixed | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.42 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold | drive5 settled tpLH | 1618 ps | at most 500 ps |
| cm_fixed | ss_cold | drive5 settled tpHL | 1625 ps | at most 500 ps |
| cm_fixed | ss_cold | drive20 settled tpLH | 1657 ps | at most 500 ps |
| cm_fixed | ss_cold | drive20 settled tpHL | 1665 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 settled tpLH | 1581 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 settled tpHL | 1601 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 settled \|tpLH - tpHL\| | 20.34 ps | at most 10 ps |
| cm_fixed | ss_cold | fast20 settled tpLH | 1620 ps | at most 500 ps |
| cm_fixed | ss_cold | fast20 settled tpHL | 1642 ps | at most 500 ps |
| cm_fixed | ss_cold | fast20 settled \|tpLH - tpHL\| | 21.2 ps | at most 10 ps |
| cm_fixed | ss_cold | slow5 settled tpLH | 1671 ps | at most 500 ps |
| cm_fixed | ss_cold | slow5 settled tpHL | 1692 ps | at most 500 ps |
| cm_fixed | ss_cold | slow5 settled \|tpLH - tpHL\| | 20.98 ps | at most 10 ps |
| cm_fixed | ss_cold | slow20 settled tpLH | 1711 ps | at most 500 ps |
| cm_fixed | ss_cold | slow20 settled tpHL | 1732 ps | at most 500 ps |
| cm_fixed | ss_cold | slow20 settled \|tpLH - tpHL\| | 21.84 ps | at most 10 ps |
| cm_fixed | ss_cold | drive5 clocked tpLH | 1605 ps | at most 500 ps |
| cm_fixed | ss_cold | drive5 clocked tpHL | 1610 ps | at most 500 ps |
| cm_fixed | ss_cold | drive20 clocked tpLH | 1644 ps | at most 500 ps |
| cm_fixed | ss_cold | drive20 clocked tpHL | 1651 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 clocked tpLH | 1571 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 clocked tpHL | 1589 ps | at most 500 ps |
| cm_fixed | ss_cold | fast5 clocked \|tpLH - tpHL\| | 18.26 ps | at most 10 ps |
| cm_fixed | ss_cold | fast20 clocked tpLH | 1610 ps | at most 500 ps |
| cm_fixed | ss_cold | fast20 clocked tpHL | 1629 ps | at most 500 ps |
| cm_fixed | ss_cold | fast20 clocked \|tpLH - tpHL\| | 19.05 ps | at most 10 ps |
| cm_fixed | ss_cold | slow5 clocked tpLH | 1662 ps | at most 500 ps |
| cm_fixed | ss_cold | slow5 clocked tpHL | 1680 ps | at most 500 ps |
| cm_fixed | ss_cold | slow5 clocked \|tpLH - tpHL\| | 18.38 ps | at most 10 ps |
| cm_fixed | ss_cold | slow20 clocked tpLH | 1701 ps | at most 500 ps |
| cm_fixed | ss_cold | slow20 clocked tpHL | 1720 ps | at most 500 ps |
| cm_fixed | ss_cold | slow20 clocked \|tpLH - tpHL\| | 19.16 ps | at most 10 ps |
| cm_fixed | ss_cold | distortion 500 MHz | 1.417 % | at most 1 % |
| cm_fixed | ss_cold | tpLH spread over the history | 321.4 ps | at most 10 ps |
| cm_fixed | ss_cold | tpHL spread over the history | 319.4 ps | at most 10 ps |
| cm_fixed | ss_cold | least pulse width from a settled state | 1002 ps | at most 1000 ps |
| cm_fixed | ss_cold | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_fixed | ss_cold | swing | 0.912 V | at least 1.05 V |
| cm_fixed | ss_cold | least tail current while switching | 66.76 % | at least 70 % |
| cm_fixed | ss_cold | load1 time constant | 1955 ps | at most 280 ps |
| cm_fixed | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold_hv | drive5 settled tpLH | 1619 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive5 settled tpHL | 1632 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 12.25 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | drive20 settled tpLH | 1657 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive20 settled tpHL | 1670 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 12.8 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | fast5 settled tpLH | 1582 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 settled tpHL | 1608 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 25.89 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | fast20 settled tpLH | 1620 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast20 settled tpHL | 1646 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 25.99 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | slow5 settled tpLH | 1672 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow5 settled tpHL | 1699 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 26.56 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | slow20 settled tpLH | 1711 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow20 settled tpHL | 1737 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 26.63 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | drive5 clocked tpLH | 1606 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive5 clocked tpHL | 1617 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 11.37 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | drive20 clocked tpLH | 1644 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive20 clocked tpHL | 1656 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 11.52 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | fast5 clocked tpLH | 1572 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 clocked tpHL | 1596 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 23.58 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | fast20 clocked tpLH | 1610 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast20 clocked tpHL | 1634 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 24.07 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | slow5 clocked tpLH | 1663 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow5 clocked tpHL | 1686 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 23.68 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | slow20 clocked tpLH | 1701 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow20 clocked tpHL | 1725 ps | at most 500 ps |
| cm_fixed | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 24.18 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | distortion 500 MHz | 2.092 % | at most 1 % |
| cm_fixed | ss_cold_hv | distortion 100 MHz | 0.2525 % | at most 0.2 % |
| cm_fixed | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.546 ps | at most 3 ps |
| cm_fixed | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 4.708 ps | at most 3 ps |
| cm_fixed | ss_cold_hv | tpLH spread over the history | 333 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | tpHL spread over the history | 330.5 ps | at most 10 ps |
| cm_fixed | ss_cold_hv | least pulse width from a settled state | 1002 ps | at most 1000 ps |
| cm_fixed | ss_cold_hv | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_fixed | ss_cold_hv | swing | 0.9114 V | at least 1.05 V |
| cm_fixed | ss_cold_hv | least tail current while switching | 66.28 % | at least 70 % |
| cm_fixed | ss_cold_hv | load1 time constant | 1999 ps | at most 280 ps |
| cm_fixed | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_cold | drive5 settled tpLH | 732.1 ps | at most 500 ps |
| cm_fixed | ff_cold | drive5 settled tpHL | 733.5 ps | at most 500 ps |
| cm_fixed | ff_cold | drive20 settled tpLH | 762.7 ps | at most 500 ps |
| cm_fixed | ff_cold | drive20 settled tpHL | 763.9 ps | at most 500 ps |
| cm_fixed | ff_cold | fast5 settled tpLH | 724.5 ps | at most 500 ps |
| cm_fixed | ff_cold | fast5 settled tpHL | 729.5 ps | at most 500 ps |
| cm_fixed | ff_cold | fast20 settled tpLH | 755 ps | at most 500 ps |
| cm_fixed | ff_cold | fast20 settled tpHL | 759.3 ps | at most 500 ps |
| cm_fixed | ff_cold | slow5 settled tpLH | 769.5 ps | at most 500 ps |
| cm_fixed | ff_cold | slow5 settled tpHL | 772.2 ps | at most 500 ps |
| cm_fixed | ff_cold | slow20 settled tpLH | 800 ps | at most 500 ps |
| cm_fixed | ff_cold | slow20 settled tpHL | 802.7 ps | at most 500 ps |
| cm_fixed | ff_cold | drive5 clocked tpLH | 731.4 ps | at most 500 ps |
| cm_fixed | ff_cold | drive5 clocked tpHL | 732.3 ps | at most 500 ps |
| cm_fixed | ff_cold | drive20 clocked tpLH | 762 ps | at most 500 ps |
| cm_fixed | ff_cold | drive20 clocked tpHL | 762.8 ps | at most 500 ps |
| cm_fixed | ff_cold | fast5 clocked tpLH | 723.9 ps | at most 500 ps |
| cm_fixed | ff_cold | fast5 clocked tpHL | 728.6 ps | at most 500 ps |
| cm_fixed | ff_cold | fast20 clocked tpLH | 754.5 ps | at most 500 ps |
| cm_fixed | ff_cold | fast20 clocked tpHL | 758.6 ps | at most 500 ps |
| cm_fixed | ff_cold | slow5 clocked tpLH | 769.2 ps | at most 500 ps |
| cm_fixed | ff_cold | slow5 clocked tpHL | 771.3 ps | at most 500 ps |
| cm_fixed | ff_cold | slow20 clocked tpLH | 799.7 ps | at most 500 ps |
| cm_fixed | ff_cold | slow20 clocked tpHL | 801.8 ps | at most 500 ps |
| cm_fixed | ff_cold | tpLH spread over the history | 146.5 ps | at most 10 ps |
| cm_fixed | ff_cold | tpHL spread over the history | 140.1 ps | at most 10 ps |
| cm_fixed | ff_cold | swing | 0.9084 V | at least 1.05 V |
| cm_fixed | ff_cold | load1 time constant | 917.8 ps | at most 280 ps |
| cm_fixed | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_hot | drive5 settled tpLH | 937.8 ps | at most 500 ps |
| cm_fixed | ff_hot | drive5 settled tpHL | 943.2 ps | at most 500 ps |
| cm_fixed | ff_hot | drive20 settled tpLH | 986.7 ps | at most 500 ps |
| cm_fixed | ff_hot | drive20 settled tpHL | 989.1 ps | at most 500 ps |
| cm_fixed | ff_hot | fast5 settled tpLH | 930.4 ps | at most 500 ps |
| cm_fixed | ff_hot | fast5 settled tpHL | 937.1 ps | at most 500 ps |
| cm_fixed | ff_hot | fast20 settled tpLH | 979.2 ps | at most 500 ps |
| cm_fixed | ff_hot | fast20 settled tpHL | 983 ps | at most 500 ps |
| cm_fixed | ff_hot | slow5 settled tpLH | 966.1 ps | at most 500 ps |
| cm_fixed | ff_hot | slow5 settled tpHL | 972.5 ps | at most 500 ps |
| cm_fixed | ff_hot | slow20 settled tpLH | 1015 ps | at most 500 ps |
| cm_fixed | ff_hot | slow20 settled tpHL | 1019 ps | at most 500 ps |
| cm_fixed | ff_hot | drive5 clocked tpLH | 937.4 ps | at most 500 ps |
| cm_fixed | ff_hot | drive5 clocked tpHL | 942.9 ps | at most 500 ps |
| cm_fixed | ff_hot | drive20 clocked tpLH | 986.3 ps | at most 500 ps |
| cm_fixed | ff_hot | drive20 clocked tpHL | 988.9 ps | at most 500 ps |
| cm_fixed | ff_hot | fast5 clocked tpLH | 930 ps | at most 500 ps |
| cm_fixed | ff_hot | fast5 clocked tpHL | 936.8 ps | at most 500 ps |
| cm_fixed | ff_hot | fast20 clocked tpLH | 978.8 ps | at most 500 ps |
| cm_fixed | ff_hot | fast20 clocked tpHL | 982.7 ps | at most 500 ps |
| cm_fixed | ff_hot | slow5 clocked tpLH | 965.8 ps | at most 500 ps |
| cm_fixed | ff_hot | slow5 clocked tpHL | 972.1 ps | at most 500 ps |
| cm_fixed | ff_hot | slow20 clocked tpLH | 1015 ps | at most 500 ps |
| cm_fixed | ff_hot | slow20 clocked tpHL | 1018 ps | at most 500 ps |
| cm_fixed | ff_hot | distortion 500 MHz | 1.033 % | at most 1 % |
| cm_fixed | ff_hot | settled tpLH change over VDDH +-0.1 V | 4.218 ps | at most 3 ps |
| cm_fixed | ff_hot | clocked tpLH change over VDDH +-0.1 V | 4.226 ps | at most 3 ps |
| cm_fixed | ff_hot | tpLH spread over the history | 207.9 ps | at most 10 ps |
| cm_fixed | ff_hot | tpHL spread over the history | 191.8 ps | at most 10 ps |
| cm_fixed | ff_hot | load1 time constant | 1061 ps | at most 280 ps |
| cm_fixed | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_low_cold | drive5 settled tpLH | 734.7 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive5 settled tpHL | 731.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive20 settled tpLH | 766.5 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive20 settled tpHL | 763.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast5 settled tpLH | 727.2 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast5 settled tpHL | 727.3 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast20 settled tpLH | 758.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast20 settled tpHL | 759 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow5 settled tpLH | 771.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow5 settled tpHL | 770.7 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow20 settled tpLH | 803.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow20 settled tpHL | 802.6 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive5 clocked tpLH | 734 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive5 clocked tpHL | 730.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive20 clocked tpLH | 765.9 ps | at most 500 ps |
| cm_fixed | ff_low_cold | drive20 clocked tpHL | 762.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast5 clocked tpLH | 726.7 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast5 clocked tpHL | 726.6 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast20 clocked tpLH | 758.4 ps | at most 500 ps |
| cm_fixed | ff_low_cold | fast20 clocked tpHL | 758.4 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow5 clocked tpLH | 771.6 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow5 clocked tpHL | 769.8 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow20 clocked tpLH | 803.5 ps | at most 500 ps |
| cm_fixed | ff_low_cold | slow20 clocked tpHL | 801.7 ps | at most 500 ps |
| cm_fixed | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 5.197 ps | at most 3 ps |
| cm_fixed | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 5.318 ps | at most 3 ps |
| cm_fixed | ff_low_cold | tpLH spread over the history | 130.8 ps | at most 10 ps |
| cm_fixed | ff_low_cold | tpHL spread over the history | 122.7 ps | at most 10 ps |
| cm_fixed | ff_low_cold | swing | 0.9088 V | at least 1.05 V |
| cm_fixed | ff_low_cold | load1 time constant | 821.2 ps | at most 280 ps |
| cm_fixed | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_fixed | ff_low_hot | drive5 settled tpLH | 944.2 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive5 settled tpHL | 945.2 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive20 settled tpLH | 996.3 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive20 settled tpHL | 994.6 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast5 settled tpLH | 936.8 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast5 settled tpHL | 939.1 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast20 settled tpLH | 988.9 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast20 settled tpHL | 988.4 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow5 settled tpLH | 972.6 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow5 settled tpHL | 974.6 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow20 settled tpLH | 1025 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow20 settled tpHL | 1024 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive5 clocked tpLH | 943.9 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive5 clocked tpHL | 945 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive20 clocked tpLH | 995.9 ps | at most 500 ps |
| cm_fixed | ff_low_hot | drive20 clocked tpHL | 994.4 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast5 clocked tpLH | 936.5 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast5 clocked tpHL | 938.9 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast20 clocked tpLH | 988.5 ps | at most 500 ps |
| cm_fixed | ff_low_hot | fast20 clocked tpHL | 988.2 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow5 clocked tpLH | 972.3 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow5 clocked tpHL | 974.2 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow20 clocked tpLH | 1024 ps | at most 500 ps |
| cm_fixed | ff_low_hot | slow20 clocked tpHL | 1024 ps | at most 500 ps |
| cm_fixed | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 8.846 ps | at most 3 ps |
| cm_fixed | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 6.032 ps | at most 3 ps |
| cm_fixed | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 8.905 ps | at most 3 ps |
| cm_fixed | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 6.15 ps | at most 3 ps |
| cm_fixed | ff_low_hot | tpLH spread over the history | 198 ps | at most 10 ps |
| cm_fixed | ff_low_hot | tpHL spread over the history | 178.9 ps | at most 10 ps |
| cm_fixed | ff_low_hot | load1 time constant | 1016 ps | at most 280 ps |
| cm_fixed | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_fixed | sf | drive5 settled tpLH | 1137 ps | at most 500 ps |
| cm_fixed | sf | drive5 settled tpHL | 1129 ps | at most 500 ps |
| cm_fixed | sf | drive20 settled tpLH | 1177 ps | at most 500 ps |
| cm_fixed | sf | drive20 settled tpHL | 1171 ps | at most 500 ps |
| cm_fixed | sf | fast5 settled tpLH | 1124 ps | at most 500 ps |
| cm_fixed | sf | fast5 settled tpHL | 1118 ps | at most 500 ps |
| cm_fixed | sf | fast20 settled tpLH | 1164 ps | at most 500 ps |
| cm_fixed | sf | fast20 settled tpHL | 1159 ps | at most 500 ps |
| cm_fixed | sf | slow5 settled tpLH | 1186 ps | at most 500 ps |
| cm_fixed | sf | slow5 settled tpHL | 1187 ps | at most 500 ps |
| cm_fixed | sf | slow20 settled tpLH | 1226 ps | at most 500 ps |
| cm_fixed | sf | slow20 settled tpHL | 1229 ps | at most 500 ps |
| cm_fixed | sf | drive5 clocked tpLH | 1134 ps | at most 500 ps |
| cm_fixed | sf | drive5 clocked tpHL | 1125 ps | at most 500 ps |
| cm_fixed | sf | drive20 clocked tpLH | 1174 ps | at most 500 ps |
| cm_fixed | sf | drive20 clocked tpHL | 1167 ps | at most 500 ps |
| cm_fixed | sf | fast5 clocked tpLH | 1121 ps | at most 500 ps |
| cm_fixed | sf | fast5 clocked tpHL | 1114 ps | at most 500 ps |
| cm_fixed | sf | fast20 clocked tpLH | 1161 ps | at most 500 ps |
| cm_fixed | sf | fast20 clocked tpHL | 1156 ps | at most 500 ps |
| cm_fixed | sf | slow5 clocked tpLH | 1183 ps | at most 500 ps |
| cm_fixed | sf | slow5 clocked tpHL | 1183 ps | at most 500 ps |
| cm_fixed | sf | slow20 clocked tpLH | 1224 ps | at most 500 ps |
| cm_fixed | sf | slow20 clocked tpHL | 1225 ps | at most 500 ps |
| cm_fixed | sf | tpLH spread over the history | 229.5 ps | at most 10 ps |
| cm_fixed | sf | tpHL spread over the history | 229.7 ps | at most 10 ps |
| cm_fixed | sf | swing | 0.9261 V | at least 1.05 V |
| cm_fixed | sf | load1 time constant | 1472 ps | at most 280 ps |
| cm_fixed | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_fixed | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_fixed | fs | drive5 settled tpLH | 1117 ps | at most 500 ps |
| cm_fixed | fs | drive5 settled tpHL | 1123 ps | at most 500 ps |
| cm_fixed | fs | drive20 settled tpLH | 1158 ps | at most 500 ps |
| cm_fixed | fs | drive20 settled tpHL | 1162 ps | at most 500 ps |
| cm_fixed | fs | fast5 settled tpLH | 1099 ps | at most 500 ps |
| cm_fixed | fs | fast5 settled tpHL | 1114 ps | at most 500 ps |
| cm_fixed | fs | fast5 settled \|tpLH - tpHL\| | 15.63 ps | at most 10 ps |
| cm_fixed | fs | fast20 settled tpLH | 1139 ps | at most 500 ps |
| cm_fixed | fs | fast20 settled tpHL | 1153 ps | at most 500 ps |
| cm_fixed | fs | fast20 settled \|tpLH - tpHL\| | 13.61 ps | at most 10 ps |
| cm_fixed | fs | slow5 settled tpLH | 1163 ps | at most 500 ps |
| cm_fixed | fs | slow5 settled tpHL | 1179 ps | at most 500 ps |
| cm_fixed | fs | slow5 settled \|tpLH - tpHL\| | 15.37 ps | at most 10 ps |
| cm_fixed | fs | slow20 settled tpLH | 1204 ps | at most 500 ps |
| cm_fixed | fs | slow20 settled tpHL | 1217 ps | at most 500 ps |
| cm_fixed | fs | slow20 settled \|tpLH - tpHL\| | 13.39 ps | at most 10 ps |
| cm_fixed | fs | drive5 clocked tpLH | 1114 ps | at most 500 ps |
| cm_fixed | fs | drive5 clocked tpHL | 1118 ps | at most 500 ps |
| cm_fixed | fs | drive20 clocked tpLH | 1154 ps | at most 500 ps |
| cm_fixed | fs | drive20 clocked tpHL | 1157 ps | at most 500 ps |
| cm_fixed | fs | fast5 clocked tpLH | 1096 ps | at most 500 ps |
| cm_fixed | fs | fast5 clocked tpHL | 1110 ps | at most 500 ps |
| cm_fixed | fs | fast5 clocked \|tpLH - tpHL\| | 14.56 ps | at most 10 ps |
| cm_fixed | fs | fast20 clocked tpLH | 1136 ps | at most 500 ps |
| cm_fixed | fs | fast20 clocked tpHL | 1149 ps | at most 500 ps |
| cm_fixed | fs | fast20 clocked \|tpLH - tpHL\| | 12.52 ps | at most 10 ps |
| cm_fixed | fs | slow5 clocked tpLH | 1160 ps | at most 500 ps |
| cm_fixed | fs | slow5 clocked tpHL | 1174 ps | at most 500 ps |
| cm_fixed | fs | slow5 clocked \|tpLH - tpHL\| | 13.53 ps | at most 10 ps |
| cm_fixed | fs | slow20 clocked tpLH | 1201 ps | at most 500 ps |
| cm_fixed | fs | slow20 clocked tpHL | 1213 ps | at most 500 ps |
| cm_fixed | fs | slow20 clocked \|tpLH - tpHL\| | 11.88 ps | at most 10 ps |
| cm_fixed | fs | tpLH spread over the history | 247.8 ps | at most 10 ps |
| cm_fixed | fs | tpHL spread over the history | 239.2 ps | at most 10 ps |
| cm_fixed | fs | swing | 1.019 V | at least 1.05 V |
| cm_fixed | fs | load1 time constant | 1578 ps | at most 280 ps |
| cm_fixed | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_fixed | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | tt | drive5 settled tpLH | 1166 ps | at most 500 ps |
| cm_fixed_en | tt | drive5 settled tpHL | 1163 ps | at most 500 ps |
| cm_fixed_en | tt | drive20 settled tpLH | 1206 ps | at most 500 ps |
| cm_fixed_en | tt | drive20 settled tpHL | 1203 ps | at most 500 ps |
| cm_fixed_en | tt | fast5 settled tpLH | 1150 ps | at most 500 ps |
| cm_fixed_en | tt | fast5 settled tpHL | 1154 ps | at most 500 ps |
| cm_fixed_en | tt | fast20 settled tpLH | 1190 ps | at most 500 ps |
| cm_fixed_en | tt | fast20 settled tpHL | 1194 ps | at most 500 ps |
| cm_fixed_en | tt | slow5 settled tpLH | 1212 ps | at most 500 ps |
| cm_fixed_en | tt | slow5 settled tpHL | 1217 ps | at most 500 ps |
| cm_fixed_en | tt | slow20 settled tpLH | 1252 ps | at most 500 ps |
| cm_fixed_en | tt | slow20 settled tpHL | 1257 ps | at most 500 ps |
| cm_fixed_en | tt | drive5 clocked tpLH | 1162 ps | at most 500 ps |
| cm_fixed_en | tt | drive5 clocked tpHL | 1159 ps | at most 500 ps |
| cm_fixed_en | tt | drive20 clocked tpLH | 1203 ps | at most 500 ps |
| cm_fixed_en | tt | drive20 clocked tpHL | 1199 ps | at most 500 ps |
| cm_fixed_en | tt | fast5 clocked tpLH | 1147 ps | at most 500 ps |
| cm_fixed_en | tt | fast5 clocked tpHL | 1150 ps | at most 500 ps |
| cm_fixed_en | tt | fast20 clocked tpLH | 1187 ps | at most 500 ps |
| cm_fixed_en | tt | fast20 clocked tpHL | 1190 ps | at most 500 ps |
| cm_fixed_en | tt | slow5 clocked tpLH | 1209 ps | at most 500 ps |
| cm_fixed_en | tt | slow5 clocked tpHL | 1212 ps | at most 500 ps |
| cm_fixed_en | tt | slow20 clocked tpLH | 1249 ps | at most 500 ps |
| cm_fixed_en | tt | slow20 clocked tpHL | 1253 ps | at most 500 ps |
| cm_fixed_en | tt | tpLH spread over the history | 251.2 ps | at most 10 ps |
| cm_fixed_en | tt | tpHL spread over the history | 254.3 ps | at most 10 ps |
| cm_fixed_en | tt | swing | 0.968 V | at least 1.05 V |
| cm_fixed_en | tt | load1 time constant | 1570 ps | at most 280 ps |
| cm_fixed_en | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_hot | drive5 settled tpLH | 1860 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive5 settled tpHL | 1852 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 settled tpLH | 1922 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 settled tpHL | 1914 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast5 settled tpLH | 1831 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast5 settled tpHL | 1831 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast20 settled tpLH | 1893 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast20 settled tpHL | 1893 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow5 settled tpLH | 1902 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow5 settled tpHL | 1905 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow20 settled tpLH | 1964 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow20 settled tpHL | 1967 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive5 clocked tpLH | 1851 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive5 clocked tpHL | 1841 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 clocked tpLH | 1913 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 clocked tpHL | 1903 ps | at most 500 ps |
| cm_fixed_en | ss_hot | drive20 clocked \|tpLH - tpHL\| | 10.01 ps | at most 10 ps |
| cm_fixed_en | ss_hot | fast5 clocked tpLH | 1822 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast5 clocked tpHL | 1821 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast20 clocked tpLH | 1884 ps | at most 500 ps |
| cm_fixed_en | ss_hot | fast20 clocked tpHL | 1883 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow5 clocked tpLH | 1894 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow5 clocked tpHL | 1895 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow20 clocked tpLH | 1956 ps | at most 500 ps |
| cm_fixed_en | ss_hot | slow20 clocked tpHL | 1957 ps | at most 500 ps |
| cm_fixed_en | ss_hot | settled tpLH change over VDDH +-0.1 V | 5.737 ps | at most 3 ps |
| cm_fixed_en | ss_hot | clocked tpLH change over VDDH +-0.1 V | 6.046 ps | at most 3 ps |
| cm_fixed_en | ss_hot | least pulse width from a settled state | 1242 ps | at most 1000 ps |
| cm_fixed_en | ss_hot | least pulse width inside a clock | 1242 ps | at most 1000 ps |
| cm_fixed_en | ss_hot | swing | 0.9819 V | at least 1.05 V |
| cm_fixed_en | ss_hot | least tail current while switching | 66.34 % | at least 70 % |
| cm_fixed_en | ss_hot | load1 time constant | 1947 ps | at most 280 ps |
| cm_fixed_en | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.42 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold | drive5 settled tpLH | 1671 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive5 settled tpHL | 1679 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive20 settled tpLH | 1711 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive20 settled tpHL | 1719 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 settled tpLH | 1635 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 settled tpHL | 1655 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 settled \|tpLH - tpHL\| | 20.28 ps | at most 10 ps |
| cm_fixed_en | ss_cold | fast20 settled tpLH | 1674 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast20 settled tpHL | 1695 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast20 settled \|tpLH - tpHL\| | 20.94 ps | at most 10 ps |
| cm_fixed_en | ss_cold | slow5 settled tpLH | 1725 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow5 settled tpHL | 1746 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow5 settled \|tpLH - tpHL\| | 20.84 ps | at most 10 ps |
| cm_fixed_en | ss_cold | slow20 settled tpLH | 1765 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow20 settled tpHL | 1786 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow20 settled \|tpLH - tpHL\| | 21.53 ps | at most 10 ps |
| cm_fixed_en | ss_cold | drive5 clocked tpLH | 1658 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive5 clocked tpHL | 1664 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive20 clocked tpLH | 1698 ps | at most 500 ps |
| cm_fixed_en | ss_cold | drive20 clocked tpHL | 1704 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 clocked tpLH | 1624 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 clocked tpHL | 1642 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast5 clocked \|tpLH - tpHL\| | 18.5 ps | at most 10 ps |
| cm_fixed_en | ss_cold | fast20 clocked tpLH | 1664 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast20 clocked tpHL | 1683 ps | at most 500 ps |
| cm_fixed_en | ss_cold | fast20 clocked \|tpLH - tpHL\| | 19.21 ps | at most 10 ps |
| cm_fixed_en | ss_cold | slow5 clocked tpLH | 1714 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow5 clocked tpHL | 1733 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow5 clocked \|tpLH - tpHL\| | 18.61 ps | at most 10 ps |
| cm_fixed_en | ss_cold | slow20 clocked tpLH | 1754 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow20 clocked tpHL | 1774 ps | at most 500 ps |
| cm_fixed_en | ss_cold | slow20 clocked \|tpLH - tpHL\| | 19.32 ps | at most 10 ps |
| cm_fixed_en | ss_cold | distortion 500 MHz | 1.487 % | at most 1 % |
| cm_fixed_en | ss_cold | tpLH spread over the history | 328.3 ps | at most 10 ps |
| cm_fixed_en | ss_cold | tpHL spread over the history | 326.8 ps | at most 10 ps |
| cm_fixed_en | ss_cold | least pulse width from a settled state | 1077 ps | at most 1000 ps |
| cm_fixed_en | ss_cold | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_fixed_en | ss_cold | swing | 0.9102 V | at least 1.05 V |
| cm_fixed_en | ss_cold | least tail current while switching | 52.7 % | at least 70 % |
| cm_fixed_en | ss_cold | load1 time constant | 1977 ps | at most 280 ps |
| cm_fixed_en | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold_hv | drive5 settled tpLH | 1674 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive5 settled tpHL | 1686 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 12.5 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | drive20 settled tpLH | 1712 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive20 settled tpHL | 1725 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 12.92 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | fast5 settled tpLH | 1637 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 settled tpHL | 1662 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 25.65 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | fast20 settled tpLH | 1675 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast20 settled tpHL | 1701 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 25.92 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | slow5 settled tpLH | 1727 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow5 settled tpHL | 1753 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 26.23 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | slow20 settled tpLH | 1765 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow20 settled tpHL | 1792 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 26.47 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | drive5 clocked tpLH | 1660 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive5 clocked tpHL | 1671 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 10.86 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | drive20 clocked tpLH | 1698 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive20 clocked tpHL | 1709 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 11.1 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | fast5 clocked tpLH | 1626 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 clocked tpHL | 1650 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 24.09 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | fast20 clocked tpLH | 1664 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast20 clocked tpHL | 1688 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 24.08 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | slow5 clocked tpLH | 1716 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow5 clocked tpHL | 1741 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 24.19 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | slow20 clocked tpLH | 1755 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow20 clocked tpHL | 1779 ps | at most 500 ps |
| cm_fixed_en | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 24.21 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | distortion 500 MHz | 2.139 % | at most 1 % |
| cm_fixed_en | ss_cold_hv | distortion 100 MHz | 0.2524 % | at most 0.2 % |
| cm_fixed_en | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.915 ps | at most 3 ps |
| cm_fixed_en | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 5.018 ps | at most 3 ps |
| cm_fixed_en | ss_cold_hv | tpLH spread over the history | 337.8 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | tpHL spread over the history | 336.8 ps | at most 10 ps |
| cm_fixed_en | ss_cold_hv | least pulse width from a settled state | 1077 ps | at most 1000 ps |
| cm_fixed_en | ss_cold_hv | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_fixed_en | ss_cold_hv | swing | 0.9096 V | at least 1.05 V |
| cm_fixed_en | ss_cold_hv | least tail current while switching | 52.27 % | at least 70 % |
| cm_fixed_en | ss_cold_hv | load1 time constant | 2017 ps | at most 280 ps |
| cm_fixed_en | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_cold | drive5 settled tpLH | 747.2 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive5 settled tpHL | 749.2 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive20 settled tpLH | 777.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive20 settled tpHL | 779.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast5 settled tpLH | 739.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast5 settled tpHL | 744.8 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast20 settled tpLH | 770.1 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast20 settled tpHL | 775.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow5 settled tpLH | 784.6 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow5 settled tpHL | 788.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow20 settled tpLH | 814.8 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow20 settled tpHL | 818.5 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive5 clocked tpLH | 746.4 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive5 clocked tpHL | 748.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive20 clocked tpLH | 776.8 ps | at most 500 ps |
| cm_fixed_en | ff_cold | drive20 clocked tpHL | 778.5 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast5 clocked tpLH | 739 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast5 clocked tpHL | 744 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast20 clocked tpLH | 769.5 ps | at most 500 ps |
| cm_fixed_en | ff_cold | fast20 clocked tpHL | 774.5 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow5 clocked tpLH | 784.2 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow5 clocked tpHL | 787.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow20 clocked tpLH | 814.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | slow20 clocked tpHL | 817.3 ps | at most 500 ps |
| cm_fixed_en | ff_cold | tpLH spread over the history | 154.3 ps | at most 10 ps |
| cm_fixed_en | ff_cold | tpHL spread over the history | 146.4 ps | at most 10 ps |
| cm_fixed_en | ff_cold | swing | 0.9053 V | at least 1.05 V |
| cm_fixed_en | ff_cold | load1 time constant | 954.8 ps | at most 280 ps |
| cm_fixed_en | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.53 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_hot | drive5 settled tpLH | 956.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive5 settled tpHL | 961.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive20 settled tpLH | 1005 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive20 settled tpHL | 1007 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast5 settled tpLH | 948.5 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast5 settled tpHL | 955.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast20 settled tpLH | 997.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast20 settled tpHL | 1001 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow5 settled tpLH | 984.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow5 settled tpHL | 990.1 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow20 settled tpLH | 1033 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow20 settled tpHL | 1036 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive5 clocked tpLH | 955.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive5 clocked tpHL | 960.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive20 clocked tpLH | 1005 ps | at most 500 ps |
| cm_fixed_en | ff_hot | drive20 clocked tpHL | 1007 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast5 clocked tpLH | 948.1 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast5 clocked tpHL | 954.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast20 clocked tpLH | 997.2 ps | at most 500 ps |
| cm_fixed_en | ff_hot | fast20 clocked tpHL | 1001 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow5 clocked tpLH | 983.8 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow5 clocked tpHL | 989.7 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow20 clocked tpLH | 1033 ps | at most 500 ps |
| cm_fixed_en | ff_hot | slow20 clocked tpHL | 1036 ps | at most 500 ps |
| cm_fixed_en | ff_hot | settled tpLH change over VDDH +-0.1 V | 3.928 ps | at most 3 ps |
| cm_fixed_en | ff_hot | clocked tpLH change over VDDH +-0.1 V | 3.937 ps | at most 3 ps |
| cm_fixed_en | ff_hot | tpLH spread over the history | 215.4 ps | at most 10 ps |
| cm_fixed_en | ff_hot | tpHL spread over the history | 199 ps | at most 10 ps |
| cm_fixed_en | ff_hot | load1 time constant | 1084 ps | at most 280 ps |
| cm_fixed_en | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_low_cold | drive5 settled tpLH | 749.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive5 settled tpHL | 747.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive20 settled tpLH | 781.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive20 settled tpHL | 778.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast5 settled tpLH | 741.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast5 settled tpHL | 742.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast20 settled tpLH | 773.6 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast20 settled tpHL | 774.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow5 settled tpLH | 786.7 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow5 settled tpHL | 786 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow20 settled tpLH | 818.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow20 settled tpHL | 817.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive5 clocked tpLH | 748.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive5 clocked tpHL | 746.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive20 clocked tpLH | 780.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | drive20 clocked tpHL | 777.8 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast5 clocked tpLH | 741 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast5 clocked tpHL | 742.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast20 clocked tpLH | 773 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | fast20 clocked tpHL | 774.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow5 clocked tpLH | 786.4 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow5 clocked tpHL | 784.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow20 clocked tpLH | 818.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | slow20 clocked tpHL | 816.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 4.696 ps | at most 3 ps |
| cm_fixed_en | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 4.816 ps | at most 3 ps |
| cm_fixed_en | ff_low_cold | tpLH spread over the history | 138.5 ps | at most 10 ps |
| cm_fixed_en | ff_low_cold | tpHL spread over the history | 130.1 ps | at most 10 ps |
| cm_fixed_en | ff_low_cold | swing | 0.9057 V | at least 1.05 V |
| cm_fixed_en | ff_low_cold | load1 time constant | 859.6 ps | at most 280 ps |
| cm_fixed_en | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | ff_low_hot | drive5 settled tpLH | 962.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive5 settled tpHL | 962.6 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive20 settled tpLH | 1015 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive20 settled tpHL | 1012 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast5 settled tpLH | 954.7 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast5 settled tpHL | 956.6 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast20 settled tpLH | 1007 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast20 settled tpHL | 1006 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow5 settled tpLH | 990.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow5 settled tpHL | 991.5 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow20 settled tpLH | 1043 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow20 settled tpHL | 1041 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive5 clocked tpLH | 961.9 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive5 clocked tpHL | 962.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive20 clocked tpLH | 1014 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | drive20 clocked tpHL | 1011 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast5 clocked tpLH | 954.3 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast5 clocked tpHL | 956.2 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast20 clocked tpLH | 1006 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | fast20 clocked tpHL | 1005 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow5 clocked tpLH | 990 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow5 clocked tpHL | 991.1 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow20 clocked tpLH | 1042 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | slow20 clocked tpHL | 1041 ps | at most 500 ps |
| cm_fixed_en | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 8.514 ps | at most 3 ps |
| cm_fixed_en | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 5.54 ps | at most 3 ps |
| cm_fixed_en | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 8.589 ps | at most 3 ps |
| cm_fixed_en | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 5.603 ps | at most 3 ps |
| cm_fixed_en | ff_low_hot | tpLH spread over the history | 205.5 ps | at most 10 ps |
| cm_fixed_en | ff_low_hot | tpHL spread over the history | 186.3 ps | at most 10 ps |
| cm_fixed_en | ff_low_hot | load1 time constant | 1040 ps | at most 280 ps |
| cm_fixed_en | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | sf | drive5 settled tpLH | 1164 ps | at most 500 ps |
| cm_fixed_en | sf | drive5 settled tpHL | 1155 ps | at most 500 ps |
| cm_fixed_en | sf | drive20 settled tpLH | 1205 ps | at most 500 ps |
| cm_fixed_en | sf | drive20 settled tpHL | 1197 ps | at most 500 ps |
| cm_fixed_en | sf | fast5 settled tpLH | 1151 ps | at most 500 ps |
| cm_fixed_en | sf | fast5 settled tpHL | 1144 ps | at most 500 ps |
| cm_fixed_en | sf | fast20 settled tpLH | 1192 ps | at most 500 ps |
| cm_fixed_en | sf | fast20 settled tpHL | 1186 ps | at most 500 ps |
| cm_fixed_en | sf | slow5 settled tpLH | 1213 ps | at most 500 ps |
| cm_fixed_en | sf | slow5 settled tpHL | 1213 ps | at most 500 ps |
| cm_fixed_en | sf | slow20 settled tpLH | 1253 ps | at most 500 ps |
| cm_fixed_en | sf | slow20 settled tpHL | 1255 ps | at most 500 ps |
| cm_fixed_en | sf | drive5 clocked tpLH | 1161 ps | at most 500 ps |
| cm_fixed_en | sf | drive5 clocked tpHL | 1151 ps | at most 500 ps |
| cm_fixed_en | sf | drive20 clocked tpLH | 1202 ps | at most 500 ps |
| cm_fixed_en | sf | drive20 clocked tpHL | 1193 ps | at most 500 ps |
| cm_fixed_en | sf | fast5 clocked tpLH | 1148 ps | at most 500 ps |
| cm_fixed_en | sf | fast5 clocked tpHL | 1140 ps | at most 500 ps |
| cm_fixed_en | sf | fast20 clocked tpLH | 1189 ps | at most 500 ps |
| cm_fixed_en | sf | fast20 clocked tpHL | 1183 ps | at most 500 ps |
| cm_fixed_en | sf | slow5 clocked tpLH | 1210 ps | at most 500 ps |
| cm_fixed_en | sf | slow5 clocked tpHL | 1210 ps | at most 500 ps |
| cm_fixed_en | sf | slow20 clocked tpLH | 1250 ps | at most 500 ps |
| cm_fixed_en | sf | slow20 clocked tpHL | 1252 ps | at most 500 ps |
| cm_fixed_en | sf | distortion 500 MHz | 1.054 % | at most 1 % |
| cm_fixed_en | sf | tpLH spread over the history | 228.4 ps | at most 10 ps |
| cm_fixed_en | sf | tpHL spread over the history | 228.8 ps | at most 10 ps |
| cm_fixed_en | sf | swing | 0.9228 V | at least 1.05 V |
| cm_fixed_en | sf | load1 time constant | 1512 ps | at most 280 ps |
| cm_fixed_en | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | fs | drive5 settled tpLH | 1151 ps | at most 500 ps |
| cm_fixed_en | fs | drive5 settled tpHL | 1156 ps | at most 500 ps |
| cm_fixed_en | fs | drive20 settled tpLH | 1191 ps | at most 500 ps |
| cm_fixed_en | fs | drive20 settled tpHL | 1195 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 settled tpLH | 1133 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 settled tpHL | 1147 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 settled \|tpLH - tpHL\| | 14.03 ps | at most 10 ps |
| cm_fixed_en | fs | fast20 settled tpLH | 1174 ps | at most 500 ps |
| cm_fixed_en | fs | fast20 settled tpHL | 1186 ps | at most 500 ps |
| cm_fixed_en | fs | fast20 settled \|tpLH - tpHL\| | 11.97 ps | at most 10 ps |
| cm_fixed_en | fs | slow5 settled tpLH | 1197 ps | at most 500 ps |
| cm_fixed_en | fs | slow5 settled tpHL | 1212 ps | at most 500 ps |
| cm_fixed_en | fs | slow5 settled \|tpLH - tpHL\| | 14.21 ps | at most 10 ps |
| cm_fixed_en | fs | slow20 settled tpLH | 1238 ps | at most 500 ps |
| cm_fixed_en | fs | slow20 settled tpHL | 1251 ps | at most 500 ps |
| cm_fixed_en | fs | slow20 settled \|tpLH - tpHL\| | 12.27 ps | at most 10 ps |
| cm_fixed_en | fs | drive5 clocked tpLH | 1147 ps | at most 500 ps |
| cm_fixed_en | fs | drive5 clocked tpHL | 1151 ps | at most 500 ps |
| cm_fixed_en | fs | drive20 clocked tpLH | 1188 ps | at most 500 ps |
| cm_fixed_en | fs | drive20 clocked tpHL | 1190 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 clocked tpLH | 1130 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 clocked tpHL | 1143 ps | at most 500 ps |
| cm_fixed_en | fs | fast5 clocked \|tpLH - tpHL\| | 13.07 ps | at most 10 ps |
| cm_fixed_en | fs | fast20 clocked tpLH | 1170 ps | at most 500 ps |
| cm_fixed_en | fs | fast20 clocked tpHL | 1182 ps | at most 500 ps |
| cm_fixed_en | fs | fast20 clocked \|tpLH - tpHL\| | 11.19 ps | at most 10 ps |
| cm_fixed_en | fs | slow5 clocked tpLH | 1194 ps | at most 500 ps |
| cm_fixed_en | fs | slow5 clocked tpHL | 1207 ps | at most 500 ps |
| cm_fixed_en | fs | slow5 clocked \|tpLH - tpHL\| | 12.98 ps | at most 10 ps |
| cm_fixed_en | fs | slow20 clocked tpLH | 1235 ps | at most 500 ps |
| cm_fixed_en | fs | slow20 clocked tpHL | 1246 ps | at most 500 ps |
| cm_fixed_en | fs | slow20 clocked \|tpLH - tpHL\| | 10.81 ps | at most 10 ps |
| cm_fixed_en | fs | tpLH spread over the history | 262.7 ps | at most 10 ps |
| cm_fixed_en | fs | tpHL spread over the history | 254.1 ps | at most 10 ps |
| cm_fixed_en | fs | swing | 1.014 V | at least 1.05 V |
| cm_fixed_en | fs | load1 time constant | 1621 ps | at most 280 ps |
| cm_fixed_en | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_fixed_en | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_ratio | tt | drive5 settled tpLH | 1096 ps | at most 500 ps |
| cm_ratio | tt | drive5 settled tpHL | 1094 ps | at most 500 ps |
| cm_ratio | tt | drive20 settled tpLH | 1136 ps | at most 500 ps |
| cm_ratio | tt | drive20 settled tpHL | 1134 ps | at most 500 ps |
| cm_ratio | tt | fast5 settled tpLH | 1080 ps | at most 500 ps |
| cm_ratio | tt | fast5 settled tpHL | 1084 ps | at most 500 ps |
| cm_ratio | tt | fast20 settled tpLH | 1120 ps | at most 500 ps |
| cm_ratio | tt | fast20 settled tpHL | 1124 ps | at most 500 ps |
| cm_ratio | tt | slow5 settled tpLH | 1143 ps | at most 500 ps |
| cm_ratio | tt | slow5 settled tpHL | 1147 ps | at most 500 ps |
| cm_ratio | tt | slow20 settled tpLH | 1182 ps | at most 500 ps |
| cm_ratio | tt | slow20 settled tpHL | 1187 ps | at most 500 ps |
| cm_ratio | tt | drive5 clocked tpLH | 1090 ps | at most 500 ps |
| cm_ratio | tt | drive5 clocked tpHL | 1087 ps | at most 500 ps |
| cm_ratio | tt | drive20 clocked tpLH | 1130 ps | at most 500 ps |
| cm_ratio | tt | drive20 clocked tpHL | 1127 ps | at most 500 ps |
| cm_ratio | tt | fast5 clocked tpLH | 1075 ps | at most 500 ps |
| cm_ratio | tt | fast5 clocked tpHL | 1078 ps | at most 500 ps |
| cm_ratio | tt | fast20 clocked tpLH | 1115 ps | at most 500 ps |
| cm_ratio | tt | fast20 clocked tpHL | 1118 ps | at most 500 ps |
| cm_ratio | tt | slow5 clocked tpLH | 1137 ps | at most 500 ps |
| cm_ratio | tt | slow5 clocked tpHL | 1141 ps | at most 500 ps |
| cm_ratio | tt | slow20 clocked tpLH | 1177 ps | at most 500 ps |
| cm_ratio | tt | slow20 clocked tpHL | 1181 ps | at most 500 ps |
| cm_ratio | tt | settled tpLH change over VDDH +-0.1 V | 3.501 ps | at most 3 ps |
| cm_ratio | tt | clocked tpLH change over VDDH +-0.1 V | 3.63 ps | at most 3 ps |
| cm_ratio | tt | tpLH spread over the history | 329.3 ps | at most 10 ps |
| cm_ratio | tt | tpHL spread over the history | 326.7 ps | at most 10 ps |
| cm_ratio | tt | load1 time constant | 1788 ps | at most 280 ps |
| cm_ratio | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_ratio | tt | X, VDDH ramp, 100 us, VDD off | 36.05 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_hot | drive5 settled tpLH | 1746 ps | at most 500 ps |
| cm_ratio | ss_hot | drive5 settled tpHL | 1739 ps | at most 500 ps |
| cm_ratio | ss_hot | drive20 settled tpLH | 1807 ps | at most 500 ps |
| cm_ratio | ss_hot | drive20 settled tpHL | 1801 ps | at most 500 ps |
| cm_ratio | ss_hot | fast5 settled tpLH | 1717 ps | at most 500 ps |
| cm_ratio | ss_hot | fast5 settled tpHL | 1719 ps | at most 500 ps |
| cm_ratio | ss_hot | fast20 settled tpLH | 1778 ps | at most 500 ps |
| cm_ratio | ss_hot | fast20 settled tpHL | 1781 ps | at most 500 ps |
| cm_ratio | ss_hot | slow5 settled tpLH | 1789 ps | at most 500 ps |
| cm_ratio | ss_hot | slow5 settled tpHL | 1792 ps | at most 500 ps |
| cm_ratio | ss_hot | slow20 settled tpLH | 1849 ps | at most 500 ps |
| cm_ratio | ss_hot | slow20 settled tpHL | 1854 ps | at most 500 ps |
| cm_ratio | ss_hot | drive5 clocked tpLH | 1732 ps | at most 500 ps |
| cm_ratio | ss_hot | drive5 clocked tpHL | 1723 ps | at most 500 ps |
| cm_ratio | ss_hot | drive20 clocked tpLH | 1793 ps | at most 500 ps |
| cm_ratio | ss_hot | drive20 clocked tpHL | 1785 ps | at most 500 ps |
| cm_ratio | ss_hot | fast5 clocked tpLH | 1704 ps | at most 500 ps |
| cm_ratio | ss_hot | fast5 clocked tpHL | 1704 ps | at most 500 ps |
| cm_ratio | ss_hot | fast20 clocked tpLH | 1764 ps | at most 500 ps |
| cm_ratio | ss_hot | fast20 clocked tpHL | 1766 ps | at most 500 ps |
| cm_ratio | ss_hot | slow5 clocked tpLH | 1775 ps | at most 500 ps |
| cm_ratio | ss_hot | slow5 clocked tpHL | 1777 ps | at most 500 ps |
| cm_ratio | ss_hot | slow20 clocked tpLH | 1836 ps | at most 500 ps |
| cm_ratio | ss_hot | slow20 clocked tpHL | 1839 ps | at most 500 ps |
| cm_ratio | ss_hot | settled tpLH change over VDDH +-0.1 V | 8.858 ps | at most 3 ps |
| cm_ratio | ss_hot | settled tpHL change over VDDH +-0.1 V | 3.77 ps | at most 3 ps |
| cm_ratio | ss_hot | clocked tpLH change over VDDH +-0.1 V | 9.53 ps | at most 3 ps |
| cm_ratio | ss_hot | clocked tpHL change over VDDH +-0.1 V | 4.372 ps | at most 3 ps |
| cm_ratio | ss_hot | least pulse width from a settled state | 1075 ps | at most 1000 ps |
| cm_ratio | ss_hot | least pulse width inside a clock | 1075 ps | at most 1000 ps |
| cm_ratio | ss_hot | load1 time constant | 2201 ps | at most 280 ps |
| cm_ratio | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.87 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold | drive5 settled tpLH | 1577 ps | at most 500 ps |
| cm_ratio | ss_cold | drive5 settled tpHL | 1585 ps | at most 500 ps |
| cm_ratio | ss_cold | drive20 settled tpLH | 1615 ps | at most 500 ps |
| cm_ratio | ss_cold | drive20 settled tpHL | 1625 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 settled tpLH | 1540 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 settled tpHL | 1561 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 settled \|tpLH - tpHL\| | 21.17 ps | at most 10 ps |
| cm_ratio | ss_cold | fast20 settled tpLH | 1579 ps | at most 500 ps |
| cm_ratio | ss_cold | fast20 settled tpHL | 1601 ps | at most 500 ps |
| cm_ratio | ss_cold | fast20 settled \|tpLH - tpHL\| | 22.8 ps | at most 10 ps |
| cm_ratio | ss_cold | slow5 settled tpLH | 1630 ps | at most 500 ps |
| cm_ratio | ss_cold | slow5 settled tpHL | 1652 ps | at most 500 ps |
| cm_ratio | ss_cold | slow5 settled \|tpLH - tpHL\| | 21.79 ps | at most 10 ps |
| cm_ratio | ss_cold | slow20 settled tpLH | 1669 ps | at most 500 ps |
| cm_ratio | ss_cold | slow20 settled tpHL | 1692 ps | at most 500 ps |
| cm_ratio | ss_cold | slow20 settled \|tpLH - tpHL\| | 23.41 ps | at most 10 ps |
| cm_ratio | ss_cold | drive5 clocked tpLH | 1560 ps | at most 500 ps |
| cm_ratio | ss_cold | drive5 clocked tpHL | 1566 ps | at most 500 ps |
| cm_ratio | ss_cold | drive20 clocked tpLH | 1598 ps | at most 500 ps |
| cm_ratio | ss_cold | drive20 clocked tpHL | 1606 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 clocked tpLH | 1525 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 clocked tpHL | 1545 ps | at most 500 ps |
| cm_ratio | ss_cold | fast5 clocked \|tpLH - tpHL\| | 19.38 ps | at most 10 ps |
| cm_ratio | ss_cold | fast20 clocked tpLH | 1564 ps | at most 500 ps |
| cm_ratio | ss_cold | fast20 clocked tpHL | 1585 ps | at most 500 ps |
| cm_ratio | ss_cold | fast20 clocked \|tpLH - tpHL\| | 20.98 ps | at most 10 ps |
| cm_ratio | ss_cold | slow5 clocked tpLH | 1616 ps | at most 500 ps |
| cm_ratio | ss_cold | slow5 clocked tpHL | 1635 ps | at most 500 ps |
| cm_ratio | ss_cold | slow5 clocked \|tpLH - tpHL\| | 19.44 ps | at most 10 ps |
| cm_ratio | ss_cold | slow20 clocked tpLH | 1655 ps | at most 500 ps |
| cm_ratio | ss_cold | slow20 clocked tpHL | 1676 ps | at most 500 ps |
| cm_ratio | ss_cold | slow20 clocked \|tpLH - tpHL\| | 21.05 ps | at most 10 ps |
| cm_ratio | ss_cold | distortion 500 MHz | 1.044 % | at most 1 % |
| cm_ratio | ss_cold | clocked tpLH change over VDDH +-0.1 V | 3.568 ps | at most 3 ps |
| cm_ratio | ss_cold | tpLH spread over the history | 426.3 ps | at most 10 ps |
| cm_ratio | ss_cold | tpHL spread over the history | 427 ps | at most 10 ps |
| cm_ratio | ss_cold | swing | 1.01 V | at least 1.05 V |
| cm_ratio | ss_cold | least tail current while switching | 64.88 % | at least 70 % |
| cm_ratio | ss_cold | load1 time constant | 2183 ps | at most 280 ps |
| cm_ratio | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold_hv | drive5 settled tpLH | 1575 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive5 settled tpHL | 1588 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 12.6 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | drive20 settled tpLH | 1612 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive20 settled tpHL | 1627 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 14.29 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | fast5 settled tpLH | 1538 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast5 settled tpHL | 1564 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 26.07 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | fast20 settled tpLH | 1575 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 settled tpHL | 1603 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 27.41 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | slow5 settled tpLH | 1629 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow5 settled tpHL | 1655 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 26.71 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | slow20 settled tpLH | 1666 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 settled tpHL | 1694 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 28 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | drive5 clocked tpLH | 1557 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive5 clocked tpHL | 1569 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 11.21 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | drive20 clocked tpLH | 1594 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive20 clocked tpHL | 1607 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 12.88 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | fast5 clocked tpLH | 1523 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast5 clocked tpHL | 1547 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 24.32 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | fast20 clocked tpLH | 1560 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 clocked tpHL | 1586 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 25.43 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | slow5 clocked tpLH | 1614 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow5 clocked tpHL | 1638 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 24.54 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | slow20 clocked tpLH | 1651 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 clocked tpHL | 1677 ps | at most 500 ps |
| cm_ratio | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 25.59 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | distortion 500 MHz | 1.589 % | at most 1 % |
| cm_ratio | ss_cold_hv | distortion 100 MHz | 0.2785 % | at most 0.2 % |
| cm_ratio | ss_cold_hv | tpLH spread over the history | 431.1 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | tpHL spread over the history | 432.9 ps | at most 10 ps |
| cm_ratio | ss_cold_hv | least pulse width from a settled state | 1002 ps | at most 1000 ps |
| cm_ratio | ss_cold_hv | swing | 1.009 V | at least 1.05 V |
| cm_ratio | ss_cold_hv | least tail current while switching | 63.75 % | at least 70 % |
| cm_ratio | ss_cold_hv | load1 time constant | 2252 ps | at most 280 ps |
| cm_ratio | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.22 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_cold | drive5 settled tpLH | 703.2 ps | at most 500 ps |
| cm_ratio | ff_cold | drive5 settled tpHL | 704.6 ps | at most 500 ps |
| cm_ratio | ff_cold | drive20 settled tpLH | 732.6 ps | at most 500 ps |
| cm_ratio | ff_cold | drive20 settled tpHL | 734.2 ps | at most 500 ps |
| cm_ratio | ff_cold | fast5 settled tpLH | 695.6 ps | at most 500 ps |
| cm_ratio | ff_cold | fast5 settled tpHL | 699.7 ps | at most 500 ps |
| cm_ratio | ff_cold | fast20 settled tpLH | 725.1 ps | at most 500 ps |
| cm_ratio | ff_cold | fast20 settled tpHL | 729.8 ps | at most 500 ps |
| cm_ratio | ff_cold | slow5 settled tpLH | 740.7 ps | at most 500 ps |
| cm_ratio | ff_cold | slow5 settled tpHL | 743.6 ps | at most 500 ps |
| cm_ratio | ff_cold | slow20 settled tpLH | 770 ps | at most 500 ps |
| cm_ratio | ff_cold | slow20 settled tpHL | 773.1 ps | at most 500 ps |
| cm_ratio | ff_cold | drive5 clocked tpLH | 702.1 ps | at most 500 ps |
| cm_ratio | ff_cold | drive5 clocked tpHL | 703.1 ps | at most 500 ps |
| cm_ratio | ff_cold | drive20 clocked tpLH | 731.4 ps | at most 500 ps |
| cm_ratio | ff_cold | drive20 clocked tpHL | 732.6 ps | at most 500 ps |
| cm_ratio | ff_cold | fast5 clocked tpLH | 694.6 ps | at most 500 ps |
| cm_ratio | ff_cold | fast5 clocked tpHL | 698.6 ps | at most 500 ps |
| cm_ratio | ff_cold | fast20 clocked tpLH | 724 ps | at most 500 ps |
| cm_ratio | ff_cold | fast20 clocked tpHL | 728.5 ps | at most 500 ps |
| cm_ratio | ff_cold | slow5 clocked tpLH | 739.7 ps | at most 500 ps |
| cm_ratio | ff_cold | slow5 clocked tpHL | 742 ps | at most 500 ps |
| cm_ratio | ff_cold | slow20 clocked tpLH | 769.1 ps | at most 500 ps |
| cm_ratio | ff_cold | slow20 clocked tpHL | 771.5 ps | at most 500 ps |
| cm_ratio | ff_cold | tpLH spread over the history | 205.6 ps | at most 10 ps |
| cm_ratio | ff_cold | tpHL spread over the history | 196.9 ps | at most 10 ps |
| cm_ratio | ff_cold | swing | 1.047 V | at least 1.05 V |
| cm_ratio | ff_cold | load1 time constant | 1140 ps | at most 280 ps |
| cm_ratio | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_hot | drive5 settled tpLH | 898.9 ps | at most 500 ps |
| cm_ratio | ff_hot | drive5 settled tpHL | 907.7 ps | at most 500 ps |
| cm_ratio | ff_hot | drive20 settled tpLH | 947 ps | at most 500 ps |
| cm_ratio | ff_hot | drive20 settled tpHL | 953.5 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 settled tpLH | 891.4 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 settled tpHL | 901.6 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 settled \|tpLH - tpHL\| | 10.24 ps | at most 10 ps |
| cm_ratio | ff_hot | fast20 settled tpLH | 939.4 ps | at most 500 ps |
| cm_ratio | ff_hot | fast20 settled tpHL | 947.4 ps | at most 500 ps |
| cm_ratio | ff_hot | slow5 settled tpLH | 927.1 ps | at most 500 ps |
| cm_ratio | ff_hot | slow5 settled tpHL | 936.8 ps | at most 500 ps |
| cm_ratio | ff_hot | slow20 settled tpLH | 975.3 ps | at most 500 ps |
| cm_ratio | ff_hot | slow20 settled tpHL | 982.8 ps | at most 500 ps |
| cm_ratio | ff_hot | drive5 clocked tpLH | 897.6 ps | at most 500 ps |
| cm_ratio | ff_hot | drive5 clocked tpHL | 906.5 ps | at most 500 ps |
| cm_ratio | ff_hot | drive20 clocked tpLH | 945.6 ps | at most 500 ps |
| cm_ratio | ff_hot | drive20 clocked tpHL | 952.3 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 clocked tpLH | 890.1 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 clocked tpHL | 900.5 ps | at most 500 ps |
| cm_ratio | ff_hot | fast5 clocked \|tpLH - tpHL\| | 10.4 ps | at most 10 ps |
| cm_ratio | ff_hot | fast20 clocked tpLH | 938 ps | at most 500 ps |
| cm_ratio | ff_hot | fast20 clocked tpHL | 946.2 ps | at most 500 ps |
| cm_ratio | ff_hot | slow5 clocked tpLH | 925.9 ps | at most 500 ps |
| cm_ratio | ff_hot | slow5 clocked tpHL | 935.6 ps | at most 500 ps |
| cm_ratio | ff_hot | slow20 clocked tpLH | 974 ps | at most 500 ps |
| cm_ratio | ff_hot | slow20 clocked tpHL | 981.5 ps | at most 500 ps |
| cm_ratio | ff_hot | distortion 500 MHz | 2.868 % | at most 1 % |
| cm_ratio | ff_hot | settled tpLH change over VDDH +-0.1 V | 6.405 ps | at most 3 ps |
| cm_ratio | ff_hot | settled tpHL change over VDDH +-0.1 V | 5.573 ps | at most 3 ps |
| cm_ratio | ff_hot | clocked tpLH change over VDDH +-0.1 V | 6.438 ps | at most 3 ps |
| cm_ratio | ff_hot | clocked tpHL change over VDDH +-0.1 V | 5.639 ps | at most 3 ps |
| cm_ratio | ff_hot | tpLH spread over the history | 309.1 ps | at most 10 ps |
| cm_ratio | ff_hot | tpHL spread over the history | 278.1 ps | at most 10 ps |
| cm_ratio | ff_hot | load1 time constant | 1317 ps | at most 280 ps |
| cm_ratio | ff_hot | X, VDDH ramp, 1 us, VDD off | 45.78 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_low_cold | drive5 settled tpLH | 707.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive5 settled tpHL | 704.2 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive20 settled tpLH | 738.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive20 settled tpHL | 735.3 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast5 settled tpLH | 699.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast5 settled tpHL | 699.5 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast20 settled tpLH | 731.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast20 settled tpHL | 731.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow5 settled tpLH | 744.7 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow5 settled tpHL | 742.8 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow20 settled tpLH | 776.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow20 settled tpHL | 773.9 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive5 clocked tpLH | 706.1 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive5 clocked tpHL | 702.7 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive20 clocked tpLH | 737.6 ps | at most 500 ps |
| cm_ratio | ff_low_cold | drive20 clocked tpHL | 733.7 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast5 clocked tpLH | 698.7 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast5 clocked tpHL | 698.4 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast20 clocked tpLH | 730.2 ps | at most 500 ps |
| cm_ratio | ff_low_cold | fast20 clocked tpHL | 729.9 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow5 clocked tpLH | 744 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow5 clocked tpHL | 741.5 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow20 clocked tpLH | 775.4 ps | at most 500 ps |
| cm_ratio | ff_low_cold | slow20 clocked tpHL | 772.5 ps | at most 500 ps |
| cm_ratio | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 6.514 ps | at most 3 ps |
| cm_ratio | ff_low_cold | settled tpHL change over VDDH +-0.1 V | 3.265 ps | at most 3 ps |
| cm_ratio | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 6.815 ps | at most 3 ps |
| cm_ratio | ff_low_cold | clocked tpHL change over VDDH +-0.1 V | 3.388 ps | at most 3 ps |
| cm_ratio | ff_low_cold | tpLH spread over the history | 197 ps | at most 10 ps |
| cm_ratio | ff_low_cold | tpHL spread over the history | 182.6 ps | at most 10 ps |
| cm_ratio | ff_low_cold | swing | 1.048 V | at least 1.05 V |
| cm_ratio | ff_low_cold | load1 time constant | 1024 ps | at most 280 ps |
| cm_ratio | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_ratio | ff_low_hot | drive5 settled tpLH | 907.6 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive5 settled tpHL | 915.4 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive20 settled tpLH | 959.1 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive20 settled tpHL | 964.8 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast5 settled tpLH | 899.9 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast5 settled tpHL | 909.2 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast20 settled tpLH | 951.5 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast20 settled tpHL | 958.6 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow5 settled tpLH | 936 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow5 settled tpHL | 944.7 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow20 settled tpLH | 987.4 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow20 settled tpHL | 994 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive5 clocked tpLH | 906.4 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive5 clocked tpHL | 914.5 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive20 clocked tpLH | 958 ps | at most 500 ps |
| cm_ratio | ff_low_hot | drive20 clocked tpHL | 963.9 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast5 clocked tpLH | 898.7 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast5 clocked tpHL | 908.3 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast20 clocked tpLH | 950.3 ps | at most 500 ps |
| cm_ratio | ff_low_hot | fast20 clocked tpHL | 957.8 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow5 clocked tpLH | 934.8 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow5 clocked tpHL | 943.7 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow20 clocked tpLH | 986.3 ps | at most 500 ps |
| cm_ratio | ff_low_hot | slow20 clocked tpHL | 993 ps | at most 500 ps |
| cm_ratio | ff_low_hot | distortion 500 MHz | 3.005 % | at most 1 % |
| cm_ratio | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 9.989 ps | at most 3 ps |
| cm_ratio | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 9.443 ps | at most 3 ps |
| cm_ratio | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 10.14 ps | at most 3 ps |
| cm_ratio | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 9.799 ps | at most 3 ps |
| cm_ratio | ff_low_hot | tpLH spread over the history | 308.5 ps | at most 10 ps |
| cm_ratio | ff_low_hot | tpHL spread over the history | 268.8 ps | at most 10 ps |
| cm_ratio | ff_low_hot | cascode VDS - vdss | -0.02966 V | at least 0 V |
| cm_ratio | ff_low_hot | load1 time constant | 1257 ps | at most 280 ps |
| cm_ratio | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 46.29 % of VDDH | at most 10 % of VDDH |
| cm_ratio | sf | drive5 settled tpLH | 1097 ps | at most 500 ps |
| cm_ratio | sf | drive5 settled tpHL | 1087 ps | at most 500 ps |
| cm_ratio | sf | drive20 settled tpLH | 1136 ps | at most 500 ps |
| cm_ratio | sf | drive20 settled tpHL | 1129 ps | at most 500 ps |
| cm_ratio | sf | fast5 settled tpLH | 1083 ps | at most 500 ps |
| cm_ratio | sf | fast5 settled tpHL | 1076 ps | at most 500 ps |
| cm_ratio | sf | fast20 settled tpLH | 1123 ps | at most 500 ps |
| cm_ratio | sf | fast20 settled tpHL | 1118 ps | at most 500 ps |
| cm_ratio | sf | slow5 settled tpLH | 1145 ps | at most 500 ps |
| cm_ratio | sf | slow5 settled tpHL | 1145 ps | at most 500 ps |
| cm_ratio | sf | slow20 settled tpLH | 1184 ps | at most 500 ps |
| cm_ratio | sf | slow20 settled tpHL | 1187 ps | at most 500 ps |
| cm_ratio | sf | drive5 clocked tpLH | 1091 ps | at most 500 ps |
| cm_ratio | sf | drive5 clocked tpHL | 1081 ps | at most 500 ps |
| cm_ratio | sf | drive5 clocked \|tpLH - tpHL\| | 10.35 ps | at most 10 ps |
| cm_ratio | sf | drive20 clocked tpLH | 1131 ps | at most 500 ps |
| cm_ratio | sf | drive20 clocked tpHL | 1123 ps | at most 500 ps |
| cm_ratio | sf | fast5 clocked tpLH | 1078 ps | at most 500 ps |
| cm_ratio | sf | fast5 clocked tpHL | 1070 ps | at most 500 ps |
| cm_ratio | sf | fast20 clocked tpLH | 1118 ps | at most 500 ps |
| cm_ratio | sf | fast20 clocked tpHL | 1112 ps | at most 500 ps |
| cm_ratio | sf | slow5 clocked tpLH | 1140 ps | at most 500 ps |
| cm_ratio | sf | slow5 clocked tpHL | 1139 ps | at most 500 ps |
| cm_ratio | sf | slow20 clocked tpLH | 1180 ps | at most 500 ps |
| cm_ratio | sf | slow20 clocked tpHL | 1181 ps | at most 500 ps |
| cm_ratio | sf | distortion 500 MHz | 1.003 % | at most 1 % |
| cm_ratio | sf | settled tpLH change over VDDH +-0.1 V | 3.56 ps | at most 3 ps |
| cm_ratio | sf | clocked tpLH change over VDDH +-0.1 V | 3.649 ps | at most 3 ps |
| cm_ratio | sf | tpLH spread over the history | 322.3 ps | at most 10 ps |
| cm_ratio | sf | tpHL spread over the history | 326.9 ps | at most 10 ps |
| cm_ratio | sf | load1 time constant | 1742 ps | at most 280 ps |
| cm_ratio | sf | X, VDDH ramp, 1 us, VDD off | 33.87 % of VDDH | at most 10 % of VDDH |
| cm_ratio | sf | X, VDDH ramp, 100 us, VDD off | 37.14 % of VDDH | at most 10 % of VDDH |
| cm_ratio | fs | drive5 settled tpLH | 1080 ps | at most 500 ps |
| cm_ratio | fs | drive5 settled tpHL | 1086 ps | at most 500 ps |
| cm_ratio | fs | drive20 settled tpLH | 1120 ps | at most 500 ps |
| cm_ratio | fs | drive20 settled tpHL | 1124 ps | at most 500 ps |
| cm_ratio | fs | fast5 settled tpLH | 1062 ps | at most 500 ps |
| cm_ratio | fs | fast5 settled tpHL | 1077 ps | at most 500 ps |
| cm_ratio | fs | fast5 settled \|tpLH - tpHL\| | 14.93 ps | at most 10 ps |
| cm_ratio | fs | fast20 settled tpLH | 1102 ps | at most 500 ps |
| cm_ratio | fs | fast20 settled tpHL | 1115 ps | at most 500 ps |
| cm_ratio | fs | fast20 settled \|tpLH - tpHL\| | 13.72 ps | at most 10 ps |
| cm_ratio | fs | slow5 settled tpLH | 1126 ps | at most 500 ps |
| cm_ratio | fs | slow5 settled tpHL | 1141 ps | at most 500 ps |
| cm_ratio | fs | slow5 settled \|tpLH - tpHL\| | 14.78 ps | at most 10 ps |
| cm_ratio | fs | slow20 settled tpLH | 1166 ps | at most 500 ps |
| cm_ratio | fs | slow20 settled tpHL | 1180 ps | at most 500 ps |
| cm_ratio | fs | slow20 settled \|tpLH - tpHL\| | 13.44 ps | at most 10 ps |
| cm_ratio | fs | drive5 clocked tpLH | 1074 ps | at most 500 ps |
| cm_ratio | fs | drive5 clocked tpHL | 1078 ps | at most 500 ps |
| cm_ratio | fs | drive20 clocked tpLH | 1114 ps | at most 500 ps |
| cm_ratio | fs | drive20 clocked tpHL | 1117 ps | at most 500 ps |
| cm_ratio | fs | fast5 clocked tpLH | 1056 ps | at most 500 ps |
| cm_ratio | fs | fast5 clocked tpHL | 1070 ps | at most 500 ps |
| cm_ratio | fs | fast5 clocked \|tpLH - tpHL\| | 13.91 ps | at most 10 ps |
| cm_ratio | fs | fast20 clocked tpLH | 1096 ps | at most 500 ps |
| cm_ratio | fs | fast20 clocked tpHL | 1109 ps | at most 500 ps |
| cm_ratio | fs | fast20 clocked \|tpLH - tpHL\| | 12.58 ps | at most 10 ps |
| cm_ratio | fs | slow5 clocked tpLH | 1121 ps | at most 500 ps |
| cm_ratio | fs | slow5 clocked tpHL | 1134 ps | at most 500 ps |
| cm_ratio | fs | slow5 clocked \|tpLH - tpHL\| | 12.58 ps | at most 10 ps |
| cm_ratio | fs | slow20 clocked tpLH | 1161 ps | at most 500 ps |
| cm_ratio | fs | slow20 clocked tpHL | 1173 ps | at most 500 ps |
| cm_ratio | fs | slow20 clocked \|tpLH - tpHL\| | 11.72 ps | at most 10 ps |
| cm_ratio | fs | settled tpLH change over VDDH +-0.1 V | 3.606 ps | at most 3 ps |
| cm_ratio | fs | clocked tpLH change over VDDH +-0.1 V | 3.795 ps | at most 3 ps |
| cm_ratio | fs | tpLH spread over the history | 339.6 ps | at most 10 ps |
| cm_ratio | fs | tpHL spread over the history | 329.7 ps | at most 10 ps |
| cm_ratio | fs | load1 time constant | 1829 ps | at most 280 ps |
| cm_ratio | fs | X, VDDH ramp, 1 us, VDD off | 34.5 % of VDDH | at most 10 % of VDDH |
| cm_ratio | fs | X, VDDH ramp, 100 us, VDD off | 35.51 % of VDDH | at most 10 % of VDDH |
| cm_flat | tt | drive5 settled tpLH | 1017 ps | at most 500 ps |
| cm_flat | tt | drive5 settled tpHL | 1014 ps | at most 500 ps |
| cm_flat | tt | drive20 settled tpLH | 1057 ps | at most 500 ps |
| cm_flat | tt | drive20 settled tpHL | 1054 ps | at most 500 ps |
| cm_flat | tt | fast5 settled tpLH | 1001 ps | at most 500 ps |
| cm_flat | tt | fast5 settled tpHL | 1004 ps | at most 500 ps |
| cm_flat | tt | fast20 settled tpLH | 1041 ps | at most 500 ps |
| cm_flat | tt | fast20 settled tpHL | 1044 ps | at most 500 ps |
| cm_flat | tt | slow5 settled tpLH | 1064 ps | at most 500 ps |
| cm_flat | tt | slow5 settled tpHL | 1067 ps | at most 500 ps |
| cm_flat | tt | slow20 settled tpLH | 1103 ps | at most 500 ps |
| cm_flat | tt | slow20 settled tpHL | 1108 ps | at most 500 ps |
| cm_flat | tt | drive5 clocked tpLH | 1015 ps | at most 500 ps |
| cm_flat | tt | drive5 clocked tpHL | 1011 ps | at most 500 ps |
| cm_flat | tt | drive20 clocked tpLH | 1055 ps | at most 500 ps |
| cm_flat | tt | drive20 clocked tpHL | 1051 ps | at most 500 ps |
| cm_flat | tt | fast5 clocked tpLH | 999.6 ps | at most 500 ps |
| cm_flat | tt | fast5 clocked tpHL | 1001 ps | at most 500 ps |
| cm_flat | tt | fast20 clocked tpLH | 1039 ps | at most 500 ps |
| cm_flat | tt | fast20 clocked tpHL | 1042 ps | at most 500 ps |
| cm_flat | tt | slow5 clocked tpLH | 1062 ps | at most 500 ps |
| cm_flat | tt | slow5 clocked tpHL | 1065 ps | at most 500 ps |
| cm_flat | tt | slow20 clocked tpLH | 1102 ps | at most 500 ps |
| cm_flat | tt | slow20 clocked tpHL | 1105 ps | at most 500 ps |
| cm_flat | tt | settled tpLH change over VDDH +-0.1 V | 39.83 ps | at most 3 ps |
| cm_flat | tt | settled tpHL change over VDDH +-0.1 V | 37.24 ps | at most 3 ps |
| cm_flat | tt | clocked tpLH change over VDDH +-0.1 V | 39.47 ps | at most 3 ps |
| cm_flat | tt | clocked tpHL change over VDDH +-0.1 V | 36.81 ps | at most 3 ps |
| cm_flat | tt | tpLH spread over the history | 209.7 ps | at most 10 ps |
| cm_flat | tt | tpHL spread over the history | 209.5 ps | at most 10 ps |
| cm_flat | tt | swing | 0.9961 V | at least 1.05 V |
| cm_flat | tt | load1 time constant | 1213 ps | at most 280 ps |
| cm_flat | tt | X, VDDH ramp, 1 us, VDD off | 34.19 % of VDDH | at most 10 % of VDDH |
| cm_flat | tt | X, VDDH ramp, 100 us, VDD off | 36.04 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_hot | drive5 settled tpLH | 1551 ps | at most 500 ps |
| cm_flat | ss_hot | drive5 settled tpHL | 1542 ps | at most 500 ps |
| cm_flat | ss_hot | drive20 settled tpLH | 1612 ps | at most 500 ps |
| cm_flat | ss_hot | drive20 settled tpHL | 1604 ps | at most 500 ps |
| cm_flat | ss_hot | fast5 settled tpLH | 1522 ps | at most 500 ps |
| cm_flat | ss_hot | fast5 settled tpHL | 1522 ps | at most 500 ps |
| cm_flat | ss_hot | fast20 settled tpLH | 1583 ps | at most 500 ps |
| cm_flat | ss_hot | fast20 settled tpHL | 1583 ps | at most 500 ps |
| cm_flat | ss_hot | slow5 settled tpLH | 1594 ps | at most 500 ps |
| cm_flat | ss_hot | slow5 settled tpHL | 1595 ps | at most 500 ps |
| cm_flat | ss_hot | slow20 settled tpLH | 1654 ps | at most 500 ps |
| cm_flat | ss_hot | slow20 settled tpHL | 1657 ps | at most 500 ps |
| cm_flat | ss_hot | drive5 clocked tpLH | 1546 ps | at most 500 ps |
| cm_flat | ss_hot | drive5 clocked tpHL | 1536 ps | at most 500 ps |
| cm_flat | ss_hot | drive5 clocked \|tpLH - tpHL\| | 10.68 ps | at most 10 ps |
| cm_flat | ss_hot | drive20 clocked tpLH | 1607 ps | at most 500 ps |
| cm_flat | ss_hot | drive20 clocked tpHL | 1597 ps | at most 500 ps |
| cm_flat | ss_hot | fast5 clocked tpLH | 1518 ps | at most 500 ps |
| cm_flat | ss_hot | fast5 clocked tpHL | 1516 ps | at most 500 ps |
| cm_flat | ss_hot | fast20 clocked tpLH | 1578 ps | at most 500 ps |
| cm_flat | ss_hot | fast20 clocked tpHL | 1578 ps | at most 500 ps |
| cm_flat | ss_hot | slow5 clocked tpLH | 1590 ps | at most 500 ps |
| cm_flat | ss_hot | slow5 clocked tpHL | 1590 ps | at most 500 ps |
| cm_flat | ss_hot | slow20 clocked tpLH | 1650 ps | at most 500 ps |
| cm_flat | ss_hot | slow20 clocked tpHL | 1651 ps | at most 500 ps |
| cm_flat | ss_hot | settled tpLH change over VDDH +-0.1 V | 62.2 ps | at most 3 ps |
| cm_flat | ss_hot | settled tpHL change over VDDH +-0.1 V | 56.34 ps | at most 3 ps |
| cm_flat | ss_hot | clocked tpLH change over VDDH +-0.1 V | 61.59 ps | at most 3 ps |
| cm_flat | ss_hot | clocked tpHL change over VDDH +-0.1 V | 55.75 ps | at most 3 ps |
| cm_flat | ss_hot | tpLH spread over the history | 279.2 ps | at most 10 ps |
| cm_flat | ss_hot | tpHL spread over the history | 265.9 ps | at most 10 ps |
| cm_flat | ss_hot | swing | 1.048 V | at least 1.05 V |
| cm_flat | ss_hot | tail VDS - vdss | -0.001437 V | at least 0 V |
| cm_flat | ss_hot | least tail current while switching | 65.36 % | at least 70 % |
| cm_flat | ss_hot | load1 time constant | 1566 ps | at most 280 ps |
| cm_flat | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.39 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold | drive5 settled tpLH | 1307 ps | at most 500 ps |
| cm_flat | ss_cold | drive5 settled tpHL | 1314 ps | at most 500 ps |
| cm_flat | ss_cold | drive20 settled tpLH | 1346 ps | at most 500 ps |
| cm_flat | ss_cold | drive20 settled tpHL | 1355 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 settled tpLH | 1271 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 settled tpHL | 1291 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 settled \|tpLH - tpHL\| | 19.77 ps | at most 10 ps |
| cm_flat | ss_cold | fast20 settled tpLH | 1309 ps | at most 500 ps |
| cm_flat | ss_cold | fast20 settled tpHL | 1331 ps | at most 500 ps |
| cm_flat | ss_cold | fast20 settled \|tpLH - tpHL\| | 21.81 ps | at most 10 ps |
| cm_flat | ss_cold | slow5 settled tpLH | 1361 ps | at most 500 ps |
| cm_flat | ss_cold | slow5 settled tpHL | 1381 ps | at most 500 ps |
| cm_flat | ss_cold | slow5 settled \|tpLH - tpHL\| | 20.34 ps | at most 10 ps |
| cm_flat | ss_cold | slow20 settled tpLH | 1399 ps | at most 500 ps |
| cm_flat | ss_cold | slow20 settled tpHL | 1422 ps | at most 500 ps |
| cm_flat | ss_cold | slow20 settled \|tpLH - tpHL\| | 22.38 ps | at most 10 ps |
| cm_flat | ss_cold | drive5 clocked tpLH | 1298 ps | at most 500 ps |
| cm_flat | ss_cold | drive5 clocked tpHL | 1304 ps | at most 500 ps |
| cm_flat | ss_cold | drive20 clocked tpLH | 1337 ps | at most 500 ps |
| cm_flat | ss_cold | drive20 clocked tpHL | 1344 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 clocked tpLH | 1264 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 clocked tpHL | 1282 ps | at most 500 ps |
| cm_flat | ss_cold | fast5 clocked \|tpLH - tpHL\| | 18.15 ps | at most 10 ps |
| cm_flat | ss_cold | fast20 clocked tpLH | 1302 ps | at most 500 ps |
| cm_flat | ss_cold | fast20 clocked tpHL | 1323 ps | at most 500 ps |
| cm_flat | ss_cold | fast20 clocked \|tpLH - tpHL\| | 20.16 ps | at most 10 ps |
| cm_flat | ss_cold | slow5 clocked tpLH | 1355 ps | at most 500 ps |
| cm_flat | ss_cold | slow5 clocked tpHL | 1373 ps | at most 500 ps |
| cm_flat | ss_cold | slow5 clocked \|tpLH - tpHL\| | 18.12 ps | at most 10 ps |
| cm_flat | ss_cold | slow20 clocked tpLH | 1393 ps | at most 500 ps |
| cm_flat | ss_cold | slow20 clocked tpHL | 1413 ps | at most 500 ps |
| cm_flat | ss_cold | slow20 clocked \|tpLH - tpHL\| | 20.15 ps | at most 10 ps |
| cm_flat | ss_cold | settled tpLH change over VDDH +-0.1 V | 52.08 ps | at most 3 ps |
| cm_flat | ss_cold | settled tpHL change over VDDH +-0.1 V | 47.19 ps | at most 3 ps |
| cm_flat | ss_cold | clocked tpLH change over VDDH +-0.1 V | 51.87 ps | at most 3 ps |
| cm_flat | ss_cold | clocked tpHL change over VDDH +-0.1 V | 46.26 ps | at most 3 ps |
| cm_flat | ss_cold | tpLH spread over the history | 208.2 ps | at most 10 ps |
| cm_flat | ss_cold | tpHL spread over the history | 211.7 ps | at most 10 ps |
| cm_flat | ss_cold | swing | 0.916 V | at least 1.05 V |
| cm_flat | ss_cold | least tail current while switching | 57.68 % | at least 70 % |
| cm_flat | ss_cold | load1 time constant | 1428 ps | at most 280 ps |
| cm_flat | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.7 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.3 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold_hv | drive5 settled tpLH | 1242 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive5 settled tpHL | 1255 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 13.8 ps | at most 10 ps |
| cm_flat | ss_cold_hv | drive20 settled tpLH | 1278 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive20 settled tpHL | 1294 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 15.63 ps | at most 10 ps |
| cm_flat | ss_cold_hv | fast5 settled tpLH | 1205 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 settled tpHL | 1232 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 27.07 ps | at most 10 ps |
| cm_flat | ss_cold_hv | fast20 settled tpLH | 1241 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast20 settled tpHL | 1270 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 28.82 ps | at most 10 ps |
| cm_flat | ss_cold_hv | slow5 settled tpLH | 1295 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow5 settled tpHL | 1323 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 27.67 ps | at most 10 ps |
| cm_flat | ss_cold_hv | slow20 settled tpLH | 1332 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow20 settled tpHL | 1361 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 29.46 ps | at most 10 ps |
| cm_flat | ss_cold_hv | drive5 clocked tpLH | 1233 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive5 clocked tpHL | 1245 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 11.78 ps | at most 10 ps |
| cm_flat | ss_cold_hv | drive20 clocked tpLH | 1270 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive20 clocked tpHL | 1284 ps | at most 500 ps |
| cm_flat | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 13.94 ps | at most 10 ps |
| cm_flat | ss_cold_hv | fast5 clocked tpLH | 1199 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 clocked tpHL | 1224 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 24.5 ps | at most 10 ps |
| cm_flat | ss_cold_hv | fast20 clocked tpLH | 1236 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast20 clocked tpHL | 1262 ps | at most 500 ps |
| cm_flat | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 26.5 ps | at most 10 ps |
| cm_flat | ss_cold_hv | slow5 clocked tpLH | 1290 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow5 clocked tpHL | 1314 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 24.56 ps | at most 10 ps |
| cm_flat | ss_cold_hv | slow20 clocked tpLH | 1326 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow20 clocked tpHL | 1353 ps | at most 500 ps |
| cm_flat | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 26.52 ps | at most 10 ps |
| cm_flat | ss_cold_hv | distortion 500 MHz | 1.785 % | at most 1 % |
| cm_flat | ss_cold_hv | distortion 100 MHz | 0.2805 % | at most 0.2 % |
| cm_flat | ss_cold_hv | settled tpLH change over VDDH +-0.1 V | 38.86 ps | at most 3 ps |
| cm_flat | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 34.69 ps | at most 3 ps |
| cm_flat | ss_cold_hv | clocked tpLH change over VDDH +-0.1 V | 38.19 ps | at most 3 ps |
| cm_flat | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 34.87 ps | at most 3 ps |
| cm_flat | ss_cold_hv | tpLH spread over the history | 202.8 ps | at most 10 ps |
| cm_flat | ss_cold_hv | tpHL spread over the history | 210.7 ps | at most 10 ps |
| cm_flat | ss_cold_hv | swing | 0.9138 V | at least 1.05 V |
| cm_flat | ss_cold_hv | least tail current while switching | 52.61 % | at least 70 % |
| cm_flat | ss_cold_hv | load1 time constant | 1237 ps | at most 280 ps |
| cm_flat | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.67 % of VDDH | at most 10 % of VDDH |
| cm_flat | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.19 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_cold | drive5 settled tpLH | 733.7 ps | at most 500 ps |
| cm_flat | ff_cold | drive5 settled tpHL | 734.9 ps | at most 500 ps |
| cm_flat | ff_cold | drive20 settled tpLH | 764.2 ps | at most 500 ps |
| cm_flat | ff_cold | drive20 settled tpHL | 765.3 ps | at most 500 ps |
| cm_flat | ff_cold | fast5 settled tpLH | 726.1 ps | at most 500 ps |
| cm_flat | ff_cold | fast5 settled tpHL | 731.1 ps | at most 500 ps |
| cm_flat | ff_cold | fast20 settled tpLH | 756.5 ps | at most 500 ps |
| cm_flat | ff_cold | fast20 settled tpHL | 760.8 ps | at most 500 ps |
| cm_flat | ff_cold | slow5 settled tpLH | 771.1 ps | at most 500 ps |
| cm_flat | ff_cold | slow5 settled tpHL | 773.6 ps | at most 500 ps |
| cm_flat | ff_cold | slow20 settled tpLH | 801.7 ps | at most 500 ps |
| cm_flat | ff_cold | slow20 settled tpHL | 804.1 ps | at most 500 ps |
| cm_flat | ff_cold | drive5 clocked tpLH | 733 ps | at most 500 ps |
| cm_flat | ff_cold | drive5 clocked tpHL | 733.7 ps | at most 500 ps |
| cm_flat | ff_cold | drive20 clocked tpLH | 763.6 ps | at most 500 ps |
| cm_flat | ff_cold | drive20 clocked tpHL | 764.2 ps | at most 500 ps |
| cm_flat | ff_cold | fast5 clocked tpLH | 725.6 ps | at most 500 ps |
| cm_flat | ff_cold | fast5 clocked tpHL | 730.3 ps | at most 500 ps |
| cm_flat | ff_cold | fast20 clocked tpLH | 756 ps | at most 500 ps |
| cm_flat | ff_cold | fast20 clocked tpHL | 760.1 ps | at most 500 ps |
| cm_flat | ff_cold | slow5 clocked tpLH | 770.7 ps | at most 500 ps |
| cm_flat | ff_cold | slow5 clocked tpHL | 772.6 ps | at most 500 ps |
| cm_flat | ff_cold | slow20 clocked tpLH | 801.3 ps | at most 500 ps |
| cm_flat | ff_cold | slow20 clocked tpHL | 803.1 ps | at most 500 ps |
| cm_flat | ff_cold | settled tpLH change over VDDH +-0.1 V | 30.46 ps | at most 3 ps |
| cm_flat | ff_cold | settled tpHL change over VDDH +-0.1 V | 28.16 ps | at most 3 ps |
| cm_flat | ff_cold | clocked tpLH change over VDDH +-0.1 V | 30.28 ps | at most 3 ps |
| cm_flat | ff_cold | clocked tpHL change over VDDH +-0.1 V | 28.03 ps | at most 3 ps |
| cm_flat | ff_cold | tpLH spread over the history | 147.8 ps | at most 10 ps |
| cm_flat | ff_cold | tpHL spread over the history | 141.3 ps | at most 10 ps |
| cm_flat | ff_cold | swing | 0.9085 V | at least 1.05 V |
| cm_flat | ff_cold | load1 time constant | 918.9 ps | at most 280 ps |
| cm_flat | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.94 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_hot | drive5 settled tpLH | 942.7 ps | at most 500 ps |
| cm_flat | ff_hot | drive5 settled tpHL | 947.8 ps | at most 500 ps |
| cm_flat | ff_hot | drive20 settled tpLH | 991.8 ps | at most 500 ps |
| cm_flat | ff_hot | drive20 settled tpHL | 994 ps | at most 500 ps |
| cm_flat | ff_hot | fast5 settled tpLH | 935.2 ps | at most 500 ps |
| cm_flat | ff_hot | fast5 settled tpHL | 941.7 ps | at most 500 ps |
| cm_flat | ff_hot | fast20 settled tpLH | 984.3 ps | at most 500 ps |
| cm_flat | ff_hot | fast20 settled tpHL | 987.8 ps | at most 500 ps |
| cm_flat | ff_hot | slow5 settled tpLH | 971 ps | at most 500 ps |
| cm_flat | ff_hot | slow5 settled tpHL | 977.3 ps | at most 500 ps |
| cm_flat | ff_hot | slow20 settled tpLH | 1020 ps | at most 500 ps |
| cm_flat | ff_hot | slow20 settled tpHL | 1023 ps | at most 500 ps |
| cm_flat | ff_hot | drive5 clocked tpLH | 942.2 ps | at most 500 ps |
| cm_flat | ff_hot | drive5 clocked tpHL | 947.5 ps | at most 500 ps |
| cm_flat | ff_hot | drive20 clocked tpLH | 991.4 ps | at most 500 ps |
| cm_flat | ff_hot | drive20 clocked tpHL | 993.7 ps | at most 500 ps |
| cm_flat | ff_hot | fast5 clocked tpLH | 934.8 ps | at most 500 ps |
| cm_flat | ff_hot | fast5 clocked tpHL | 941.4 ps | at most 500 ps |
| cm_flat | ff_hot | fast20 clocked tpLH | 983.9 ps | at most 500 ps |
| cm_flat | ff_hot | fast20 clocked tpHL | 987.5 ps | at most 500 ps |
| cm_flat | ff_hot | slow5 clocked tpLH | 970.6 ps | at most 500 ps |
| cm_flat | ff_hot | slow5 clocked tpHL | 976.9 ps | at most 500 ps |
| cm_flat | ff_hot | slow20 clocked tpLH | 1020 ps | at most 500 ps |
| cm_flat | ff_hot | slow20 clocked tpHL | 1023 ps | at most 500 ps |
| cm_flat | ff_hot | distortion 500 MHz | 1.013 % | at most 1 % |
| cm_flat | ff_hot | settled tpLH change over VDDH +-0.1 V | 36.45 ps | at most 3 ps |
| cm_flat | ff_hot | settled tpHL change over VDDH +-0.1 V | 32.95 ps | at most 3 ps |
| cm_flat | ff_hot | clocked tpLH change over VDDH +-0.1 V | 36.31 ps | at most 3 ps |
| cm_flat | ff_hot | clocked tpHL change over VDDH +-0.1 V | 32.85 ps | at most 3 ps |
| cm_flat | ff_hot | tpLH spread over the history | 210.9 ps | at most 10 ps |
| cm_flat | ff_hot | tpHL spread over the history | 194.6 ps | at most 10 ps |
| cm_flat | ff_hot | load1 time constant | 1068 ps | at most 280 ps |
| cm_flat | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.98 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_low_cold | drive5 settled tpLH | 785.6 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive5 settled tpHL | 783.3 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive20 settled tpLH | 817.5 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive20 settled tpHL | 814.7 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast5 settled tpLH | 778 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast5 settled tpHL | 778.6 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast20 settled tpLH | 810 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast20 settled tpHL | 810.5 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow5 settled tpLH | 823 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow5 settled tpHL | 822 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow20 settled tpLH | 854.7 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow20 settled tpHL | 853.4 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive5 clocked tpLH | 784.7 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive5 clocked tpHL | 781.9 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive20 clocked tpLH | 816.5 ps | at most 500 ps |
| cm_flat | ff_low_cold | drive20 clocked tpHL | 813.3 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast5 clocked tpLH | 777.2 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast5 clocked tpHL | 777.7 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast20 clocked tpLH | 809.2 ps | at most 500 ps |
| cm_flat | ff_low_cold | fast20 clocked tpHL | 809.4 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow5 clocked tpLH | 822.4 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow5 clocked tpHL | 820.8 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow20 clocked tpLH | 854.1 ps | at most 500 ps |
| cm_flat | ff_low_cold | slow20 clocked tpHL | 852.2 ps | at most 500 ps |
| cm_flat | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 42 ps | at most 3 ps |
| cm_flat | ff_low_cold | settled tpHL change over VDDH +-0.1 V | 38.69 ps | at most 3 ps |
| cm_flat | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 41.91 ps | at most 3 ps |
| cm_flat | ff_low_cold | clocked tpHL change over VDDH +-0.1 V | 38.77 ps | at most 3 ps |
| cm_flat | ff_low_cold | tpLH spread over the history | 152.4 ps | at most 10 ps |
| cm_flat | ff_low_cold | tpHL spread over the history | 145.4 ps | at most 10 ps |
| cm_flat | ff_low_cold | swing | 0.8984 V | at least 1.05 V |
| cm_flat | ff_low_cold | load1 time constant | 1000 ps | at most 280 ps |
| cm_flat | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.48 % of VDDH | at most 10 % of VDDH |
| cm_flat | ff_low_hot | drive5 settled tpLH | 1002 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive5 settled tpHL | 1002 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive20 settled tpLH | 1055 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive20 settled tpHL | 1051 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast5 settled tpLH | 994.7 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast5 settled tpHL | 995.7 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast20 settled tpLH | 1047 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast20 settled tpHL | 1045 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow5 settled tpLH | 1030 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow5 settled tpHL | 1031 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow20 settled tpLH | 1083 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow20 settled tpHL | 1081 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive5 clocked tpLH | 1001 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive5 clocked tpHL | 1001 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive20 clocked tpLH | 1054 ps | at most 500 ps |
| cm_flat | ff_low_hot | drive20 clocked tpHL | 1051 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast5 clocked tpLH | 994.1 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast5 clocked tpHL | 995.3 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast20 clocked tpLH | 1046 ps | at most 500 ps |
| cm_flat | ff_low_hot | fast20 clocked tpHL | 1045 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow5 clocked tpLH | 1030 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow5 clocked tpHL | 1031 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow20 clocked tpLH | 1082 ps | at most 500 ps |
| cm_flat | ff_low_hot | slow20 clocked tpHL | 1080 ps | at most 500 ps |
| cm_flat | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 47.88 ps | at most 3 ps |
| cm_flat | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 43.96 ps | at most 3 ps |
| cm_flat | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 47.77 ps | at most 3 ps |
| cm_flat | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 43.86 ps | at most 3 ps |
| cm_flat | ff_low_hot | tpLH spread over the history | 212.9 ps | at most 10 ps |
| cm_flat | ff_low_hot | tpHL spread over the history | 197.6 ps | at most 10 ps |
| cm_flat | ff_low_hot | swing | 1.044 V | at least 1.05 V |
| cm_flat | ff_low_hot | load1 time constant | 1125 ps | at most 280 ps |
| cm_flat | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.43 % of VDDH | at most 10 % of VDDH |
| cm_flat | sf | drive5 settled tpLH | 997.2 ps | at most 500 ps |
| cm_flat | sf | drive5 settled tpHL | 986.3 ps | at most 500 ps |
| cm_flat | sf | drive5 settled \|tpLH - tpHL\| | 10.86 ps | at most 10 ps |
| cm_flat | sf | drive20 settled tpLH | 1037 ps | at most 500 ps |
| cm_flat | sf | drive20 settled tpHL | 1028 ps | at most 500 ps |
| cm_flat | sf | fast5 settled tpLH | 983.8 ps | at most 500 ps |
| cm_flat | sf | fast5 settled tpHL | 975 ps | at most 500 ps |
| cm_flat | sf | fast20 settled tpLH | 1023 ps | at most 500 ps |
| cm_flat | sf | fast20 settled tpHL | 1017 ps | at most 500 ps |
| cm_flat | sf | slow5 settled tpLH | 1046 ps | at most 500 ps |
| cm_flat | sf | slow5 settled tpHL | 1044 ps | at most 500 ps |
| cm_flat | sf | slow20 settled tpLH | 1085 ps | at most 500 ps |
| cm_flat | sf | slow20 settled tpHL | 1086 ps | at most 500 ps |
| cm_flat | sf | drive5 clocked tpLH | 995.5 ps | at most 500 ps |
| cm_flat | sf | drive5 clocked tpHL | 984 ps | at most 500 ps |
| cm_flat | sf | drive5 clocked \|tpLH - tpHL\| | 11.53 ps | at most 10 ps |
| cm_flat | sf | drive20 clocked tpLH | 1035 ps | at most 500 ps |
| cm_flat | sf | drive20 clocked tpHL | 1026 ps | at most 500 ps |
| cm_flat | sf | fast5 clocked tpLH | 982.4 ps | at most 500 ps |
| cm_flat | sf | fast5 clocked tpHL | 973.1 ps | at most 500 ps |
| cm_flat | sf | fast20 clocked tpLH | 1022 ps | at most 500 ps |
| cm_flat | sf | fast20 clocked tpHL | 1015 ps | at most 500 ps |
| cm_flat | sf | slow5 clocked tpLH | 1045 ps | at most 500 ps |
| cm_flat | sf | slow5 clocked tpHL | 1042 ps | at most 500 ps |
| cm_flat | sf | slow20 clocked tpLH | 1084 ps | at most 500 ps |
| cm_flat | sf | slow20 clocked tpHL | 1084 ps | at most 500 ps |
| cm_flat | sf | distortion 100 MHz | 0.203 % | at most 0.2 % |
| cm_flat | sf | settled tpLH change over VDDH +-0.1 V | 37.06 ps | at most 3 ps |
| cm_flat | sf | settled tpHL change over VDDH +-0.1 V | 34.12 ps | at most 3 ps |
| cm_flat | sf | clocked tpLH change over VDDH +-0.1 V | 36.84 ps | at most 3 ps |
| cm_flat | sf | clocked tpHL change over VDDH +-0.1 V | 33.78 ps | at most 3 ps |
| cm_flat | sf | tpLH spread over the history | 189.4 ps | at most 10 ps |
| cm_flat | sf | tpHL spread over the history | 184.2 ps | at most 10 ps |
| cm_flat | sf | swing | 0.9568 V | at least 1.05 V |
| cm_flat | sf | load1 time constant | 1097 ps | at most 280 ps |
| cm_flat | sf | X, VDDH ramp, 1 us, VDD off | 33.88 % of VDDH | at most 10 % of VDDH |
| cm_flat | sf | X, VDDH ramp, 100 us, VDD off | 37.18 % of VDDH | at most 10 % of VDDH |
| cm_flat | fs | drive5 settled tpLH | 1023 ps | at most 500 ps |
| cm_flat | fs | drive5 settled tpHL | 1028 ps | at most 500 ps |
| cm_flat | fs | drive20 settled tpLH | 1063 ps | at most 500 ps |
| cm_flat | fs | drive20 settled tpHL | 1067 ps | at most 500 ps |
| cm_flat | fs | fast5 settled tpLH | 1004 ps | at most 500 ps |
| cm_flat | fs | fast5 settled tpHL | 1019 ps | at most 500 ps |
| cm_flat | fs | fast5 settled \|tpLH - tpHL\| | 14.39 ps | at most 10 ps |
| cm_flat | fs | fast20 settled tpLH | 1045 ps | at most 500 ps |
| cm_flat | fs | fast20 settled tpHL | 1058 ps | at most 500 ps |
| cm_flat | fs | fast20 settled \|tpLH - tpHL\| | 12.94 ps | at most 10 ps |
| cm_flat | fs | slow5 settled tpLH | 1069 ps | at most 500 ps |
| cm_flat | fs | slow5 settled tpHL | 1084 ps | at most 500 ps |
| cm_flat | fs | slow5 settled \|tpLH - tpHL\| | 14.67 ps | at most 10 ps |
| cm_flat | fs | slow20 settled tpLH | 1109 ps | at most 500 ps |
| cm_flat | fs | slow20 settled tpHL | 1122 ps | at most 500 ps |
| cm_flat | fs | slow20 settled \|tpLH - tpHL\| | 13.04 ps | at most 10 ps |
| cm_flat | fs | drive5 clocked tpLH | 1021 ps | at most 500 ps |
| cm_flat | fs | drive5 clocked tpHL | 1024 ps | at most 500 ps |
| cm_flat | fs | drive20 clocked tpLH | 1061 ps | at most 500 ps |
| cm_flat | fs | drive20 clocked tpHL | 1063 ps | at most 500 ps |
| cm_flat | fs | fast5 clocked tpLH | 1002 ps | at most 500 ps |
| cm_flat | fs | fast5 clocked tpHL | 1016 ps | at most 500 ps |
| cm_flat | fs | fast5 clocked \|tpLH - tpHL\| | 13.63 ps | at most 10 ps |
| cm_flat | fs | fast20 clocked tpLH | 1042 ps | at most 500 ps |
| cm_flat | fs | fast20 clocked tpHL | 1055 ps | at most 500 ps |
| cm_flat | fs | fast20 clocked \|tpLH - tpHL\| | 12.04 ps | at most 10 ps |
| cm_flat | fs | slow5 clocked tpLH | 1067 ps | at most 500 ps |
| cm_flat | fs | slow5 clocked tpHL | 1080 ps | at most 500 ps |
| cm_flat | fs | slow5 clocked \|tpLH - tpHL\| | 12.9 ps | at most 10 ps |
| cm_flat | fs | slow20 clocked tpLH | 1107 ps | at most 500 ps |
| cm_flat | fs | slow20 clocked tpHL | 1118 ps | at most 500 ps |
| cm_flat | fs | slow20 clocked \|tpLH - tpHL\| | 11.26 ps | at most 10 ps |
| cm_flat | fs | settled tpLH change over VDDH +-0.1 V | 42.4 ps | at most 3 ps |
| cm_flat | fs | settled tpHL change over VDDH +-0.1 V | 39.62 ps | at most 3 ps |
| cm_flat | fs | clocked tpLH change over VDDH +-0.1 V | 42 ps | at most 3 ps |
| cm_flat | fs | clocked tpHL change over VDDH +-0.1 V | 39.01 ps | at most 3 ps |
| cm_flat | fs | tpLH spread over the history | 219.4 ps | at most 10 ps |
| cm_flat | fs | tpHL spread over the history | 206.6 ps | at most 10 ps |
| cm_flat | fs | swing | 1.038 V | at least 1.05 V |
| cm_flat | fs | load1 time constant | 1338 ps | at most 280 ps |
| cm_flat | fs | X, VDDH ramp, 1 us, VDD off | 34.48 % of VDDH | at most 10 % of VDDH |
| cm_flat | fs | X, VDDH ramp, 100 us, VDD off | 35.47 % of VDDH | at most 10 % of VDDH |
| cm_matched | tt | drive5 settled tpLH | 1110 ps | at most 500 ps |
| cm_matched | tt | drive5 settled tpHL | 1107 ps | at most 500 ps |
| cm_matched | tt | drive20 settled tpLH | 1150 ps | at most 500 ps |
| cm_matched | tt | drive20 settled tpHL | 1147 ps | at most 500 ps |
| cm_matched | tt | fast5 settled tpLH | 1094 ps | at most 500 ps |
| cm_matched | tt | fast5 settled tpHL | 1098 ps | at most 500 ps |
| cm_matched | tt | fast20 settled tpLH | 1134 ps | at most 500 ps |
| cm_matched | tt | fast20 settled tpHL | 1138 ps | at most 500 ps |
| cm_matched | tt | slow5 settled tpLH | 1156 ps | at most 500 ps |
| cm_matched | tt | slow5 settled tpHL | 1161 ps | at most 500 ps |
| cm_matched | tt | slow20 settled tpLH | 1196 ps | at most 500 ps |
| cm_matched | tt | slow20 settled tpHL | 1201 ps | at most 500 ps |
| cm_matched | tt | drive5 clocked tpLH | 1107 ps | at most 500 ps |
| cm_matched | tt | drive5 clocked tpHL | 1104 ps | at most 500 ps |
| cm_matched | tt | drive20 clocked tpLH | 1147 ps | at most 500 ps |
| cm_matched | tt | drive20 clocked tpHL | 1144 ps | at most 500 ps |
| cm_matched | tt | fast5 clocked tpLH | 1092 ps | at most 500 ps |
| cm_matched | tt | fast5 clocked tpHL | 1095 ps | at most 500 ps |
| cm_matched | tt | fast20 clocked tpLH | 1132 ps | at most 500 ps |
| cm_matched | tt | fast20 clocked tpHL | 1135 ps | at most 500 ps |
| cm_matched | tt | slow5 clocked tpLH | 1154 ps | at most 500 ps |
| cm_matched | tt | slow5 clocked tpHL | 1157 ps | at most 500 ps |
| cm_matched | tt | slow20 clocked tpLH | 1194 ps | at most 500 ps |
| cm_matched | tt | slow20 clocked tpHL | 1197 ps | at most 500 ps |
| cm_matched | tt | tpLH spread over the history | 228.1 ps | at most 10 ps |
| cm_matched | tt | tpHL spread over the history | 232.3 ps | at most 10 ps |
| cm_matched | tt | swing | 0.9448 V | at least 1.05 V |
| cm_matched | tt | load1 time constant | 1372 ps | at most 280 ps |
| cm_matched | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_matched | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_hot | drive5 settled tpLH | 1762 ps | at most 500 ps |
| cm_matched | ss_hot | drive5 settled tpHL | 1755 ps | at most 500 ps |
| cm_matched | ss_hot | drive20 settled tpLH | 1824 ps | at most 500 ps |
| cm_matched | ss_hot | drive20 settled tpHL | 1817 ps | at most 500 ps |
| cm_matched | ss_hot | fast5 settled tpLH | 1733 ps | at most 500 ps |
| cm_matched | ss_hot | fast5 settled tpHL | 1734 ps | at most 500 ps |
| cm_matched | ss_hot | fast20 settled tpLH | 1795 ps | at most 500 ps |
| cm_matched | ss_hot | fast20 settled tpHL | 1796 ps | at most 500 ps |
| cm_matched | ss_hot | slow5 settled tpLH | 1805 ps | at most 500 ps |
| cm_matched | ss_hot | slow5 settled tpHL | 1808 ps | at most 500 ps |
| cm_matched | ss_hot | slow20 settled tpLH | 1866 ps | at most 500 ps |
| cm_matched | ss_hot | slow20 settled tpHL | 1870 ps | at most 500 ps |
| cm_matched | ss_hot | drive5 clocked tpLH | 1755 ps | at most 500 ps |
| cm_matched | ss_hot | drive5 clocked tpHL | 1746 ps | at most 500 ps |
| cm_matched | ss_hot | drive20 clocked tpLH | 1817 ps | at most 500 ps |
| cm_matched | ss_hot | drive20 clocked tpHL | 1808 ps | at most 500 ps |
| cm_matched | ss_hot | fast5 clocked tpLH | 1727 ps | at most 500 ps |
| cm_matched | ss_hot | fast5 clocked tpHL | 1726 ps | at most 500 ps |
| cm_matched | ss_hot | fast20 clocked tpLH | 1788 ps | at most 500 ps |
| cm_matched | ss_hot | fast20 clocked tpHL | 1788 ps | at most 500 ps |
| cm_matched | ss_hot | slow5 clocked tpLH | 1798 ps | at most 500 ps |
| cm_matched | ss_hot | slow5 clocked tpHL | 1800 ps | at most 500 ps |
| cm_matched | ss_hot | slow20 clocked tpLH | 1860 ps | at most 500 ps |
| cm_matched | ss_hot | slow20 clocked tpHL | 1862 ps | at most 500 ps |
| cm_matched | ss_hot | settled tpLH change over VDDH +-0.1 V | 7.456 ps | at most 3 ps |
| cm_matched | ss_hot | clocked tpLH change over VDDH +-0.1 V | 7.705 ps | at most 3 ps |
| cm_matched | ss_hot | least pulse width from a settled state | 1155 ps | at most 1000 ps |
| cm_matched | ss_hot | least pulse width inside a clock | 1156 ps | at most 1000 ps |
| cm_matched | ss_hot | swing | 0.9755 V | at least 1.05 V |
| cm_matched | ss_hot | load1 time constant | 1833 ps | at most 280 ps |
| cm_matched | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold | drive5 settled tpLH | 1503 ps | at most 500 ps |
| cm_matched | ss_cold | drive5 settled tpHL | 1508 ps | at most 500 ps |
| cm_matched | ss_cold | drive20 settled tpLH | 1542 ps | at most 500 ps |
| cm_matched | ss_cold | drive20 settled tpHL | 1548 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 settled tpLH | 1466 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 settled tpHL | 1484 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 settled \|tpLH - tpHL\| | 17.74 ps | at most 10 ps |
| cm_matched | ss_cold | fast20 settled tpLH | 1506 ps | at most 500 ps |
| cm_matched | ss_cold | fast20 settled tpHL | 1524 ps | at most 500 ps |
| cm_matched | ss_cold | fast20 settled \|tpLH - tpHL\| | 18.93 ps | at most 10 ps |
| cm_matched | ss_cold | slow5 settled tpLH | 1556 ps | at most 500 ps |
| cm_matched | ss_cold | slow5 settled tpHL | 1575 ps | at most 500 ps |
| cm_matched | ss_cold | slow5 settled \|tpLH - tpHL\| | 18.36 ps | at most 10 ps |
| cm_matched | ss_cold | slow20 settled tpLH | 1596 ps | at most 500 ps |
| cm_matched | ss_cold | slow20 settled tpHL | 1615 ps | at most 500 ps |
| cm_matched | ss_cold | slow20 settled \|tpLH - tpHL\| | 19.52 ps | at most 10 ps |
| cm_matched | ss_cold | drive5 clocked tpLH | 1492 ps | at most 500 ps |
| cm_matched | ss_cold | drive5 clocked tpHL | 1495 ps | at most 500 ps |
| cm_matched | ss_cold | drive20 clocked tpLH | 1531 ps | at most 500 ps |
| cm_matched | ss_cold | drive20 clocked tpHL | 1536 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 clocked tpLH | 1458 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 clocked tpHL | 1474 ps | at most 500 ps |
| cm_matched | ss_cold | fast5 clocked \|tpLH - tpHL\| | 15.89 ps | at most 10 ps |
| cm_matched | ss_cold | fast20 clocked tpLH | 1497 ps | at most 500 ps |
| cm_matched | ss_cold | fast20 clocked tpHL | 1514 ps | at most 500 ps |
| cm_matched | ss_cold | fast20 clocked \|tpLH - tpHL\| | 16.92 ps | at most 10 ps |
| cm_matched | ss_cold | slow5 clocked tpLH | 1549 ps | at most 500 ps |
| cm_matched | ss_cold | slow5 clocked tpHL | 1565 ps | at most 500 ps |
| cm_matched | ss_cold | slow5 clocked \|tpLH - tpHL\| | 16.03 ps | at most 10 ps |
| cm_matched | ss_cold | slow20 clocked tpLH | 1588 ps | at most 500 ps |
| cm_matched | ss_cold | slow20 clocked tpHL | 1605 ps | at most 500 ps |
| cm_matched | ss_cold | slow20 clocked \|tpLH - tpHL\| | 17.06 ps | at most 10 ps |
| cm_matched | ss_cold | tpLH spread over the history | 265.2 ps | at most 10 ps |
| cm_matched | ss_cold | tpHL spread over the history | 267.4 ps | at most 10 ps |
| cm_matched | ss_cold | swing | 0.8368 V | at least 1.05 V |
| cm_matched | ss_cold | load1 time constant | 1760 ps | at most 280 ps |
| cm_matched | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold_hv | drive5 settled tpLH | 1504 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive5 settled tpHL | 1514 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 10.35 ps | at most 10 ps |
| cm_matched | ss_cold_hv | drive20 settled tpLH | 1541 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive20 settled tpHL | 1552 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 10.91 ps | at most 10 ps |
| cm_matched | ss_cold_hv | fast5 settled tpLH | 1467 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 settled tpHL | 1491 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 23.22 ps | at most 10 ps |
| cm_matched | ss_cold_hv | fast20 settled tpLH | 1505 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast20 settled tpHL | 1529 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 23.91 ps | at most 10 ps |
| cm_matched | ss_cold_hv | slow5 settled tpLH | 1557 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow5 settled tpHL | 1581 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 23.83 ps | at most 10 ps |
| cm_matched | ss_cold_hv | slow20 settled tpLH | 1595 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow20 settled tpHL | 1620 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 24.54 ps | at most 10 ps |
| cm_matched | ss_cold_hv | drive5 clocked tpLH | 1493 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive5 clocked tpHL | 1501 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive20 clocked tpLH | 1530 ps | at most 500 ps |
| cm_matched | ss_cold_hv | drive20 clocked tpHL | 1540 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 clocked tpLH | 1458 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 clocked tpHL | 1480 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 21.38 ps | at most 10 ps |
| cm_matched | ss_cold_hv | fast20 clocked tpLH | 1496 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast20 clocked tpHL | 1518 ps | at most 500 ps |
| cm_matched | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 22.27 ps | at most 10 ps |
| cm_matched | ss_cold_hv | slow5 clocked tpLH | 1549 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow5 clocked tpHL | 1571 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 21.46 ps | at most 10 ps |
| cm_matched | ss_cold_hv | slow20 clocked tpLH | 1587 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow20 clocked tpHL | 1609 ps | at most 500 ps |
| cm_matched | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 22.34 ps | at most 10 ps |
| cm_matched | ss_cold_hv | distortion 500 MHz | 1.417 % | at most 1 % |
| cm_matched | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.637 ps | at most 3 ps |
| cm_matched | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 4.366 ps | at most 3 ps |
| cm_matched | ss_cold_hv | tpLH spread over the history | 279.7 ps | at most 10 ps |
| cm_matched | ss_cold_hv | tpHL spread over the history | 283.3 ps | at most 10 ps |
| cm_matched | ss_cold_hv | swing | 0.8362 V | at least 1.05 V |
| cm_matched | ss_cold_hv | load1 time constant | 1815 ps | at most 280 ps |
| cm_matched | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_matched | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_cold | drive5 settled tpLH | 723.7 ps | at most 500 ps |
| cm_matched | ff_cold | drive5 settled tpHL | 724.8 ps | at most 500 ps |
| cm_matched | ff_cold | drive20 settled tpLH | 753.5 ps | at most 500 ps |
| cm_matched | ff_cold | drive20 settled tpHL | 754.6 ps | at most 500 ps |
| cm_matched | ff_cold | fast5 settled tpLH | 716.2 ps | at most 500 ps |
| cm_matched | ff_cold | fast5 settled tpHL | 719.7 ps | at most 500 ps |
| cm_matched | ff_cold | fast20 settled tpLH | 746.2 ps | at most 500 ps |
| cm_matched | ff_cold | fast20 settled tpHL | 750 ps | at most 500 ps |
| cm_matched | ff_cold | slow5 settled tpLH | 761 ps | at most 500 ps |
| cm_matched | ff_cold | slow5 settled tpHL | 763.6 ps | at most 500 ps |
| cm_matched | ff_cold | slow20 settled tpLH | 790.8 ps | at most 500 ps |
| cm_matched | ff_cold | slow20 settled tpHL | 793.3 ps | at most 500 ps |
| cm_matched | ff_cold | drive5 clocked tpLH | 723.1 ps | at most 500 ps |
| cm_matched | ff_cold | drive5 clocked tpHL | 723.9 ps | at most 500 ps |
| cm_matched | ff_cold | drive20 clocked tpLH | 752.9 ps | at most 500 ps |
| cm_matched | ff_cold | drive20 clocked tpHL | 753.6 ps | at most 500 ps |
| cm_matched | ff_cold | fast5 clocked tpLH | 715.8 ps | at most 500 ps |
| cm_matched | ff_cold | fast5 clocked tpHL | 719.1 ps | at most 500 ps |
| cm_matched | ff_cold | fast20 clocked tpLH | 745.8 ps | at most 500 ps |
| cm_matched | ff_cold | fast20 clocked tpHL | 749.3 ps | at most 500 ps |
| cm_matched | ff_cold | slow5 clocked tpLH | 760.8 ps | at most 500 ps |
| cm_matched | ff_cold | slow5 clocked tpHL | 762.8 ps | at most 500 ps |
| cm_matched | ff_cold | slow20 clocked tpLH | 790.6 ps | at most 500 ps |
| cm_matched | ff_cold | slow20 clocked tpHL | 792.4 ps | at most 500 ps |
| cm_matched | ff_cold | tpLH spread over the history | 145.8 ps | at most 10 ps |
| cm_matched | ff_cold | tpHL spread over the history | 141 ps | at most 10 ps |
| cm_matched | ff_cold | swing | 0.8898 V | at least 1.05 V |
| cm_matched | ff_cold | load1 time constant | 808.8 ps | at most 280 ps |
| cm_matched | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_hot | drive5 settled tpLH | 956.5 ps | at most 500 ps |
| cm_matched | ff_hot | drive5 settled tpHL | 960.5 ps | at most 500 ps |
| cm_matched | ff_hot | drive20 settled tpLH | 1005 ps | at most 500 ps |
| cm_matched | ff_hot | drive20 settled tpHL | 1006 ps | at most 500 ps |
| cm_matched | ff_hot | fast5 settled tpLH | 948.9 ps | at most 500 ps |
| cm_matched | ff_hot | fast5 settled tpHL | 954.5 ps | at most 500 ps |
| cm_matched | ff_hot | fast20 settled tpLH | 997.6 ps | at most 500 ps |
| cm_matched | ff_hot | fast20 settled tpHL | 1000 ps | at most 500 ps |
| cm_matched | ff_hot | slow5 settled tpLH | 984.7 ps | at most 500 ps |
| cm_matched | ff_hot | slow5 settled tpHL | 989.4 ps | at most 500 ps |
| cm_matched | ff_hot | slow20 settled tpLH | 1034 ps | at most 500 ps |
| cm_matched | ff_hot | slow20 settled tpHL | 1035 ps | at most 500 ps |
| cm_matched | ff_hot | drive5 clocked tpLH | 956.1 ps | at most 500 ps |
| cm_matched | ff_hot | drive5 clocked tpHL | 960.1 ps | at most 500 ps |
| cm_matched | ff_hot | drive20 clocked tpLH | 1005 ps | at most 500 ps |
| cm_matched | ff_hot | drive20 clocked tpHL | 1006 ps | at most 500 ps |
| cm_matched | ff_hot | fast5 clocked tpLH | 948.5 ps | at most 500 ps |
| cm_matched | ff_hot | fast5 clocked tpHL | 954.1 ps | at most 500 ps |
| cm_matched | ff_hot | fast20 clocked tpLH | 997.3 ps | at most 500 ps |
| cm_matched | ff_hot | fast20 clocked tpHL | 1000 ps | at most 500 ps |
| cm_matched | ff_hot | slow5 clocked tpLH | 984.4 ps | at most 500 ps |
| cm_matched | ff_hot | slow5 clocked tpHL | 989 ps | at most 500 ps |
| cm_matched | ff_hot | slow20 clocked tpLH | 1033 ps | at most 500 ps |
| cm_matched | ff_hot | slow20 clocked tpHL | 1035 ps | at most 500 ps |
| cm_matched | ff_hot | settled tpLH change over VDDH +-0.1 V | 4.991 ps | at most 3 ps |
| cm_matched | ff_hot | clocked tpLH change over VDDH +-0.1 V | 4.999 ps | at most 3 ps |
| cm_matched | ff_hot | tpLH spread over the history | 217.7 ps | at most 10 ps |
| cm_matched | ff_hot | tpHL spread over the history | 201.6 ps | at most 10 ps |
| cm_matched | ff_hot | pair VDS - vdss | -0.072 V | at least 0 V |
| cm_matched | ff_hot | load1 time constant | 1051 ps | at most 280 ps |
| cm_matched | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_low_cold | drive5 settled tpLH | 726.8 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive5 settled tpHL | 723.6 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive20 settled tpLH | 758.5 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive20 settled tpHL | 754.9 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast5 settled tpLH | 719.3 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast5 settled tpHL | 719 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast20 settled tpLH | 751.1 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast20 settled tpHL | 750.8 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow5 settled tpLH | 764.4 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow5 settled tpHL | 762.4 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow20 settled tpLH | 795.7 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow20 settled tpHL | 793.6 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive5 clocked tpLH | 726.3 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive5 clocked tpHL | 722.7 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive20 clocked tpLH | 757.9 ps | at most 500 ps |
| cm_matched | ff_low_cold | drive20 clocked tpHL | 753.9 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast5 clocked tpLH | 718.9 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast5 clocked tpHL | 718.4 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast20 clocked tpLH | 750.7 ps | at most 500 ps |
| cm_matched | ff_low_cold | fast20 clocked tpHL | 750.1 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow5 clocked tpLH | 764.2 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow5 clocked tpHL | 761.6 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow20 clocked tpLH | 795.5 ps | at most 500 ps |
| cm_matched | ff_low_cold | slow20 clocked tpHL | 792.8 ps | at most 500 ps |
| cm_matched | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 6.523 ps | at most 3 ps |
| cm_matched | ff_low_cold | settled tpHL change over VDDH +-0.1 V | 3.475 ps | at most 3 ps |
| cm_matched | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 6.592 ps | at most 3 ps |
| cm_matched | ff_low_cold | clocked tpHL change over VDDH +-0.1 V | 3.444 ps | at most 3 ps |
| cm_matched | ff_low_cold | tpLH spread over the history | 131.1 ps | at most 10 ps |
| cm_matched | ff_low_cold | tpHL spread over the history | 120.7 ps | at most 10 ps |
| cm_matched | ff_low_cold | swing | 0.89 V | at least 1.05 V |
| cm_matched | ff_low_cold | load1 time constant | 710.2 ps | at most 280 ps |
| cm_matched | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_matched | ff_low_hot | drive5 settled tpLH | 963.9 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive5 settled tpHL | 963.5 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive20 settled tpLH | 1016 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive20 settled tpHL | 1013 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast5 settled tpLH | 956.4 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast5 settled tpHL | 957.4 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast20 settled tpLH | 1008 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast20 settled tpHL | 1007 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow5 settled tpLH | 992.3 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow5 settled tpHL | 992.3 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow20 settled tpLH | 1044 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow20 settled tpHL | 1042 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive5 clocked tpLH | 963.6 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive5 clocked tpHL | 963.2 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive20 clocked tpLH | 1016 ps | at most 500 ps |
| cm_matched | ff_low_hot | drive20 clocked tpHL | 1012 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast5 clocked tpLH | 956.1 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast5 clocked tpHL | 957.2 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast20 clocked tpLH | 1008 ps | at most 500 ps |
| cm_matched | ff_low_hot | fast20 clocked tpHL | 1006 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow5 clocked tpLH | 992 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow5 clocked tpHL | 992 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow20 clocked tpLH | 1044 ps | at most 500 ps |
| cm_matched | ff_low_hot | slow20 clocked tpHL | 1041 ps | at most 500 ps |
| cm_matched | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 9.5 ps | at most 3 ps |
| cm_matched | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 6.629 ps | at most 3 ps |
| cm_matched | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 9.549 ps | at most 3 ps |
| cm_matched | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 6.71 ps | at most 3 ps |
| cm_matched | ff_low_hot | tpLH spread over the history | 206.9 ps | at most 10 ps |
| cm_matched | ff_low_hot | tpHL spread over the history | 187.5 ps | at most 10 ps |
| cm_matched | ff_low_hot | pair VDS - vdss | -0.09922 V | at least 0 V |
| cm_matched | ff_low_hot | load1 time constant | 1004 ps | at most 280 ps |
| cm_matched | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_matched | sf | drive5 settled tpLH | 1104 ps | at most 500 ps |
| cm_matched | sf | drive5 settled tpHL | 1095 ps | at most 500 ps |
| cm_matched | sf | drive20 settled tpLH | 1144 ps | at most 500 ps |
| cm_matched | sf | drive20 settled tpHL | 1137 ps | at most 500 ps |
| cm_matched | sf | fast5 settled tpLH | 1091 ps | at most 500 ps |
| cm_matched | sf | fast5 settled tpHL | 1083 ps | at most 500 ps |
| cm_matched | sf | fast20 settled tpLH | 1131 ps | at most 500 ps |
| cm_matched | sf | fast20 settled tpHL | 1126 ps | at most 500 ps |
| cm_matched | sf | slow5 settled tpLH | 1152 ps | at most 500 ps |
| cm_matched | sf | slow5 settled tpHL | 1153 ps | at most 500 ps |
| cm_matched | sf | slow20 settled tpLH | 1192 ps | at most 500 ps |
| cm_matched | sf | slow20 settled tpHL | 1195 ps | at most 500 ps |
| cm_matched | sf | drive5 clocked tpLH | 1101 ps | at most 500 ps |
| cm_matched | sf | drive5 clocked tpHL | 1092 ps | at most 500 ps |
| cm_matched | sf | drive20 clocked tpLH | 1142 ps | at most 500 ps |
| cm_matched | sf | drive20 clocked tpHL | 1134 ps | at most 500 ps |
| cm_matched | sf | fast5 clocked tpLH | 1089 ps | at most 500 ps |
| cm_matched | sf | fast5 clocked tpHL | 1081 ps | at most 500 ps |
| cm_matched | sf | fast20 clocked tpLH | 1129 ps | at most 500 ps |
| cm_matched | sf | fast20 clocked tpHL | 1123 ps | at most 500 ps |
| cm_matched | sf | slow5 clocked tpLH | 1150 ps | at most 500 ps |
| cm_matched | sf | slow5 clocked tpHL | 1150 ps | at most 500 ps |
| cm_matched | sf | slow20 clocked tpLH | 1191 ps | at most 500 ps |
| cm_matched | sf | slow20 clocked tpHL | 1192 ps | at most 500 ps |
| cm_matched | sf | distortion 500 MHz | 1.034 % | at most 1 % |
| cm_matched | sf | tpLH spread over the history | 214.7 ps | at most 10 ps |
| cm_matched | sf | tpHL spread over the history | 224 ps | at most 10 ps |
| cm_matched | sf | swing | 0.892 V | at least 1.05 V |
| cm_matched | sf | load1 time constant | 1279 ps | at most 280 ps |
| cm_matched | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_matched | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_matched | fs | drive5 settled tpLH | 1100 ps | at most 500 ps |
| cm_matched | fs | drive5 settled tpHL | 1106 ps | at most 500 ps |
| cm_matched | fs | drive20 settled tpLH | 1141 ps | at most 500 ps |
| cm_matched | fs | drive20 settled tpHL | 1144 ps | at most 500 ps |
| cm_matched | fs | fast5 settled tpLH | 1082 ps | at most 500 ps |
| cm_matched | fs | fast5 settled tpHL | 1097 ps | at most 500 ps |
| cm_matched | fs | fast5 settled \|tpLH - tpHL\| | 14.15 ps | at most 10 ps |
| cm_matched | fs | fast20 settled tpLH | 1123 ps | at most 500 ps |
| cm_matched | fs | fast20 settled tpHL | 1135 ps | at most 500 ps |
| cm_matched | fs | fast20 settled \|tpLH - tpHL\| | 12.33 ps | at most 10 ps |
| cm_matched | fs | slow5 settled tpLH | 1147 ps | at most 500 ps |
| cm_matched | fs | slow5 settled tpHL | 1161 ps | at most 500 ps |
| cm_matched | fs | slow5 settled \|tpLH - tpHL\| | 14.18 ps | at most 10 ps |
| cm_matched | fs | slow20 settled tpLH | 1187 ps | at most 500 ps |
| cm_matched | fs | slow20 settled tpHL | 1200 ps | at most 500 ps |
| cm_matched | fs | slow20 settled \|tpLH - tpHL\| | 12.28 ps | at most 10 ps |
| cm_matched | fs | drive5 clocked tpLH | 1097 ps | at most 500 ps |
| cm_matched | fs | drive5 clocked tpHL | 1101 ps | at most 500 ps |
| cm_matched | fs | drive20 clocked tpLH | 1138 ps | at most 500 ps |
| cm_matched | fs | drive20 clocked tpHL | 1140 ps | at most 500 ps |
| cm_matched | fs | fast5 clocked tpLH | 1080 ps | at most 500 ps |
| cm_matched | fs | fast5 clocked tpHL | 1093 ps | at most 500 ps |
| cm_matched | fs | fast5 clocked \|tpLH - tpHL\| | 13.31 ps | at most 10 ps |
| cm_matched | fs | fast20 clocked tpLH | 1120 ps | at most 500 ps |
| cm_matched | fs | fast20 clocked tpHL | 1132 ps | at most 500 ps |
| cm_matched | fs | fast20 clocked \|tpLH - tpHL\| | 11.38 ps | at most 10 ps |
| cm_matched | fs | slow5 clocked tpLH | 1145 ps | at most 500 ps |
| cm_matched | fs | slow5 clocked tpHL | 1157 ps | at most 500 ps |
| cm_matched | fs | slow5 clocked \|tpLH - tpHL\| | 12.1 ps | at most 10 ps |
| cm_matched | fs | slow20 clocked tpLH | 1185 ps | at most 500 ps |
| cm_matched | fs | slow20 clocked tpHL | 1196 ps | at most 500 ps |
| cm_matched | fs | slow20 clocked \|tpLH - tpHL\| | 10.45 ps | at most 10 ps |
| cm_matched | fs | tpLH spread over the history | 246 ps | at most 10 ps |
| cm_matched | fs | tpHL spread over the history | 241.6 ps | at most 10 ps |
| cm_matched | fs | swing | 0.999 V | at least 1.05 V |
| cm_matched | fs | load1 time constant | 1463 ps | at most 280 ps |
| cm_matched | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_matched | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | tt | drive5 settled tpLH | 1064 ps | at most 500 ps |
| cm_matched_ratio | tt | drive5 settled tpHL | 1061 ps | at most 500 ps |
| cm_matched_ratio | tt | drive20 settled tpLH | 1104 ps | at most 500 ps |
| cm_matched_ratio | tt | drive20 settled tpHL | 1101 ps | at most 500 ps |
| cm_matched_ratio | tt | fast5 settled tpLH | 1048 ps | at most 500 ps |
| cm_matched_ratio | tt | fast5 settled tpHL | 1052 ps | at most 500 ps |
| cm_matched_ratio | tt | fast20 settled tpLH | 1088 ps | at most 500 ps |
| cm_matched_ratio | tt | fast20 settled tpHL | 1092 ps | at most 500 ps |
| cm_matched_ratio | tt | slow5 settled tpLH | 1110 ps | at most 500 ps |
| cm_matched_ratio | tt | slow5 settled tpHL | 1115 ps | at most 500 ps |
| cm_matched_ratio | tt | slow20 settled tpLH | 1150 ps | at most 500 ps |
| cm_matched_ratio | tt | slow20 settled tpHL | 1155 ps | at most 500 ps |
| cm_matched_ratio | tt | drive5 clocked tpLH | 1061 ps | at most 500 ps |
| cm_matched_ratio | tt | drive5 clocked tpHL | 1057 ps | at most 500 ps |
| cm_matched_ratio | tt | drive20 clocked tpLH | 1101 ps | at most 500 ps |
| cm_matched_ratio | tt | drive20 clocked tpHL | 1097 ps | at most 500 ps |
| cm_matched_ratio | tt | fast5 clocked tpLH | 1046 ps | at most 500 ps |
| cm_matched_ratio | tt | fast5 clocked tpHL | 1048 ps | at most 500 ps |
| cm_matched_ratio | tt | fast20 clocked tpLH | 1085 ps | at most 500 ps |
| cm_matched_ratio | tt | fast20 clocked tpHL | 1088 ps | at most 500 ps |
| cm_matched_ratio | tt | slow5 clocked tpLH | 1108 ps | at most 500 ps |
| cm_matched_ratio | tt | slow5 clocked tpHL | 1111 ps | at most 500 ps |
| cm_matched_ratio | tt | slow20 clocked tpLH | 1148 ps | at most 500 ps |
| cm_matched_ratio | tt | slow20 clocked tpHL | 1151 ps | at most 500 ps |
| cm_matched_ratio | tt | tpLH spread over the history | 264.6 ps | at most 10 ps |
| cm_matched_ratio | tt | tpHL spread over the history | 265.9 ps | at most 10 ps |
| cm_matched_ratio | tt | load1 time constant | 1416 ps | at most 280 ps |
| cm_matched_ratio | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_hot | drive5 settled tpLH | 1695 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive5 settled tpHL | 1687 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive20 settled tpLH | 1756 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive20 settled tpHL | 1749 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast5 settled tpLH | 1666 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast5 settled tpHL | 1667 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast20 settled tpLH | 1727 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast20 settled tpHL | 1729 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow5 settled tpLH | 1738 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow5 settled tpHL | 1741 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow20 settled tpLH | 1798 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow20 settled tpHL | 1802 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive5 clocked tpLH | 1688 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive5 clocked tpHL | 1678 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive20 clocked tpLH | 1748 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | drive20 clocked tpHL | 1740 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast5 clocked tpLH | 1659 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast5 clocked tpHL | 1658 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast20 clocked tpLH | 1720 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | fast20 clocked tpHL | 1720 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow5 clocked tpLH | 1731 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow5 clocked tpHL | 1732 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow20 clocked tpLH | 1791 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | slow20 clocked tpHL | 1794 ps | at most 500 ps |
| cm_matched_ratio | ss_hot | settled tpLH change over VDDH +-0.1 V | 8.519 ps | at most 3 ps |
| cm_matched_ratio | ss_hot | settled tpHL change over VDDH +-0.1 V | 3.684 ps | at most 3 ps |
| cm_matched_ratio | ss_hot | clocked tpLH change over VDDH +-0.1 V | 8.928 ps | at most 3 ps |
| cm_matched_ratio | ss_hot | clocked tpHL change over VDDH +-0.1 V | 4.005 ps | at most 3 ps |
| cm_matched_ratio | ss_hot | least pulse width from a settled state | 1075 ps | at most 1000 ps |
| cm_matched_ratio | ss_hot | least pulse width inside a clock | 1075 ps | at most 1000 ps |
| cm_matched_ratio | ss_hot | load1 time constant | 1853 ps | at most 280 ps |
| cm_matched_ratio | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold | drive5 settled tpLH | 1444 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive5 settled tpHL | 1449 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive20 settled tpLH | 1483 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive20 settled tpHL | 1489 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 settled tpLH | 1408 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 settled tpHL | 1425 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 settled \|tpLH - tpHL\| | 17.92 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | fast20 settled tpLH | 1446 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast20 settled tpHL | 1466 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast20 settled \|tpLH - tpHL\| | 19.54 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | slow5 settled tpLH | 1498 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow5 settled tpHL | 1516 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow5 settled \|tpLH - tpHL\| | 18.53 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | slow20 settled tpLH | 1536 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow20 settled tpHL | 1557 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow20 settled \|tpLH - tpHL\| | 20.12 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | drive5 clocked tpLH | 1433 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive5 clocked tpHL | 1437 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive20 clocked tpLH | 1472 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | drive20 clocked tpHL | 1477 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 clocked tpLH | 1399 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 clocked tpHL | 1415 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast5 clocked \|tpLH - tpHL\| | 16.07 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | fast20 clocked tpLH | 1438 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast20 clocked tpHL | 1455 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | fast20 clocked \|tpLH - tpHL\| | 17.52 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | slow5 clocked tpLH | 1490 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow5 clocked tpHL | 1506 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow5 clocked \|tpLH - tpHL\| | 16.22 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | slow20 clocked tpLH | 1528 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow20 clocked tpHL | 1546 ps | at most 500 ps |
| cm_matched_ratio | ss_cold | slow20 clocked \|tpLH - tpHL\| | 17.67 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | settled tpLH change over VDDH +-0.1 V | 3.108 ps | at most 3 ps |
| cm_matched_ratio | ss_cold | clocked tpLH change over VDDH +-0.1 V | 3.578 ps | at most 3 ps |
| cm_matched_ratio | ss_cold | tpLH spread over the history | 294.8 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | tpHL spread over the history | 297.6 ps | at most 10 ps |
| cm_matched_ratio | ss_cold | swing | 0.9411 V | at least 1.05 V |
| cm_matched_ratio | ss_cold | load1 time constant | 1746 ps | at most 280 ps |
| cm_matched_ratio | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold_hv | drive5 settled tpLH | 1444 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive5 settled tpHL | 1454 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 10.37 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | drive20 settled tpLH | 1481 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive20 settled tpHL | 1492 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 11.41 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | fast5 settled tpLH | 1407 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 settled tpHL | 1431 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 23.36 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | fast20 settled tpLH | 1444 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast20 settled tpHL | 1469 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 24.58 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | slow5 settled tpLH | 1497 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow5 settled tpHL | 1521 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 23.99 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | slow20 settled tpLH | 1534 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow20 settled tpHL | 1560 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 25.24 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | drive5 clocked tpLH | 1433 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive5 clocked tpHL | 1441 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive20 clocked tpLH | 1470 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | drive20 clocked tpHL | 1480 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 clocked tpLH | 1398 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 clocked tpHL | 1420 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 21.57 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | fast20 clocked tpLH | 1435 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast20 clocked tpHL | 1458 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 22.91 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | slow5 clocked tpLH | 1489 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow5 clocked tpHL | 1510 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 21.63 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | slow20 clocked tpLH | 1526 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow20 clocked tpHL | 1549 ps | at most 500 ps |
| cm_matched_ratio | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 22.98 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | distortion 500 MHz | 1.263 % | at most 1 % |
| cm_matched_ratio | ss_cold_hv | distortion 100 MHz | 0.2103 % | at most 0.2 % |
| cm_matched_ratio | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 3.52 ps | at most 3 ps |
| cm_matched_ratio | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 3.07 ps | at most 3 ps |
| cm_matched_ratio | ss_cold_hv | tpLH spread over the history | 314.4 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | tpHL spread over the history | 319.4 ps | at most 10 ps |
| cm_matched_ratio | ss_cold_hv | swing | 0.9405 V | at least 1.05 V |
| cm_matched_ratio | ss_cold_hv | load1 time constant | 1820 ps | at most 280 ps |
| cm_matched_ratio | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_cold | drive5 settled tpLH | 691.3 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive5 settled tpHL | 691.9 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive20 settled tpLH | 721.4 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive20 settled tpHL | 722.1 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast5 settled tpLH | 683.9 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast5 settled tpHL | 687.7 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast20 settled tpLH | 714 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast20 settled tpHL | 717.5 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow5 settled tpLH | 728.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow5 settled tpHL | 730.8 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow20 settled tpLH | 758.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow20 settled tpHL | 761 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive5 clocked tpLH | 690.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive5 clocked tpHL | 690.9 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive20 clocked tpLH | 720.8 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | drive20 clocked tpHL | 721.1 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast5 clocked tpLH | 683.5 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast5 clocked tpHL | 686.8 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast20 clocked tpLH | 713.6 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | fast20 clocked tpHL | 716.8 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow5 clocked tpLH | 728.4 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow5 clocked tpHL | 730 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow20 clocked tpLH | 758.3 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | slow20 clocked tpHL | 760.1 ps | at most 500 ps |
| cm_matched_ratio | ff_cold | tpLH spread over the history | 169.9 ps | at most 10 ps |
| cm_matched_ratio | ff_cold | tpHL spread over the history | 158.5 ps | at most 10 ps |
| cm_matched_ratio | ff_cold | swing | 1.031 V | at least 1.05 V |
| cm_matched_ratio | ff_cold | load1 time constant | 867.1 ps | at most 280 ps |
| cm_matched_ratio | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_hot | drive5 settled tpLH | 918.1 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive5 settled tpHL | 926.3 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive20 settled tpLH | 966.5 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive20 settled tpHL | 972.1 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast5 settled tpLH | 910.6 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast5 settled tpHL | 920.2 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast20 settled tpLH | 958.9 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast20 settled tpHL | 966 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow5 settled tpLH | 946.4 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow5 settled tpHL | 955.3 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow20 settled tpLH | 994.9 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow20 settled tpHL | 1001 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive5 clocked tpLH | 917.6 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive5 clocked tpHL | 925.8 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive20 clocked tpLH | 966 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | drive20 clocked tpHL | 971.6 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast5 clocked tpLH | 910.1 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast5 clocked tpHL | 919.8 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast20 clocked tpLH | 958.4 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | fast20 clocked tpHL | 965.6 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow5 clocked tpLH | 945.9 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow5 clocked tpHL | 954.8 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow20 clocked tpLH | 994.4 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | slow20 clocked tpHL | 1001 ps | at most 500 ps |
| cm_matched_ratio | ff_hot | distortion 500 MHz | 2.326 % | at most 1 % |
| cm_matched_ratio | ff_hot | settled tpLH change over VDDH +-0.1 V | 5.857 ps | at most 3 ps |
| cm_matched_ratio | ff_hot | settled tpHL change over VDDH +-0.1 V | 4.856 ps | at most 3 ps |
| cm_matched_ratio | ff_hot | clocked tpLH change over VDDH +-0.1 V | 5.869 ps | at most 3 ps |
| cm_matched_ratio | ff_hot | clocked tpHL change over VDDH +-0.1 V | 4.892 ps | at most 3 ps |
| cm_matched_ratio | ff_hot | tpLH spread over the history | 274.7 ps | at most 10 ps |
| cm_matched_ratio | ff_hot | tpHL spread over the history | 245 ps | at most 10 ps |
| cm_matched_ratio | ff_hot | pair VDS - vdss | -0.07795 V | at least 0 V |
| cm_matched_ratio | ff_hot | load1 time constant | 1121 ps | at most 280 ps |
| cm_matched_ratio | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_low_cold | drive5 settled tpLH | 695.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive5 settled tpHL | 692.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive20 settled tpLH | 726.8 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive20 settled tpHL | 724.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast5 settled tpLH | 688.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast5 settled tpHL | 687.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast20 settled tpLH | 719.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast20 settled tpHL | 718.8 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow5 settled tpLH | 732.5 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow5 settled tpHL | 731.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow20 settled tpLH | 764.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow20 settled tpHL | 762.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive5 clocked tpLH | 694.7 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive5 clocked tpHL | 691.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive20 clocked tpLH | 726.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | drive20 clocked tpHL | 723.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast5 clocked tpLH | 687.7 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast5 clocked tpHL | 686.6 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast20 clocked tpLH | 719 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | fast20 clocked tpHL | 718.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow5 clocked tpLH | 732.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow5 clocked tpHL | 730.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow20 clocked tpLH | 764 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | slow20 clocked tpHL | 762.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 6.886 ps | at most 3 ps |
| cm_matched_ratio | ff_low_cold | settled tpHL change over VDDH +-0.1 V | 4.174 ps | at most 3 ps |
| cm_matched_ratio | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 6.935 ps | at most 3 ps |
| cm_matched_ratio | ff_low_cold | clocked tpHL change over VDDH +-0.1 V | 4.223 ps | at most 3 ps |
| cm_matched_ratio | ff_low_cold | tpLH spread over the history | 161.1 ps | at most 10 ps |
| cm_matched_ratio | ff_low_cold | tpHL spread over the history | 142.9 ps | at most 10 ps |
| cm_matched_ratio | ff_low_cold | swing | 1.031 V | at least 1.05 V |
| cm_matched_ratio | ff_low_cold | cascode VDS - vdss | -0.01202 V | at least 0 V |
| cm_matched_ratio | ff_low_cold | load1 time constant | 753.1 ps | at most 280 ps |
| cm_matched_ratio | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | ff_low_hot | drive5 settled tpLH | 926 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive5 settled tpHL | 932.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive20 settled tpLH | 977.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive20 settled tpHL | 982.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast5 settled tpLH | 918.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast5 settled tpHL | 926.7 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast20 settled tpLH | 970.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast20 settled tpHL | 976.3 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow5 settled tpLH | 954.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow5 settled tpHL | 962.2 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow20 settled tpLH | 1006 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow20 settled tpHL | 1011 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive5 clocked tpLH | 925.5 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive5 clocked tpHL | 932.6 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive20 clocked tpLH | 977.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | drive20 clocked tpHL | 982.1 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast5 clocked tpLH | 917.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast5 clocked tpHL | 926.4 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast20 clocked tpLH | 969.8 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | fast20 clocked tpHL | 976 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow5 clocked tpLH | 953.9 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow5 clocked tpHL | 961.7 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow20 clocked tpLH | 1006 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | slow20 clocked tpHL | 1011 ps | at most 500 ps |
| cm_matched_ratio | ff_low_hot | distortion 500 MHz | 2.438 % | at most 1 % |
| cm_matched_ratio | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 9.133 ps | at most 3 ps |
| cm_matched_ratio | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 8.451 ps | at most 3 ps |
| cm_matched_ratio | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 9.199 ps | at most 3 ps |
| cm_matched_ratio | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 8.696 ps | at most 3 ps |
| cm_matched_ratio | ff_low_hot | tpLH spread over the history | 272.4 ps | at most 10 ps |
| cm_matched_ratio | ff_low_hot | tpHL spread over the history | 233.7 ps | at most 10 ps |
| cm_matched_ratio | ff_low_hot | pair VDS - vdss | -0.1163 V | at least 0 V |
| cm_matched_ratio | ff_low_hot | cascode VDS - vdss | -0.04745 V | at least 0 V |
| cm_matched_ratio | ff_low_hot | load1 time constant | 1060 ps | at most 280 ps |
| cm_matched_ratio | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | sf | drive5 settled tpLH | 1057 ps | at most 500 ps |
| cm_matched_ratio | sf | drive5 settled tpHL | 1048 ps | at most 500 ps |
| cm_matched_ratio | sf | drive20 settled tpLH | 1097 ps | at most 500 ps |
| cm_matched_ratio | sf | drive20 settled tpHL | 1089 ps | at most 500 ps |
| cm_matched_ratio | sf | fast5 settled tpLH | 1044 ps | at most 500 ps |
| cm_matched_ratio | sf | fast5 settled tpHL | 1037 ps | at most 500 ps |
| cm_matched_ratio | sf | fast20 settled tpLH | 1083 ps | at most 500 ps |
| cm_matched_ratio | sf | fast20 settled tpHL | 1078 ps | at most 500 ps |
| cm_matched_ratio | sf | slow5 settled tpLH | 1105 ps | at most 500 ps |
| cm_matched_ratio | sf | slow5 settled tpHL | 1106 ps | at most 500 ps |
| cm_matched_ratio | sf | slow20 settled tpLH | 1145 ps | at most 500 ps |
| cm_matched_ratio | sf | slow20 settled tpHL | 1148 ps | at most 500 ps |
| cm_matched_ratio | sf | drive5 clocked tpLH | 1054 ps | at most 500 ps |
| cm_matched_ratio | sf | drive5 clocked tpHL | 1045 ps | at most 500 ps |
| cm_matched_ratio | sf | drive20 clocked tpLH | 1094 ps | at most 500 ps |
| cm_matched_ratio | sf | drive20 clocked tpHL | 1086 ps | at most 500 ps |
| cm_matched_ratio | sf | fast5 clocked tpLH | 1041 ps | at most 500 ps |
| cm_matched_ratio | sf | fast5 clocked tpHL | 1034 ps | at most 500 ps |
| cm_matched_ratio | sf | fast20 clocked tpLH | 1081 ps | at most 500 ps |
| cm_matched_ratio | sf | fast20 clocked tpHL | 1076 ps | at most 500 ps |
| cm_matched_ratio | sf | slow5 clocked tpLH | 1103 ps | at most 500 ps |
| cm_matched_ratio | sf | slow5 clocked tpHL | 1103 ps | at most 500 ps |
| cm_matched_ratio | sf | slow20 clocked tpLH | 1143 ps | at most 500 ps |
| cm_matched_ratio | sf | slow20 clocked tpHL | 1145 ps | at most 500 ps |
| cm_matched_ratio | sf | tpLH spread over the history | 250.1 ps | at most 10 ps |
| cm_matched_ratio | sf | tpHL spread over the history | 256.5 ps | at most 10 ps |
| cm_matched_ratio | sf | swing | 1.02 V | at least 1.05 V |
| cm_matched_ratio | sf | load1 time constant | 1336 ps | at most 280 ps |
| cm_matched_ratio | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | fs | drive5 settled tpLH | 1055 ps | at most 500 ps |
| cm_matched_ratio | fs | drive5 settled tpHL | 1060 ps | at most 500 ps |
| cm_matched_ratio | fs | drive20 settled tpLH | 1096 ps | at most 500 ps |
| cm_matched_ratio | fs | drive20 settled tpHL | 1099 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 settled tpLH | 1038 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 settled tpHL | 1052 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 settled \|tpLH - tpHL\| | 13.86 ps | at most 10 ps |
| cm_matched_ratio | fs | fast20 settled tpLH | 1078 ps | at most 500 ps |
| cm_matched_ratio | fs | fast20 settled tpHL | 1090 ps | at most 500 ps |
| cm_matched_ratio | fs | fast20 settled \|tpLH - tpHL\| | 12.32 ps | at most 10 ps |
| cm_matched_ratio | fs | slow5 settled tpLH | 1102 ps | at most 500 ps |
| cm_matched_ratio | fs | slow5 settled tpHL | 1116 ps | at most 500 ps |
| cm_matched_ratio | fs | slow5 settled \|tpLH - tpHL\| | 13.4 ps | at most 10 ps |
| cm_matched_ratio | fs | slow20 settled tpLH | 1142 ps | at most 500 ps |
| cm_matched_ratio | fs | slow20 settled tpHL | 1155 ps | at most 500 ps |
| cm_matched_ratio | fs | slow20 settled \|tpLH - tpHL\| | 12.23 ps | at most 10 ps |
| cm_matched_ratio | fs | drive5 clocked tpLH | 1052 ps | at most 500 ps |
| cm_matched_ratio | fs | drive5 clocked tpHL | 1055 ps | at most 500 ps |
| cm_matched_ratio | fs | drive20 clocked tpLH | 1093 ps | at most 500 ps |
| cm_matched_ratio | fs | drive20 clocked tpHL | 1094 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 clocked tpLH | 1035 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 clocked tpHL | 1048 ps | at most 500 ps |
| cm_matched_ratio | fs | fast5 clocked \|tpLH - tpHL\| | 12.63 ps | at most 10 ps |
| cm_matched_ratio | fs | fast20 clocked tpLH | 1075 ps | at most 500 ps |
| cm_matched_ratio | fs | fast20 clocked tpHL | 1086 ps | at most 500 ps |
| cm_matched_ratio | fs | fast20 clocked \|tpLH - tpHL\| | 11.23 ps | at most 10 ps |
| cm_matched_ratio | fs | slow5 clocked tpLH | 1100 ps | at most 500 ps |
| cm_matched_ratio | fs | slow5 clocked tpHL | 1112 ps | at most 500 ps |
| cm_matched_ratio | fs | slow5 clocked \|tpLH - tpHL\| | 11.8 ps | at most 10 ps |
| cm_matched_ratio | fs | slow20 clocked tpLH | 1140 ps | at most 500 ps |
| cm_matched_ratio | fs | slow20 clocked tpHL | 1150 ps | at most 500 ps |
| cm_matched_ratio | fs | slow20 clocked \|tpLH - tpHL\| | 10.72 ps | at most 10 ps |
| cm_matched_ratio | fs | settled tpLH change over VDDH +-0.1 V | 3.008 ps | at most 3 ps |
| cm_matched_ratio | fs | clocked tpLH change over VDDH +-0.1 V | 3.057 ps | at most 3 ps |
| cm_matched_ratio | fs | tpLH spread over the history | 283.8 ps | at most 10 ps |
| cm_matched_ratio | fs | tpHL spread over the history | 276 ps | at most 10 ps |
| cm_matched_ratio | fs | load1 time constant | 1494 ps | at most 280 ps |
| cm_matched_ratio | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | tt | drive5 settled tpLH | 1091 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive5 settled tpHL | 1088 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive20 settled tpLH | 1131 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive20 settled tpHL | 1128 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast5 settled tpLH | 1076 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast5 settled tpHL | 1078 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast20 settled tpLH | 1115 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast20 settled tpHL | 1119 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow5 settled tpLH | 1137 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow5 settled tpHL | 1142 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow20 settled tpLH | 1177 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow20 settled tpHL | 1182 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive5 clocked tpLH | 1088 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive5 clocked tpHL | 1084 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive20 clocked tpLH | 1128 ps | at most 500 ps |
| cm_matched_ratio_en | tt | drive20 clocked tpHL | 1124 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast5 clocked tpLH | 1073 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast5 clocked tpHL | 1075 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast20 clocked tpLH | 1113 ps | at most 500 ps |
| cm_matched_ratio_en | tt | fast20 clocked tpHL | 1115 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow5 clocked tpLH | 1135 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow5 clocked tpHL | 1138 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow20 clocked tpLH | 1175 ps | at most 500 ps |
| cm_matched_ratio_en | tt | slow20 clocked tpHL | 1178 ps | at most 500 ps |
| cm_matched_ratio_en | tt | tpLH spread over the history | 263.2 ps | at most 10 ps |
| cm_matched_ratio_en | tt | tpHL spread over the history | 260.2 ps | at most 10 ps |
| cm_matched_ratio_en | tt | load1 time constant | 1463 ps | at most 280 ps |
| cm_matched_ratio_en | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_hot | drive5 settled tpLH | 1744 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive5 settled tpHL | 1735 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive20 settled tpLH | 1805 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive20 settled tpHL | 1796 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast5 settled tpLH | 1715 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast5 settled tpHL | 1714 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast20 settled tpLH | 1776 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast20 settled tpHL | 1776 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow5 settled tpLH | 1786 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow5 settled tpHL | 1788 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow20 settled tpLH | 1847 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow20 settled tpHL | 1849 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive5 clocked tpLH | 1736 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive5 clocked tpHL | 1725 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive5 clocked \|tpLH - tpHL\| | 11.07 ps | at most 10 ps |
| cm_matched_ratio_en | ss_hot | drive20 clocked tpLH | 1797 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive20 clocked tpHL | 1786 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | drive20 clocked \|tpLH - tpHL\| | 10.08 ps | at most 10 ps |
| cm_matched_ratio_en | ss_hot | fast5 clocked tpLH | 1707 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast5 clocked tpHL | 1705 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast20 clocked tpLH | 1768 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | fast20 clocked tpHL | 1767 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow5 clocked tpLH | 1779 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow5 clocked tpHL | 1779 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow20 clocked tpLH | 1840 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | slow20 clocked tpHL | 1840 ps | at most 500 ps |
| cm_matched_ratio_en | ss_hot | distortion 100 MHz | 0.2037 % | at most 0.2 % |
| cm_matched_ratio_en | ss_hot | settled tpLH change over VDDH +-0.1 V | 8.055 ps | at most 3 ps |
| cm_matched_ratio_en | ss_hot | settled tpHL change over VDDH +-0.1 V | 3.282 ps | at most 3 ps |
| cm_matched_ratio_en | ss_hot | clocked tpLH change over VDDH +-0.1 V | 8.385 ps | at most 3 ps |
| cm_matched_ratio_en | ss_hot | clocked tpHL change over VDDH +-0.1 V | 3.522 ps | at most 3 ps |
| cm_matched_ratio_en | ss_hot | least pulse width from a settled state | 1075 ps | at most 1000 ps |
| cm_matched_ratio_en | ss_hot | least pulse width inside a clock | 1075 ps | at most 1000 ps |
| cm_matched_ratio_en | ss_hot | load1 time constant | 1890 ps | at most 280 ps |
| cm_matched_ratio_en | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold | drive5 settled tpLH | 1487 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive5 settled tpHL | 1491 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive20 settled tpLH | 1526 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive20 settled tpHL | 1531 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 settled tpLH | 1451 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 settled tpHL | 1467 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 settled \|tpLH - tpHL\| | 16.2 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | fast20 settled tpLH | 1490 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast20 settled tpHL | 1507 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast20 settled \|tpLH - tpHL\| | 17.68 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | slow5 settled tpLH | 1541 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow5 settled tpHL | 1558 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow5 settled \|tpLH - tpHL\| | 16.91 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | slow20 settled tpLH | 1580 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow20 settled tpHL | 1598 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow20 settled \|tpLH - tpHL\| | 18.34 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | drive5 clocked tpLH | 1476 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive5 clocked tpHL | 1478 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive20 clocked tpLH | 1515 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | drive20 clocked tpHL | 1518 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 clocked tpLH | 1442 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 clocked tpHL | 1456 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast5 clocked \|tpLH - tpHL\| | 14.51 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | fast20 clocked tpLH | 1481 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast20 clocked tpHL | 1497 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | fast20 clocked \|tpLH - tpHL\| | 15.87 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | slow5 clocked tpLH | 1533 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow5 clocked tpHL | 1547 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow5 clocked \|tpLH - tpHL\| | 14.58 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | slow20 clocked tpLH | 1572 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow20 clocked tpHL | 1588 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold | slow20 clocked \|tpLH - tpHL\| | 15.97 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | clocked tpLH change over VDDH +-0.1 V | 3.106 ps | at most 3 ps |
| cm_matched_ratio_en | ss_cold | tpLH spread over the history | 326.3 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | tpHL spread over the history | 320.3 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold | swing | 0.9379 V | at least 1.05 V |
| cm_matched_ratio_en | ss_cold | load1 time constant | 1793 ps | at most 280 ps |
| cm_matched_ratio_en | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold_hv | drive5 settled tpLH | 1487 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive5 settled tpHL | 1497 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 settled tpLH | 1525 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 settled tpHL | 1535 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 10.08 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 settled tpLH | 1451 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 settled tpHL | 1473 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 21.9 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 settled tpLH | 1488 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 settled tpHL | 1511 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 23.1 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 settled tpLH | 1541 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 settled tpHL | 1564 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 22.56 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 settled tpLH | 1578 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 settled tpHL | 1602 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 23.79 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | drive5 clocked tpLH | 1476 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive5 clocked tpHL | 1483 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 clocked tpLH | 1513 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | drive20 clocked tpHL | 1522 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 clocked tpLH | 1442 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 clocked tpHL | 1462 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 20.02 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 clocked tpLH | 1479 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 clocked tpHL | 1500 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 21.18 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 clocked tpLH | 1532 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 clocked tpHL | 1552 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 20.06 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 clocked tpLH | 1570 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 clocked tpHL | 1591 ps | at most 500 ps |
| cm_matched_ratio_en | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 21.24 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | distortion 500 MHz | 1.193 % | at most 1 % |
| cm_matched_ratio_en | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.038 ps | at most 3 ps |
| cm_matched_ratio_en | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 3.379 ps | at most 3 ps |
| cm_matched_ratio_en | ss_cold_hv | tpLH spread over the history | 319.3 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | tpHL spread over the history | 323.5 ps | at most 10 ps |
| cm_matched_ratio_en | ss_cold_hv | swing | 0.9374 V | at least 1.05 V |
| cm_matched_ratio_en | ss_cold_hv | load1 time constant | 1861 ps | at most 280 ps |
| cm_matched_ratio_en | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_cold | drive5 settled tpLH | 705 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive5 settled tpHL | 706.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive20 settled tpLH | 734.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive20 settled tpHL | 736.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast5 settled tpLH | 697.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast5 settled tpHL | 701.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast20 settled tpLH | 727.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast20 settled tpHL | 731.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow5 settled tpLH | 742.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow5 settled tpHL | 745.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow20 settled tpLH | 771.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow20 settled tpHL | 775.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive5 clocked tpLH | 704.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive5 clocked tpHL | 705.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive20 clocked tpLH | 734 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | drive20 clocked tpHL | 735.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast5 clocked tpLH | 697.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast5 clocked tpHL | 700.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast20 clocked tpLH | 726.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | fast20 clocked tpHL | 730.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow5 clocked tpLH | 742 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow5 clocked tpHL | 744.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow20 clocked tpLH | 771.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | slow20 clocked tpHL | 774.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_cold | tpLH spread over the history | 166.8 ps | at most 10 ps |
| cm_matched_ratio_en | ff_cold | tpHL spread over the history | 157.7 ps | at most 10 ps |
| cm_matched_ratio_en | ff_cold | swing | 1.024 V | at least 1.05 V |
| cm_matched_ratio_en | ff_cold | load1 time constant | 895.6 ps | at most 280 ps |
| cm_matched_ratio_en | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_hot | drive5 settled tpLH | 935.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive5 settled tpHL | 942.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive20 settled tpLH | 983.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive20 settled tpHL | 987.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast5 settled tpLH | 927.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast5 settled tpHL | 936.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast20 settled tpLH | 976.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast20 settled tpHL | 981.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow5 settled tpLH | 962.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow5 settled tpHL | 971.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow20 settled tpLH | 1011 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow20 settled tpHL | 1017 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive5 clocked tpLH | 934.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive5 clocked tpHL | 941.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive20 clocked tpLH | 983.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | drive20 clocked tpHL | 987.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast5 clocked tpLH | 926.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast5 clocked tpHL | 935.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast20 clocked tpLH | 975.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | fast20 clocked tpHL | 981.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow5 clocked tpLH | 962.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow5 clocked tpHL | 970.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow20 clocked tpLH | 1011 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | slow20 clocked tpHL | 1016 ps | at most 500 ps |
| cm_matched_ratio_en | ff_hot | distortion 500 MHz | 2.086 % | at most 1 % |
| cm_matched_ratio_en | ff_hot | settled tpLH change over VDDH +-0.1 V | 5.581 ps | at most 3 ps |
| cm_matched_ratio_en | ff_hot | settled tpHL change over VDDH +-0.1 V | 4.064 ps | at most 3 ps |
| cm_matched_ratio_en | ff_hot | clocked tpLH change over VDDH +-0.1 V | 5.599 ps | at most 3 ps |
| cm_matched_ratio_en | ff_hot | clocked tpHL change over VDDH +-0.1 V | 4.1 ps | at most 3 ps |
| cm_matched_ratio_en | ff_hot | tpLH spread over the history | 283 ps | at most 10 ps |
| cm_matched_ratio_en | ff_hot | tpHL spread over the history | 254.3 ps | at most 10 ps |
| cm_matched_ratio_en | ff_hot | pair VDS - vdss | -0.07307 V | at least 0 V |
| cm_matched_ratio_en | ff_hot | load1 time constant | 1144 ps | at most 280 ps |
| cm_matched_ratio_en | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_low_cold | drive5 settled tpLH | 708.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive5 settled tpHL | 706 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive20 settled tpLH | 739.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive20 settled tpHL | 737.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast5 settled tpLH | 700.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast5 settled tpHL | 701.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast20 settled tpLH | 732.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast20 settled tpHL | 733.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow5 settled tpLH | 745.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow5 settled tpHL | 744.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow20 settled tpLH | 777.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow20 settled tpHL | 775.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive5 clocked tpLH | 707.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive5 clocked tpHL | 705 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive20 clocked tpLH | 739.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | drive20 clocked tpHL | 736.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast5 clocked tpLH | 700.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast5 clocked tpHL | 700.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast20 clocked tpLH | 732.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | fast20 clocked tpHL | 732.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow5 clocked tpLH | 745.5 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow5 clocked tpHL | 743.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow20 clocked tpLH | 776.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | slow20 clocked tpHL | 774.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 6.535 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_cold | settled tpHL change over VDDH +-0.1 V | 3.325 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 6.639 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_cold | clocked tpHL change over VDDH +-0.1 V | 3.294 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_cold | tpLH spread over the history | 168.5 ps | at most 10 ps |
| cm_matched_ratio_en | ff_low_cold | tpHL spread over the history | 155.4 ps | at most 10 ps |
| cm_matched_ratio_en | ff_low_cold | swing | 1.024 V | at least 1.05 V |
| cm_matched_ratio_en | ff_low_cold | load1 time constant | 781 ps | at most 280 ps |
| cm_matched_ratio_en | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | ff_low_hot | drive5 settled tpLH | 942.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive5 settled tpHL | 947.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive20 settled tpLH | 994.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive20 settled tpHL | 997.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast5 settled tpLH | 935.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast5 settled tpHL | 941.9 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast20 settled tpLH | 987.1 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast20 settled tpHL | 991.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow5 settled tpLH | 970.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow5 settled tpHL | 976.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow20 settled tpLH | 1023 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow20 settled tpHL | 1026 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive5 clocked tpLH | 942.4 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive5 clocked tpHL | 947.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive20 clocked tpLH | 994.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | drive20 clocked tpHL | 996.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast5 clocked tpLH | 934.8 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast5 clocked tpHL | 941.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast20 clocked tpLH | 986.6 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | fast20 clocked tpHL | 990.7 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow5 clocked tpLH | 970.2 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow5 clocked tpHL | 976.3 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow20 clocked tpLH | 1022 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | slow20 clocked tpHL | 1026 ps | at most 500 ps |
| cm_matched_ratio_en | ff_low_hot | distortion 500 MHz | 2.144 % | at most 1 % |
| cm_matched_ratio_en | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 9.202 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 8.459 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 9.288 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 8.534 ps | at most 3 ps |
| cm_matched_ratio_en | ff_low_hot | tpLH spread over the history | 280.5 ps | at most 10 ps |
| cm_matched_ratio_en | ff_low_hot | tpHL spread over the history | 241 ps | at most 10 ps |
| cm_matched_ratio_en | ff_low_hot | pair VDS - vdss | -0.1093 V | at least 0 V |
| cm_matched_ratio_en | ff_low_hot | cascode VDS - vdss | -0.02831 V | at least 0 V |
| cm_matched_ratio_en | ff_low_hot | load1 time constant | 1084 ps | at most 280 ps |
| cm_matched_ratio_en | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | sf | drive5 settled tpLH | 1080 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive5 settled tpHL | 1071 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive20 settled tpLH | 1120 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive20 settled tpHL | 1113 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast5 settled tpLH | 1068 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast5 settled tpHL | 1060 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast20 settled tpLH | 1107 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast20 settled tpHL | 1102 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow5 settled tpLH | 1129 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow5 settled tpHL | 1129 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow20 settled tpLH | 1169 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow20 settled tpHL | 1171 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive5 clocked tpLH | 1078 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive5 clocked tpHL | 1068 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive20 clocked tpLH | 1117 ps | at most 500 ps |
| cm_matched_ratio_en | sf | drive20 clocked tpHL | 1110 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast5 clocked tpLH | 1065 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast5 clocked tpHL | 1057 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast20 clocked tpLH | 1105 ps | at most 500 ps |
| cm_matched_ratio_en | sf | fast20 clocked tpHL | 1099 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow5 clocked tpLH | 1126 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow5 clocked tpHL | 1127 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow20 clocked tpLH | 1166 ps | at most 500 ps |
| cm_matched_ratio_en | sf | slow20 clocked tpHL | 1168 ps | at most 500 ps |
| cm_matched_ratio_en | sf | distortion 500 MHz | 1.011 % | at most 1 % |
| cm_matched_ratio_en | sf | tpLH spread over the history | 247.8 ps | at most 10 ps |
| cm_matched_ratio_en | sf | tpHL spread over the history | 249 ps | at most 10 ps |
| cm_matched_ratio_en | sf | swing | 1.014 V | at least 1.05 V |
| cm_matched_ratio_en | sf | load1 time constant | 1377 ps | at most 280 ps |
| cm_matched_ratio_en | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | fs | drive5 settled tpLH | 1086 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive5 settled tpHL | 1090 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive20 settled tpLH | 1126 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive20 settled tpHL | 1129 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 settled tpLH | 1068 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 settled tpHL | 1081 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 settled \|tpLH - tpHL\| | 13.06 ps | at most 10 ps |
| cm_matched_ratio_en | fs | fast20 settled tpLH | 1108 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast20 settled tpHL | 1120 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast20 settled \|tpLH - tpHL\| | 11.8 ps | at most 10 ps |
| cm_matched_ratio_en | fs | slow5 settled tpLH | 1133 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow5 settled tpHL | 1146 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow5 settled \|tpLH - tpHL\| | 13.69 ps | at most 10 ps |
| cm_matched_ratio_en | fs | slow20 settled tpLH | 1173 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow20 settled tpHL | 1185 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow20 settled \|tpLH - tpHL\| | 12.11 ps | at most 10 ps |
| cm_matched_ratio_en | fs | drive5 clocked tpLH | 1082 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive5 clocked tpHL | 1086 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive20 clocked tpLH | 1123 ps | at most 500 ps |
| cm_matched_ratio_en | fs | drive20 clocked tpHL | 1124 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 clocked tpLH | 1065 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 clocked tpHL | 1077 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast5 clocked \|tpLH - tpHL\| | 12.53 ps | at most 10 ps |
| cm_matched_ratio_en | fs | fast20 clocked tpLH | 1105 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast20 clocked tpHL | 1116 ps | at most 500 ps |
| cm_matched_ratio_en | fs | fast20 clocked \|tpLH - tpHL\| | 11.03 ps | at most 10 ps |
| cm_matched_ratio_en | fs | slow5 clocked tpLH | 1130 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow5 clocked tpHL | 1142 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow5 clocked \|tpLH - tpHL\| | 11.96 ps | at most 10 ps |
| cm_matched_ratio_en | fs | slow20 clocked tpLH | 1170 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow20 clocked tpHL | 1180 ps | at most 500 ps |
| cm_matched_ratio_en | fs | slow20 clocked \|tpLH - tpHL\| | 10.24 ps | at most 10 ps |
| cm_matched_ratio_en | fs | tpLH spread over the history | 282.4 ps | at most 10 ps |
| cm_matched_ratio_en | fs | tpHL spread over the history | 271.9 ps | at most 10 ps |
| cm_matched_ratio_en | fs | load1 time constant | 1543 ps | at most 280 ps |
| cm_matched_ratio_en | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_matched_ratio_en | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_second | tt | drive5 settled tpLH | 1127 ps | at most 500 ps |
| cm_second | tt | drive5 settled tpHL | 1126 ps | at most 500 ps |
| cm_second | tt | drive20 settled tpLH | 1167 ps | at most 500 ps |
| cm_second | tt | drive20 settled tpHL | 1166 ps | at most 500 ps |
| cm_second | tt | fast5 settled tpLH | 1112 ps | at most 500 ps |
| cm_second | tt | fast5 settled tpHL | 1116 ps | at most 500 ps |
| cm_second | tt | fast20 settled tpLH | 1152 ps | at most 500 ps |
| cm_second | tt | fast20 settled tpHL | 1156 ps | at most 500 ps |
| cm_second | tt | slow5 settled tpLH | 1174 ps | at most 500 ps |
| cm_second | tt | slow5 settled tpHL | 1179 ps | at most 500 ps |
| cm_second | tt | slow20 settled tpLH | 1214 ps | at most 500 ps |
| cm_second | tt | slow20 settled tpHL | 1219 ps | at most 500 ps |
| cm_second | tt | drive5 clocked tpLH | 1124 ps | at most 500 ps |
| cm_second | tt | drive5 clocked tpHL | 1121 ps | at most 500 ps |
| cm_second | tt | drive20 clocked tpLH | 1164 ps | at most 500 ps |
| cm_second | tt | drive20 clocked tpHL | 1161 ps | at most 500 ps |
| cm_second | tt | fast5 clocked tpLH | 1108 ps | at most 500 ps |
| cm_second | tt | fast5 clocked tpHL | 1112 ps | at most 500 ps |
| cm_second | tt | fast20 clocked tpLH | 1148 ps | at most 500 ps |
| cm_second | tt | fast20 clocked tpHL | 1152 ps | at most 500 ps |
| cm_second | tt | slow5 clocked tpLH | 1171 ps | at most 500 ps |
| cm_second | tt | slow5 clocked tpHL | 1174 ps | at most 500 ps |
| cm_second | tt | slow20 clocked tpLH | 1211 ps | at most 500 ps |
| cm_second | tt | slow20 clocked tpHL | 1214 ps | at most 500 ps |
| cm_second | tt | tpLH spread over the history | 260 ps | at most 10 ps |
| cm_second | tt | tpHL spread over the history | 256.9 ps | at most 10 ps |
| cm_second | tt | load1 time constant | 1601 ps | at most 280 ps |
| cm_second | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_second | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_hot | drive5 settled tpLH | 1787 ps | at most 500 ps |
| cm_second | ss_hot | drive5 settled tpHL | 1779 ps | at most 500 ps |
| cm_second | ss_hot | drive20 settled tpLH | 1848 ps | at most 500 ps |
| cm_second | ss_hot | drive20 settled tpHL | 1841 ps | at most 500 ps |
| cm_second | ss_hot | fast5 settled tpLH | 1758 ps | at most 500 ps |
| cm_second | ss_hot | fast5 settled tpHL | 1759 ps | at most 500 ps |
| cm_second | ss_hot | fast20 settled tpLH | 1819 ps | at most 500 ps |
| cm_second | ss_hot | fast20 settled tpHL | 1820 ps | at most 500 ps |
| cm_second | ss_hot | slow5 settled tpLH | 1829 ps | at most 500 ps |
| cm_second | ss_hot | slow5 settled tpHL | 1832 ps | at most 500 ps |
| cm_second | ss_hot | slow20 settled tpLH | 1890 ps | at most 500 ps |
| cm_second | ss_hot | slow20 settled tpHL | 1894 ps | at most 500 ps |
| cm_second | ss_hot | drive5 clocked tpLH | 1778 ps | at most 500 ps |
| cm_second | ss_hot | drive5 clocked tpHL | 1768 ps | at most 500 ps |
| cm_second | ss_hot | drive20 clocked tpLH | 1839 ps | at most 500 ps |
| cm_second | ss_hot | drive20 clocked tpHL | 1830 ps | at most 500 ps |
| cm_second | ss_hot | fast5 clocked tpLH | 1750 ps | at most 500 ps |
| cm_second | ss_hot | fast5 clocked tpHL | 1749 ps | at most 500 ps |
| cm_second | ss_hot | fast20 clocked tpLH | 1811 ps | at most 500 ps |
| cm_second | ss_hot | fast20 clocked tpHL | 1811 ps | at most 500 ps |
| cm_second | ss_hot | slow5 clocked tpLH | 1821 ps | at most 500 ps |
| cm_second | ss_hot | slow5 clocked tpHL | 1823 ps | at most 500 ps |
| cm_second | ss_hot | slow20 clocked tpLH | 1882 ps | at most 500 ps |
| cm_second | ss_hot | slow20 clocked tpHL | 1884 ps | at most 500 ps |
| cm_second | ss_hot | settled tpLH change over VDDH +-0.1 V | 6.559 ps | at most 3 ps |
| cm_second | ss_hot | clocked tpLH change over VDDH +-0.1 V | 6.833 ps | at most 3 ps |
| cm_second | ss_hot | least pulse width from a settled state | 1155 ps | at most 1000 ps |
| cm_second | ss_hot | least pulse width inside a clock | 1156 ps | at most 1000 ps |
| cm_second | ss_hot | load1 time constant | 1954 ps | at most 280 ps |
| cm_second | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold | drive5 settled tpLH | 1564 ps | at most 500 ps |
| cm_second | ss_cold | drive5 settled tpHL | 1571 ps | at most 500 ps |
| cm_second | ss_cold | drive20 settled tpLH | 1603 ps | at most 500 ps |
| cm_second | ss_cold | drive20 settled tpHL | 1612 ps | at most 500 ps |
| cm_second | ss_cold | fast5 settled tpLH | 1528 ps | at most 500 ps |
| cm_second | ss_cold | fast5 settled tpHL | 1548 ps | at most 500 ps |
| cm_second | ss_cold | fast5 settled \|tpLH - tpHL\| | 20.16 ps | at most 10 ps |
| cm_second | ss_cold | fast20 settled tpLH | 1567 ps | at most 500 ps |
| cm_second | ss_cold | fast20 settled tpHL | 1588 ps | at most 500 ps |
| cm_second | ss_cold | fast20 settled \|tpLH - tpHL\| | 21.25 ps | at most 10 ps |
| cm_second | ss_cold | slow5 settled tpLH | 1618 ps | at most 500 ps |
| cm_second | ss_cold | slow5 settled tpHL | 1639 ps | at most 500 ps |
| cm_second | ss_cold | slow5 settled \|tpLH - tpHL\| | 20.79 ps | at most 10 ps |
| cm_second | ss_cold | slow20 settled tpLH | 1657 ps | at most 500 ps |
| cm_second | ss_cold | slow20 settled tpHL | 1679 ps | at most 500 ps |
| cm_second | ss_cold | slow20 settled \|tpLH - tpHL\| | 21.85 ps | at most 10 ps |
| cm_second | ss_cold | drive5 clocked tpLH | 1552 ps | at most 500 ps |
| cm_second | ss_cold | drive5 clocked tpHL | 1557 ps | at most 500 ps |
| cm_second | ss_cold | drive20 clocked tpLH | 1591 ps | at most 500 ps |
| cm_second | ss_cold | drive20 clocked tpHL | 1598 ps | at most 500 ps |
| cm_second | ss_cold | fast5 clocked tpLH | 1518 ps | at most 500 ps |
| cm_second | ss_cold | fast5 clocked tpHL | 1536 ps | at most 500 ps |
| cm_second | ss_cold | fast5 clocked \|tpLH - tpHL\| | 18.19 ps | at most 10 ps |
| cm_second | ss_cold | fast20 clocked tpLH | 1557 ps | at most 500 ps |
| cm_second | ss_cold | fast20 clocked tpHL | 1576 ps | at most 500 ps |
| cm_second | ss_cold | fast20 clocked \|tpLH - tpHL\| | 19.21 ps | at most 10 ps |
| cm_second | ss_cold | slow5 clocked tpLH | 1608 ps | at most 500 ps |
| cm_second | ss_cold | slow5 clocked tpHL | 1627 ps | at most 500 ps |
| cm_second | ss_cold | slow5 clocked \|tpLH - tpHL\| | 18.22 ps | at most 10 ps |
| cm_second | ss_cold | slow20 clocked tpLH | 1648 ps | at most 500 ps |
| cm_second | ss_cold | slow20 clocked tpHL | 1667 ps | at most 500 ps |
| cm_second | ss_cold | slow20 clocked \|tpLH - tpHL\| | 19.26 ps | at most 10 ps |
| cm_second | ss_cold | distortion 500 MHz | 1.267 % | at most 1 % |
| cm_second | ss_cold | tpLH spread over the history | 326 ps | at most 10 ps |
| cm_second | ss_cold | tpHL spread over the history | 325.1 ps | at most 10 ps |
| cm_second | ss_cold | swing | 0.9366 V | at least 1.05 V |
| cm_second | ss_cold | least tail current while switching | 69.68 % | at least 70 % |
| cm_second | ss_cold | load1 time constant | 1915 ps | at most 280 ps |
| cm_second | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold_hv | drive5 settled tpLH | 1565 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive5 settled tpHL | 1578 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 12.89 ps | at most 10 ps |
| cm_second | ss_cold_hv | drive20 settled tpLH | 1603 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive20 settled tpHL | 1617 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 13.37 ps | at most 10 ps |
| cm_second | ss_cold_hv | fast5 settled tpLH | 1529 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 settled tpHL | 1555 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 25.78 ps | at most 10 ps |
| cm_second | ss_cold_hv | fast20 settled tpLH | 1567 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast20 settled tpHL | 1593 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 26.59 ps | at most 10 ps |
| cm_second | ss_cold_hv | slow5 settled tpLH | 1619 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow5 settled tpHL | 1645 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 26.35 ps | at most 10 ps |
| cm_second | ss_cold_hv | slow20 settled tpLH | 1657 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow20 settled tpHL | 1684 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 27.2 ps | at most 10 ps |
| cm_second | ss_cold_hv | drive5 clocked tpLH | 1553 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive5 clocked tpHL | 1564 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 11.12 ps | at most 10 ps |
| cm_second | ss_cold_hv | drive20 clocked tpLH | 1590 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive20 clocked tpHL | 1602 ps | at most 500 ps |
| cm_second | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 11.94 ps | at most 10 ps |
| cm_second | ss_cold_hv | fast5 clocked tpLH | 1518 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 clocked tpHL | 1542 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 23.66 ps | at most 10 ps |
| cm_second | ss_cold_hv | fast20 clocked tpLH | 1556 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast20 clocked tpHL | 1581 ps | at most 500 ps |
| cm_second | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 24.38 ps | at most 10 ps |
| cm_second | ss_cold_hv | slow5 clocked tpLH | 1609 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow5 clocked tpHL | 1633 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 23.74 ps | at most 10 ps |
| cm_second | ss_cold_hv | slow20 clocked tpLH | 1647 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow20 clocked tpHL | 1671 ps | at most 500 ps |
| cm_second | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 24.44 ps | at most 10 ps |
| cm_second | ss_cold_hv | distortion 500 MHz | 1.938 % | at most 1 % |
| cm_second | ss_cold_hv | distortion 100 MHz | 0.2599 % | at most 0.2 % |
| cm_second | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.49 ps | at most 3 ps |
| cm_second | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 4.025 ps | at most 3 ps |
| cm_second | ss_cold_hv | tpLH spread over the history | 341.8 ps | at most 10 ps |
| cm_second | ss_cold_hv | tpHL spread over the history | 340.8 ps | at most 10 ps |
| cm_second | ss_cold_hv | swing | 0.9362 V | at least 1.05 V |
| cm_second | ss_cold_hv | least tail current while switching | 69.04 % | at least 70 % |
| cm_second | ss_cold_hv | load1 time constant | 1968 ps | at most 280 ps |
| cm_second | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_second | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_cold | drive5 settled tpLH | 730.9 ps | at most 500 ps |
| cm_second | ff_cold | drive5 settled tpHL | 732.1 ps | at most 500 ps |
| cm_second | ff_cold | drive20 settled tpLH | 761.3 ps | at most 500 ps |
| cm_second | ff_cold | drive20 settled tpHL | 762.5 ps | at most 500 ps |
| cm_second | ff_cold | fast5 settled tpLH | 723.3 ps | at most 500 ps |
| cm_second | ff_cold | fast5 settled tpHL | 727.8 ps | at most 500 ps |
| cm_second | ff_cold | fast20 settled tpLH | 753.7 ps | at most 500 ps |
| cm_second | ff_cold | fast20 settled tpHL | 757.9 ps | at most 500 ps |
| cm_second | ff_cold | slow5 settled tpLH | 768.3 ps | at most 500 ps |
| cm_second | ff_cold | slow5 settled tpHL | 770.9 ps | at most 500 ps |
| cm_second | ff_cold | slow20 settled tpLH | 798.5 ps | at most 500 ps |
| cm_second | ff_cold | slow20 settled tpHL | 801.3 ps | at most 500 ps |
| cm_second | ff_cold | drive5 clocked tpLH | 730 ps | at most 500 ps |
| cm_second | ff_cold | drive5 clocked tpHL | 730.7 ps | at most 500 ps |
| cm_second | ff_cold | drive20 clocked tpLH | 760.4 ps | at most 500 ps |
| cm_second | ff_cold | drive20 clocked tpHL | 761.2 ps | at most 500 ps |
| cm_second | ff_cold | fast5 clocked tpLH | 722.5 ps | at most 500 ps |
| cm_second | ff_cold | fast5 clocked tpHL | 726.6 ps | at most 500 ps |
| cm_second | ff_cold | fast20 clocked tpLH | 752.9 ps | at most 500 ps |
| cm_second | ff_cold | fast20 clocked tpHL | 756.9 ps | at most 500 ps |
| cm_second | ff_cold | slow5 clocked tpLH | 767.7 ps | at most 500 ps |
| cm_second | ff_cold | slow5 clocked tpHL | 769.9 ps | at most 500 ps |
| cm_second | ff_cold | slow20 clocked tpLH | 797.9 ps | at most 500 ps |
| cm_second | ff_cold | slow20 clocked tpHL | 800.1 ps | at most 500 ps |
| cm_second | ff_cold | tpLH spread over the history | 165.2 ps | at most 10 ps |
| cm_second | ff_cold | tpHL spread over the history | 158.6 ps | at most 10 ps |
| cm_second | ff_cold | swing | 0.9977 V | at least 1.05 V |
| cm_second | ff_cold | load1 time constant | 1042 ps | at most 280 ps |
| cm_second | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.52 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_hot | drive5 settled tpLH | 942.6 ps | at most 500 ps |
| cm_second | ff_hot | drive5 settled tpHL | 948.2 ps | at most 500 ps |
| cm_second | ff_hot | drive20 settled tpLH | 991.5 ps | at most 500 ps |
| cm_second | ff_hot | drive20 settled tpHL | 994.3 ps | at most 500 ps |
| cm_second | ff_hot | fast5 settled tpLH | 935.2 ps | at most 500 ps |
| cm_second | ff_hot | fast5 settled tpHL | 942.1 ps | at most 500 ps |
| cm_second | ff_hot | fast20 settled tpLH | 983.9 ps | at most 500 ps |
| cm_second | ff_hot | fast20 settled tpHL | 988.2 ps | at most 500 ps |
| cm_second | ff_hot | slow5 settled tpLH | 970.9 ps | at most 500 ps |
| cm_second | ff_hot | slow5 settled tpHL | 977.8 ps | at most 500 ps |
| cm_second | ff_hot | slow20 settled tpLH | 1020 ps | at most 500 ps |
| cm_second | ff_hot | slow20 settled tpHL | 1024 ps | at most 500 ps |
| cm_second | ff_hot | drive5 clocked tpLH | 941.8 ps | at most 500 ps |
| cm_second | ff_hot | drive5 clocked tpHL | 947.6 ps | at most 500 ps |
| cm_second | ff_hot | drive20 clocked tpLH | 990.7 ps | at most 500 ps |
| cm_second | ff_hot | drive20 clocked tpHL | 993.7 ps | at most 500 ps |
| cm_second | ff_hot | fast5 clocked tpLH | 934.4 ps | at most 500 ps |
| cm_second | ff_hot | fast5 clocked tpHL | 941.5 ps | at most 500 ps |
| cm_second | ff_hot | fast20 clocked tpLH | 983.2 ps | at most 500 ps |
| cm_second | ff_hot | fast20 clocked tpHL | 987.5 ps | at most 500 ps |
| cm_second | ff_hot | slow5 clocked tpLH | 970.2 ps | at most 500 ps |
| cm_second | ff_hot | slow5 clocked tpHL | 977 ps | at most 500 ps |
| cm_second | ff_hot | slow20 clocked tpLH | 1019 ps | at most 500 ps |
| cm_second | ff_hot | slow20 clocked tpHL | 1023 ps | at most 500 ps |
| cm_second | ff_hot | distortion 500 MHz | 1.407 % | at most 1 % |
| cm_second | ff_hot | settled tpLH change over VDDH +-0.1 V | 4.558 ps | at most 3 ps |
| cm_second | ff_hot | clocked tpLH change over VDDH +-0.1 V | 4.601 ps | at most 3 ps |
| cm_second | ff_hot | tpLH spread over the history | 239.5 ps | at most 10 ps |
| cm_second | ff_hot | tpHL spread over the history | 221.4 ps | at most 10 ps |
| cm_second | ff_hot | load1 time constant | 1193 ps | at most 280 ps |
| cm_second | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_low_cold | drive5 settled tpLH | 733.3 ps | at most 500 ps |
| cm_second | ff_low_cold | drive5 settled tpHL | 730.7 ps | at most 500 ps |
| cm_second | ff_low_cold | drive20 settled tpLH | 765.2 ps | at most 500 ps |
| cm_second | ff_low_cold | drive20 settled tpHL | 762.6 ps | at most 500 ps |
| cm_second | ff_low_cold | fast5 settled tpLH | 725.8 ps | at most 500 ps |
| cm_second | ff_low_cold | fast5 settled tpHL | 725.6 ps | at most 500 ps |
| cm_second | ff_low_cold | fast20 settled tpLH | 757.5 ps | at most 500 ps |
| cm_second | ff_low_cold | fast20 settled tpHL | 757.5 ps | at most 500 ps |
| cm_second | ff_low_cold | slow5 settled tpLH | 770.8 ps | at most 500 ps |
| cm_second | ff_low_cold | slow5 settled tpHL | 769.4 ps | at most 500 ps |
| cm_second | ff_low_cold | slow20 settled tpLH | 802.6 ps | at most 500 ps |
| cm_second | ff_low_cold | slow20 settled tpHL | 801.2 ps | at most 500 ps |
| cm_second | ff_low_cold | drive5 clocked tpLH | 732.5 ps | at most 500 ps |
| cm_second | ff_low_cold | drive5 clocked tpHL | 729.3 ps | at most 500 ps |
| cm_second | ff_low_cold | drive20 clocked tpLH | 764.4 ps | at most 500 ps |
| cm_second | ff_low_cold | drive20 clocked tpHL | 761.2 ps | at most 500 ps |
| cm_second | ff_low_cold | fast5 clocked tpLH | 725.1 ps | at most 500 ps |
| cm_second | ff_low_cold | fast5 clocked tpHL | 724.8 ps | at most 500 ps |
| cm_second | ff_low_cold | fast20 clocked tpLH | 756.8 ps | at most 500 ps |
| cm_second | ff_low_cold | fast20 clocked tpHL | 756.7 ps | at most 500 ps |
| cm_second | ff_low_cold | slow5 clocked tpLH | 770.3 ps | at most 500 ps |
| cm_second | ff_low_cold | slow5 clocked tpHL | 768.3 ps | at most 500 ps |
| cm_second | ff_low_cold | slow20 clocked tpLH | 802.1 ps | at most 500 ps |
| cm_second | ff_low_cold | slow20 clocked tpHL | 800 ps | at most 500 ps |
| cm_second | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 4.852 ps | at most 3 ps |
| cm_second | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 5.006 ps | at most 3 ps |
| cm_second | ff_low_cold | tpLH spread over the history | 149.2 ps | at most 10 ps |
| cm_second | ff_low_cold | tpHL spread over the history | 140.5 ps | at most 10 ps |
| cm_second | ff_low_cold | swing | 0.998 V | at least 1.05 V |
| cm_second | ff_low_cold | load1 time constant | 938.3 ps | at most 280 ps |
| cm_second | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_second | ff_low_hot | drive5 settled tpLH | 949.4 ps | at most 500 ps |
| cm_second | ff_low_hot | drive5 settled tpHL | 950.9 ps | at most 500 ps |
| cm_second | ff_low_hot | drive20 settled tpLH | 1001 ps | at most 500 ps |
| cm_second | ff_low_hot | drive20 settled tpHL | 1000 ps | at most 500 ps |
| cm_second | ff_low_hot | fast5 settled tpLH | 941.9 ps | at most 500 ps |
| cm_second | ff_low_hot | fast5 settled tpHL | 944.7 ps | at most 500 ps |
| cm_second | ff_low_hot | fast20 settled tpLH | 993.9 ps | at most 500 ps |
| cm_second | ff_low_hot | fast20 settled tpHL | 994.2 ps | at most 500 ps |
| cm_second | ff_low_hot | slow5 settled tpLH | 977.8 ps | at most 500 ps |
| cm_second | ff_low_hot | slow5 settled tpHL | 980.6 ps | at most 500 ps |
| cm_second | ff_low_hot | slow20 settled tpLH | 1030 ps | at most 500 ps |
| cm_second | ff_low_hot | slow20 settled tpHL | 1030 ps | at most 500 ps |
| cm_second | ff_low_hot | drive5 clocked tpLH | 948.6 ps | at most 500 ps |
| cm_second | ff_low_hot | drive5 clocked tpHL | 950.4 ps | at most 500 ps |
| cm_second | ff_low_hot | drive20 clocked tpLH | 1001 ps | at most 500 ps |
| cm_second | ff_low_hot | drive20 clocked tpHL | 999.9 ps | at most 500 ps |
| cm_second | ff_low_hot | fast5 clocked tpLH | 941.2 ps | at most 500 ps |
| cm_second | ff_low_hot | fast5 clocked tpHL | 944.2 ps | at most 500 ps |
| cm_second | ff_low_hot | fast20 clocked tpLH | 993.2 ps | at most 500 ps |
| cm_second | ff_low_hot | fast20 clocked tpHL | 993.7 ps | at most 500 ps |
| cm_second | ff_low_hot | slow5 clocked tpLH | 977.2 ps | at most 500 ps |
| cm_second | ff_low_hot | slow5 clocked tpHL | 980 ps | at most 500 ps |
| cm_second | ff_low_hot | slow20 clocked tpLH | 1029 ps | at most 500 ps |
| cm_second | ff_low_hot | slow20 clocked tpHL | 1029 ps | at most 500 ps |
| cm_second | ff_low_hot | distortion 500 MHz | 1.244 % | at most 1 % |
| cm_second | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 8.848 ps | at most 3 ps |
| cm_second | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 6.002 ps | at most 3 ps |
| cm_second | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 8.933 ps | at most 3 ps |
| cm_second | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 6.256 ps | at most 3 ps |
| cm_second | ff_low_hot | tpLH spread over the history | 229.6 ps | at most 10 ps |
| cm_second | ff_low_hot | tpHL spread over the history | 207.1 ps | at most 10 ps |
| cm_second | ff_low_hot | load1 time constant | 1142 ps | at most 280 ps |
| cm_second | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.44 % of VDDH | at most 10 % of VDDH |
| cm_second | sf | drive5 settled tpLH | 1123 ps | at most 500 ps |
| cm_second | sf | drive5 settled tpHL | 1114 ps | at most 500 ps |
| cm_second | sf | drive20 settled tpLH | 1163 ps | at most 500 ps |
| cm_second | sf | drive20 settled tpHL | 1156 ps | at most 500 ps |
| cm_second | sf | fast5 settled tpLH | 1110 ps | at most 500 ps |
| cm_second | sf | fast5 settled tpHL | 1103 ps | at most 500 ps |
| cm_second | sf | fast20 settled tpLH | 1150 ps | at most 500 ps |
| cm_second | sf | fast20 settled tpHL | 1145 ps | at most 500 ps |
| cm_second | sf | slow5 settled tpLH | 1172 ps | at most 500 ps |
| cm_second | sf | slow5 settled tpHL | 1172 ps | at most 500 ps |
| cm_second | sf | slow20 settled tpLH | 1212 ps | at most 500 ps |
| cm_second | sf | slow20 settled tpHL | 1214 ps | at most 500 ps |
| cm_second | sf | drive5 clocked tpLH | 1120 ps | at most 500 ps |
| cm_second | sf | drive5 clocked tpHL | 1110 ps | at most 500 ps |
| cm_second | sf | drive20 clocked tpLH | 1160 ps | at most 500 ps |
| cm_second | sf | drive20 clocked tpHL | 1152 ps | at most 500 ps |
| cm_second | sf | fast5 clocked tpLH | 1107 ps | at most 500 ps |
| cm_second | sf | fast5 clocked tpHL | 1099 ps | at most 500 ps |
| cm_second | sf | fast20 clocked tpLH | 1147 ps | at most 500 ps |
| cm_second | sf | fast20 clocked tpHL | 1141 ps | at most 500 ps |
| cm_second | sf | slow5 clocked tpLH | 1169 ps | at most 500 ps |
| cm_second | sf | slow5 clocked tpHL | 1168 ps | at most 500 ps |
| cm_second | sf | slow20 clocked tpLH | 1209 ps | at most 500 ps |
| cm_second | sf | slow20 clocked tpHL | 1210 ps | at most 500 ps |
| cm_second | sf | tpLH spread over the history | 247.3 ps | at most 10 ps |
| cm_second | sf | tpHL spread over the history | 246.7 ps | at most 10 ps |
| cm_second | sf | swing | 0.9936 V | at least 1.05 V |
| cm_second | sf | load1 time constant | 1531 ps | at most 280 ps |
| cm_second | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_second | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_second | fs | drive5 settled tpLH | 1116 ps | at most 500 ps |
| cm_second | fs | drive5 settled tpHL | 1122 ps | at most 500 ps |
| cm_second | fs | drive20 settled tpLH | 1156 ps | at most 500 ps |
| cm_second | fs | drive20 settled tpHL | 1160 ps | at most 500 ps |
| cm_second | fs | fast5 settled tpLH | 1097 ps | at most 500 ps |
| cm_second | fs | fast5 settled tpHL | 1113 ps | at most 500 ps |
| cm_second | fs | fast5 settled \|tpLH - tpHL\| | 15.3 ps | at most 10 ps |
| cm_second | fs | fast20 settled tpLH | 1138 ps | at most 500 ps |
| cm_second | fs | fast20 settled tpHL | 1151 ps | at most 500 ps |
| cm_second | fs | fast20 settled \|tpLH - tpHL\| | 13.38 ps | at most 10 ps |
| cm_second | fs | slow5 settled tpLH | 1162 ps | at most 500 ps |
| cm_second | fs | slow5 settled tpHL | 1177 ps | at most 500 ps |
| cm_second | fs | slow5 settled \|tpLH - tpHL\| | 14.96 ps | at most 10 ps |
| cm_second | fs | slow20 settled tpLH | 1203 ps | at most 500 ps |
| cm_second | fs | slow20 settled tpHL | 1216 ps | at most 500 ps |
| cm_second | fs | slow20 settled \|tpLH - tpHL\| | 13.29 ps | at most 10 ps |
| cm_second | fs | drive5 clocked tpLH | 1112 ps | at most 500 ps |
| cm_second | fs | drive5 clocked tpHL | 1116 ps | at most 500 ps |
| cm_second | fs | drive20 clocked tpLH | 1153 ps | at most 500 ps |
| cm_second | fs | drive20 clocked tpHL | 1155 ps | at most 500 ps |
| cm_second | fs | fast5 clocked tpLH | 1094 ps | at most 500 ps |
| cm_second | fs | fast5 clocked tpHL | 1108 ps | at most 500 ps |
| cm_second | fs | fast5 clocked \|tpLH - tpHL\| | 14.07 ps | at most 10 ps |
| cm_second | fs | fast20 clocked tpLH | 1135 ps | at most 500 ps |
| cm_second | fs | fast20 clocked tpHL | 1147 ps | at most 500 ps |
| cm_second | fs | fast20 clocked \|tpLH - tpHL\| | 12.26 ps | at most 10 ps |
| cm_second | fs | slow5 clocked tpLH | 1159 ps | at most 500 ps |
| cm_second | fs | slow5 clocked tpHL | 1172 ps | at most 500 ps |
| cm_second | fs | slow5 clocked \|tpLH - tpHL\| | 13.4 ps | at most 10 ps |
| cm_second | fs | slow20 clocked tpLH | 1199 ps | at most 500 ps |
| cm_second | fs | slow20 clocked tpHL | 1211 ps | at most 500 ps |
| cm_second | fs | slow20 clocked \|tpLH - tpHL\| | 11.91 ps | at most 10 ps |
| cm_second | fs | tpLH spread over the history | 274.3 ps | at most 10 ps |
| cm_second | fs | tpHL spread over the history | 266 ps | at most 10 ps |
| cm_second | fs | load1 time constant | 1661 ps | at most 280 ps |
| cm_second | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_second | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |
| cm_second_en | tt | drive5 settled tpLH | 1157 ps | at most 500 ps |
| cm_second_en | tt | drive5 settled tpHL | 1154 ps | at most 500 ps |
| cm_second_en | tt | drive20 settled tpLH | 1198 ps | at most 500 ps |
| cm_second_en | tt | drive20 settled tpHL | 1195 ps | at most 500 ps |
| cm_second_en | tt | fast5 settled tpLH | 1141 ps | at most 500 ps |
| cm_second_en | tt | fast5 settled tpHL | 1145 ps | at most 500 ps |
| cm_second_en | tt | fast20 settled tpLH | 1182 ps | at most 500 ps |
| cm_second_en | tt | fast20 settled tpHL | 1185 ps | at most 500 ps |
| cm_second_en | tt | slow5 settled tpLH | 1204 ps | at most 500 ps |
| cm_second_en | tt | slow5 settled tpHL | 1208 ps | at most 500 ps |
| cm_second_en | tt | slow20 settled tpLH | 1244 ps | at most 500 ps |
| cm_second_en | tt | slow20 settled tpHL | 1249 ps | at most 500 ps |
| cm_second_en | tt | drive5 clocked tpLH | 1153 ps | at most 500 ps |
| cm_second_en | tt | drive5 clocked tpHL | 1150 ps | at most 500 ps |
| cm_second_en | tt | drive20 clocked tpLH | 1194 ps | at most 500 ps |
| cm_second_en | tt | drive20 clocked tpHL | 1190 ps | at most 500 ps |
| cm_second_en | tt | fast5 clocked tpLH | 1138 ps | at most 500 ps |
| cm_second_en | tt | fast5 clocked tpHL | 1141 ps | at most 500 ps |
| cm_second_en | tt | fast20 clocked tpLH | 1178 ps | at most 500 ps |
| cm_second_en | tt | fast20 clocked tpHL | 1181 ps | at most 500 ps |
| cm_second_en | tt | slow5 clocked tpLH | 1200 ps | at most 500 ps |
| cm_second_en | tt | slow5 clocked tpHL | 1204 ps | at most 500 ps |
| cm_second_en | tt | slow20 clocked tpLH | 1241 ps | at most 500 ps |
| cm_second_en | tt | slow20 clocked tpHL | 1244 ps | at most 500 ps |
| cm_second_en | tt | tpLH spread over the history | 273 ps | at most 10 ps |
| cm_second_en | tt | tpHL spread over the history | 270.2 ps | at most 10 ps |
| cm_second_en | tt | swing | 1.044 V | at least 1.05 V |
| cm_second_en | tt | load1 time constant | 1635 ps | at most 280 ps |
| cm_second_en | tt | X, VDDH ramp, 1 us, VDD off | 34.2 % of VDDH | at most 10 % of VDDH |
| cm_second_en | tt | X, VDDH ramp, 100 us, VDD off | 36.06 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_hot | drive5 settled tpLH | 1841 ps | at most 500 ps |
| cm_second_en | ss_hot | drive5 settled tpHL | 1832 ps | at most 500 ps |
| cm_second_en | ss_hot | drive20 settled tpLH | 1902 ps | at most 500 ps |
| cm_second_en | ss_hot | drive20 settled tpHL | 1894 ps | at most 500 ps |
| cm_second_en | ss_hot | fast5 settled tpLH | 1812 ps | at most 500 ps |
| cm_second_en | ss_hot | fast5 settled tpHL | 1811 ps | at most 500 ps |
| cm_second_en | ss_hot | fast20 settled tpLH | 1873 ps | at most 500 ps |
| cm_second_en | ss_hot | fast20 settled tpHL | 1873 ps | at most 500 ps |
| cm_second_en | ss_hot | slow5 settled tpLH | 1883 ps | at most 500 ps |
| cm_second_en | ss_hot | slow5 settled tpHL | 1885 ps | at most 500 ps |
| cm_second_en | ss_hot | slow20 settled tpLH | 1945 ps | at most 500 ps |
| cm_second_en | ss_hot | slow20 settled tpHL | 1947 ps | at most 500 ps |
| cm_second_en | ss_hot | drive5 clocked tpLH | 1831 ps | at most 500 ps |
| cm_second_en | ss_hot | drive5 clocked tpHL | 1821 ps | at most 500 ps |
| cm_second_en | ss_hot | drive5 clocked \|tpLH - tpHL\| | 10.63 ps | at most 10 ps |
| cm_second_en | ss_hot | drive20 clocked tpLH | 1893 ps | at most 500 ps |
| cm_second_en | ss_hot | drive20 clocked tpHL | 1883 ps | at most 500 ps |
| cm_second_en | ss_hot | drive20 clocked \|tpLH - tpHL\| | 10.38 ps | at most 10 ps |
| cm_second_en | ss_hot | fast5 clocked tpLH | 1803 ps | at most 500 ps |
| cm_second_en | ss_hot | fast5 clocked tpHL | 1801 ps | at most 500 ps |
| cm_second_en | ss_hot | fast20 clocked tpLH | 1864 ps | at most 500 ps |
| cm_second_en | ss_hot | fast20 clocked tpHL | 1863 ps | at most 500 ps |
| cm_second_en | ss_hot | slow5 clocked tpLH | 1874 ps | at most 500 ps |
| cm_second_en | ss_hot | slow5 clocked tpHL | 1875 ps | at most 500 ps |
| cm_second_en | ss_hot | slow20 clocked tpLH | 1936 ps | at most 500 ps |
| cm_second_en | ss_hot | slow20 clocked tpHL | 1937 ps | at most 500 ps |
| cm_second_en | ss_hot | distortion 100 MHz | 0.2017 % | at most 0.2 % |
| cm_second_en | ss_hot | settled tpLH change over VDDH +-0.1 V | 5.932 ps | at most 3 ps |
| cm_second_en | ss_hot | clocked tpLH change over VDDH +-0.1 V | 6.308 ps | at most 3 ps |
| cm_second_en | ss_hot | least pulse width from a settled state | 1155 ps | at most 1000 ps |
| cm_second_en | ss_hot | least pulse width inside a clock | 1156 ps | at most 1000 ps |
| cm_second_en | ss_hot | swing | 1.045 V | at least 1.05 V |
| cm_second_en | ss_hot | least tail current while switching | 68 % | at least 70 % |
| cm_second_en | ss_hot | load1 time constant | 1979 ps | at most 280 ps |
| cm_second_en | ss_hot | X, VDDH ramp, 1 us, VDD off | 39.41 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold | drive5 settled tpLH | 1616 ps | at most 500 ps |
| cm_second_en | ss_cold | drive5 settled tpHL | 1623 ps | at most 500 ps |
| cm_second_en | ss_cold | drive20 settled tpLH | 1655 ps | at most 500 ps |
| cm_second_en | ss_cold | drive20 settled tpHL | 1663 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 settled tpLH | 1579 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 settled tpHL | 1599 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 settled \|tpLH - tpHL\| | 20.54 ps | at most 10 ps |
| cm_second_en | ss_cold | fast20 settled tpLH | 1618 ps | at most 500 ps |
| cm_second_en | ss_cold | fast20 settled tpHL | 1640 ps | at most 500 ps |
| cm_second_en | ss_cold | fast20 settled \|tpLH - tpHL\| | 21.51 ps | at most 10 ps |
| cm_second_en | ss_cold | slow5 settled tpLH | 1669 ps | at most 500 ps |
| cm_second_en | ss_cold | slow5 settled tpHL | 1690 ps | at most 500 ps |
| cm_second_en | ss_cold | slow5 settled \|tpLH - tpHL\| | 21.1 ps | at most 10 ps |
| cm_second_en | ss_cold | slow20 settled tpLH | 1708 ps | at most 500 ps |
| cm_second_en | ss_cold | slow20 settled tpHL | 1730 ps | at most 500 ps |
| cm_second_en | ss_cold | slow20 settled \|tpLH - tpHL\| | 22.08 ps | at most 10 ps |
| cm_second_en | ss_cold | drive5 clocked tpLH | 1603 ps | at most 500 ps |
| cm_second_en | ss_cold | drive5 clocked tpHL | 1608 ps | at most 500 ps |
| cm_second_en | ss_cold | drive20 clocked tpLH | 1642 ps | at most 500 ps |
| cm_second_en | ss_cold | drive20 clocked tpHL | 1649 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 clocked tpLH | 1568 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 clocked tpHL | 1587 ps | at most 500 ps |
| cm_second_en | ss_cold | fast5 clocked \|tpLH - tpHL\| | 18.83 ps | at most 10 ps |
| cm_second_en | ss_cold | fast20 clocked tpLH | 1608 ps | at most 500 ps |
| cm_second_en | ss_cold | fast20 clocked tpHL | 1627 ps | at most 500 ps |
| cm_second_en | ss_cold | fast20 clocked \|tpLH - tpHL\| | 19.74 ps | at most 10 ps |
| cm_second_en | ss_cold | slow5 clocked tpLH | 1659 ps | at most 500 ps |
| cm_second_en | ss_cold | slow5 clocked tpHL | 1678 ps | at most 500 ps |
| cm_second_en | ss_cold | slow5 clocked \|tpLH - tpHL\| | 18.92 ps | at most 10 ps |
| cm_second_en | ss_cold | slow20 clocked tpLH | 1698 ps | at most 500 ps |
| cm_second_en | ss_cold | slow20 clocked tpHL | 1718 ps | at most 500 ps |
| cm_second_en | ss_cold | slow20 clocked \|tpLH - tpHL\| | 19.81 ps | at most 10 ps |
| cm_second_en | ss_cold | distortion 500 MHz | 1.353 % | at most 1 % |
| cm_second_en | ss_cold | settled tpHL change over VDDH +-0.1 V | 3.332 ps | at most 3 ps |
| cm_second_en | ss_cold | tpLH spread over the history | 333.9 ps | at most 10 ps |
| cm_second_en | ss_cold | tpHL spread over the history | 333.1 ps | at most 10 ps |
| cm_second_en | ss_cold | least pulse width from a settled state | 1002 ps | at most 1000 ps |
| cm_second_en | ss_cold | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_second_en | ss_cold | swing | 0.9332 V | at least 1.05 V |
| cm_second_en | ss_cold | least tail current while switching | 55.14 % | at least 70 % |
| cm_second_en | ss_cold | load1 time constant | 1939 ps | at most 280 ps |
| cm_second_en | ss_cold | X, VDDH ramp, 1 us, VDD off | 34.71 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold | X, VDDH ramp, 100 us, VDD off | 35.31 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold_hv | drive5 settled tpLH | 1618 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive5 settled tpHL | 1630 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive5 settled \|tpLH - tpHL\| | 12.58 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | drive20 settled tpLH | 1655 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive20 settled tpHL | 1669 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive20 settled \|tpLH - tpHL\| | 13.28 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | fast5 settled tpLH | 1580 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 settled tpHL | 1607 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 settled \|tpLH - tpHL\| | 26.22 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | fast20 settled tpLH | 1619 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast20 settled tpHL | 1645 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast20 settled \|tpLH - tpHL\| | 26.53 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | slow5 settled tpLH | 1671 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow5 settled tpHL | 1697 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow5 settled \|tpLH - tpHL\| | 26.85 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | slow20 settled tpLH | 1709 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow20 settled tpHL | 1736 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow20 settled \|tpLH - tpHL\| | 27.09 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | drive5 clocked tpLH | 1604 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive5 clocked tpHL | 1616 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive5 clocked \|tpLH - tpHL\| | 11.57 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | drive20 clocked tpLH | 1642 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive20 clocked tpHL | 1654 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | drive20 clocked \|tpLH - tpHL\| | 11.85 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | fast5 clocked tpLH | 1570 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 clocked tpHL | 1594 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast5 clocked \|tpLH - tpHL\| | 24.43 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | fast20 clocked tpLH | 1608 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast20 clocked tpHL | 1633 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | fast20 clocked \|tpLH - tpHL\| | 24.94 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | slow5 clocked tpLH | 1661 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow5 clocked tpHL | 1685 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow5 clocked \|tpLH - tpHL\| | 24.5 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | slow20 clocked tpLH | 1699 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow20 clocked tpHL | 1724 ps | at most 500 ps |
| cm_second_en | ss_cold_hv | slow20 clocked \|tpLH - tpHL\| | 25.03 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | distortion 500 MHz | 2.013 % | at most 1 % |
| cm_second_en | ss_cold_hv | distortion 100 MHz | 0.2631 % | at most 0.2 % |
| cm_second_en | ss_cold_hv | settled tpHL change over VDDH +-0.1 V | 4.698 ps | at most 3 ps |
| cm_second_en | ss_cold_hv | clocked tpHL change over VDDH +-0.1 V | 5.016 ps | at most 3 ps |
| cm_second_en | ss_cold_hv | tpLH spread over the history | 347.8 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | tpHL spread over the history | 347 ps | at most 10 ps |
| cm_second_en | ss_cold_hv | least pulse width from a settled state | 1002 ps | at most 1000 ps |
| cm_second_en | ss_cold_hv | least pulse width inside a clock | 1002 ps | at most 1000 ps |
| cm_second_en | ss_cold_hv | swing | 0.9328 V | at least 1.05 V |
| cm_second_en | ss_cold_hv | least tail current while switching | 54.59 % | at least 70 % |
| cm_second_en | ss_cold_hv | load1 time constant | 1986 ps | at most 280 ps |
| cm_second_en | ss_cold_hv | X, VDDH ramp, 1 us, VDD off | 34.68 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ss_cold_hv | X, VDDH ramp, 100 us, VDD off | 35.21 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_cold | drive5 settled tpLH | 745.9 ps | at most 500 ps |
| cm_second_en | ff_cold | drive5 settled tpHL | 747.8 ps | at most 500 ps |
| cm_second_en | ff_cold | drive20 settled tpLH | 776.1 ps | at most 500 ps |
| cm_second_en | ff_cold | drive20 settled tpHL | 778 ps | at most 500 ps |
| cm_second_en | ff_cold | fast5 settled tpLH | 738.3 ps | at most 500 ps |
| cm_second_en | ff_cold | fast5 settled tpHL | 743.2 ps | at most 500 ps |
| cm_second_en | ff_cold | fast20 settled tpLH | 768.7 ps | at most 500 ps |
| cm_second_en | ff_cold | fast20 settled tpHL | 773.7 ps | at most 500 ps |
| cm_second_en | ff_cold | slow5 settled tpLH | 783.4 ps | at most 500 ps |
| cm_second_en | ff_cold | slow5 settled tpHL | 786.9 ps | at most 500 ps |
| cm_second_en | ff_cold | slow20 settled tpLH | 813.3 ps | at most 500 ps |
| cm_second_en | ff_cold | slow20 settled tpHL | 816.8 ps | at most 500 ps |
| cm_second_en | ff_cold | drive5 clocked tpLH | 745 ps | at most 500 ps |
| cm_second_en | ff_cold | drive5 clocked tpHL | 746.6 ps | at most 500 ps |
| cm_second_en | ff_cold | drive20 clocked tpLH | 775.1 ps | at most 500 ps |
| cm_second_en | ff_cold | drive20 clocked tpHL | 776.6 ps | at most 500 ps |
| cm_second_en | ff_cold | fast5 clocked tpLH | 737.5 ps | at most 500 ps |
| cm_second_en | ff_cold | fast5 clocked tpHL | 742.2 ps | at most 500 ps |
| cm_second_en | ff_cold | fast20 clocked tpLH | 767.8 ps | at most 500 ps |
| cm_second_en | ff_cold | fast20 clocked tpHL | 772.7 ps | at most 500 ps |
| cm_second_en | ff_cold | slow5 clocked tpLH | 782.7 ps | at most 500 ps |
| cm_second_en | ff_cold | slow5 clocked tpHL | 785.6 ps | at most 500 ps |
| cm_second_en | ff_cold | slow20 clocked tpLH | 812.6 ps | at most 500 ps |
| cm_second_en | ff_cold | slow20 clocked tpHL | 815.4 ps | at most 500 ps |
| cm_second_en | ff_cold | tpLH spread over the history | 173.6 ps | at most 10 ps |
| cm_second_en | ff_cold | tpHL spread over the history | 165.6 ps | at most 10 ps |
| cm_second_en | ff_cold | swing | 0.994 V | at least 1.05 V |
| cm_second_en | ff_cold | load1 time constant | 1082 ps | at most 280 ps |
| cm_second_en | ff_cold | X, VDDH ramp, 1 us, VDD off | 32.95 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_cold | X, VDDH ramp, 100 us, VDD off | 33.53 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_hot | drive5 settled tpLH | 960.8 ps | at most 500 ps |
| cm_second_en | ff_hot | drive5 settled tpHL | 965.8 ps | at most 500 ps |
| cm_second_en | ff_hot | drive20 settled tpLH | 1010 ps | at most 500 ps |
| cm_second_en | ff_hot | drive20 settled tpHL | 1012 ps | at most 500 ps |
| cm_second_en | ff_hot | fast5 settled tpLH | 953.2 ps | at most 500 ps |
| cm_second_en | ff_hot | fast5 settled tpHL | 959.8 ps | at most 500 ps |
| cm_second_en | ff_hot | fast20 settled tpLH | 1002 ps | at most 500 ps |
| cm_second_en | ff_hot | fast20 settled tpHL | 1006 ps | at most 500 ps |
| cm_second_en | ff_hot | slow5 settled tpLH | 988.8 ps | at most 500 ps |
| cm_second_en | ff_hot | slow5 settled tpHL | 994.8 ps | at most 500 ps |
| cm_second_en | ff_hot | slow20 settled tpLH | 1038 ps | at most 500 ps |
| cm_second_en | ff_hot | slow20 settled tpHL | 1041 ps | at most 500 ps |
| cm_second_en | ff_hot | drive5 clocked tpLH | 959.9 ps | at most 500 ps |
| cm_second_en | ff_hot | drive5 clocked tpHL | 965 ps | at most 500 ps |
| cm_second_en | ff_hot | drive20 clocked tpLH | 1009 ps | at most 500 ps |
| cm_second_en | ff_hot | drive20 clocked tpHL | 1011 ps | at most 500 ps |
| cm_second_en | ff_hot | fast5 clocked tpLH | 952.3 ps | at most 500 ps |
| cm_second_en | ff_hot | fast5 clocked tpHL | 959 ps | at most 500 ps |
| cm_second_en | ff_hot | fast20 clocked tpLH | 1001 ps | at most 500 ps |
| cm_second_en | ff_hot | fast20 clocked tpHL | 1005 ps | at most 500 ps |
| cm_second_en | ff_hot | slow5 clocked tpLH | 988 ps | at most 500 ps |
| cm_second_en | ff_hot | slow5 clocked tpHL | 994 ps | at most 500 ps |
| cm_second_en | ff_hot | slow20 clocked tpLH | 1037 ps | at most 500 ps |
| cm_second_en | ff_hot | slow20 clocked tpHL | 1040 ps | at most 500 ps |
| cm_second_en | ff_hot | distortion 500 MHz | 1.207 % | at most 1 % |
| cm_second_en | ff_hot | settled tpLH change over VDDH +-0.1 V | 4.298 ps | at most 3 ps |
| cm_second_en | ff_hot | clocked tpLH change over VDDH +-0.1 V | 4.33 ps | at most 3 ps |
| cm_second_en | ff_hot | tpLH spread over the history | 247.2 ps | at most 10 ps |
| cm_second_en | ff_hot | tpHL spread over the history | 229 ps | at most 10 ps |
| cm_second_en | ff_hot | load1 time constant | 1217 ps | at most 280 ps |
| cm_second_en | ff_hot | X, VDDH ramp, 1 us, VDD off | 43.99 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_low_cold | drive5 settled tpLH | 747.8 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive5 settled tpHL | 745.7 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive20 settled tpLH | 779.7 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive20 settled tpHL | 777.2 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast5 settled tpLH | 740.3 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast5 settled tpHL | 741.5 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast20 settled tpLH | 772.1 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast20 settled tpHL | 773.4 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow5 settled tpLH | 785.4 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow5 settled tpHL | 784.5 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow20 settled tpLH | 816.9 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow20 settled tpHL | 815.8 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive5 clocked tpLH | 747 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive5 clocked tpHL | 744.4 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive20 clocked tpLH | 778.8 ps | at most 500 ps |
| cm_second_en | ff_low_cold | drive20 clocked tpHL | 775.8 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast5 clocked tpLH | 739.5 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast5 clocked tpHL | 740.6 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast20 clocked tpLH | 771.4 ps | at most 500 ps |
| cm_second_en | ff_low_cold | fast20 clocked tpHL | 772.5 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow5 clocked tpLH | 784.8 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow5 clocked tpHL | 783.2 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow20 clocked tpLH | 816.3 ps | at most 500 ps |
| cm_second_en | ff_low_cold | slow20 clocked tpHL | 814.5 ps | at most 500 ps |
| cm_second_en | ff_low_cold | settled tpLH change over VDDH +-0.1 V | 4.605 ps | at most 3 ps |
| cm_second_en | ff_low_cold | clocked tpLH change over VDDH +-0.1 V | 4.782 ps | at most 3 ps |
| cm_second_en | ff_low_cold | tpLH spread over the history | 157.5 ps | at most 10 ps |
| cm_second_en | ff_low_cold | tpHL spread over the history | 148.7 ps | at most 10 ps |
| cm_second_en | ff_low_cold | swing | 0.9943 V | at least 1.05 V |
| cm_second_en | ff_low_cold | load1 time constant | 980.1 ps | at most 280 ps |
| cm_second_en | ff_low_cold | X, VDDH ramp, 1 us, VDD off | 32.97 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_low_cold | X, VDDH ramp, 100 us, VDD off | 33.5 % of VDDH | at most 10 % of VDDH |
| cm_second_en | ff_low_hot | drive5 settled tpLH | 967.1 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive5 settled tpHL | 967.8 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive20 settled tpLH | 1019 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive20 settled tpHL | 1017 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast5 settled tpLH | 959.5 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast5 settled tpHL | 961.8 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast20 settled tpLH | 1012 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast20 settled tpHL | 1011 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow5 settled tpLH | 995.3 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow5 settled tpHL | 996.8 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow20 settled tpLH | 1047 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow20 settled tpHL | 1046 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive5 clocked tpLH | 966.3 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive5 clocked tpHL | 967 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive20 clocked tpLH | 1018 ps | at most 500 ps |
| cm_second_en | ff_low_hot | drive20 clocked tpHL | 1017 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast5 clocked tpLH | 958.7 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast5 clocked tpHL | 961 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast20 clocked tpLH | 1011 ps | at most 500 ps |
| cm_second_en | ff_low_hot | fast20 clocked tpHL | 1010 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow5 clocked tpLH | 994.6 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow5 clocked tpHL | 996 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow20 clocked tpLH | 1047 ps | at most 500 ps |
| cm_second_en | ff_low_hot | slow20 clocked tpHL | 1046 ps | at most 500 ps |
| cm_second_en | ff_low_hot | distortion 500 MHz | 1.02 % | at most 1 % |
| cm_second_en | ff_low_hot | settled tpLH change over VDDH +-0.1 V | 8.435 ps | at most 3 ps |
| cm_second_en | ff_low_hot | settled tpHL change over VDDH +-0.1 V | 5.807 ps | at most 3 ps |
| cm_second_en | ff_low_hot | clocked tpLH change over VDDH +-0.1 V | 8.536 ps | at most 3 ps |
| cm_second_en | ff_low_hot | clocked tpHL change over VDDH +-0.1 V | 5.94 ps | at most 3 ps |
| cm_second_en | ff_low_hot | tpLH spread over the history | 237.2 ps | at most 10 ps |
| cm_second_en | ff_low_hot | tpHL spread over the history | 214.9 ps | at most 10 ps |
| cm_second_en | ff_low_hot | load1 time constant | 1167 ps | at most 280 ps |
| cm_second_en | ff_low_hot | X, VDDH ramp, 1 us, VDD off | 44.43 % of VDDH | at most 10 % of VDDH |
| cm_second_en | sf | drive5 settled tpLH | 1149 ps | at most 500 ps |
| cm_second_en | sf | drive5 settled tpHL | 1139 ps | at most 500 ps |
| cm_second_en | sf | drive20 settled tpLH | 1190 ps | at most 500 ps |
| cm_second_en | sf | drive20 settled tpHL | 1181 ps | at most 500 ps |
| cm_second_en | sf | fast5 settled tpLH | 1136 ps | at most 500 ps |
| cm_second_en | sf | fast5 settled tpHL | 1128 ps | at most 500 ps |
| cm_second_en | sf | fast20 settled tpLH | 1176 ps | at most 500 ps |
| cm_second_en | sf | fast20 settled tpHL | 1170 ps | at most 500 ps |
| cm_second_en | sf | slow5 settled tpLH | 1198 ps | at most 500 ps |
| cm_second_en | sf | slow5 settled tpHL | 1198 ps | at most 500 ps |
| cm_second_en | sf | slow20 settled tpLH | 1238 ps | at most 500 ps |
| cm_second_en | sf | slow20 settled tpHL | 1240 ps | at most 500 ps |
| cm_second_en | sf | drive5 clocked tpLH | 1146 ps | at most 500 ps |
| cm_second_en | sf | drive5 clocked tpHL | 1135 ps | at most 500 ps |
| cm_second_en | sf | drive5 clocked \|tpLH - tpHL\| | 10.57 ps | at most 10 ps |
| cm_second_en | sf | drive20 clocked tpLH | 1186 ps | at most 500 ps |
| cm_second_en | sf | drive20 clocked tpHL | 1177 ps | at most 500 ps |
| cm_second_en | sf | fast5 clocked tpLH | 1133 ps | at most 500 ps |
| cm_second_en | sf | fast5 clocked tpHL | 1124 ps | at most 500 ps |
| cm_second_en | sf | fast20 clocked tpLH | 1173 ps | at most 500 ps |
| cm_second_en | sf | fast20 clocked tpHL | 1166 ps | at most 500 ps |
| cm_second_en | sf | slow5 clocked tpLH | 1194 ps | at most 500 ps |
| cm_second_en | sf | slow5 clocked tpHL | 1194 ps | at most 500 ps |
| cm_second_en | sf | slow20 clocked tpLH | 1235 ps | at most 500 ps |
| cm_second_en | sf | slow20 clocked tpHL | 1236 ps | at most 500 ps |
| cm_second_en | sf | distortion 500 MHz | 1.064 % | at most 1 % |
| cm_second_en | sf | tpLH spread over the history | 258.5 ps | at most 10 ps |
| cm_second_en | sf | tpHL spread over the history | 258.8 ps | at most 10 ps |
| cm_second_en | sf | swing | 0.9885 V | at least 1.05 V |
| cm_second_en | sf | load1 time constant | 1565 ps | at most 280 ps |
| cm_second_en | sf | X, VDDH ramp, 1 us, VDD off | 33.89 % of VDDH | at most 10 % of VDDH |
| cm_second_en | sf | X, VDDH ramp, 100 us, VDD off | 37.19 % of VDDH | at most 10 % of VDDH |
| cm_second_en | fs | drive5 settled tpLH | 1149 ps | at most 500 ps |
| cm_second_en | fs | drive5 settled tpHL | 1153 ps | at most 500 ps |
| cm_second_en | fs | drive20 settled tpLH | 1189 ps | at most 500 ps |
| cm_second_en | fs | drive20 settled tpHL | 1192 ps | at most 500 ps |
| cm_second_en | fs | fast5 settled tpLH | 1131 ps | at most 500 ps |
| cm_second_en | fs | fast5 settled tpHL | 1144 ps | at most 500 ps |
| cm_second_en | fs | fast5 settled \|tpLH - tpHL\| | 13.54 ps | at most 10 ps |
| cm_second_en | fs | fast20 settled tpLH | 1172 ps | at most 500 ps |
| cm_second_en | fs | fast20 settled tpHL | 1183 ps | at most 500 ps |
| cm_second_en | fs | fast20 settled \|tpLH - tpHL\| | 11.83 ps | at most 10 ps |
| cm_second_en | fs | slow5 settled tpLH | 1195 ps | at most 500 ps |
| cm_second_en | fs | slow5 settled tpHL | 1209 ps | at most 500 ps |
| cm_second_en | fs | slow5 settled \|tpLH - tpHL\| | 14.07 ps | at most 10 ps |
| cm_second_en | fs | slow20 settled tpLH | 1236 ps | at most 500 ps |
| cm_second_en | fs | slow20 settled tpHL | 1248 ps | at most 500 ps |
| cm_second_en | fs | slow20 settled \|tpLH - tpHL\| | 12.17 ps | at most 10 ps |
| cm_second_en | fs | drive5 clocked tpLH | 1145 ps | at most 500 ps |
| cm_second_en | fs | drive5 clocked tpHL | 1148 ps | at most 500 ps |
| cm_second_en | fs | drive20 clocked tpLH | 1185 ps | at most 500 ps |
| cm_second_en | fs | drive20 clocked tpHL | 1187 ps | at most 500 ps |
| cm_second_en | fs | fast5 clocked tpLH | 1127 ps | at most 500 ps |
| cm_second_en | fs | fast5 clocked tpHL | 1140 ps | at most 500 ps |
| cm_second_en | fs | fast5 clocked \|tpLH - tpHL\| | 12.95 ps | at most 10 ps |
| cm_second_en | fs | fast20 clocked tpLH | 1168 ps | at most 500 ps |
| cm_second_en | fs | fast20 clocked tpHL | 1179 ps | at most 500 ps |
| cm_second_en | fs | fast20 clocked \|tpLH - tpHL\| | 11.14 ps | at most 10 ps |
| cm_second_en | fs | slow5 clocked tpLH | 1191 ps | at most 500 ps |
| cm_second_en | fs | slow5 clocked tpHL | 1204 ps | at most 500 ps |
| cm_second_en | fs | slow5 clocked \|tpLH - tpHL\| | 12.72 ps | at most 10 ps |
| cm_second_en | fs | slow20 clocked tpLH | 1232 ps | at most 500 ps |
| cm_second_en | fs | slow20 clocked tpHL | 1243 ps | at most 500 ps |
| cm_second_en | fs | slow20 clocked \|tpLH - tpHL\| | 10.57 ps | at most 10 ps |
| cm_second_en | fs | tpLH spread over the history | 289.7 ps | at most 10 ps |
| cm_second_en | fs | tpHL spread over the history | 280.7 ps | at most 10 ps |
| cm_second_en | fs | load1 time constant | 1693 ps | at most 280 ps |
| cm_second_en | fs | X, VDDH ramp, 1 us, VDD off | 34.49 % of VDDH | at most 10 % of VDDH |
| cm_second_en | fs | X, VDDH ramp, 100 us, VDD off | 35.49 % of VDDH | at most 10 % of VDDH |

### Figures that could not be measured

Each of these is a miss of its candidate, because the figure has no value.

| Candidate | Point | Run and reason |
|---|---|---|
| cm_first | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.082 ns has no edge of X before A is rising again |
| cm_first | ss_hot | clock_500: X does not fall after the settling periods |
| cm_first | ss_cold | history: no history: in the 500 MHz clock: A rising at 1.079 ns has no edge of X before A is rising again |
| cm_first | ss_cold | clock_500: X does not fall after the settling periods |
| cm_first | ss_cold_hv | history: no history: in the 500 MHz clock: A rising at 1.079 ns has no edge of X before A is rising again |
| cm_first | ss_cold_hv | clock_500: X completes 3 of 8 measured periods |
| cm_feasible | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.095 ns has no edge of X before A is rising again |
| cm_fixed | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
| cm_fixed_en | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
| cm_ratio | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
| cm_matched | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
| cm_matched_ratio | ss_hot | history: no history: in the 500 MHz clock: X stays 0.527 V short of its high level after edge 1 |
| cm_matched_ratio_en | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
| cm_second | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
| cm_second_en | ss_hot | history: no history: in the 500 MHz clock: A rising at 1.083 ns has no edge of X before A is rising again |
<!-- study figures: end -->
