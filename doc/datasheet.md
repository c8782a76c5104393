# spshift datasheet

## sp_lsup_cm_x1

`sp_lsup_cm_x1` is a non-inverting up-shifter (X = A) from the VDD domain to the VDDH domain. A tail current I0, set inside the cell by an rppd resistor from VDD into a diode-connected thin-oxide NMOS, is steered between two rppd loads on VDDH by a thin-oxide pair. Thick-oxide cascodes, whose gate voltage VC follows a replica of the tail node, keep the pair's drains below the thin-oxide rating. A thick-oxide PMOS restoring stage turns the reduced swing of the load nodes (`load1`, `load2`) into a full 0 to VDDH swing, and three thick-oxide inverters drive X.

| Stage | Devices | Note |
|---|---|---|
| input drivers | an inverter, a transmission gate and two cross-coupled NAND gates on VDD | AP and AN overlap high, so one pair device always conducts |
| bias and tail | RB (2 legs of 6.3 um rppd), MB and M0 (16/2 um) | I0 is about 100 uA at tt, 72 uA at ss and 137 uA at ff |
| pair and bleeds | M1, M2 (2/0.13 um), MBLEED1, MBLEED2 (0.2/2 um) | the bleeds keep the off cascode conducting |
| cascodes and VC | M3, M4 (20/0.6 um), a replica tail with a thick-oxide shift, fed from VDDH by a PMOS mirror of the VDD bias, and a long pull-down (MREPDOWN) gated by VDDH | VC falls to about 0.1 V to 0.3 V when VDD is off |
| loads | RL1, RL2 (4 legs of 6.3 um rppd each) | swing about 1.4 V at tt and 1.1 V at ss and -40 C |
| restoring stage | MRP1, MRP2 (4/0.5 um) on the load nodes, MRP1 fed through the limiter MLIMIT, a thick-oxide NMOS mirror (MRN1, MRN2) | the limiter bounds the static current from VDDH |
| hold | MHOLD (0.3/6 um), gate on VSS, source on VDDH | holds the restoring node high, so X = 0, once VDDH has settled with no tail current. It does not hold X low while VDDH ramps with VDD off. |
| output | three thick-oxide inverters, the last one 2/0.6 um and 4/0.5 um | |

Every thick-oxide device is drawn with L of at least 0.6 um (NMOS) or 0.5 um (PMOS), where the SG13G2 Process Specification rates it for 3.3 V.

| Pin | Direction | Domain |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | 1.08 V to 1.32 V |
| VDDH | supply | 3.0 V to 3.3 V |
| VSS | ground | |

### Corners

| Corner | Process | VDD | VDDH | Temperature | rppd, MIM, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 3.3 V | 25 C | typical |
| ss | ss | 1.08 V | 3.0 V | 125 C | wcs |
| ss_cold_hv | ss | 1.08 V | 3.3 V | -40 C | wcs |
| sf | sf | 1.2 V | 3.3 V | 25 C | typical |
| fs | fs | 1.2 V | 3.3 V | 25 C | typical |

The `ss_cold_hv` corner pairs the slowest devices with the highest VDDH, because there a shifter's pull-downs are weakest against its loads. The skewed corners `sf` and `fs` are where the balance of the rising and falling paths moves most. The static-current row is judged at ff (1.32 V, 3.3 V) at -40 C and 125 C, which the bench sweeps itself.

### Specification

Every row must hold at every corner on the extracted netlist, with the same input driver and load for every cell. The standard driver is an ideal source with 20 ps edges through two 1.2 V inverters sized like `sg13g2_inv_1`, and the load is a lumped capacitor on X. The input slew range of the characterisation is 20 ps to 200 ps (20% to 80%), and its ends are the two ideal ramps of the delay rows. The mismatch rows hold over that range only. The slew bench reports the mismatch up to 2.5 ns, the kit's maximum transition, without binding it.

