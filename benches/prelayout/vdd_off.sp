* sp_lsup_cm_x1 settled state with VDD off and VDDH on
.include point.inc
.include cell.spice

vvdd vdd 0 0
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
xdut a x vdd vddh vss sp_lsup_cm_x1

.control
op
echo "RESULT vc $&v(xdut.vc)"
echo "RESULT x $&v(x)"
print all
.endc
.end
