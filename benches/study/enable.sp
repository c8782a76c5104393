study_dut EN falling with A low and with A high
.include point.inc
.include cell.spice

* Each cell has its own VDDH source
vvdd vdd 0 {vdd}
vvddh0 vddh0 0 {vddh}
vvddh1 vddh1 0 {vddh}
va1 a1 0 {vdd}
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+en_edge} 0)
xlow 0 en x0 vdd vddh0 0 study_dut
xhigh a1 en x1 vdd vddh1 0 study_dut
c0 x0 0 5f
c1 x1 0 5f

.control
tran $&max_step $&stop 0 $&max_step
let end_time = time[length(time)-1]
echo "RESULT stop_time $&stop"
echo "RESULT end_time $&end_time"
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(en) v(x0) v(x1) v(vddh0) v(vddh1)
.endc
.end
