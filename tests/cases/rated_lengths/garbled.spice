* thick-oxide NMOS whose length is not a number
.subckt garbled a y vss
XM1 y a vss vss sg13_hv_nmos w=1u l=long ng=1 m=1
.ends
