study_dut settled state with VDD off and VDDH on
.include point.inc
.include cell.spice

* EN and A are VDD-domain signals, so both are low with VDD
vvdd vdd 0 0
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 0
ven en 0 0
xdut a en x vdd vddh vss study_dut

.control
op
echo "STATE off"
print all
echo "RESULT x $&v(x)"
echo "RESULT vddh $&v(vddh)"
.endc
.end
