* sp_lsup_cm_x1 VDD ramp with VDDH on and A low
.include point.inc
.include cell.spice

vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
xdut a x vdd vddh vss sp_lsup_cm_x1
cx x 0 5f

.control
tran 10n 102u
meas tran x_max max v(x) from=0 to=102u
meas tran vddh_final find v(vddh) at=102u
echo "RESULT x_max $&x_max"
echo "RESULT vddh_final $&vddh_final"
.endc
.end
