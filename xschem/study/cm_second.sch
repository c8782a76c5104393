v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_second current-mode up-shifter, cm_fixed with longer pair-drain bleeds and smaller load diodes, the chosen second design} -200 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -200 -800 0 0 {name=p1 lab=A}
C {opin.sym} -200 -760 0 0 {name=p2 lab=X}
C {iopin.sym} -200 -720 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -680 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -200 -640 0 0 {name=p5 lab=VSS}
T {sensing gate} -20 -560 0 0 0.4 0.4 {}
T {A higher trim adds pull-down and removes pull-up, which lowers the threshold.} -20 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MIS0N0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -440 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -410 0 1 {name=l3 sig_type=std_logic lab=s0n1}
C {lab_pin.sym} 20 -440 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MIS0N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l5 sig_type=std_logic lab=s0n1}
C {lab_pin.sym} 180 -440 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -410 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -440 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MIS0NA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 -440 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -410 0 1 {name=l11 sig_type=std_logic lab=s0na1}
C {lab_pin.sym} 420 -440 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=MIS0NT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l13 sig_type=std_logic lab=s0na1}
C {lab_pin.sym} 580 -440 0 0 {name=l14 sig_type=std_logic lab=trim}
C {lab_pin.sym} 620 -410 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -440 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=MIS0P0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l17 sig_type=std_logic lab=s0p1}
C {lab_pin.sym} 780 -440 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -410 0 1 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 -440 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=MIS0P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -440 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 -410 0 1 {name=l23 sig_type=std_logic lab=s0p1}
C {lab_pin.sym} 1020 -440 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MIS0PA0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l25 sig_type=std_logic lab=s0pa1}
C {lab_pin.sym} 1180 -440 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -410 0 1 {name=l27 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 -440 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -440 0 0 {name=MIS0PT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -440 0 0 {name=l30 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1420 -410 0 1 {name=l31 sig_type=std_logic lab=s0pa1}
C {lab_pin.sym} 1420 -440 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MIS1N0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l33 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -280 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -250 0 1 {name=l35 sig_type=std_logic lab=s1n1}
C {lab_pin.sym} 20 -280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MIS1N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l37 sig_type=std_logic lab=s1n1}
C {lab_pin.sym} 180 -280 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -250 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MIS1NA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l41 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 -280 0 0 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -250 0 1 {name=l43 sig_type=std_logic lab=s1na1}
C {lab_pin.sym} 420 -280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MIS1NT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l45 sig_type=std_logic lab=s1na1}
C {lab_pin.sym} 580 -280 0 0 {name=l46 sig_type=std_logic lab=trim}
C {lab_pin.sym} 620 -250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=MIS1P0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l49 sig_type=std_logic lab=s1p1}
C {lab_pin.sym} 780 -280 0 0 {name=l50 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -250 0 1 {name=l51 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 -280 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=MIS1P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -280 0 0 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 -250 0 1 {name=l55 sig_type=std_logic lab=s1p1}
C {lab_pin.sym} 1020 -280 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -280 0 0 {name=MIS1PA0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l57 sig_type=std_logic lab=s1pa1}
C {lab_pin.sym} 1180 -280 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -250 0 1 {name=l59 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 -280 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=MIS1PT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -280 0 0 {name=l62 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1420 -250 0 1 {name=l63 sig_type=std_logic lab=s1pa1}
C {lab_pin.sym} 1420 -280 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MIS2N0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l65 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -120 0 0 {name=l66 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l67 sig_type=std_logic lab=s2n1}
C {lab_pin.sym} 20 -120 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MIS2N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l69 sig_type=std_logic lab=s2n1}
C {lab_pin.sym} 180 -120 0 0 {name=l70 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -90 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MIS2NA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 -120 0 0 {name=l74 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -90 0 1 {name=l75 sig_type=std_logic lab=s2na1}
C {lab_pin.sym} 420 -120 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MIS2NT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l77 sig_type=std_logic lab=s2na1}
C {lab_pin.sym} 580 -120 0 0 {name=l78 sig_type=std_logic lab=trim}
C {lab_pin.sym} 620 -90 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MIS2P0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l81 sig_type=std_logic lab=s2p1}
C {lab_pin.sym} 780 -120 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -90 0 1 {name=l83 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 -120 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MIS2P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -120 0 0 {name=l86 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 -90 0 1 {name=l87 sig_type=std_logic lab=s2p1}
C {lab_pin.sym} 1020 -120 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MIS2PA0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l89 sig_type=std_logic lab=s2pa1}
C {lab_pin.sym} 1180 -120 0 0 {name=l90 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -90 0 1 {name=l91 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 -120 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MIS2PT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -120 0 0 {name=l94 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1420 -90 0 1 {name=l95 sig_type=std_logic lab=s2pa1}
C {lab_pin.sym} 1420 -120 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {replica of one sensing unit} -20 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MIRN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l97 sig_type=std_logic lab=replica}
C {lab_pin.sym} -20 80 0 0 {name=l98 sig_type=std_logic lab=replica}
C {lab_pin.sym} 20 110 0 1 {name=l99 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 20 80 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MIRN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l101 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 180 80 0 0 {name=l102 sig_type=std_logic lab=replica}
C {lab_pin.sym} 220 110 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MIRNA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l105 sig_type=std_logic lab=replica}
C {lab_pin.sym} 380 80 0 0 {name=l106 sig_type=std_logic lab=replica}
C {lab_pin.sym} 420 110 0 1 {name=l107 sig_type=std_logic lab=rna1}
C {lab_pin.sym} 420 80 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MIRNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l109 sig_type=std_logic lab=rna1}
C {lab_pin.sym} 580 80 0 0 {name=l110 sig_type=std_logic lab=trim}
C {lab_pin.sym} 620 110 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MIRP0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l113 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 780 80 0 0 {name=l114 sig_type=std_logic lab=replica}
C {lab_pin.sym} 820 110 0 1 {name=l115 sig_type=std_logic lab=replica}
C {lab_pin.sym} 820 80 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=MIRP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 80 0 0 {name=l118 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1020 110 0 1 {name=l119 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1020 80 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=MIRPA0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l121 sig_type=std_logic lab=rpa1}
C {lab_pin.sym} 1180 80 0 0 {name=l122 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1220 110 0 1 {name=l123 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1220 80 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MIRPT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 80 0 0 {name=l126 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1420 110 0 1 {name=l127 sig_type=std_logic lab=rpa1}
C {lab_pin.sym} 1420 80 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {half-supply reference} -20 180 0 0 0.4 0.4 {}
T {The lower PMOS sits in its own NWell tied to its source, so both diodes see the same bias.} -20 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MIREF1 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l130 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 350 0 1 {name=l131 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 320 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MIREF2 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l133 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 320 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 350 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l136 sig_type=std_logic lab=half}
T {error amplifier} -20 420 0 0 0.4 0.4 {}
T {Two stages, because one stage leaves up to 8 mV of replica offset at ff.} -20 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MIAMP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l137 sig_type=std_logic lab=amplifier_mirror}
C {lab_pin.sym} -20 560 0 0 {name=l138 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 590 0 1 {name=l139 sig_type=std_logic lab=amplifier_tail}
C {lab_pin.sym} 20 560 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MIAMP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l141 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 180 560 0 0 {name=l142 sig_type=std_logic lab=replica}
C {lab_pin.sym} 220 590 0 1 {name=l143 sig_type=std_logic lab=amplifier_tail}
C {lab_pin.sym} 220 560 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MIAMP3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 560 0 0 {name=l146 sig_type=std_logic lab=amplifier_mirror}
C {lab_pin.sym} 420 590 0 1 {name=l147 sig_type=std_logic lab=amplifier_mirror}
C {lab_pin.sym} 420 560 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=MIAMP4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 560 0 0 {name=l150 sig_type=std_logic lab=amplifier_mirror}
C {lab_pin.sym} 620 590 0 1 {name=l151 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 620 560 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MIAMP5 l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l153 sig_type=std_logic lab=amplifier_tail}
C {lab_pin.sym} 780 560 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 590 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 560 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 560 0 0 {name=MIAMP6 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 560 0 0 {name=l158 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 1020 590 0 1 {name=l159 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1020 560 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MIAMP7 l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l161 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1180 560 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 590 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 560 0 0 {name=CICC model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l165 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 1400 590 0 0 {name=l166 sig_type=std_logic lab=trim}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MICAP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l168 sig_type=std_logic lab=trim}
C {lab_pin.sym} 20 750 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {trimmed buffer} -20 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MIDN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l171 sig_type=std_logic lab=buffered}
C {lab_pin.sym} -20 920 0 0 {name=l172 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 950 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 920 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 920 0 0 {name=MIDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 920 0 0 {name=l176 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 950 0 1 {name=l177 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 220 920 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MIDNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l179 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 380 920 0 0 {name=l180 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 950 0 1 {name=l181 sig_type=std_logic lab=dtn}
C {lab_pin.sym} 420 920 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=MIDNT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l183 sig_type=std_logic lab=dtn}
C {lab_pin.sym} 580 920 0 0 {name=l184 sig_type=std_logic lab=trim}
C {lab_pin.sym} 620 950 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 920 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 920 0 0 {name=MIDPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 1 {name=l187 sig_type=std_logic lab=dtp}
C {lab_pin.sym} 780 920 0 0 {name=l188 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 950 0 1 {name=l189 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 820 920 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 920 0 0 {name=MIDPT l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 890 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 920 0 0 {name=l192 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1020 950 0 1 {name=l193 sig_type=std_logic lab=dtp}
C {lab_pin.sym} 1020 920 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {matched split} -20 1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MIUN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l195 sig_type=std_logic lab=inverted}
C {lab_pin.sym} -20 1120 0 0 {name=l196 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 20 1150 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=MIUP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1120 0 0 {name=l200 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 220 1150 0 1 {name=l201 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 220 1120 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MITGN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l203 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 380 1120 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1150 0 1 {name=l205 sig_type=std_logic lab=passed}
C {lab_pin.sym} 420 1120 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1120 0 0 {name=MITGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 1 {name=l207 sig_type=std_logic lab=passed}
C {lab_pin.sym} 580 1120 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1150 0 1 {name=l209 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 620 1120 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {pair drivers} -20 1220 0 0 0.4 0.4 {}
T {Strong pull-up and weak pull-down keep AP and AN overlapping high.} -20 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MIAPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l211 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1360 0 0 {name=l212 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 20 1390 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1360 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=MIAPP l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1360 0 0 {name=l216 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 220 1390 0 1 {name=l217 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 1360 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1360 0 0 {name=MIANN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l219 sig_type=std_logic lab=an}
C {lab_pin.sym} 380 1360 0 0 {name=l220 sig_type=std_logic lab=passed}
C {lab_pin.sym} 420 1390 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1360 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=MIANP l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1360 0 0 {name=l224 sig_type=std_logic lab=passed}
C {lab_pin.sym} 620 1390 0 1 {name=l225 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 1360 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {bias, tail, pair, bleeds} -20 1460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RB w=0.5e-6 l=10.5e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1590 0 0 {name=l228 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l229 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 1560 0 0 {name=l230 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 1590 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1560 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=M0 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l233 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 1560 0 0 {name=l234 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 1590 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l237 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 580 1560 0 0 {name=l238 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 1590 0 1 {name=l239 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 1560 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l241 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 780 1560 0 0 {name=l242 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 1590 0 1 {name=l243 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1560 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1560 0 0 {name=MBLEED1 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l245 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 980 1560 0 0 {name=l246 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1020 1590 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1560 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MBLEED2 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l249 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1180 1560 0 0 {name=l250 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 1590 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1560 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {cascodes and VC} -20 1660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=M3 l=0.6u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l253 sig_type=std_logic lab=load1}
C {lab_pin.sym} -20 1760 0 0 {name=l254 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 1790 0 1 {name=l255 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 20 1760 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1760 0 0 {name=M4 l=0.6u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l257 sig_type=std_logic lab=load2}
C {lab_pin.sym} 180 1760 0 0 {name=l258 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 1790 0 1 {name=l259 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 220 1760 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1760 0 0 {name=MVCD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l261 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 1760 0 0 {name=l262 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 1790 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1760 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=MVCFEED l=12u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l265 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 1760 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1790 0 1 {name=l267 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 1760 0 1 {name=l268 sig_type=std_logic lab=VDDH}
T {loads} -20 1860 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1960 0 0 {name=RL1 w=0.5e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l269 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 1990 0 0 {name=l270 sig_type=std_logic lab=load1}
C {sg13g2_pr/rppd.sym} 200 1960 0 0 {name=RL2 w=0.5e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 200 1930 0 0 {name=l271 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 200 1990 0 0 {name=l272 sig_type=std_logic lab=load2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1960 0 0 {name=MLD1 l=0.5u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1930 0 1 {name=l273 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 1960 0 0 {name=l274 sig_type=std_logic lab=load1}
C {lab_pin.sym} 420 1990 0 1 {name=l275 sig_type=std_logic lab=load1}
C {lab_pin.sym} 420 1960 0 1 {name=l276 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1960 0 0 {name=MLD2 l=0.5u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1930 0 1 {name=l277 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 1960 0 0 {name=l278 sig_type=std_logic lab=load2}
C {lab_pin.sym} 620 1990 0 1 {name=l279 sig_type=std_logic lab=load2}
C {lab_pin.sym} 620 1960 0 1 {name=l280 sig_type=std_logic lab=VDDH}
T {kick capacitors} -20 2060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2160 0 0 {name=MKICK1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l281 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 2160 0 0 {name=l282 sig_type=std_logic lab=load1}
C {lab_pin.sym} 20 2190 0 1 {name=l283 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 2160 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2160 0 0 {name=MKICK2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l285 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 2160 0 0 {name=l286 sig_type=std_logic lab=load2}
C {lab_pin.sym} 220 2190 0 1 {name=l287 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 2160 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {restoring nodes} -20 2260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2360 0 0 {name=MR1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l289 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 2360 0 0 {name=l290 sig_type=std_logic lab=load1}
C {lab_pin.sym} 20 2390 0 1 {name=l291 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 2360 0 1 {name=l292 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2360 0 0 {name=MR2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2330 0 1 {name=l293 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 2360 0 0 {name=l294 sig_type=std_logic lab=load2}
C {lab_pin.sym} 220 2390 0 1 {name=l295 sig_type=std_logic lab=rb}
C {lab_pin.sym} 220 2360 0 1 {name=l296 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2360 0 0 {name=MRC1 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2330 0 1 {name=l297 sig_type=std_logic lab=r}
C {lab_pin.sym} 380 2360 0 0 {name=l298 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 2390 0 1 {name=l299 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 420 2360 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2360 0 0 {name=MRC2 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2330 0 1 {name=l301 sig_type=std_logic lab=rb}
C {lab_pin.sym} 580 2360 0 0 {name=l302 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 2390 0 1 {name=l303 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 620 2360 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2360 0 0 {name=MRS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2330 0 1 {name=l305 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 780 2360 0 0 {name=l306 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 2390 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2360 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2360 0 0 {name=MRS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2330 0 1 {name=l309 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 980 2360 0 0 {name=l310 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1020 2390 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2360 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2360 0 0 {name=MRSBLEED1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2330 0 1 {name=l313 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1180 2360 0 0 {name=l314 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 2390 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2360 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2360 0 0 {name=MRSBLEED2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2330 0 1 {name=l317 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1380 2360 0 0 {name=l318 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1420 2390 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2360 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MK1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l321 sig_type=std_logic lab=r}
C {lab_pin.sym} -20 2520 0 0 {name=l322 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 2550 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2520 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2520 0 0 {name=MK2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2490 0 1 {name=l325 sig_type=std_logic lab=rb}
C {lab_pin.sym} 180 2520 0 0 {name=l326 sig_type=std_logic lab=r}
C {lab_pin.sym} 220 2550 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2520 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {supply-off park} -20 2620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2720 0 0 {name=MDET l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l329 sig_type=std_logic lab=det}
C {lab_pin.sym} -20 2720 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2750 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2720 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2720 0 0 {name=MDETP l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2690 0 1 {name=l333 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 2720 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2750 0 1 {name=l335 sig_type=std_logic lab=det}
C {lab_pin.sym} 220 2720 0 1 {name=l336 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2720 0 0 {name=MDETBN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2690 0 1 {name=l337 sig_type=std_logic lab=detb}
C {lab_pin.sym} 380 2720 0 0 {name=l338 sig_type=std_logic lab=det}
C {lab_pin.sym} 420 2750 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2720 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2720 0 0 {name=MDETBP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2690 0 1 {name=l341 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 2720 0 0 {name=l342 sig_type=std_logic lab=det}
C {lab_pin.sym} 620 2750 0 1 {name=l343 sig_type=std_logic lab=detb}
C {lab_pin.sym} 620 2720 0 1 {name=l344 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2720 0 0 {name=MPARKN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2690 0 1 {name=l345 sig_type=std_logic lab=r}
C {lab_pin.sym} 780 2720 0 0 {name=l346 sig_type=std_logic lab=det}
C {lab_pin.sym} 820 2750 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2720 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2720 0 0 {name=MPARKP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2690 0 1 {name=l349 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 2720 0 0 {name=l350 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1020 2750 0 1 {name=l351 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 2720 0 1 {name=l352 sig_type=std_logic lab=VDDH}
T {output} -20 2820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2920 0 0 {name=MNRN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l353 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 2920 0 0 {name=l354 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 2950 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2920 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2920 0 0 {name=MNRP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2890 0 1 {name=l357 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 2920 0 0 {name=l358 sig_type=std_logic lab=r}
C {lab_pin.sym} 220 2950 0 1 {name=l359 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 2920 0 1 {name=l360 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2920 0 0 {name=MNRBN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2890 0 1 {name=l361 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 380 2920 0 0 {name=l362 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 2950 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2920 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2920 0 0 {name=MNRBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2890 0 1 {name=l365 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 2920 0 0 {name=l366 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 2950 0 1 {name=l367 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 620 2920 0 1 {name=l368 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2920 0 0 {name=MPUGN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2890 0 1 {name=l369 sig_type=std_logic lab=pug}
C {lab_pin.sym} 780 2920 0 0 {name=l370 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 2950 0 1 {name=l371 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 2920 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2920 0 0 {name=MPUGP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2890 0 1 {name=l373 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 2920 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2950 0 1 {name=l375 sig_type=std_logic lab=pug}
C {lab_pin.sym} 1020 2920 0 1 {name=l376 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2920 0 0 {name=MPDGN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 1 {name=l377 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1180 2920 0 0 {name=l378 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 1220 2950 0 1 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2920 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2920 0 0 {name=MPDGP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2890 0 1 {name=l381 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 2920 0 0 {name=l382 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 1420 2950 0 1 {name=l383 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 1420 2920 0 1 {name=l384 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3080 0 0 {name=MOP l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l385 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 3080 0 0 {name=l386 sig_type=std_logic lab=pug}
C {lab_pin.sym} 20 3110 0 1 {name=l387 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 3080 0 1 {name=l388 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3080 0 0 {name=MON l=0.6u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3050 0 1 {name=l389 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 3080 0 0 {name=l390 sig_type=std_logic lab=pdg}
C {lab_pin.sym} 220 3110 0 1 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3080 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3080 0 0 {name=MPARKX l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3050 0 1 {name=l393 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 3080 0 0 {name=l394 sig_type=std_logic lab=det}
C {lab_pin.sym} 420 3110 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3080 0 1 {name=l396 sig_type=std_logic lab=VSS}
