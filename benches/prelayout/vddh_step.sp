* sp_lsup_cm_x1 delays at VDDH and at VDDH minus and plus 0.1 V
.include point.inc
.include cell.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 pulse(0 {vdd} 2n 20p 20p 4.98n 10n)
xdut a x vdd vddh vss sp_lsup_cm_x1
cx x 0 20f

.control
op
let nominal = v(vddh)
let half = v(vdd)/2
set nominal = "$&nominal"
set half = "$&half"

* step 1 at VDDH - 0.1 V, step 2 at VDDH, step 3 at VDDH + 0.1 V
foreach step 1 2 3
  let level = $nominal + 0.1*($step - 2)
  let middle = level/2
  set supply = "$&level"
  set halfh = "$&middle"
  alter vvddh dc = $supply
  tran 5p 14.5n
  meas tran tphl trig v(a) val=$half fall=1 targ v(x) val=$halfh fall=1
  meas tran tplh trig v(a) val=$half rise=2 targ v(x) val=$halfh rise=2
  echo "RESULT step{$step}_vddh $supply"
  echo "RESULT step{$step}_tplh $&tplh"
  echo "RESULT step{$step}_tphl $&tphl"
end
.endc
.end
