sp_lsup_cm_x1 clocked edges by ngspice measures
.include point.inc
.include cell.spice

* The clock bench at 100 MHz, measured on its sixth cycle at a finer step
.param period=10n source_ramp=20p

.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vsource source 0 pulse(0 {vdd} {period/4} {source_ramp} {source_ramp} {period/2-source_ramp} {period})
xinv mid source vdd 0 driver_inv
xbuf a mid vdd 0 driver_inv
xdut a x vdd vddh 0 sp_lsup_cm_x1
cload x 0 20f

.control
tran 5p 62.5n 0 10p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
meas tran tplh trig v(a) val=$&half rise=6 targ v(x) val=$&halfh rise=6
meas tran tphl trig v(a) val=$&half fall=6 targ v(x) val=$&halfh fall=6
echo "RESULT tplh $&tplh"
echo "RESULT tphl $&tphl"
.endc
.end
