* sp_lsup_cm_x1 VDDH ramp with VDD off
.include point.inc
.include cell.spice

vvdd vdd 0 0
vvddh vddh 0 pwl(0 0 1u {vddh})
vvss vss 0 0
va a 0 0
xdut a x vdd vddh vss sp_lsup_cm_x1
cx x 0 5f

.control
tran 2n 3u uic
meas tran x_max max v(x) from=0 to=3u
meas tran vddh_final find v(vddh) at=3u
meas tran vc_final find v(xdut.vc) at=3u
echo "RESULT x_max $&x_max"
echo "RESULT vddh_final $&vddh_final"
echo "RESULT vc_final $&vc_final"
.endc
.end
