# spshift

spshift is a library of level shifters and isolation cells for the IHP SG13G2 process. The cells sit in the same rows as `sg13g2_stdcell`, so a 1.2 V digital block can drive 3.3 V nets and read 3.3 V inputs. The central cell, `sp_lsup_cm_x1`, is a current-mode up-shifter whose rise and fall delays are matched by construction and whose delay moves little with the 3.3 V supply.

## Cells

| Cell | Function | Input domain | Output domain | State |
|---|---|---|---|---|
| sp_lsup_cm_x1 | X = A, current-mode | VDD (1.2 V) | VDDH (3.3 V) | drawn |
| sp_tap_dh | substrate and VDD NWell ties | none | none | drawn |

Every other cell of the plan is listed in `signoff/pending` until it is built. The cells are double height (7.56 um on the 0.48 um site `DoubleSite`). `doc/template.md` describes the template and `doc/datasheet.md` the specification and the measured figures.

## Setting up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` and these tools on `PATH`: KLayout, xschem 3.4, Magic, Netgen, ngspice, GNU Make, Python 3.10 or newer, and `signoff`, the sign-off command of this machine. Install the Python package with its test dependencies:

    python3 -m pip install -e ".[test]"

Then two commands do all the work:

| Command | What it does |
|---|---|
| `make` | writes the schematic netlists with xschem, draws every cell with KLayout, writes the LEF views and extracts every cell with `signoff extract` |
| `make check` | runs the unit tests and the template check, then `signoff run signoff/spshift.toml` on what `make` built |

Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints on every run. `make views` copies the rebuilt LEF and netlists over the committed ones after a change, and `make prelayout` runs the pre-layout bench of the current-mode shifter.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics, the source of every cell |
| `netlists/` | netlists written by xschem from the schematics (generated, committed) |
| `spshift/layout/` | KLayout Python scripts that draw the cells |
| `spshift/views/` | the LEF writer |
| `spshift/checks/` | the project's own checks |
| `lef/`, `verilog/` | committed views |
| `benches/` | ngspice testbenches |
| `signoff/` | the sign-off configuration, its limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and `tests/fixtures/` |
