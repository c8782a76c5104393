* sp_lsup_cm_x1 duty cycle at 500 MHz and 100 MHz
.include point.inc
.include cell.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* 50% clocks with 20 ps edges
vfast afast 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
vslow aslow 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)

xfast afast xfast vdd vddh vss sp_lsup_cm_x1
xslow aslow xslow vdd vddh vss sp_lsup_cm_x1
cfast xfast 0 20f
cslow xslow 0 20f

.control
op
let halfh = v(vddh)/2
set halfh = "$&halfh"
tran 5p 23n

* high and low times of the output once both clocks have settled
meas tran fast_high trig v(xfast) val=$halfh rise=8 targ v(xfast) val=$halfh fall=8
meas tran fast_low trig v(xfast) val=$halfh fall=8 targ v(xfast) val=$halfh rise=9
meas tran slow_high trig v(xslow) val=$halfh rise=2 targ v(xslow) val=$halfh fall=2
meas tran slow_low trig v(xslow) val=$halfh fall=2 targ v(xslow) val=$halfh rise=3
echo "RESULT fast_high $&fast_high"
echo "RESULT fast_low $&fast_low"
echo "RESULT slow_high $&slow_high"
echo "RESULT slow_low $&slow_low"
.endc
.end
