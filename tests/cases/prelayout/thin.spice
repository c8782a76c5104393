** small cell for the thin-oxide voltage check
.subckt thin A X VDD VDDH VSS
XM1 drain1 A inner VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 inner VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 load1 inner drain1 VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XRL VDDH load1 VSS rppd w=0.5u l=6u m=1 b=0
.ends
