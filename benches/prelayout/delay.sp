* sp_lsup_cm_x1 edges at two input ramps and two loads
.include point.inc
.include cell.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* input ramps of 20 ps and 200 ps, period 10 ns
vfast afast 0 pulse(0 {vdd} 2n 20p 20p 4.98n 10n)
vslow aslow 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)

xfast5 afast xfast5 vdd vddh vss sp_lsup_cm_x1
xfast20 afast xfast20 vdd vddh vss sp_lsup_cm_x1
xslow5 aslow xslow5 vdd vddh vss sp_lsup_cm_x1
xslow20 aslow xslow20 vdd vddh vss sp_lsup_cm_x1
cfast5 xfast5 0 5f
cfast20 xfast20 0 20f
cslow5 xslow5 0 5f
cslow20 xslow20 0 20f

.control
op
let half = v(vdd)/2
let halfh = v(vddh)/2
set half = "$&half"
set halfh = "$&halfh"

save all @n.xfast5.xm0.nsg13_lv_nmos[ids] @n.xslow5.xm0.nsg13_lv_nmos[ids]
tran 5p 22n

* delays from the second rising and falling input edges
foreach ramp fast slow
  foreach load 5 20
    set run = "$ramp$load"
    meas tran tplh trig v(a$ramp) val=$half rise=2 targ v(x$run) val=$halfh rise=2
    meas tran tphl trig v(a$ramp) val=$half fall=2 targ v(x$run) val=$halfh fall=2
    meas tran high1 find v(x$run) at=6.8n
    meas tran low1 find v(x$run) at=11.8n
    meas tran high2 find v(x$run) at=16.8n
    meas tran low2 find v(x$run) at=21.8n
    echo "RESULT {$run}_tplh $&tplh"
    echo "RESULT {$run}_tphl $&tphl"
    echo "RESULT {$run}_high1 $&high1"
    echo "RESULT {$run}_low1 $&low1"
    echo "RESULT {$run}_high2 $&high2"
    echo "RESULT {$run}_low2 $&low2"
  end
end

* load1 time constant from its second rising edge
meas tran load_low find v(xfast5.load1) at=6.8n
meas tran load_high find v(xfast5.load1) at=11.8n
let load_10 = load_low + 0.1*(load_high - load_low)
let load_90 = load_low + 0.9*(load_high - load_low)
set load_10 = "$&load_10"
set load_90 = "$&load_90"
meas tran load_rise trig v(xfast5.load1) val=$load_10 rise=2 targ v(xfast5.load1) val=$load_90 rise=2
echo "RESULT load_rise $&load_rise"

* tail current through the second pair of edges
meas tran fast_tail_min min @n.xfast5.xm0.nsg13_lv_nmos[ids] from=11.5n to=21n
meas tran fast_tail_settled avg @n.xfast5.xm0.nsg13_lv_nmos[ids] from=15n to=16.8n
meas tran slow_tail_min min @n.xslow5.xm0.nsg13_lv_nmos[ids] from=11.5n to=21n
meas tran slow_tail_settled avg @n.xslow5.xm0.nsg13_lv_nmos[ids] from=15n to=16.8n
echo "RESULT fast_tail_min $&fast_tail_min"
echo "RESULT fast_tail_settled $&fast_tail_settled"
echo "RESULT slow_tail_min $&slow_tail_min"
echo "RESULT slow_tail_settled $&slow_tail_settled"
.endc
.end