| Row | Figure | Limit | Conditions |
|---|---|---|---|
| cm_x1_tplh | tpLH | at most 500 ps | settled and clocked edges, 5 fF and 20 fF, standard driver and input slew 20 ps and 200 ps |
| cm_x1_tphl | tpHL | at most 500 ps | as above |
| cm_x1_mismatch | \|tpLH - tpHL\| | at most 10 ps | as above |
| cm_x1_mismatch_cold | \|tpLH - tpHL\| | at most 10 ps | as above, at -40 C |
| cm_x1_mismatch_slew | \|tpLH - tpHL\| | reported, not binding | settled and clocked edges, 20 fF, input slew 20 ps to 2.5 ns |
| cm_x1_history | largest less least delay of each edge | at most 10 ps | standard driver, 5 fF, edges from a settled state, after idle times from the least pulse width to 100 ns and in steady clocks of 500 MHz and 100 MHz |
| cm_x1_pulse | least pulse width on A that X follows | at most 1000 ps | standard driver, 5 fF, from a settled state and inside a clock |
| cm_x1_dcd_500 | duty-cycle distortion | at most 1.0 % | 50% clock at 500 MHz through the standard driver, 20 fF |
| cm_x1_dcd_100 | duty-cycle distortion | at most 0.2 % | 50% clock at 100 MHz through the standard driver, 20 fF |
| cm_x1_ripple_tplh | tpLH peak to peak | at most 3 ps | 100 mV amplitude, 10 MHz sine on VDDH, standard driver, 20 fF, edges of A 6.25 ns apart |
| cm_x1_ripple_tphl | tpHL peak to peak | at most 3 ps | as above |
| cm_x1_swing | load-node swing | at least 1.05 V | lesser of load1 and load2 |
| cm_x1_swing_cold | load-node swing | at least 1.05 V | as above, at -40 C |
| cm_x1_static_vddh_ff | static current from VDDH | at most 200 uA | ff, either input level, restoring stage included |
| cm_x1_sequencing | highest X | at most 10 % of VDDH | VDD off, VDD ramps of 1 us and 100 us, VDDH ramps of 1 us and 100 us with VDD off, VDD lost while X = 1 |
| cm_x1_thin_vdd_off | largest thin-oxide terminal voltage | at most 1.65 V | VDDH on, VDD off, settled |
| cm_x1_area | area | at most 350 um2 | |

Delays run from 50% of VDD on A to 50% of VDDH on X. An edge counts only when X crosses its threshold once for every edge of A, in the same direction, after A leaves its old level and before A next switches the same way, and reaches within 10% of VSS or VDDH between its edges. Otherwise the run fails, the post-processing names the edge of A that has no edge of X with its time and corner, and the row has no value.

The delay of a current-mode shifter depends on the time since its last edge, so a rise and a fall are compared only when both have the same history. The delay and slew benches time every edge in two ways, and the rows judge both:

| History | Stimulus |
|---|---|
| settled | each edge in its own run from the DC operating point, A low before a rising edge and high before a falling one |
| clocked | the third and fourth edges of a clock of 10 ns half periods, so that each follows the last edge by 10 ns |

The history row holds the delay of each edge to 10 ps over every history the cell meets in use: from a settled state, after an idle time of the least pulse width and of 1, 2, 5, 10, 20, 50 and 100 ns where these are longer, and in the last period of steady 500 MHz (10 periods) and 100 MHz (8 periods) clocks, whose last two periods must agree within 2 ps. Each idle time is a pulse on the standard driver from a settled state, positive for tpHL and negative for tpLH. A spread above the mismatch limit undoes the matching, and the settled tables of a Liberty file cannot carry it. The least pulse width is the shortest pulse on A, from a settled state and in a clock of equal high and low times (4 periods), that X follows in both senses. It is found by a bisection of 6 steps on a logarithmic scale from 100 ps to 10 ns, which places it within 8%, and 1000 ps is the half period of the 500 MHz clock that the distortion row requires. Where X misses an edge in any history run, the history row has no value at that corner, and the command prints the reason.

Duty-cycle distortion is the output high time minus the low time over the period, measured at X, less the same figure at A, so that the driver's own distortion is not charged to the cell. A rise/fall mismatch of 10 ps gives 1% at 500 MHz and 0.2% at 100 MHz, so the two distortion limits are the mismatch limit seen through a clock. Delay shift is the peak-to-peak change of tpLH and tpHL while the sine rides on VDDH, with edges spread over one period of the sine and X's threshold at half the instantaneous VDDH.

