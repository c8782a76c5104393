sp_lsup_cm_x1 slew

* Edges of A, 10 ns apart, after a settled start
.param start=1n half=10n

* Ideal ramps, 0 to 100% over 20% to 80% / 0.6
.param ramp20={20p/0.6} ramp100={100p/0.6} ramp200={200p/0.6}
.param ramp500={500p/0.6} ramp1000={1n/0.6} ramp2500={2.5n/0.6}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

v20 a_slew20 0 pulse(0 {vdd} {start} {ramp20} {ramp20} {half-ramp20} {2*half})
v100 a_slew100 0 pulse(0 {vdd} {start} {ramp100} {ramp100} {half-ramp100} {2*half})
v200 a_slew200 0 pulse(0 {vdd} {start} {ramp200} {ramp200} {half-ramp200} {2*half})
v500 a_slew500 0 pulse(0 {vdd} {start} {ramp500} {ramp500} {half-ramp500} {2*half})
v1000 a_slew1000 0 pulse(0 {vdd} {start} {ramp1000} {ramp1000} {half-ramp1000} {2*half})
v2500 a_slew2500 0 pulse(0 {vdd} {start} {ramp2500} {ramp2500} {half-ramp2500} {2*half})

xslew20 a_slew20 x_slew20 vdd vddh 0 sp_lsup_cm_x1
xslew100 a_slew100 x_slew100 vdd vddh 0 sp_lsup_cm_x1
xslew200 a_slew200 x_slew200 vdd vddh 0 sp_lsup_cm_x1
xslew500 a_slew500 x_slew500 vdd vddh 0 sp_lsup_cm_x1
xslew1000 a_slew1000 x_slew1000 vdd vddh 0 sp_lsup_cm_x1
xslew2500 a_slew2500 x_slew2500 vdd vddh 0 sp_lsup_cm_x1
cslew20 x_slew20 0 20f
cslew100 x_slew100 0 20f
cslew200 x_slew200 0 20f
cslew500 x_slew500 0 20f
cslew1000 x_slew1000 0 20f
cslew2500 x_slew2500 0 20f

.control
* Run one rising and one falling edge, stopping short of the next rising edge.
* Hold the step to 20 ps, as in the delay bench.
tran 10p 20.9n 0 20p
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(a_slew20) v(x_slew20) v(a_slew100) v(x_slew100) v(a_slew200) v(x_slew200) v(a_slew500) v(x_slew500) v(a_slew1000) v(x_slew1000) v(a_slew2500) v(x_slew2500)
.endc
.end
