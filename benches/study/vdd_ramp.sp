study_dut VDD ramp with VDDH on and A low
.include point.inc
.include cell.spice

vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
een en 0 vdd 0 1
xdut a en x vdd vddh vss study_dut
cx x 0 5f

.control
tran $&max_step $&stop 0 $&max_step
let end_time = time[length(time)-1]
echo "RESULT stop_time $&stop"
echo "RESULT end_time $&end_time"
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(x) v(vdd) v(vddh)
.endc
.end
