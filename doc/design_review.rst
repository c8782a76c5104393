Design review
=============

This table keeps the findings of the plan's design review, which took place before any design work, and the cases of a second reading of the plan. Each finding has a failing case, a severity, the fix taken into the design, and the test or run that covers it. Where that test or run is not written yet, the row says so and the item is listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Headroom limits of 1.32 V (thin oxide) and 3.6 V (thick oxide) were not the ratings of the SG13G2 Process Specification, and a 3.6 V corner passed thick-oxide gates 0.3 V over their rating. The kit's ``sg13g2_LevelUp`` uses L = 0.45 um, which the rating does not cover.
     - serious
     - The ratings are quoted with their conditions (1.65 V thin oxide, 3.3 V thick oxide for L of at least 0.6 um NMOS and 0.5 um PMOS). Every thick-oxide device is drawn at a rated length, and VDDH is rated 3.0 V to 3.3 V.
     - ``tests/test_rated_lengths.py`` holds every committed netlist to the rated lengths. The headroom table and its unit tests are not written yet (pending).
   * - R2
     - Transient peaks judged against limits equal to the rail fail every clean cell (3.83 V on inner nodes of thick-oxide inverters, 1.44 V on a thin-oxide pair).
     - serious
     - Settled values are held to the ratings, and transient peaks to the breakdown minima (2.0 V thin oxide, 5.3 V thick oxide).
     - The headroom table and its unit tests are not written yet (pending).
   * - R3
     - With VC = 1.8 V the off-side thin-oxide drain floats to 1.45 V to 1.50 V at ss and 125 C, while the on-side pair is in triode at ff and -40 C.
     - serious
     - A bleed of about 2 uA on each pair drain keeps the off cascode on, and VC comes from a replica of the tail node.
     - The study's run of cm_first (``python3 -m spshift.studies.study --candidates cm_first --no-draw --no-doc`` on commit f30dec1) judges the saturation margins of the on-side pair, the tail and the cascode at ten points, and the least are +0.047 V, +0.028 V and +0.095 V. The off-side drain is reported (at most 1.243 V, at ff_hot) and held to 1.65 V through the largest thin-oxide terminal voltage of both input states. The headroom rows after extraction are not written yet (pending).
   * - R4
     - On a falling input edge both pair gates are low for a moment and the tail current falls to 1% to 22% of I0.
     - serious
     - The pair is driven from matched internal gates whose edges overlap high.
     - The study's switching run of cm_first times each edge of A from a settled operating point, with 20 ps and 200 ps ramps, and judges the least tail current against 70% of its settled value. In its run on commit f30dec1 it is at least 95.2% (ff_cold, 200 ps ramp) at all ten points. After extraction, the delay bench of ``signoff run`` reports the least gate drive of the pair (the larger of AP and AN over VDD, figures ``gate_overlap_*``) while A switches, for the standard driver and for 20 ps and 200 ps ramps, at tt, ss, ss_cold_hv, sf and fs and at -40 C. The least tail current itself after extraction waits for the headroom table (pending).
   * - R5
     - With VDD off and VDDH on, both load nodes sit at VDDH and the symmetric restoring stage leaves X undefined.
     - serious
     - The restoring node has a weak hold powered from VDDH alone, so equal inputs and no tail current give X = 0.
     - The study's sequencing runs of cm_first. In its run on commit f30dec1 X is 0.000 V with VDD off, on the VDD ramps and after a loss of VDD at all ten points. X is not held on the VDDH ramps with VDD off (see S1), so that case is not covered. The sequencing bench after extraction is not written yet (pending).
   * - R6
     - OpenROAD's PDN generator never connects to a standard cell's pins, so every VDDH bar stays open in the routed block, and the bar moves between y = 5.67 um and y = 1.89 um in alternate rows.
     - serious
     - The block's PDN script draws Metal3 VDDH stripes exactly on the bars at both positions.
     - The routed block is not built yet (pending).
   * - R7
     - The square law gives half or less of the simulated switching width of the MOS pair, so a hand check could not catch a factor of two.
     - serious
     - The MOS width is compared with the pair equation solved numerically from one device's simulated ID(VGS).
     - The switching-width study is not written yet (pending).
   * - R8
     - A plain thick-oxide inverter on the load node never rises, and a PMOS-input latch needs 20 um PMOS that load the node to 42 fF.
     - serious
     - The restoring stage has PMOS inputs with an NMOS mirror load, and the load node is held to 20 fF.
     - The study's delay run of cm_first, which fails any edge after which X does not come within 10% of VSS or VDDH. In its run on commit f30dec1 every edge of every drive and load reaches both levels at all ten points. After extraction the clock bench of signoff runs at 500 MHz at every corner, where the drawn first design stops following (pending, ``spshift:spec:cm_x1_dcd_500``). The static-current row is not written yet (pending).
   * - R9
     - The first-cut swing was 0.95 V to 0.98 V at ss and 125 C, and the restoring PMOS threshold is highest at ss and -40 C, which the plan never ran.
     - serious
     - The swing is sized at ss, with a floor of 1.05 V at ss and -40 C, and the swing and mismatch rows also run at -40 C.
     - The study's run of cm_first judges the swing against 1.05 V at ten points, among them ss at 125 C and at -40 C, and in its run on commit f30dec1 the least is 1.100 V (ss_cold and ss_cold_hv). After extraction, the row ``cm_x1_mismatch_cold`` runs the delay bench of ``signoff run`` at -40 C at every corner. The swing bench after extraction is not written yet (pending).
   * - M1
     - The fast corner was never judged in CI.
     - minor
     - The headroom bench sweeps its own five points.
     - The headroom table is not written yet (pending).
   * - M2
     - The swing rows could not catch an enlarged load because X is restored to full swing.
     - minor
     - The load nodes are labelled in the layout's top cell and probed there.
     - The swing bench is not written yet (pending).
   * - M3
     - The data and enable pins of ``sp_iso_and_x1`` cannot be told apart by function or leakage.
     - minor
     - The data devices are at least twice as wide as the enable devices.
     - ``sp_iso_and_x1`` is not built yet (pending).
   * - M4
     - The down-shifter's logic check drives A only to VDD.
     - minor
     - ``levels`` gives A's drive, 0 to VDDH, and the balance is checked at ss and -40 C.
     - ``sp_lsdn_x1`` is not built yet (pending).
   * - M5
     - The ``sg13g2_LevelUp`` column was pre-layout while the spshift columns are extracted.
     - minor
     - It is extracted where ``signoff extract`` serves an IO-library cell, and labelled plain otherwise.
     - The side-by-side table is not generated yet (pending).
   * - M6
     - The Metal3 bar had no fixed track, because 7.56 um is not a multiple of either Metal3 pitch.
     - minor
     - The bar is described by its y, and the block sets its own tracks.
     - The template check (``make template-check``) holds every cell's bar to its y.
   * - M7
     - A VDD NWell strip drawn only as the kit's overhang leaves a 0.48 um well between two abutting spshift cells, under NW.a.
     - minor
     - The edge well reaches 0.38 um into the cell, and the VDDH NWell keeps 2.18 um from the edge.
     - The template check and signoff's ``abutment`` check.
   * - M8
     - signoff's spec benches had no line in the CI budget.
     - minor
     - The benches have 10 minutes of their own.
     - The CI time of each landing is recorded in its closing note.

