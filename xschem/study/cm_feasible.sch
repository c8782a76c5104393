v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_feasible current-mode up-shifter, study candidate} -200 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -200 -800 0 0 {name=p1 lab=A}
C {opin.sym} -200 -760 0 0 {name=p2 lab=X}
C {iopin.sym} -200 -720 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -680 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -200 -640 0 0 {name=p5 lab=VSS}
T {input drivers} -20 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MINVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 sig_type=std_logic lab=inverted}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -450 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MINVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -480 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -450 0 1 {name=l7 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 220 -480 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MPASSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l9 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 380 -480 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -450 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -480 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MPASSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 580 -480 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -450 0 1 {name=l15 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 620 -480 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -480 0 0 {name=MAPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -480 0 0 {name=l18 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 820 -450 0 1 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} 820 -480 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MAPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -480 0 0 {name=l22 sig_type=std_logic lab=an}
C {lab_pin.sym} 1020 -450 0 1 {name=l23 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1020 -480 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -480 0 0 {name=MAPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l25 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1180 -480 0 0 {name=l26 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 1220 -450 0 1 {name=l27 sig_type=std_logic lab=apstack}
C {lab_pin.sym} 1220 -480 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MAPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l29 sig_type=std_logic lab=apstack}
C {lab_pin.sym} 1380 -480 0 0 {name=l30 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 -450 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -480 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MANP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l34 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 20 -290 0 1 {name=l35 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 -320 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MANP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -320 0 0 {name=l38 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 -290 0 1 {name=l39 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 -320 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=MANN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 380 -320 0 0 {name=l42 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 420 -290 0 1 {name=l43 sig_type=std_logic lab=anstack}
C {lab_pin.sym} 420 -320 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -320 0 0 {name=MANN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 1 {name=l45 sig_type=std_logic lab=anstack}
C {lab_pin.sym} 580 -320 0 0 {name=l46 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 -290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {bias, tail, pair, bleeds} -20 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RB w=0.5e-6 l=10.5e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -90 0 0 {name=l50 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l51 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 -120 0 0 {name=l52 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 -90 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=M0 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -120 0 0 {name=l56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 -90 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -120 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l59 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 580 -120 0 0 {name=l60 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 -90 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -120 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l63 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 780 -120 0 0 {name=l64 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 -90 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -120 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=MBLEED1 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l67 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 980 -120 0 0 {name=l68 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1020 -90 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -120 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MBLEED2 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l71 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1180 -120 0 0 {name=l72 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 -90 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {cascodes and VC} -20 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M3 l=0.6u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l75 sig_type=std_logic lab=load1}
C {lab_pin.sym} -20 80 0 0 {name=l76 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 110 0 1 {name=l77 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 20 80 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=M4 l=0.6u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l79 sig_type=std_logic lab=load2}
C {lab_pin.sym} 180 80 0 0 {name=l80 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 110 0 1 {name=l81 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 220 80 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MVCD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l83 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 80 0 0 {name=l84 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 110 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 80 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 80 0 0 {name=MVCFEED l=12u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l87 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 80 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 110 0 1 {name=l89 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 80 0 1 {name=l90 sig_type=std_logic lab=VDDH}
T {loads} -20 180 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=RL1 w=0.5e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 250 0 0 {name=l91 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 310 0 0 {name=l92 sig_type=std_logic lab=load1}
C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=RL2 w=0.5e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 200 250 0 0 {name=l93 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 200 310 0 0 {name=l94 sig_type=std_logic lab=load2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 280 0 0 {name=MLD1 l=0.5u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l95 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 280 0 0 {name=l96 sig_type=std_logic lab=load1}
C {lab_pin.sym} 420 310 0 1 {name=l97 sig_type=std_logic lab=load1}
C {lab_pin.sym} 420 280 0 1 {name=l98 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 280 0 0 {name=MLD2 l=0.5u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l99 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 280 0 0 {name=l100 sig_type=std_logic lab=load2}
C {lab_pin.sym} 620 310 0 1 {name=l101 sig_type=std_logic lab=load2}
C {lab_pin.sym} 620 280 0 1 {name=l102 sig_type=std_logic lab=VDDH}
T {kick capacitors} -20 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MKICK1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l103 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 480 0 0 {name=l104 sig_type=std_logic lab=load1}
C {lab_pin.sym} 20 510 0 1 {name=l105 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 480 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MKICK2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l107 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 480 0 0 {name=l108 sig_type=std_logic lab=load2}
C {lab_pin.sym} 220 510 0 1 {name=l109 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 480 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {restoring nodes} -20 580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=MR1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l111 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 680 0 0 {name=l112 sig_type=std_logic lab=load1}
C {lab_pin.sym} 20 710 0 1 {name=l113 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 680 0 1 {name=l114 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 680 0 0 {name=MR2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l115 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 680 0 0 {name=l116 sig_type=std_logic lab=load2}
C {lab_pin.sym} 220 710 0 1 {name=l117 sig_type=std_logic lab=rb}
C {lab_pin.sym} 220 680 0 1 {name=l118 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 0 0 {name=MRC1 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l119 sig_type=std_logic lab=r}
C {lab_pin.sym} 380 680 0 0 {name=l120 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 710 0 1 {name=l121 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 420 680 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=MRC2 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l123 sig_type=std_logic lab=rb}
C {lab_pin.sym} 580 680 0 0 {name=l124 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 710 0 1 {name=l125 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 620 680 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MRS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l127 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 780 680 0 0 {name=l128 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 710 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=MRS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l131 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 980 680 0 0 {name=l132 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1020 710 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 680 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 680 0 0 {name=MK1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l135 sig_type=std_logic lab=r}
C {lab_pin.sym} 1180 680 0 0 {name=l136 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1220 710 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 680 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 680 0 0 {name=MK2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 650 0 1 {name=l139 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1380 680 0 0 {name=l140 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 710 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 680 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {supply-off park} -20 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MDET l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l143 sig_type=std_logic lab=det}
C {lab_pin.sym} -20 880 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 910 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MDETP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l147 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 880 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 910 0 1 {name=l149 sig_type=std_logic lab=det}
C {lab_pin.sym} 220 880 0 1 {name=l150 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 880 0 0 {name=MDETBN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l151 sig_type=std_logic lab=detb}
C {lab_pin.sym} 380 880 0 0 {name=l152 sig_type=std_logic lab=det}
C {lab_pin.sym} 420 910 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 880 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 880 0 0 {name=MDETBP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l155 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 880 0 0 {name=l156 sig_type=std_logic lab=det}
C {lab_pin.sym} 620 910 0 1 {name=l157 sig_type=std_logic lab=detb}
C {lab_pin.sym} 620 880 0 1 {name=l158 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=MPARKN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l159 sig_type=std_logic lab=r}
C {lab_pin.sym} 780 880 0 0 {name=l160 sig_type=std_logic lab=det}
C {lab_pin.sym} 820 910 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 880 0 0 {name=MPARKP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l163 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 880 0 0 {name=l164 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1020 910 0 1 {name=l165 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 880 0 1 {name=l166 sig_type=std_logic lab=VDDH}
T {output} -20 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MNRN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l167 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 1080 0 0 {name=l168 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 1110 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1080 0 0 {name=MNRP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l171 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 1080 0 0 {name=l172 sig_type=std_logic lab=r}
C {lab_pin.sym} 220 1110 0 1 {name=l173 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 1080 0 1 {name=l174 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1080 0 0 {name=MNRBN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l175 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 380 1080 0 0 {name=l176 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 1110 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1080 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1080 0 0 {name=MNRBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1050 0 1 {name=l179 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 1080 0 0 {name=l180 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 1110 0 1 {name=l181 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 620 1080 0 1 {name=l182 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1080 0 0 {name=MPUGN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 1 {name=l183 sig_type=std_logic lab=pug}
C {lab_pin.sym} 780 1080 0 0 {name=l184 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 1110 0 1 {name=l185 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 1080 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1080 0 0 {name=MPUGP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 1 {name=l187 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 1080 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1110 0 1 {name=l189 sig_type=std_logic lab=pug}
C {lab_pin.sym} 1020 1080 0 1 {name=l190 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1080 0 0 {name=MPDGN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 1 {name=l191 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1180 1080 0 0 {name=l192 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 1220 1110 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1080 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1080 0 0 {name=MPDGP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l195 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 1080 0 0 {name=l196 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 1420 1110 0 1 {name=l197 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1420 1080 0 1 {name=l198 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1240 0 0 {name=MOP l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l199 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 1240 0 0 {name=l200 sig_type=std_logic lab=pug}
C {lab_pin.sym} 20 1270 0 1 {name=l201 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1240 0 1 {name=l202 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1240 0 0 {name=MON l=0.6u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l203 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 1240 0 0 {name=l204 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 220 1270 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1240 0 1 {name=l206 sig_type=std_logic lab=VSS}
