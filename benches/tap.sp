sp_tap_dh supply isolation
* The tap alone between the rails must carry no supply current.

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
xtap vdd vddh 0 sp_tap_dh

.control
op
let ivdd = abs(i(vdd)) * 1e9
let ivddh = abs(i(vddh)) * 1e9
let worst = ivdd
if ivddh > worst
  let worst = ivddh
end
echo "supply_na = $&worst"
.endc
.end
