v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_first first design of the current-mode up-shifter, kept for the study} -200 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -200 -800 0 0 {name=p1 lab=A}
C {opin.sym} -200 -760 0 0 {name=p2 lab=X}
C {iopin.sym} -200 -720 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -680 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -200 -640 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=inverted}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -570 0 1 {name=l7 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 220 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MPASSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -570 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPASSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -570 0 1 {name=l15 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 620 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MAPP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l18 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 820 -570 0 1 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} 820 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MAPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l22 sig_type=std_logic lab=an}
C {lab_pin.sym} 1020 -570 0 1 {name=l23 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1020 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MAPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l25 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1180 -600 0 0 {name=l26 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 1220 -570 0 1 {name=l27 sig_type=std_logic lab=apstack}
C {lab_pin.sym} 1220 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MAPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l29 sig_type=std_logic lab=apstack}
C {lab_pin.sym} 1380 -600 0 0 {name=l30 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 -570 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MANP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=l34 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 20 -410 0 1 {name=l35 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 -440 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=MANP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -440 0 0 {name=l38 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 -410 0 1 {name=l39 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 -440 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MANN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 380 -440 0 0 {name=l42 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 420 -410 0 1 {name=l43 sig_type=std_logic lab=anstack}
C {lab_pin.sym} 420 -440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=MANN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l45 sig_type=std_logic lab=anstack}
C {lab_pin.sym} 580 -440 0 0 {name=l46 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 -410 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -440 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 -440 0 0 {name=RB w=0.5e-6 l=6.3e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 800 -470 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -410 0 0 {name=l50 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -440 0 0 {name=MB l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l51 sig_type=std_logic lab=bias}
C {lab_pin.sym} 980 -440 0 0 {name=l52 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1020 -410 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -440 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=M0 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -440 0 0 {name=l56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 -410 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -440 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -440 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l59 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1380 -440 0 0 {name=l60 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1420 -410 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 -440 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l63 sig_type=std_logic lab=drain2}
C {lab_pin.sym} -20 -280 0 0 {name=l64 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 -250 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -280 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MBLEED1 l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l67 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 180 -280 0 0 {name=l68 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 -250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -280 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MBLEED2 l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l71 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 380 -280 0 0 {name=l72 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 -250 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -280 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=M3 l=0.6u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l75 sig_type=std_logic lab=load1}
C {lab_pin.sym} 580 -280 0 0 {name=l76 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 -250 0 1 {name=l77 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 620 -280 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -280 0 0 {name=M4 l=0.6u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l79 sig_type=std_logic lab=load2}
C {lab_pin.sym} 780 -280 0 0 {name=l80 sig_type=std_logic lab=vc}
C {lab_pin.sym} 820 -250 0 1 {name=l81 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 820 -280 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -280 0 0 {name=RL1 w=0.5e-6 l=6.3e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1000 -310 0 0 {name=l83 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1000 -250 0 0 {name=l84 sig_type=std_logic lab=load1}
C {sg13g2_pr/rppd.sym} 1200 -280 0 0 {name=RL2 w=0.5e-6 l=6.3e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 -310 0 0 {name=l85 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1200 -250 0 0 {name=l86 sig_type=std_logic lab=load2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MREFSINK l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l87 sig_type=std_logic lab=refcascode}
C {lab_pin.sym} 1380 -280 0 0 {name=l88 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1420 -250 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MREFCAS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l91 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -120 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l93 sig_type=std_logic lab=refcascode}
C {lab_pin.sym} 20 -120 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=MPBIAS l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l95 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 -120 0 0 {name=l96 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -90 0 1 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -120 0 1 {name=l98 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=MVCFEED l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l99 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 -120 0 0 {name=l100 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -90 0 1 {name=l101 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 -120 0 1 {name=l102 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MVCSHIFT l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l103 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 -120 0 0 {name=l104 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 -90 0 1 {name=l105 sig_type=std_logic lab=replica}
C {lab_pin.sym} 620 -120 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MREPLICA l=0.35u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -120 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -90 0 1 {name=l109 sig_type=std_logic lab=replica}
C {lab_pin.sym} 820 -120 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=MREPSINK l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l111 sig_type=std_logic lab=replica}
C {lab_pin.sym} 980 -120 0 0 {name=l112 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1020 -90 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -120 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -120 0 0 {name=MREPDOWN l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l115 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1180 -120 0 0 {name=l116 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1220 -90 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=MLIMIT l=1u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l119 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 -120 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -90 0 1 {name=l121 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1420 -120 0 1 {name=l122 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 40 0 0 {name=MRP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l123 sig_type=std_logic lab=limit}
C {lab_pin.sym} -20 40 0 0 {name=l124 sig_type=std_logic lab=load1}
C {lab_pin.sym} 20 70 0 1 {name=l125 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 40 0 1 {name=l126 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=MRP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l127 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 40 0 0 {name=l128 sig_type=std_logic lab=load2}
C {lab_pin.sym} 220 70 0 1 {name=l129 sig_type=std_logic lab=restore}
C {lab_pin.sym} 220 40 0 1 {name=l130 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MRN1 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l131 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 380 40 0 0 {name=l132 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 70 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 40 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 0 {name=MRN2 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l135 sig_type=std_logic lab=restore}
C {lab_pin.sym} 580 40 0 0 {name=l136 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 70 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 40 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 40 0 0 {name=MHOLD l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l139 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 780 40 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 70 0 1 {name=l141 sig_type=std_logic lab=restore}
C {lab_pin.sym} 820 40 0 1 {name=l142 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MO1N l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l143 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 980 40 0 0 {name=l144 sig_type=std_logic lab=restore}
C {lab_pin.sym} 1020 70 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 40 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 40 0 0 {name=MO1P l=0.5u w=0.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l147 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1180 40 0 0 {name=l148 sig_type=std_logic lab=restore}
C {lab_pin.sym} 1220 70 0 1 {name=l149 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1220 40 0 1 {name=l150 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 40 0 0 {name=MO2N l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l151 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1380 40 0 0 {name=l152 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1420 70 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 40 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MO2P l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l155 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 200 0 0 {name=l156 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 20 230 0 1 {name=l157 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 20 200 0 1 {name=l158 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MO3N l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l159 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 200 0 0 {name=l160 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 220 230 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MO3P l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l163 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 200 0 0 {name=l164 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 420 230 0 1 {name=l165 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 200 0 1 {name=l166 sig_type=std_logic lab=VDDH}