The rows are written in `signoff/spshift.limits.toml`. A row that misses its limit, or whose bench does not exist yet, is listed in `signoff/pending` with its measured value or its reason.

### Extracted figures

<!-- extracted figures: begin, written by python3 -m spshift.benches.datasheet -->

These figures come from `signoff run signoff/spshift.toml` (signoff 1.6c) on the extracted netlist of commit 097a6fb, and the pre-layout figures beside them from `signoff sim signoff/spshift.toml delay slew clock ripple history --schematic` on the same commit, so both columns come from the same benches. This section is written by `python3 -m spshift.benches.datasheet` (`make datasheet`). Each entry reads extracted / pre-layout, and each row is the worst over settled and clocked edges.

| Row | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| tpLH, worst drive and load (ps) | 2290.7 / 1314.2 | 3900.1 / 2063.0 | 4265.2 / 2083.4 | 2333.4 / 1330.8 | 2256.4 / 1302.9 |
| tpHL, worst drive and load (ps) | 2194.3 / 1251.1 | 3878.5 / 1957.1 | 4421.3 / 1894.8 | 2231.1 / 1260.4 | 2162.9 / 1244.9 |
| \|tpLH - tpHL\|, worst (ps) | 107.1 / 70.7 | 344.6 / 112.6 | 759.5 / 197.9 | 107.8 / 72.7 | 110.1 / 74.3 |
| \|tpLH - tpHL\| at -40 C, worst (ps) | 100.0 / 64.8 | 817.9 / 176.6 | 759.5 / 197.9 | 91.7 / 67.0 | 106.9 / 67.6 |
| delay spread over the edge history, worse edge (ps) | no value / no value | no value / no value | no value / no value | no value / no value | no value / no value |
| least pulse width on A, the longer of settled and clock (ps) | 1334.7 / 651.8 | 2550.6 / 1078.0 | 3401.3 / 1245.5 | 1436.7 / 652.7 | 1334.8 / 650.6 |
| distortion at 500 MHz (%) | no value / 2.19 | no value / 40.67 | no value / 57.10 | no value / 2.36 | no value / 2.01 |
| distortion at 100 MHz (%) | 1.89 / 0.46 | 10.41 / 0.37 | 28.59 / 0.67 | 1.96 / 0.51 | 1.80 / 0.44 |
| tpLH peak to peak under ripple (ps) | 17.1 / 13.2 | 41.2 / 24.6 | 54.6 / 17.2 | 18.4 / 12.8 | 16.6 / 13.7 |
| tpHL peak to peak under ripple (ps) | 4.1 / 13.1 | 4.0 / 24.0 | 14.1 / 16.3 | 2.9 / 12.6 | 5.2 / 13.4 |

The signed rise/fall mismatch (tpLH - tpHL, ps) of every drive and load of the delay bench, settled edges:

| Drive and load | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| standard driver, 5 fF | +107.0 / +70.2 | +26.7 / +110.9 | -143.6 / +197.8 | +107.8 / +69.0 | +108.6 / +71.7 |
| standard driver, 20 fF | +107.1 / +70.7 | +27.5 / +112.6 | -144.7 / +197.9 | +106.4 / +68.2 | +110.1 / +74.3 |
| 20 ps ramp, 5 fF | +100.3 / +66.4 | +16.3 / +104.7 | -158.7 / +188.5 | +102.7 / +67.1 | +101.6 / +68.0 |
| 20 ps ramp, 20 fF | +100.4 / +67.2 | +17.3 / +106.3 | -159.4 / +188.9 | +101.4 / +65.9 | +103.0 / +70.1 |
| 200 ps ramp, 5 fF | +99.3 / +63.0 | +20.7 / +104.3 | -155.2 / +188.4 | +107.2 / +72.7 | +94.1 / +55.5 |
| 200 ps ramp, 20 fF | +99.2 / +63.6 | +21.6 / +105.9 | -156.1 / +188.7 | +106.0 / +71.3 | +95.5 / +58.2 |

Clocked edges:

