study_dut delay, VDDH step and output overshoot at one point
.include point.inc
.include cell.spice

* Edges of A: settled (each from its own operating point) and clocked (each 10 ns after the last)
.param start=1n half=10n window=8n
.param source_ramp=20p
.param fast_ramp={20p/0.6} slow_ramp={200p/0.6}

* Values for the control block
.csparam top={vdd} start={start} half={half}
.csparam source_ramp={source_ramp} fast_ramp={fast_ramp} slow_ramp={slow_ramp}
.csparam settled_stop={start+window} clocked_stop={start+3*half+window}

* Standard driver, two inverters sized as sg13g2_inv_1
.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 {vdd}

* Standard driver into 5 fF and 20 fF
vsource source 0 pulse(0 {vdd} {start} {source_ramp} {source_ramp} 1 2)
xinv5 mid_drive5 source vdd 0 driver_inv
xbuf5 a_drive5 mid_drive5 vdd 0 driver_inv
xinv20 mid_drive20 source vdd 0 driver_inv
xbuf20 a_drive20 mid_drive20 vdd 0 driver_inv
xdrive5 a_drive5 en x_drive5 vdd vddh 0 study_dut
xdrive20 a_drive20 en x_drive20 vdd vddh 0 study_dut
cdrive5 x_drive5 0 5f
cdrive20 x_drive20 0 20f

* Ideal ramps of 20 ps and 200 ps (20% to 80%)
vfast a_fast 0 pulse(0 {vdd} {start} {fast_ramp} {fast_ramp} 1 2)
vslow a_slow 0 pulse(0 {vdd} {start} {slow_ramp} {slow_ramp} 1 2)
xfast5 a_fast en x_fast5 vdd vddh 0 study_dut
xfast20 a_fast en x_fast20 vdd vddh 0 study_dut
xslow5 a_slow en x_slow5 vdd vddh 0 study_dut
xslow20 a_slow en x_slow20 vdd vddh 0 study_dut
cfast5 x_fast5 0 5f
cfast20 x_fast20 0 20f
cslow5 x_slow5 0 5f
cslow20 x_slow20 0 20f

* Standard driver into 20 fF with VDDH lowered and raised by vddh_step
vddh_low vddh_low 0 {vddh-vddh_step}
vddh_high vddh_high 0 {vddh+vddh_step}
xinvlow mid_low source vdd 0 driver_inv
xbuflow a_low mid_low vdd 0 driver_inv
xinvhigh mid_high source vdd 0 driver_inv
xbufhigh a_high mid_high vdd 0 driver_inv
xlow a_low en x_low vdd vddh_low 0 study_dut
xhigh a_high en x_high vdd vddh_high 0 study_dut
clow x_low 0 20f
chigh x_high 0 20f

.control
set wr_singlescale
set wr_vecnames
* Rising edge from the settled low state
tran 10p $&settled_stop 0 20p
wrdata rise.txt v(a_drive5) v(x_drive5) v(xdrive5.ap) v(xdrive5.an) v(a_drive20) v(x_drive20) v(xdrive20.ap) v(xdrive20.an) v(a_fast) v(x_fast5) v(xfast5.ap) v(xfast5.an) v(x_fast20) v(xfast20.ap) v(xfast20.an) v(a_slow) v(x_slow5) v(xslow5.ap) v(xslow5.an) v(x_slow20) v(xslow20.ap) v(xslow20.an) v(a_low) v(x_low) v(a_high) v(x_high) v(vddh) v(vddh_low) v(vddh_high)

* Falling edge from the settled high state
alter @vsource[pulse] = [ $&top 0 $&start $&source_ramp $&source_ramp 1 2 ]
alter @vfast[pulse] = [ $&top 0 $&start $&fast_ramp $&fast_ramp 1 2 ]
alter @vslow[pulse] = [ $&top 0 $&start $&slow_ramp $&slow_ramp 1 2 ]
tran 10p $&settled_stop 0 20p
wrdata fall.txt v(a_drive5) v(x_drive5) v(xdrive5.ap) v(xdrive5.an) v(a_drive20) v(x_drive20) v(xdrive20.ap) v(xdrive20.an) v(a_fast) v(x_fast5) v(xfast5.ap) v(xfast5.an) v(x_fast20) v(xfast20.ap) v(xfast20.an) v(a_slow) v(x_slow5) v(xslow5.ap) v(xslow5.an) v(x_slow20) v(xslow20.ap) v(xslow20.an) v(a_low) v(x_low) v(a_high) v(x_high) v(vddh) v(vddh_low) v(vddh_high)

* Clock of 10 ns half periods, whose third and fourth edges are timed
let source_width = half - source_ramp
let fast_width = half - fast_ramp
let slow_width = half - slow_ramp
let period = 2 * half
alter @vsource[pulse] = [ 0 $&top $&start $&source_ramp $&source_ramp $&source_width $&period ]
alter @vfast[pulse] = [ 0 $&top $&start $&fast_ramp $&fast_ramp $&fast_width $&period ]
alter @vslow[pulse] = [ 0 $&top $&start $&slow_ramp $&slow_ramp $&slow_width $&period ]
tran 10p $&clocked_stop 0 20p
wrdata clocked.txt v(a_drive5) v(x_drive5) v(xdrive5.ap) v(xdrive5.an) v(a_drive20) v(x_drive20) v(xdrive20.ap) v(xdrive20.an) v(a_fast) v(x_fast5) v(xfast5.ap) v(xfast5.an) v(x_fast20) v(xfast20.ap) v(xfast20.an) v(a_slow) v(x_slow5) v(xslow5.ap) v(xslow5.an) v(x_slow20) v(xslow20.ap) v(xslow20.an) v(a_low) v(x_low) v(a_high) v(x_high) v(vddh) v(vddh_low) v(vddh_high)
.endc
.end
