sp_lsup_cm_x1 pulses around the least pulse width
.include point.inc
.include cell.spice

* Pulses on the standard driver from settled states, at long_width and short_width
.param ramp=20p
.csparam stop={1n+long_width+8n} end_at={1n+long_width+7.9n}

.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

.subckt pulse_dut source x vdd vddh
xinv mid source vdd 0 driver_inv
xbuf a mid vdd 0 driver_inv
xdut a x vdd vddh 0 sp_lsup_cm_x1
cload x 0 5f
.ends

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vlong_up long_up 0 pulse(0 {vdd} 1n {ramp} {ramp} {long_width-ramp} 1)
vlong_down long_down 0 pulse({vdd} 0 1n {ramp} {ramp} {long_width-ramp} 1)
vshort_up short_up 0 pulse(0 {vdd} 1n {ramp} {ramp} {short_width-ramp} 1)
vshort_down short_down 0 pulse({vdd} 0 1n {ramp} {ramp} {short_width-ramp} 1)
xlong_up long_up x_long_up vdd vddh pulse_dut
xlong_down long_down x_long_down vdd vddh pulse_dut
xshort_up short_up x_short_up vdd vddh pulse_dut
xshort_down short_down x_short_down vdd vddh pulse_dut

.control
tran 10p $&stop 0 20p
let rail = v(vddh)[0]
foreach width long short
  meas tran up_peak max v(x_{$width}_up)
  meas tran up_end find v(x_{$width}_up) at=$&end_at
  meas tran down_dip min v(x_{$width}_down)
  meas tran down_end find v(x_{$width}_down) at=$&end_at
  let up_peak = up_peak / rail
  let up_end = up_end / rail
  let down_dip = down_dip / rail
  let down_end = down_end / rail
  echo "RESULT {$width}_up_peak $&up_peak"
  echo "RESULT {$width}_up_end $&up_end"
  echo "RESULT {$width}_down_dip $&down_dip"
  echo "RESULT {$width}_down_end $&down_end"
end
.endc
.end
