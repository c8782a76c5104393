** small netlist for the study tests
.subckt small A X VDD VDDH VSS
XM1 inner A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 X inner VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XR1 VDDH inner VSS rppd w=1e-6 l=2e-6 m=2 b=2
XR2 VDD X VSS rppd w=0.5u
+ l=4u
.ends
