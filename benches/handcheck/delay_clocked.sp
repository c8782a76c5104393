sp_lsup_cm_x1 clocked edges by ngspice measures
.include point.inc
.include cell.spice

* The delay bench's 20 ps ramp into 20 fF, each edge 10 ns after the last, at a finer step
.param ramp={20p/0.6}
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
va a 0 pulse(0 {vdd} 1n {ramp} {ramp} {10n-ramp} 20n)
xdut a x vdd vddh 0 sp_lsup_cm_x1
cload x 0 20f

.control
tran 5p 39n 0 10p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
meas tran tplh trig v(a) val=$&half rise=2 targ v(x) val=$&halfh rise=2
meas tran tphl trig v(a) val=$&half fall=2 targ v(x) val=$&halfh fall=2
echo "RESULT tplh $&tplh"
echo "RESULT tphl $&tphl"
.endc
.end
