study_dut VDDH ramp with VDD off and A low
.include point.inc
.include cell.spice

vvdd vdd 0 0
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vvss vss 0 0
va a 0 0
ven en 0 0
xdut a en x vdd vddh vss study_dut
cx x 0 5f

.control
* Every node starts at 0 V with both supplies off
tran $&max_step $&stop 0 $&max_step uic
let end_time = time[length(time)-1]
echo "RESULT stop_time $&stop"
echo "RESULT end_time $&end_time"
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(x) v(vdd) v(vddh)
.endc
.end
