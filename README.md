# spshift

spshift is a library of level shifters and isolation cells for the IHP SG13G2 process. The cells sit in the same rows as `sg13g2_stdcell`, so a 1.2 V digital block can drive 3.3 V nets and read 3.3 V inputs. The central cell, `sp_lsup_cm_x1`, is a current-mode up-shifter designed for matched rise and fall delays and a delay that moves little with the 3.3 V supply. The drawn cell misses both targets, as the pending list shows.

## Cells

| Cell | Function | Input domain | Output domain | State |
|---|---|---|---|---|
| sp_lsup_cm_x1 | X = A, current-mode | VDD (1.2 V) | VDDH (3.3 V) | drawn |
| sp_tap_dh | substrate and VDD NWell ties | none | none | drawn |

Every other cell of the plan is listed in `signoff/pending` until it is built. The cells are double height (7.56 um on the 0.48 um site `DoubleSite`). `doc/template.md` describes the template and `doc/datasheet.md` the specification and the measured figures.

## Setting up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` and these tools on `PATH`: KLayout, xschem 3.4, Magic, Netgen, ngspice, GNU Make, Python 3.11 or newer with NumPy and the klayout module, and `signoff`, the sign-off command of this machine. Install the Python package with its test dependencies into a virtual environment inside the clone, as CI does, so that nothing outside the clone changes:

    python3 -m venv --system-site-packages .venv
    . .venv/bin/activate
    python3 -m pip install -e ".[test]"

Then two commands do all the work:

| Command | What it does |
|---|---|
| `make` | writes the schematic netlists with xschem, draws every cell with KLayout, writes the LEF views and extracts every cell with `signoff extract` |
| `make check` | runs the unit tests and the template check, then `signoff run signoff/spshift.toml` on what `make` built, then the hand checks |

Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints on every run. `make check` ends with `make handcheck`, which compares the delay, history, clock and ripple figures of the signoff run at tt with second simulations (the decks in `benches/handcheck/`). `make views` copies the rebuilt LEF and netlists over the committed ones after a change, `make study` runs the candidates of the second design of the current-mode shifter at ten points (below), and `make datasheet` runs the delay, slew, clock, ripple and history benches on the schematic netlists and writes the extracted and pre-layout figures of the last `make check` into `doc/datasheet.md`.

## Benches

signoff runs these ngspice benches on the netlists that `signoff extract` writes, at tt, ss, ss_cold_hv, sf and fs. Each deck writes its waveforms, and a post-processing step in `spshift/benches/` measures them and fails the run when an edge of A has no edge of X or X does not reach both levels. The delay of a current-mode shifter depends on the time since its last edge, so the delay and slew benches time every edge twice, settled (in its own transient from the operating point) and clocked (10 ns after the last edge), and `doc/datasheet.md` gives the definitions.

| Bench | Deck | Figures |
|---|---|---|
| delay | `benches/delay.sp` | tpLH, tpHL and \|tpLH - tpHL\| at 5 fF and 20 fF, with the standard driver and with ideal ramps of 20 ps and 200 ps, settled and clocked |
| slew | `benches/slew.sp` | tpLH - tpHL against ramps of 20 ps to 2.5 ns, 20 fF, settled and clocked |
| history | `spshift/benches/history.py`, a command that writes its own short decks | the least pulse width on A, and the spread of each edge's delay after idle times from that width to 100 ns, from a settled state and in steady 500 MHz and 100 MHz clocks |
| clock | `benches/clock.sp` | duty-cycle distortion at 500 MHz and 100 MHz, 20 fF |
| ripple | `benches/ripple.sp` | peak-to-peak tpLH and tpHL under a 100 mV, 10 MHz sine on VDDH |
| tap | `benches/tap.sp` | supply current through sp_tap_dh |

## Study of the second design

`make study` runs every candidate schematic under `xschem/study/` through the same ngspice benches at ten points (the eight headroom points of the plan, sf and fs), with every edge timed settled and clocked and the history bench at each point, adds mismatch draws of cm_fixed and of the chosen design and the nodes of the chosen design that recover after an edge, and writes the side-by-side tables into `doc/second_design.md`. The run that the study document names took 7676 s on six workers. It is not part of `make check`, whose unit tests cover the study's measurements. `make study CANDIDATES="cm_first cm_feasible"` runs the listed candidates only, and `STUDY_DRAW="cm_fixed cm_ratio"` lists the candidates of the draws.

| Candidate | Design |
|---|---|
| cm_first | the first design, the drawn `sp_lsup_cm_x1`, kept so that its figures stay reproducible |
| cm_feasible | the feasibility candidate of the plan's section on the second design |
| cm_fixed | the feasibility candidate with the findings R17 to R22 of its review addressed, R18 and R21 only in part |
| cm_fixed_en | the enable variant of cm_fixed |
| cm_ratio | cm_fixed with a larger restoring mirror ratio and stronger restoring pull-downs |
| cm_flat | cm_fixed with its bias resistor on VDDH, so that I0 spreads less from ss to ff |
| cm_matched | cm_fixed with the pair-drain bleeds and the pair sized for a smaller mismatch draw |
| cm_matched_ratio | cm_matched with smaller load diodes, the design given to the review of the choice |
| cm_matched_ratio_en | the enable variant of cm_matched_ratio |
| cm_second | cm_fixed with longer pair-drain bleeds and smaller load diodes, the chosen second design |
| cm_second_en | the enable variant of cm_second, with VC pulled down while EN is low, which becomes `sp_lsup_en_x1` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics, the source of every cell, and the study candidates in `xschem/study/` |
| `netlists/` | netlists written by xschem from the schematics (generated, committed) |
| `spshift/layout/` | KLayout Python scripts that draw the cells |
| `spshift/views/` | the LEF writer |
| `spshift/benches/` | post-processing of the signoff benches, the hand checks and the datasheet tables |
| `spshift/checks/` | the project's own checks |
| `spshift/studies/` | the ten-point study of the current-mode candidates and its mismatch draw |
| `lef/`, `verilog/` | committed views |
| `benches/` | ngspice testbenches |
| `signoff/` | the sign-off configuration, its limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and `tests/fixtures/` |
