sp_lsup_cm_x1 slew

* Edges of A: settled (each from its own operating point) and clocked (each 10 ns after the last)
.param start=1n half=10n window=10n

* Ideal ramps, 0 to 100% over 20% to 80% / 0.6
.param ramp20={20p/0.6} ramp100={100p/0.6} ramp200={200p/0.6}
.param ramp500={500p/0.6} ramp1000={1n/0.6} ramp2500={2.5n/0.6}

* Values for the control block
.csparam top={vdd} start={start} half={half}
.csparam ramp20={ramp20} ramp100={ramp100} ramp200={ramp200}
.csparam ramp500={ramp500} ramp1000={ramp1000} ramp2500={ramp2500}
.csparam settled_stop={start+window} clocked_stop={start+3*half+window}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

v20 a_slew20 0 pulse(0 {vdd} {start} {ramp20} {ramp20} 1 2)
v100 a_slew100 0 pulse(0 {vdd} {start} {ramp100} {ramp100} 1 2)
v200 a_slew200 0 pulse(0 {vdd} {start} {ramp200} {ramp200} 1 2)
v500 a_slew500 0 pulse(0 {vdd} {start} {ramp500} {ramp500} 1 2)
v1000 a_slew1000 0 pulse(0 {vdd} {start} {ramp1000} {ramp1000} 1 2)
v2500 a_slew2500 0 pulse(0 {vdd} {start} {ramp2500} {ramp2500} 1 2)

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
set wr_singlescale
set wr_vecnames
* Hold the step to 20 ps, as in the delay bench.
* Rising edge from the settled low state
tran 10p $&settled_stop 0 20p
wrdata rise.txt v(a_slew20) v(x_slew20) v(a_slew100) v(x_slew100) v(a_slew200) v(x_slew200) v(a_slew500) v(x_slew500) v(a_slew1000) v(x_slew1000) v(a_slew2500) v(x_slew2500)

* Falling edge from the settled high state
alter @v20[pulse] = [ $&top 0 $&start $&ramp20 $&ramp20 1 2 ]
alter @v100[pulse] = [ $&top 0 $&start $&ramp100 $&ramp100 1 2 ]
alter @v200[pulse] = [ $&top 0 $&start $&ramp200 $&ramp200 1 2 ]
alter @v500[pulse] = [ $&top 0 $&start $&ramp500 $&ramp500 1 2 ]
alter @v1000[pulse] = [ $&top 0 $&start $&ramp1000 $&ramp1000 1 2 ]
alter @v2500[pulse] = [ $&top 0 $&start $&ramp2500 $&ramp2500 1 2 ]
tran 10p $&settled_stop 0 20p
wrdata fall.txt v(a_slew20) v(x_slew20) v(a_slew100) v(x_slew100) v(a_slew200) v(x_slew200) v(a_slew500) v(x_slew500) v(a_slew1000) v(x_slew1000) v(a_slew2500) v(x_slew2500)

* Clock of 10 ns half periods, whose third and fourth edges are timed
let period = 2 * half
let width20 = half - ramp20
let width100 = half - ramp100
let width200 = half - ramp200
let width500 = half - ramp500
let width1000 = half - ramp1000
let width2500 = half - ramp2500
alter @v20[pulse] = [ 0 $&top $&start $&ramp20 $&ramp20 $&width20 $&period ]
alter @v100[pulse] = [ 0 $&top $&start $&ramp100 $&ramp100 $&width100 $&period ]
alter @v200[pulse] = [ 0 $&top $&start $&ramp200 $&ramp200 $&width200 $&period ]
alter @v500[pulse] = [ 0 $&top $&start $&ramp500 $&ramp500 $&width500 $&period ]
alter @v1000[pulse] = [ 0 $&top $&start $&ramp1000 $&ramp1000 $&width1000 $&period ]
alter @v2500[pulse] = [ 0 $&top $&start $&ramp2500 $&ramp2500 $&width2500 $&period ]
tran 10p $&clocked_stop 0 20p
wrdata clocked.txt v(a_slew20) v(x_slew20) v(a_slew100) v(x_slew100) v(a_slew200) v(x_slew200) v(a_slew500) v(x_slew500) v(a_slew1000) v(x_slew1000) v(a_slew2500) v(x_slew2500)
.endc
.end