| Drive and load | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| standard driver, 5 fF | -65.5 / +25.0 | -334.8 / +31.4 | -745.2 / +44.6 | -63.7 / +28.3 | -64.5 / +22.3 |
| standard driver, 20 fF | -65.2 / +25.5 | -333.9 / +33.1 | -745.7 / +44.7 | -64.8 / +27.4 | -63.2 / +24.6 |
| 20 ps ramp, 5 fF | -71.9 / +21.3 | -344.6 / +25.7 | -758.6 / +36.0 | -68.3 / +26.3 | -71.5 / +17.9 |
| 20 ps ramp, 20 fF | -71.7 / +21.9 | -343.6 / +27.2 | -759.5 / +36.7 | -69.4 / +25.1 | -70.3 / +20.3 |
| 200 ps ramp, 5 fF | -73.0 / +18.0 | -339.7 / +25.4 | -755.2 / +35.8 | -63.5 / +31.7 | -79.0 / +6.3 |
| 200 ps ramp, 20 fF | -73.0 / +18.5 | -338.8 / +27.1 | -755.9 / +36.1 | -65.0 / +30.4 | -77.5 / +8.6 |

Settled edges at -40 C:

| Drive and load | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| standard driver, 5 fF | +67.0 / +64.6 | -203.6 / +175.3 | -143.6 / +197.8 | +70.6 / +65.0 | +60.0 / +65.8 |
| standard driver, 20 fF | +66.5 / +64.8 | -203.3 / +176.6 | -144.7 / +197.9 | +69.2 / +63.8 | +61.0 / +67.6 |
| 20 ps ramp, 5 fF | +59.5 / +61.5 | -218.0 / +166.5 | -158.7 / +188.5 | +66.0 / +63.4 | +52.2 / +61.9 |
| 20 ps ramp, 20 fF | +59.3 / +61.7 | -218.2 / +167.4 | -159.4 / +188.9 | +64.5 / +62.2 | +53.5 / +63.6 |
| 200 ps ramp, 5 fF | +58.6 / +57.8 | -214.8 / +166.4 | -155.2 / +188.4 | +69.7 / +67.0 | +46.2 / +50.0 |
| 200 ps ramp, 20 fF | +58.2 / +57.9 | -215.0 / +167.2 | -156.1 / +188.7 | +67.9 / +65.9 | +47.2 / +51.9 |

Clocked edges at -40 C:

| Drive and load | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| standard driver, 5 fF | -91.3 / +22.7 | -803.8 / +18.1 | -745.2 / +44.6 | -86.0 / +28.3 | -93.1 / +17.9 |
| standard driver, 20 fF | -91.7 / +22.8 | -804.2 / +18.8 | -745.7 / +44.7 | -87.5 / +27.2 | -92.2 / +19.9 |
| 20 ps ramp, 5 fF | -98.4 / +20.0 | -817.7 / +9.6 | -758.6 / +36.0 | -90.2 / +27.0 | -101.0 / +14.8 |
| 20 ps ramp, 20 fF | -98.6 / +20.1 | -817.9 / +10.7 | -759.5 / +36.7 | -91.7 / +26.0 | -99.8 / +16.5 |
| 200 ps ramp, 5 fF | -99.6 / +16.0 | -814.1 / +9.2 | -755.2 / +35.8 | -87.2 / +30.2 | -106.9 / +3.2 |
| 200 ps ramp, 20 fF | -100.0 / +16.1 | -814.4 / +10.0 | -755.9 / +36.1 | -88.9 / +29.1 | -106.0 / +5.0 |

The delay of each edge against its history after extraction (the history bench, standard driver, 5 fF), tpLH / tpHL in ps:

