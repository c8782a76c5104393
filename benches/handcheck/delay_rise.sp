sp_lsup_cm_x1 settled rising edge by ngspice measures
.include point.inc
.include cell.spice

* The delay bench's 20 ps ramp into 20 fF, rising from the operating point, at a finer step
.param ramp={20p/0.6}
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
va a 0 pulse(0 {vdd} 1n {ramp} {ramp} 1 2)
xdut a x vdd vddh 0 sp_lsup_cm_x1
cload x 0 20f

.control
tran 5p 9n 0 10p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
meas tran tplh trig v(a) val=$&half rise=1 targ v(x) val=$&halfh rise=1
echo "RESULT tplh $&tplh"
.endc
.end