Findings on the feasibility candidate of the second design
----------------------------------------------------------

The plan's second design of the restoring stage starts from a feasibility candidate, and its review found R17 to R22. The study of the second design (``make study``, the document "Second design of the current-mode restoring stage") runs the candidates at ten points on the schematic netlists, among them the first design (cm_first), the feasibility candidate rebuilt from the plan's table (cm_feasible) and the candidate with these findings fixed (cm_fixed, with its enable variant cm_fixed_en). The figures below come from the run of ``make study`` that the study section of that document names (commit fbbddc6), which gives the same figures for these candidates as the first run at commit 74e4c7e. None of this is drawn yet, so the rows of the drawn cell keep their own coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The candidate built as the enable cell keeps X at VDDH for 1 us after EN falls with A high, because its park senses VDD only, and with the bias stopped a restoring node floats to 3.35 V.
     - serious
     - In cm_fixed_en the park detector has an EN switch in series (MDETEN), so EN low parks the restoring nodes as VDD off does. EN low also forces AP and AN low (MAPOFF, MANOFF with the series MAPEN, MANEN) and stops the bias branch (MBIASEN, MBIASOFF).
     - The study's enable runs at ten points, EN falling with A low and with A high: X is 0.000 V in every case, the VDDH current with EN low is 1.2 uA to 2.7 uA, and no settled node lies above VDDH. The enable cell itself is not built yet (pending).
   * - R18
     - A driven by an ideal ramp at tt gives tpLH - tpHL of +12.9 ps at a 20 ps slew, -69 ps at 516 ps and -224 ps at 2.5 ns, the kit's maximum transition, because the two edges are detected by input gates with different thresholds.
     - serious
     - cm_fixed detects both edges with one sensing gate whose threshold a replica loop holds at VDD/2 (a replica unit compared with a half-supply reference of two PMOS diodes by a two-stage error amplifier, which trims the sensing gate and the buffer after it), then splits AP and AN through an inverter and a pass gate. The drawn cell still has the first input stage.
     - The study's delay runs: tpLH - tpHL of cm_fixed with 20 ps and with 200 ps ramps differs by at most 7.0 ps at any point (cm_feasible 20.7 ps), but the mismatch still moves with the point, to 17.2 ps at ss_hot with the standard driver (limit 10 ps), so this stays open (pending). On the drawn cell, the delay bench of ``signoff run`` drives A with ideal ramps of 20 ps and 200 ps as well as the standard driver at tt, ss, ss_cold_hv, sf and fs, and the slew bench sweeps 20 ps to 2.5 ns (stretch row ``cm_x1_mismatch_slew``).
   * - R19
     - At ss, 40 C, VDD 1.32 V and VDDH 3.3 V with A high, the drain of the off thin-oxide switch under a restoring cascode settles at 1.678 V against 1.65 V, between the eight headroom points.
     - serious
     - cm_fixed bleeds the sources of both restoring cascodes with thin-oxide mirror legs of the bias (MRSBLEED1, MRSBLEED2, 0.3/2 um).
     - The study's settled grid over tt, ss, ff, sf and fs, both VDD and both VDDH limits and -40 C to 125 C: cm_feasible reaches 1.678 V at exactly the failing case, and cm_fixed 1.320 V. The headroom table after extraction is not written yet (pending).
   * - R20
     - Enlarging a load resistor 2, 4 and 1000 times cannot push the pair out of saturation, because the load's clamp diode takes the current.
     - minor
     - The clean design keeps its clamp. The planted load fault will enlarge the resistor and narrow the diode together, and its patch says why.
     - The load fault comes with the headroom check it tests (pending). The study reports the pair, tail and cascode margins at ten points, down to 18 mV for the pair of cm_fixed at ff_low_hot.
   * - R21
     - With VDD off, X follows a VDDH ramp to 53% of VDDH (ff, 125 C, 1 us) and 39% (tt, 100 us), because below about 1 V the park has not flipped and both output devices are off.
     - serious
     - cm_fixed strengthens the detector (1/0.6 um instead of 0.3/0.6 um, pull-up 0.3/5 um instead of 0.3/20 um) and adds an NMOS on X (MPARKX) driven by the detector node, so X is pulled low as soon as the park flips.
     - The study's VDDH ramps with VDD off: the largest X falls from 0.35 V to 0.51 V (cm_feasible) to 0.28 V to 0.34 V (cm_fixed), but X still reaches 33% to 44% of the instantaneous VDDH while VDDH is below about 1 V, where no device conducts and X follows the capacitive division between the output PMOS drain and VSS. Not met (pending).
   * - R22
     - The candidate holds 282 um of 0.5 um rppd, about 210 um2 folded, against a 350 um2 area row for the whole cell.
     - serious
     - cm_fixed shortens both loads from 8 x 15 um to 6 x 15 um and widens the pair-drain bleeds from 0.7/2 um to 0.93/2 um, so the idle load node stays near the PMOS threshold.
     - The study's resistor table: 222 um and an estimated 154.5 um2 (cm_feasible 282 um and 195.3 um2). It costs static VDDH current (166.5 uA against 148.0 uA at ff_cold, limit 200 uA). The area row after layout is open (pending).

