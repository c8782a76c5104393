sp_lsup_cm_x1 vddh step
.include point.inc
.include cell.spice

* Edges of A as in the ripple bench, eight warm-up periods and then one measured period
.param start=1n half=6.25n
.param source_ramp=20p
.param step=0.1

* Standard driver, two inverters sized as sg13g2_inv_1
.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

* Quiet VDD, one VDDH for each cell
vdd vdd 0 {vdd}
vddh_low vddh_low 0 {vddh-step}
vddh_nominal vddh_nominal 0 {vddh}
vddh_high vddh_high 0 {vddh+step}

* Standard driver, one for each cell, into 20 fF
vsource source 0 pulse(0 {vdd} {start} {source_ramp} {source_ramp} {half-source_ramp} {2*half})
xinv_low mid_low source vdd 0 driver_inv
xbuf_low a_low mid_low vdd 0 driver_inv
xinv_nominal mid_nominal source vdd 0 driver_inv
xbuf_nominal a_nominal mid_nominal vdd 0 driver_inv
xinv_high mid_high source vdd 0 driver_inv
xbuf_high a_high mid_high vdd 0 driver_inv
xlow a_low x_low vdd vddh_low 0 sp_lsup_cm_x1
xnominal a_nominal x_nominal vdd vddh_nominal 0 sp_lsup_cm_x1
xhigh a_high x_high vdd vddh_high 0 sp_lsup_cm_x1
cload_low x_low 0 20f
cload_nominal x_nominal 0 20f
cload_high x_high 0 20f

.control
* Stop 100 ps short of the tenth rising edge, off every breakpoint of the source
tran 10p 113.4n 0 10p
set wr_singlescale
set wr_vecnames
wrdata vddh_step.txt v(vdd) v(a_low) v(x_low) v(vddh_low) v(a_nominal) v(x_nominal) v(vddh_nominal) v(a_high) v(x_high) v(vddh_high)
.endc
.end
