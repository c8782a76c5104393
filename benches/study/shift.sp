study_dut standard driver into 5 fF, one gate shifted up and down
.include point.inc
.include cell.spice

* Edges of A from their own settled operating points
.param start=1n window=8n
.param source_ramp=20p
.csparam top={vdd} start={start} source_ramp={source_ramp} settled_stop={start+window}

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
.include names.ctl
set wr_singlescale
set wr_vecnames

* Gate raised: settled rising edge, then settled falling edge
alter $shift_source dc = $shift_up
tran 10p $&settled_stop 0 $&max_step
wrdata up_rise.txt v(a) v(x)
alter @vsource[pulse] = [ $&top 0 $&start $&source_ramp $&source_ramp 1 2 ]
tran 10p $&settled_stop 0 $&max_step
wrdata up_fall.txt v(a) v(x)

* Gate lowered, the same two edges
alter $shift_source dc = $shift_down
tran 10p $&settled_stop 0 $&max_step
wrdata down_fall.txt v(a) v(x)
alter @vsource[pulse] = [ 0 $&top $&start $&source_ramp $&source_ramp 1 2 ]
tran 10p $&settled_stop 0 $&max_step
wrdata down_rise.txt v(a) v(x)
.endc
.end
