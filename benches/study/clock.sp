study_dut 50% clock through the standard driver into 20 fF
.include point.inc
.include cell.spice

* Periods to settle and to measure
* Keep these counts equal to those in spshift/benches/clock.py, which checks them against the edges of A.
.param settle_periods=5 measured_periods=10
.param source_ramp=20p

* Stop a quarter period into the next high phase, clear of the source breakpoints
.csparam stop={(settle_periods + measured_periods + 0.5) * period}

* Standard driver, two inverters sized as sg13g2_inv_1
.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 {vdd}

* 50% clock, first rising edge a quarter period in
vsource source 0 pulse(0 {vdd} {period/4} {source_ramp} {source_ramp} {period/2-source_ramp} {period})
xinv mid source vdd 0 driver_inv
xbuf a mid vdd 0 driver_inv
xdut a en x vdd vddh 0 study_dut
cload x 0 20f

.control
tran 10p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(source) v(a) v(x)
.endc
.end
