study_dut standard driver into 5 fF, one mismatch sample
.include point.inc
.include cell.spice

* Edges of A: settled (each from its own operating point) and clocked (each 10 ns after the last)
.param start=1n half=10n window=8n
.param source_ramp=20p
.csparam top={vdd} start={start} half={half} source_ramp={source_ramp}
.csparam settled_stop={start+window} clocked_stop={start+3*half+window}

* Standard driver, two inverters sized as sg13g2_inv_1, without mismatch
.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 mm_ok=0
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 mm_ok=0
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 {vdd}
vsource source 0 pulse(0 {vdd} {start} {source_ramp} {source_ramp} 1 2)
xinv mid source vdd 0 driver_inv
xbuf a mid vdd 0 driver_inv
xdut a en x vdd vddh 0 study_dut
cload x 0 5f

.control
set wr_singlescale
set wr_vecnames
let source_width = half - source_ramp
let period = 2 * half

* Settled rising edge, settled falling edge, then the clock
tran 10p $&settled_stop 0 $&max_step
wrdata rise.txt v(a) v(x)
alter @vsource[pulse] = [ $&top 0 $&start $&source_ramp $&source_ramp 1 2 ]
tran 10p $&settled_stop 0 $&max_step
wrdata fall.txt v(a) v(x)
alter @vsource[pulse] = [ 0 $&top $&start $&source_ramp $&source_ramp $&source_width $&period ]
tran 10p $&clocked_stop 0 $&max_step
wrdata clocked.txt v(a) v(x)
.endc
.end
