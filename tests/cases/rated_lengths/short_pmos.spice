* thick-oxide PMOS 10 nm under its rated length
.subckt short_pmos a y vddh vss
XM1 y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 y a vddh vddh sg13_hv_pmos w=2u
+ l=0.49u ng=1 m=1
.ends
