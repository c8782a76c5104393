* sp_lsup_cm_x1 loss of VDD while X is high
.include point.inc
.include cell.spice

* A follows VDD, so X is high until VDD falls at 2 us
vvdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
vvddh vddh 0 {vddh}
vvss vss 0 0
ea a 0 vdd 0 1
xdut a x vdd vddh vss sp_lsup_cm_x1
cx x 0 5f

.control
tran 2n 6u
meas tran x_before find v(x) at=1.9u
meas tran x_after max v(x) from=3.1u to=6u
meas tran vddh_final find v(vddh) at=6u
echo "RESULT x_before $&x_before"
echo "RESULT x_after $&x_after"
echo "RESULT vddh_final $&vddh_final"
.endc
.end