The chosen second design
------------------------

The study of the second design ran variants of cm_fixed aimed at the delay and at the mismatch draw, and chose cm_second (cm_fixed with pair-drain bleeds of 1.6/4 um instead of 0.93/2 um and load diodes of 2.4 um instead of 2.8 um) with its enable variant cm_second_en. The design first put forward, cm_matched_ratio (pair 4/0.26 um, bleeds 1.86/4 um, load diodes 2 um) with cm_matched_ratio_en, was given to a reviewer who had no part in it, together with the datasheet and the plan's section on the current-mode up-shifter, and who worked cases through it with pre-layout ngspice runs. Its first finding changed the choice. The rows below name the plan's design findings D1 to D6, the second round R10 to R14, the feasibility review R17 to R22 and the findings of this review (V1 to V13), each with what cm_second does about it and the run that covers it. The study figures come from the run of ``make study`` that the document "Second design of the current-mode restoring stage" names in its study section (commit fbbddc6). Review figures marked "review deck" come from the reviewer's ngspice decks, repeated on cm_second or cm_second_en outside the study. Nothing here is drawn yet, so none of it is an extracted figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix in cm_second
     - Covered by
   * - D1
     - A thick-oxide PMOS whose gate swings by the load swing conducts little, so a node after the load nodes charged by a static bias takes 200 ps to 500 ps, and a mirror path on one edge only skews the edges by 450 ps to 1050 ps.
     - serious
     - No node after the load nodes is charged by a static bias. Each restoring node rises on its mirror's current, which flows only while its load node is pulled down, and both halves have the same path. Only the restoring-cascode bleeds of R19 draw a static current, about 2 uA each (a 0.3/2 um leg on the 1/0.5 um bias diode).
     - The study's delay runs at ten points: both edges of cm_second take the same path, and cm_second takes 1127 ps and 1121 ps at tt with the standard driver into 5 fF. The delay rows stay missed (see below).
   * - D2
     - A plain upside-down latch fights its own pull-ups.
     - serious
     - There is no latch. The restoring nodes are pulled down by switches on the pair's own drives under cascodes, and their cross-coupled keepers are 0.3/0.6 um. The park acts only while VDD is absent.
     - The study's delay and clock runs at ten points.
   * - D3
     - Each latch node has one early and one late edge, so no static stage can time X from both early edges.
     - serious
     - X is timed by the two late (rising) edges of the restoring nodes, which are mirror images. The final stage is single-ended: a pass gate on the pull-up side matches the second inverter on the pull-down side.
     - The study's mismatch at sf and fs (cm_second: +1.4 ps to +13.0 ps at sf and -10.6 ps to +1.0 ps at fs over the drives and loads). The match of pass gate and inverter moves with layout and is tuned again after extraction (pending).
   * - D4
     - The swing's ceiling is the cascode's saturation at ff, 1.32 V and VDDH 3.0 V, and the swing grew 1.5 times from ss to ff.
     - serious
     - The swing is one PMOS VGS at about I0, so it follows the PMOS threshold instead of I0 RL. VC and the swing are set together, and the 2.4 um diodes of cm_second keep the cascode saturated where 2 um diodes did not (V1).
     - The study's saturation margins at ten points (least 15 mV at the pair and 67 mV at the cascode, both at ff_low_hot). The swing row is missed (cm_second 0.936 V at ss_cold_hv against 1.05 V).
   * - D5
     - The load node is charged by at most I0, and its capacitance is mostly cascode drain, PMOS gate and wiring.
     - serious
     - The load node carries the 7/0.6 cascode drain, the 2.4/0.5 diode, the 8/0.5 mirror gate and the 4/1 kick capacitor. The devices above about 4 um2 of gate area are the bleeds (6.4 um2 each), which matching needs, and the two 0.15/30 um sinks of the error amplifier (4.5 um2), which are long so that they draw little current. A 7 um cascode is wider than the plan's 2 um, because the pair needs its drain held at ff.
     - The study's gate-area table. The load-node capacitance is not measured before layout; the swing bench after extraction will measure it (pending).
   * - D6
     - Extraction turned a 13 ps mismatch into -122 ps.
     - serious
     - The halves are to be drawn as mirror images with equal wiring.
     - Not drawn yet (pending). The matching rows are judged after extraction only.
   * - R10
     - With only the tail gated by EN, X stays at VDDH after EN falls with A high.
     - serious
     - EN low forces AP and AN low, stops the bias branch and parks the restoring nodes (cm_second_en).
     - The study's enable runs at ten points (X is 0.000 V after EN falls in both input states at every point, and the VDDH current with EN low is 1.4 uA to 3.4 uA).
   * - R11
     - No swing fits between the cascode's ceiling at ff and the 1.05 V floor at ss and -40 C.
     - serious
     - The swing's spread is cut at its cause (one PMOS VGS instead of I0 RL). The floor of the swing row is still not met, and the row was written for the first design's restoring PMOS.
     - The study's load-node table (cm_second 0.936 V at ss_cold_hv against 1.05 V) and saturation margins at the eight headroom points. The swing row stays open (pending).
   * - R12
     - A hold from VDDH fights the latch and is one-sided.
     - serious
     - The park acts only while VDD is absent, sensed at VDDH level by the detector on VDD, so it is off in operation.
     - The study's delay runs at ss_cold_hv and its sequencing runs.
   * - R13
     - X cannot take both edges from the latch's early edges.
     - serious
     - X is timed by the two late edges (D3).
     - The study's mismatch at sf and fs.
   * - R14
     - The headroom points skipped ff at 1.32 V and VDDH 3.0 V, which sets the cascode's ceiling.
     - serious
     - The study runs the eight headroom points with ff_low_cold and ff_low_hot, and the choice was made on them (V1).
     - The study's saturation margins at ten points. The headroom table after extraction is not written yet (pending).
   * - R17
     - The enable variant of the feasibility candidate keeps X at VDDH after EN falls with A high.
     - serious
     - As in cm_fixed_en: an EN switch in series with the park detector, AP and AN forced low and the bias stopped.
     - The study's enable runs of cm_second_en at ten points (X is 0.000 V after EN falls in both input states at every point, and the VDDH current with EN low is 1.4 uA to 3.4 uA).
   * - R18
     - The edges match only for fast input edges, because the two edges of A are detected at different thresholds.
     - serious
     - One sensing gate whose threshold a replica loop holds at VDD/2, as in cm_fixed. Fixed in part: the slew dependence is removed, but the mismatch still moves with the point.
     - The study's delay runs with 20 ps and 200 ps ramps (cm_second: the 20 ps and 200 ps ramps differ by at most 7.3 ps at any point, and the mismatch runs from -14.7 ps to +18.3 ps over the points). Open (pending).
   * - R19
     - A thin-oxide switch under a restoring cascode settles at 1.678 V between the headroom points.
     - serious
     - The restoring-cascode sources are bled, as in cm_fixed.
     - The study's settled grid (cm_second 1.320 V, cm_feasible 1.678 V).
   * - R20
     - Enlarging a load resistor cannot push the pair out of saturation, because the load's clamp diode takes the current.
     - minor
     - None in the design. The planted fault must narrow the diode too (V13).
     - The load fault comes with the headroom check (pending).
   * - R21
     - X follows a VDDH ramp while VDD is off.
     - serious
     - As in cm_fixed: a stronger detector and an NMOS on X driven by the park. Fixed in part, because below about 1 V of VDDH no device conducts.
     - The study's VDDH ramps with VDD off (cm_second 44% of the instantaneous VDDH at ff_low_hot). Open (pending).
   * - R22
     - The resistors alone take most of the area row.
     - serious
     - Loads of 6 x 15 um, as in cm_fixed.
     - The study's resistor table (cm_second 222 um, about 155 um2). The area row after layout is open (pending).
   * - V1
     - In cm_matched_ratio, the pair of 4/0.26 um has a lower threshold than the 2/0.13 um pair, so the tail node rises and the pair's VDS falls, and the 2 um load diodes pull the load node down onto the cascode. With A high at ff, 125 C, 1.32 V and 3.0 V the pair is 116 mV and the cascode 47 mV below saturation (pair -78 mV at ff_hot, cascode -12 mV at ff_low_cold). At 1.32 V and 3.0 V the cascode is below saturation at every temperature at tt, ss and fs as well.
     - serious
     - cm_second keeps the pair at 2/0.13 um, takes bleeds of 1.6/4 um, which carry the current of the 0.93/2 um bleeds within 11% (operating points at ss -40 C, tt and ff 125 C, run outside the study), and load diodes of 2.4 um.
     - The study's saturation margins of cm_matched, cm_matched_ratio and cm_second at ten points (pair -99 mV for cm_matched and -116 mV for cm_matched_ratio, cascode -47 mV for cm_matched_ratio, all at ff_low_hot; cm_second +15 mV and +67 mV). Saturation over the whole grid is not run; the plan asks for it at the eight headroom points.
   * - V2
     - At ss, -40 C, VDD 1.32 V and VDDH 3.3 V, a 20 ps rising edge on A lifts the inner node of a sensing-gate PMOS stack to 1.79 V, 1.73 V across the upper PMOS, and it stays above 1.65 V for 3.1 ns (1.635 V with a 200 ps ramp, 1.605 V at the ten points).
     - weakness
     - None. The peak is above the thin-oxide rating for 3 ns but below the 2.0 V transient limit of the plan.
     - Review deck, repeated on cm_second with the same result (1.730 V). The headroom table will report the peak and its duration (pending).
   * - V3
     - The swing is 0.941 V at ss -40 C 3.0 V and 1.031 V at ff -40 C against the 1.05 V row.
     - serious
     - None. The row was written for the first design's restoring PMOS (R11).
     - The study's load-node table (cm_second 0.936 V at ss_cold_hv against 1.05 V). Open (pending).
   * - V4
     - With VDD off, X follows about 30% of a 1 us VDDH ramp until the detector takes over at about 0.9 V of VDDH (0.335 V at ss -40 C 3.0 V). The same holds with EN low and VDD on.
     - serious
     - None beyond R21.
     - The study's VDDH ramps (cm_second 44% of the instantaneous VDDH at ff_low_hot). Open (pending).
   * - V5
     - VDD lost in 10 ns while X = 1 kicks the pull-up gate to 3.648 V, 3.65 V across the output PMOS gate and drain (3.363 V for a 1 us loss at tt).
     - weakness
     - None. The peak is above the 3.3 V rating for a moment but below the 5.3 V transient limit.
     - Review deck. The headroom table will judge it (pending).
   * - V6
     - EN rising after a long low drives the pair drain from 1.51 V to 1.86 V, 1.87 V across M1's drain and gate for about 1.5 ns, and with A low the kick capacitor lifts load1 to 3.83 V.
     - serious
     - The VC pull-down of cm_second_en keeps the pair drains near 0 V while EN is low, so the thin-oxide peak falls to 0.37 V. The kick of load1 above VDDH remains (3.84 V at ff 125 C), as a transient below the 5.3 V limit. X now follows A 17.2 ns after EN rises at ff, 125 C and 14.5 ns at ss, -40 C, 1.08 V and 3.3 V, because VC recharges through its 2 uA feed.
     - Review deck, repeated on cm_second_en. The enable cell and its benches are not built yet (pending).
   * - V7
     - With EN low the pair drains, the tail and the restoring-switch sources have no DC path. At ss, 20 C, 1.32 V and 3.3 V rs2 settles at 1.657 V against 1.65 V and the pair drains at 1.623 V.
     - serious
     - The VC pull-down of cm_second_en (hv NMOS 1/0.6 um on the inverted EN) turns the cascodes off, and those nodes settle below 0.1 mV.
     - Review deck, repeated on cm_second_en. In the study's report of the same run, the largest settled thin-oxide voltage with EN low at the ten points falls from 1.586 V (cm_fixed_en, the pair drain at ff_cold) to 1.320 V (VDD); the generated tables do not print it.
   * - V8
     - Each edge from a settled state gives tpLH - tpHL of -22.6 to -25.0 ps at ss -40 C 3.3 V, -17.3 to -19.9 ps at ss -40 C 3.0 V and -11.8 to -13.2 ps at fs, with 20 ps and 200 ps ramps. The study measured the falling edge 10 ns after the rising one, so the difference was the edge history of the restoring stage.
     - serious
     - No change of the design. Every bench now times each edge settled and clocked (R23), so the mismatch no longer carries a history term.
     - The study's delay runs at commit 85200d0: cm_second gives -27.2 ps settled and -24.4 ps clocked at ss_cold_hv with the 200 ps ramp into 20 fF, and -13.4 ps and -11.9 ps with the standard driver, against the 10 ps row. Open (pending, ``plan:second:mismatch``).
   * - V9
     - At ss, 125 C, 1.08 V and 3.0 V the first 500 MHz pulse after a settled low never reaches X (X peaks at 0.94 V), so X has 30 edges for 32 of A.
     - serious
     - No change of the design. The history bench starts its clocks from a settled state and fails a run in which an edge of A has no edge of X, naming that edge (R24).
     - The study's history runs at commit 85200d0: at ss_hot the 500 MHz clock fails for every candidate but cm_flat, for cm_second because its first pulse is lost ("A rising at 1.083 ns has no edge of X before A is rising again"), and the least pulse width of cm_second is 1156 ps there, against the 1000 ps row. Open (pending, ``plan:second:pulse``).
   * - V10
     - The 500 MHz duty-cycle distortion is +1.27% at ss -40 C 3.3 V against 1%.
     - serious
     - None beyond the choice.
     - The study's clock runs (cm_second 1.94% at ss_cold_hv). Open (pending).
   * - V11
     - X is undriven between its early and late edges and is kicked past the rails by its own driver gates, to -0.535 V and +3.656 V, so 3.835 V stands across the output PMOS for a moment.
     - weakness
     - None. The peaks are below the 5.3 V transient limit.
     - The study's undershoot and overshoot table (cm_second -0.515 V at ff_cold and 0.342 V above VDDH at ss_cold_hv). The headroom table will judge them (pending).
   * - V12
     - With the cascode gates tied to VDDH, the off-side pair drain settles at 2.228 V at ff, 125 C and 3.3 V (2.248 V on the grid), 0.58 V over the thin-oxide rating, while X stays correct.
     - none
     - None needed. The headroom table will catch the planted fault.
     - The fault comes with the headroom check (pending).
   * - V13
     - With the 2 um load diode in parallel, even 200 times the resistor leaves the pair saturated at the six points where it is saturated at nominal. The pair first leaves saturation with the diode at 1.5 um and twice the resistor (ff -40 C 3.0 V), and with the diode at 1.0 um without any change of the resistor.
     - minor
     - None in the design (R20). The planted fault must narrow the diode of cm_second well below its 2.4 um.
     - The load fault comes with the headroom check (pending).

