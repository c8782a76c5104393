* thick-oxide devices at their rated lengths, and a thin-oxide device that needs no rating
.subckt rated a y vddh vdd vss
XM1 y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 y a vddh vddh sg13_hv_pmos w=2u l=500n ng=1 m=1
XM3 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
