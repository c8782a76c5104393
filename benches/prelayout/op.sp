* sp_lsup_cm_x1 operating points for A low and A high
.include point.inc
.include cell.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
xdut a x vdd vddh vss sp_lsup_cm_x1

.control
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"

* state A low, then A high
foreach state 0 1
  if $state = 1
    alter va dc = $vdd_value
    op
  end
  set prefix = "a$state"
  echo "RESULT {$prefix}_x $&v(x)"
  echo "RESULT {$prefix}_load1 $&v(xdut.load1)"
  echo "RESULT {$prefix}_load2 $&v(xdut.load2)"
  echo "RESULT {$prefix}_tail $&v(xdut.tail)"
  echo "RESULT {$prefix}_drain1 $&v(xdut.drain1)"
  echo "RESULT {$prefix}_drain2 $&v(xdut.drain2)"
  echo "RESULT {$prefix}_vc $&v(xdut.vc)"
  echo "RESULT {$prefix}_ivddh $&i(vvddh)"
  echo "RESULT {$prefix}_ivdd $&i(vvdd)"
  echo "RESULT {$prefix}_m0_ids $&@n.xdut.xm0.nsg13_lv_nmos[ids]"
  echo "RESULT {$prefix}_m1_ids $&@n.xdut.xm1.nsg13_lv_nmos[ids]"
  echo "RESULT {$prefix}_m1_vds $&@n.xdut.xm1.nsg13_lv_nmos[vds]"
  echo "RESULT {$prefix}_m1_vdss $&@n.xdut.xm1.nsg13_lv_nmos[vdss]"
  echo "RESULT {$prefix}_m2_ids $&@n.xdut.xm2.nsg13_lv_nmos[ids]"
  echo "RESULT {$prefix}_m2_vds $&@n.xdut.xm2.nsg13_lv_nmos[vds]"
  echo "RESULT {$prefix}_m2_vdss $&@n.xdut.xm2.nsg13_lv_nmos[vdss]"
  echo "RESULT {$prefix}_m3_ids $&@n.xdut.xm3.nsg13_hv_nmos[ids]"
  echo "RESULT {$prefix}_m3_vds $&@n.xdut.xm3.nsg13_hv_nmos[vds]"
  echo "RESULT {$prefix}_m3_vdss $&@n.xdut.xm3.nsg13_hv_nmos[vdss]"
  echo "RESULT {$prefix}_m4_ids $&@n.xdut.xm4.nsg13_hv_nmos[ids]"
  echo "RESULT {$prefix}_m4_vds $&@n.xdut.xm4.nsg13_hv_nmos[vds]"
  echo "RESULT {$prefix}_m4_vdss $&@n.xdut.xm4.nsg13_hv_nmos[vdss]"
end
.endc
.end
