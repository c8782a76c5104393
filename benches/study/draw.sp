study_dut standard driver into 5 fF, one mismatch sample
.include point.inc
.include cell.spice

* Edges of A, 10 ns apart, after a settled start
.param start=1n half=10n
.param source_ramp=20p

* Standard driver, two inverters sized as sg13g2_inv_1, without mismatch
.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 mm_ok=0
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 mm_ok=0
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 {vdd}
vsource source 0 pulse(0 {vdd} {start} {source_ramp} {source_ramp} {half-source_ramp} {2*half})
xinv mid source vdd 0 driver_inv
xbuf a mid vdd 0 driver_inv
xdut a en x vdd vddh 0 study_dut
cload x 0 5f

.control
tran 10p 20.9n 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata draw.txt v(a) v(x)
.endc
.end