| History | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| least pulse width on A, settled / clock | 1335 / 1335 | 2551 / 2551 | 3401 / 3401 | 1437 / 1337 | 1335 / 1335 |
| tpLH / tpHL after the least pulse width (ps) | 1281 / 1576 | 1973 / 2852 | 2062 / 2984 | 1467 / 1721 | 1392 / 1653 |
| after 1 ns (ps) | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a |
| after 2 ns (ps) | 1850 / 2055 | n/a / n/a | n/a / n/a | 1869 / 2080 | 1834 / 2031 |
| after 5 ns (ps) | 2018 / 2100 | 3265 / 3771 | 2897 / 4302 | 2060 / 2141 | 1984 / 2066 |
| after 10 ns (ps) | 2039 / 2096 | 3452 / 3774 | 3579 / 4322 | 2083 / 2136 | 2004 / 2062 |
| after 20 ns (ps) | 2043 / 2092 | 3518 / 3771 | 3663 / 4322 | 2085 / 2132 | 2009 / 2058 |
| after 50 ns (ps) | 2051 / 2090 | 3566 / 3769 | 3714 / 4322 | 2093 / 2129 | 2019 / 2057 |
| after 100 ns (ps) | 2062 / 2090 | 3599 / 3769 | 3744 / 4322 | 2104 / 2129 | 2029 / 2057 |
| settled (ps) | 2199 / 2092 | 3799 / 3772 | 4187 / 4331 | 2238 / 2131 | 2168 / 2059 |
| in a 500 MHz clock (ps) | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a |
| in a 100 MHz clock (ps) | 2002 / 2097 | 3251 / 3773 | 2896 / 4325 | 2040 / 2137 | 1971 / 2062 |

The measured 20% to 80% slew of A at tt, for the standard driver and the ideal ramps:

| Drive and load | A rising (ps) | A falling (ps) |
|---|---|---|
| standard driver, 5 fF | 50.9 | 39.5 |
| standard driver, 20 fF | 50.9 | 39.5 |
| 20 ps ramp, 5 fF | 20.0 | 20.0 |
| 20 ps ramp, 20 fF | 20.0 | 20.0 |
| 200 ps ramp, 5 fF | 200.0 | 200.0 |
| 200 ps ramp, 20 fF | 200.0 | 200.0 |

The signed mismatch against the slew of an ideal ramp on A, 20 fF, after extraction (the slew bench), settled / clocked:

| Input slew (ps) | tt | ss | ss_cold_hv | sf | fs |
|---|---|---|---|---|---|
| 20 | +100.0 / -72.9 | +16.6 / -345.1 | -160.6 / -761.9 | +100.8 / -70.8 | +102.8 / -71.1 |
| 100 | +102.9 / -69.1 | +22.3 / -338.1 | -155.2 / -754.7 | +105.9 / -64.8 | +103.5 / -69.5 |
| 200 | +99.2 / -72.9 | +21.7 / -338.7 | -156.2 / -756.1 | +106.1 / -65.1 | +95.6 / -77.5 |
| 500 | +82.3 / -90.5 | +2.5 / -359.0 | -169.6 / -772.3 | +109.0 / -62.6 | +59.6 / -114.0 |
| 1000 | +67.5 / -105.7 | -23.6 / -386.5 | -214.9 / -821.7 | +132.8 / -39.3 | +10.0 / -164.0 |
| 2500 | +56.1 / -116.9 | -56.2 / -420.5 | -332.0 / -946.5 | +255.3 / +83.8 | -122.0 / -295.9 |

Runs that gave no figures after extraction:

- clock at tt period 2n: clock at tt: X does not fall after the settling periods
- clock at ss period 2n: clock at ss: X does not fall after the settling periods
- clock at ss_cold_hv period 2n: clock at ss_cold_hv: X completes 0 of 8 measured periods
- clock at sf period 2n: clock at sf: X does not fall after the settling periods
- clock at fs period 2n: clock at fs: X does not fall after the settling periods
- history at tt: history: no history: in the 500 MHz clock: A rising at 1.060 ns has no edge of X before A is rising again
- history at ss: history: no history: in the 500 MHz clock: A rising at 1.091 ns has no edge of X before A is rising again
- history at ss_cold_hv: history: no history: in the 500 MHz clock: A rising at 1.087 ns has no edge of X before A is rising again
- history at sf: history: no history: in the 500 MHz clock: A rising at 1.058 ns has no edge of X before A is rising again
- history at fs: history: no history: in the 500 MHz clock: A rising at 1.062 ns has no edge of X before A is rising again

<!-- extracted figures: end -->

### Hand checks

Each kind of bench figure is checked against a second simulation on every `make check`, by `python3 -m spshift.benches.handcheck` (`make handcheck`), at tt on the extracted netlist. The second decks are in `benches/handcheck/`. The command fails when a difference exceeds its tolerance or a figure is missing, unless the comparison is listed in `signoff/pending` under a `handcheck:` key, in which case it is printed as a listed miss.

