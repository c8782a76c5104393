study_dut tail current and load1 rise, every edge of A from a settled operating point
.include point.inc
.include cell.spice

* One edge of A per transient, ideal ramps of 20 ps and 200 ps (20% to 80%)
.param start=1n
.csparam start={start}
.csparam vdd_level={vdd}
.csparam fast_ramp={20p/0.6}
.csparam slow_ramp={200p/0.6}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 {vdd}

* The control block sets the pulse before every transient. A width of 1 s holds A at its new level to the end.
vsource a 0 pulse(0 {vdd} {start} {20p/0.6} {20p/0.6} 1 2)
xdut a en x vdd vddh 0 study_dut
cload x 0 5f

.control
.include names.ctl
save all {$tail}[ids]
set wr_singlescale
set wr_vecnames
echo "RESULT stop_time $&stop"

* Each tran starts from its own operating point, so A rises from a settled low and falls from a settled high.
* 20 ps ramp
alter @vsource[pulse] = [ 0 $&vdd_level $&start $&fast_ramp $&fast_ramp 1 2 ]
tran $&max_step $&stop 0 $&max_step
let tail_ids = {$tail}[ids]
wrdata rise_fast.txt v(a) v(xdut.load1) tail_ids
alter @vsource[pulse] = [ $&vdd_level 0 $&start $&fast_ramp $&fast_ramp 1 2 ]
tran $&max_step $&stop 0 $&max_step
let tail_ids = {$tail}[ids]
wrdata fall_fast.txt v(a) v(xdut.load1) tail_ids

* 200 ps ramp
alter @vsource[pulse] = [ 0 $&vdd_level $&start $&slow_ramp $&slow_ramp 1 2 ]
tran $&max_step $&stop 0 $&max_step
let tail_ids = {$tail}[ids]
wrdata rise_slow.txt v(a) v(xdut.load1) tail_ids
alter @vsource[pulse] = [ $&vdd_level 0 $&start $&slow_ramp $&slow_ramp 1 2 ]
tran $&max_step $&stop 0 $&max_step
let tail_ids = {$tail}[ids]
wrdata fall_slow.txt v(a) v(xdut.load1) tail_ids
.endc
.end