Edge history
------------

The fifth round of the plan's review (R23 to R25) found that the benches compared edges with different histories and that a lost pulse was paired with the next one. The signoff benches and the study now time every edge settled (in its own transient from the operating point) and clocked (10 ns after the last edge), and the history bench of signoff (``spshift/benches/history.py``) gives the least pulse width and the delay of each edge over its history. The extracted figures come from the signoff run of ``make check`` at commit a2d0d60 on the drawn first design, and the pre-layout figures from the study at commit 85200d0.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - cm_feasible at ss 125 C takes 1568 ps for either edge from a settled state and about 1548 ps 10 ns after the previous one, but the benches timed the rise from the settled start and the fall 10 ns later and reported +18 ps of mismatch, where equal histories give -1.5 ps and -2.0 ps.
     - serious
     - The delay and slew benches of signoff, and the study's delay, draw, gate-shift and load runs, time each edge settled and clocked, and the rows judge both.
     - The delay and slew benches at every corner, and the hand checks at tt against separate decks (settled edges within 0.9 ps, clocked edges within 1.0 ps). On the drawn first design the two histories give +107.1 ps settled and -73.0 ps clocked at tt. The study at commit 85200d0 gives cm_feasible +4 ps at ss_hot.
   * - R24
     - At ss 125 C a pulse of 1 ns on A is lost, and so is the first pulse of a 500 MHz clock after a settled state, while an edge pairing that took the next X edge of the same sense reported 3335 ps, one period late.
     - serious
     - The least pulse width on A, from a settled state and inside a clock, is a row at every corner (at most 1000 ps), and the history's idle times start at it. An edge of A whose X edge does not come before A next switches the same way fails the run, with its time and corner.
     - The history bench at every corner, its tests (``tests/test_bench_history.py``, and the pairing tests of ``tests/test_bench_waveform.py`` with a lost first pulse, a lost later pulse and an edge one period late), and the hand check of the least pulse width against pulses of 1.1 and 0.7 times it. On the drawn first design the least pulse width is 1335 ps at tt and 3401 ps at ss_cold_hv, and the first 500 MHz pulse is lost at every corner. Open (pending, ``spshift:spec:cm_x1_pulse``).
   * - R25
     - Liberty from settled edges is 200 ps to 380 ps late inside a 500 MHz clock, which is the unsafe side for hold and min-delay checks of 3.3 V edges.
     - serious
     - The history row includes the last period of steady 500 MHz and 100 MHz clocks. Until it is met, the block's constraints carry an early derate on the spshift cells equal to the measured spread.
     - The history row at every corner: the drawn first design has no value because it loses the 500 MHz clock, and it takes 2199 ps settled against 2002 ps in the 100 MHz clock at tt. cm_second in the study takes 1128 ps settled against 928 ps in the 500 MHz clock at tt. Open (pending, ``spshift:spec:cm_x1_history`` and ``plan:second:history``). The early derate comes with the Liberty files and the block, which are not built yet (pending).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VDD off and VDDH ramping, nothing drives the restoring node, so X can rise with VDDH or stay mid-level, and losing VDD while X = 1 can leave X high.
     - serious
     - A weak pull-up powered from VDDH alone holds the restoring node in its X = 0 state.
     - Not covered for the VDDH ramps. The study's run of cm_first ramps VDDH in 1 us and 100 us with VDD off and removes VDD from X = 1, with wiring capacitance on the internal nodes, and judges X against 10% of the instantaneous VDDH. In its run on commit f30dec1 X stays at 0.000 V after the loss of VDD, but on the 1 us VDDH ramp it reaches 20.7% (ss_cold) to 102.7% (ff_hot) of VDDH, and 0.908 V at ss_hot. The plan's circuit without the hold was not simulated, because the hold went into the first sizing. The sequencing bench after extraction is not written yet (pending).
   * - S2
     - Every run moves both supplies together, but the worst cases of a shifter are opposite extremes (ff with VDDH 3.0 V, ss at -40 C with VDDH 3.3 V).
     - serious
     - signoff has a third corner, ss at -40 C with 1.08 V and 3.3 V, for the logic and delay rows, and the study runs ff with 1.32 V and 3.0 V among its ten points.
     - The ``ss_cold_hv`` corner of ``signoff/spshift.limits.toml``, where the logic check passes after extraction, and the study's run of cm_first, whose ten points include ss_cold_hv and ff with 1.32 V and 3.0 V. In its run on commit f30dec1 the cascode margin falls from +0.392 V at ff_hot (125 C, 3.3 V) to +0.095 V at ff_low_hot (125 C, 3.0 V). The headroom points are not written yet (pending).
   * - S3
     - With VDDH on and VDD off the bleeds stop, VC can rise toward VDDH, and the thin-oxide pair drains drift above 1.65 V.
     - serious
     - VC is fed by a current derived from the VDD bias, so it falls to 0 without VDD and the cascodes turn off.
     - The study's run of cm_first judges the largest thin-oxide terminal voltage with VDD off against 1.65 V and reports VC. In its run on commit f30dec1 they are at most 0.053 V (ss_cold_hv) and 0.265 V (ff_cold). The plan's circuit was not simulated. The row ``cm_x1_thin_vdd_off`` holds the extracted netlist to 1.65 V once the sequencing bench exists, and the ratings throughout the sequencing runs are not applied yet (pending).
   * - S4
     - The block flow can buffer the 3.3 V ports with 1.2 V kit cells and still pass DRC, LVS and timing.
     - serious
     - Port buffering is to be disabled, every 3.3 V net kept untouched, and the block to fail where a kit cell pin sits on one.
     - The block is not built yet (pending).

