# spshift datasheet

## sp_lsup_cm_x1

`sp_lsup_cm_x1` is a non-inverting up-shifter (X = A) from the VDD domain to the VDDH domain. A tail current set from VDD is steered between two rppd loads on VDDH by a thin-oxide pair, thick-oxide cascodes protect the pair, and a thick-oxide restoring stage turns the reduced swing on the load nodes (`load1`, `load2`) into a full 0 to VDDH swing. With no tail current (VDD off or ramping) X is held at 0.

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

The `ss_cold_hv` corner pairs the slowest devices with the highest VDDH, because there a shifter's pull-downs are weakest against its loads. The static-current row is judged at ff (1.32 V, 3.3 V) at -40 C and 125 C, which the bench sweeps itself.

### Specification

Every row must hold at every corner on the extracted netlist, with the same input driver and load for every cell. The input slew range of the characterisation is 20 ps to 200 ps, and its ends are the two slews of the delay rows.

| Row | Figure | Limit | Conditions |
|---|---|---|---|
| cm_x1_tplh | tpLH | at most 500 ps | 5 fF and 20 fF, input slew 20 ps and 200 ps |
| cm_x1_tphl | tpHL | at most 500 ps | as above |
| cm_x1_mismatch | \|tpLH - tpHL\| | at most 10 ps | as above |
| cm_x1_mismatch_cold | \|tpLH - tpHL\| | at most 10 ps | as above, at -40 C |
| cm_x1_dcd_500 | duty-cycle distortion | at most 1.0 % | 50% clock at 500 MHz, 20 fF |
| cm_x1_dcd_100 | duty-cycle distortion | at most 0.2 % | 50% clock at 100 MHz, 20 fF |
| cm_x1_ripple_tplh | tpLH peak to peak | at most 3 ps | 100 mV, 10 MHz sine on VDDH |
| cm_x1_ripple_tphl | tpHL peak to peak | at most 3 ps | as above |
| cm_x1_swing | load-node swing | at least 1.05 V | lesser of load1 and load2 |
| cm_x1_swing_cold | load-node swing | at least 1.05 V | as above, at -40 C |
| cm_x1_static_vddh_ff | static current from VDDH | at most 200 uA | ff, either input level, restoring stage included |
| cm_x1_sequencing | highest X | at most 10 % of VDDH | VDD off, VDD ramps of 1 us and 100 us, VDDH ramp with VDD off, VDD lost while X = 1 |
| cm_x1_area | area | at most 350 um2 | |

Duty-cycle distortion is the output high time minus the low time over the period. A rise/fall mismatch of 10 ps gives 1% at 500 MHz and 0.2% at 100 MHz, so the two distortion limits are the mismatch limit seen through a clock. Delay shift is the peak-to-peak change of tpLH and tpHL while the sine rides on VDDH, with edges spread over one period of the sine.

The rows are written in `signoff/spshift.limits.toml`. A row whose bench does not exist yet is listed in `signoff/pending`.
