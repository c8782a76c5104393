v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sp_tap_dh: substrate and VDD NWell ties, VDDH bar fed through} -200 -170 0 0 0.3 0.3 {}
C {iopin.sym} -160 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=VDDH}
C {iopin.sym} -160 -20 0 0 {name=p3 lab=VSS}