Changes after the plan
----------------------

The drawn design departs from the plan in one place. MRP1 takes its source from a current limiter (MLIMIT) instead of VDDH, so that the static current from VDDH stays within its bound. A later sizing went further to save area, with a thin-oxide mirror under a thick-oxide cascode (MRCAS) and a hold and VC pull-down biased by a stack that runs from VDDH alone. That later sizing was given to a reviewer with the requirements, the plan and its netlist, who worked cases through it with short ngspice runs. It was not drawn into the library, because its extracted netlist failed the logic check at the ``ss_cold_hv`` corner (X stayed at 3.155 V for 5.4 ns after A fell).

The rows below are the reviewer's findings on that later sizing. The drawn design shares the limiter and a mirror node that only its own diode discharges, and its pre-layout figures show the same misses at ss, so both faults are open for it too. The limiter of the drawn design has not had a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The restoring stage cannot follow a 500 MHz clock at ss. At -40 C with 1.08 V and 3.0 V, X stays high and the restoring node never rises above 0.84 V, because the mirror node takes 2355 ps to fall below 0.35 V once MRP1 turns off. Only the subthreshold MRN1 diode and the 0.7 uA of MRSINK discharge it. At 125 C the distortion is 38%.
     - serious
     - None yet. The mirror node must be pulled down actively when MRP1 turns off, or the mirror load must carry a real bias current.
     - The study's clock runs of cm_first through the standard driver into 20 fF. In its run on commit f30dec1 X does not complete the measured periods at 500 MHz at ss_hot, ss_cold and ss_cold_hv, which counts as a miss, the distortion at 500 MHz misses at every other point except ff_cold, and the distortion at 100 MHz misses at all ten points. Listed in ``signoff/pending``.
   * - C2
     - The rise/fall mismatch is above 10 ps at every corner and changes sign, from +42 ps at ff and -40 C to -218 ps at ss and -40 C with 1.08 V and 3.0 V (20 fF, 10 ns period). The limiter trims one edge of the restoring node, while the other edge is set by the mirror's discharge, which does not track it.
     - serious
     - None yet. Both edges of the restoring node must be driven by devices of the same kind and current.
     - The study's delay run of cm_first, which times each edge from a settled state and judges the mismatch of every drive and load at ten points. In its run on commit f30dec1 it misses at all ten, from +48.8 ps (ff_cold) to +319.5 ps (ss_cold_hv), and it does not change sign, as the failing case does with a 10 ns period. Listed in ``signoff/pending``.
   * - C3
     - No fault was found in the thin-oxide headroom of the restoring mirror (at most 1.354 V settled and 1.363 V peak), in X with VDD lost or with VDDH ramping while VDD is off, in the hold stack (0.51 uA to 3.24 uA), or in the static VDDH current at ff (196.2 uA at -40 C against 200 uA).
     - none
     - None needed.
     - The study's operating-point, grid and sequencing runs of cm_first. In its run on commit f30dec1 the static VDDH current is at most 196.1 uA (ff_cold), the largest settled thin-oxide voltage over the grid is 1.32 V, and X stays at 0.000 V after VDD is lost. X with VDDH ramping while VDD is off is not covered for the drawn design, because it misses there (see S1).
