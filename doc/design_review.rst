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
     - The pre-layout bench (``make prelayout``) reports the on-side saturation margin and the off-side drain at every point. The headroom rows after extraction are not written yet (pending).
   * - R4
     - On a falling input edge both pair gates are low for a moment and the tail current falls to 1% to 22% of I0.
     - serious
     - The pair is driven from matched internal gates whose edges overlap high.
     - The pre-layout bench reports the least tail current while switching at both slew ends. After extraction, the delay bench of ``signoff run`` reports the least gate drive of the pair (the larger of AP and AN over VDD, figures ``gate_overlap_*``) while A switches, for the standard driver and for 20 ps and 200 ps ramps, at tt, ss, ss_cold_hv, sf and fs and at -40 C. The least tail current itself after extraction waits for the headroom table (pending).
   * - R5
     - With VDD off and VDDH on, both load nodes sit at VDDH and the symmetric restoring stage leaves X undefined.
     - serious
     - The restoring node has a weak hold powered from VDDH alone, so equal inputs and no tail current give X = 0.
     - The pre-layout bench runs the sequencing cases. The sequencing bench after extraction is not written yet (pending).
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
     - The pre-layout bench runs every point with full output swing. The clock bench at 500 MHz and the static-current row are not written yet (pending).
   * - R9
     - The first-cut swing was 0.95 V to 0.98 V at ss and 125 C, and the restoring PMOS threshold is highest at ss and -40 C, which the plan never ran.
     - serious
     - The swing is sized at ss, with a floor of 1.05 V at ss and -40 C, and the swing and mismatch rows also run at -40 C.
     - The pre-layout bench reports the swing at ss at 125 C and -40 C. After extraction, the row ``cm_x1_mismatch_cold`` runs the delay bench of ``signoff run`` at -40 C at every corner. The swing bench after extraction is not written yet (pending).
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

The plan's second design of the restoring stage starts from a feasibility candidate, and its review found R17 to R22. The study of the second design (``make study``, the document "Second design of the current-mode restoring stage") runs three candidates at ten points on the schematic netlists: the first design (cm_first), the feasibility candidate rebuilt from the plan's table (cm_feasible) and the candidate with these findings fixed (cm_fixed, with its enable variant cm_fixed_en). The figures below come from the run of ``make study`` that the study section of that document names (commit 74e4c7e). None of this is drawn yet, so the rows of the drawn cell keep their own coverage.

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
     - The pre-layout bench runs a VDDH ramp with VDD off and a loss of VDD from X = 1, and X stays at or below 0.19 V. The plan's circuit without the hold was not simulated, because the hold went into the first sizing. The sequencing bench after extraction is not written yet (pending).
   * - S2
     - Every run moves both supplies together, but the worst cases of a shifter are opposite extremes (ff with VDDH 3.0 V, ss at -40 C with VDDH 3.3 V).
     - serious
     - signoff has a third corner, ss at -40 C with 1.08 V and 3.3 V, for the logic and delay rows, and the pre-layout bench runs ff with 1.32 V and 3.0 V.
     - The ``ss_cold_hv`` corner of ``signoff/spshift.limits.toml``, where the logic check passes after extraction, and the pre-layout bench, where the cascode margin falls from +0.39 V at ff, 125 C and 3.3 V to +0.095 V at 3.0 V. The headroom points are not written yet (pending).
   * - S3
     - With VDDH on and VDD off the bleeds stop, VC can rise toward VDDH, and the thin-oxide pair drains drift above 1.65 V.
     - serious
     - VC is fed by a current derived from the VDD bias, so it falls to 0 without VDD and the cascodes turn off.
     - The pre-layout bench reports the largest thin-oxide voltage with VDD off (at most 0.053 V, with VC at most 0.27 V). The plan's circuit was not simulated. The row ``cm_x1_thin_vdd_off`` holds the extracted netlist to 1.65 V once the sequencing bench exists, and the ratings throughout the sequencing runs are not applied yet (pending).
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
     - The pre-layout bench's clock run, which misses at every ss point. Listed in ``signoff/pending``.
   * - C2
     - The rise/fall mismatch is above 10 ps at every corner and changes sign, from +42 ps at ff and -40 C to -218 ps at ss and -40 C with 1.08 V and 3.0 V (20 fF, 10 ns period). The limiter trims one edge of the restoring node, while the other edge is set by the mirror's discharge, which does not track it.
     - serious
     - None yet. Both edges of the restoring node must be driven by devices of the same kind and current.
     - The pre-layout bench's delay run, which reports the mismatch at every point. Listed in ``signoff/pending``.
   * - C3
     - No fault was found in the thin-oxide headroom of the restoring mirror (at most 1.354 V settled and 1.363 V peak), in X with VDD lost or with VDDH ramping while VDD is off, in the hold stack (0.51 uA to 3.24 uA), or in the static VDDH current at ff (196.2 uA at -40 C against 200 uA).
     - none
     - None needed.
     - The pre-layout bench's operating-point and sequencing runs.
