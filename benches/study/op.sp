study_dut operating points with A low and A high
.include point.inc
.include cell.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
ven en 0 {enable}
xdut a en x vdd vddh vss study_dut

.control
.include names.ctl
op
let vdd_value = v(vdd)
set vdd_level = "$&vdd_value"

* A low, then A high
foreach state 0 1
  if $state = 1
    alter va dc = $vdd_level
    op
  end
  set prefix = "a$state"
  echo "STATE {$prefix}"
  print all
  echo "RESULT {$prefix}_x $&v(x)"
  echo "RESULT {$prefix}_vddh $&v(vddh)"
  echo "RESULT {$prefix}_load1 $&v(xdut.load1)"
  echo "RESULT {$prefix}_load2 $&v(xdut.load2)"
  echo "RESULT {$prefix}_tail $&v(xdut.tail)"
  echo "RESULT {$prefix}_drain1 $&v(xdut.drain1)"
  echo "RESULT {$prefix}_drain2 $&v(xdut.drain2)"
  echo "RESULT {$prefix}_vc $&v(xdut.vc)"
  echo "RESULT {$prefix}_ivddh $&i(vvddh)"
  echo "RESULT {$prefix}_ivdd $&i(vvdd)"

  * devices named in names.ctl
  let tail_ids = {$tail}[ids]
  let tail_vds = {$tail}[vds]
  let tail_vdss = {$tail}[vdss]
  let pair1_ids = {$pair1}[ids]
  let pair1_vds = {$pair1}[vds]
  let pair1_vdss = {$pair1}[vdss]
  let pair2_ids = {$pair2}[ids]
  let pair2_vds = {$pair2}[vds]
  let pair2_vdss = {$pair2}[vdss]
  let cascode1_ids = {$cascode1}[ids]
  let cascode1_vds = {$cascode1}[vds]
  let cascode1_vdss = {$cascode1}[vdss]
  let cascode2_ids = {$cascode2}[ids]
  let cascode2_vds = {$cascode2}[vds]
  let cascode2_vdss = {$cascode2}[vdss]
  echo "RESULT {$prefix}_tail_ids $&tail_ids"
  echo "RESULT {$prefix}_tail_vds $&tail_vds"
  echo "RESULT {$prefix}_tail_vdss $&tail_vdss"
  echo "RESULT {$prefix}_pair1_ids $&pair1_ids"
  echo "RESULT {$prefix}_pair1_vds $&pair1_vds"
  echo "RESULT {$prefix}_pair1_vdss $&pair1_vdss"
  echo "RESULT {$prefix}_pair2_ids $&pair2_ids"
  echo "RESULT {$prefix}_pair2_vds $&pair2_vds"
  echo "RESULT {$prefix}_pair2_vdss $&pair2_vdss"
  echo "RESULT {$prefix}_cascode1_ids $&cascode1_ids"
  echo "RESULT {$prefix}_cascode1_vds $&cascode1_vds"
  echo "RESULT {$prefix}_cascode1_vdss $&cascode1_vdss"
  echo "RESULT {$prefix}_cascode2_ids $&cascode2_ids"
  echo "RESULT {$prefix}_cascode2_vds $&cascode2_vds"
  echo "RESULT {$prefix}_cascode2_vdss $&cascode2_vdss"
end
.endc
.end