| Bench figure | Second simulation | Tolerance | Result at tt |
|---|---|---|---|
| tpLH and tpHL, settled, 20 ps ramp, 20 fF | each edge in its own deck from the operating point (`delay_rise.sp`, `delay_fall.sp`), measured by ngspice `meas` at a 10 ps step | 3 ps | agrees |
| tpLH and tpHL, clocked, 20 ps ramp, 20 fF | the second rising and falling edges of a clock of 10 ns half periods (`delay_clocked.sp`), measured the same way | 3 ps | agrees |
| history bench, tpLH and tpHL from a settled state | the delay bench's settled edges, standard driver, 5 fF | 3 ps | agrees |
| history bench, tpLH and tpHL 10 ns after a settled edge | the delay bench's clocked edges, standard driver, 5 fF | 3 ps | tpHL agrees, tpLH is a listed miss |
| least pulse width from a settled state | positive and negative pulses of 1.1 and 0.7 times that width from settled states (`pulse.sp`); X must swing at least 90% of VDDH at the longer pulse and less at the shorter one | 90% of VDDH | agrees |
| distortion at 100 MHz, signed | 2 (tpHL - tpLH) / T from the sixth cycle of the same clock in `clock.sp`, measured by ngspice `meas` | 0.05 % | agrees |
| distortion at 100 MHz, signed | 2 (tpHL - tpLH) / T from the delay bench's settled edges, standard driver, 20 fF | 0.05 % | listed miss |
| tpLH and tpHL peak to peak under ripple | the same ripple run in `ripple.sp`, each edge measured by ngspice `meas` | 0.3 ps | agrees |
| tpLH and tpHL peak to peak under ripple | the delay change over DC steps of VDDH by -0.1 V and +0.1 V, `vddh_step.sp` | 1 ps or 25 %, the larger | tpHL agrees, tpLH is a listed miss |

The three listed misses are properties of the drawn cell, not of the benches. Its tpLH recovers from an edge over more than 100 ns: at tt it is 2199 ps from a settled state, 2062 ps 100 ns after a settled edge and 2039 ps 10 ns after one, and 2029 ps in a clock of 10 ns half periods, where the edge 20 ns back still speeds it up. Edges 5 ns apart in the 100 MHz clock are therefore far from settled ones, and the distortion has the opposite sign from the one that the settled delays predict. Under ripple, tpLH follows the slope of VDDH as well as its level, so its spread under the 10 MHz sine is about four times the spread over DC steps. These figures come from the signoff run of `make check` at commit a2d0d60 and the hand checks on it.

### Pre-layout figures

The pre-layout figures of the drawn first design are those of candidate cm_first in the document "Second design of the current-mode restoring stage", section "Study figures". `make study` runs that candidate, a copy of `xschem/sp_lsup_cm_x1.sch`, at ten points with wiring capacitance standing in for layout.

## Sign-off state

These results come from `signoff run signoff/spshift.toml` on the extracted netlists of the drawn cells. The run ended with SIGNOFF OPEN. The delay, clock and ripple rows of `sp_lsup_cm_x1` are measured at every corner and missed (see the extracted figures above), and the swing, static-current and sequencing benches, Liberty and the routed block do not exist yet. Every open item is listed in `signoff/pending`.

| Check | sp_lsup_cm_x1 | sp_tap_dh |
|---|---|---|
| drc, lvs, lef, pex | pass | pass |
| abutment (with each other and with sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1) | pass | pass |
| original | pass | not compared (no devices) |
| logic at tt, ss, ss_cold_hv, sf and fs | pass | a bench stands in (no current between the supplies) |
| delay, clock and ripple rows at every corner | missed | none |
| area, from LVS | 918.09 um2 (121.44 um wide) | 3.63 um2 |

## sp_tap_dh

`sp_tap_dh` is one 0.48 um site of the double-height template with the substrate ties under both VSS rails, the VDD NWell tie under the VDD rail and the VDDH bar as a feed-through. It contains no devices. Its bench holds the current between VDD, VDDH and VSS to at most 1 nA with the tap alone between the supplies.
