v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=RFOUT}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=IDET}
C {opin.sym} -300 -80 0 0 {name=p5 lab=VDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 w=4u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IDET}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IDET diode, 20 uA, long L for matching} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1 w=4u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 copy of IDET into MP0} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=BIAS_DET}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1:4 copy, 5 uA into MP1} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {20 uA unit for tails and buffer} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1 w=10u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l17 sig_type=std_logic lab=BIAS_DET}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=BIAS_DET}
C {lab_pin.sym} 420 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same device as MD and MR} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MD w=10u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=OUT_DET}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=GATE_DET}
C {lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak inversion, 15 fF gate, L=0.2u limits DIBL} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MR w=10u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 sig_type=std_logic lab=OUT_REP}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=GATE_REP}
C {lab_pin.sym} 820 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {replica of MD, sees no tone} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT1 w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l29 sig_type=std_logic lab=SRC1_A}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {40 uA tail} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MT2 w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=SRC1_B}
C {lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 1220 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {40 uA tail} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MA w=80u l=0.3u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l37 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=OUT_DET}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=SRC1_A}
C {lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=SRC1_A}
T {own well, L=0.3u keeps input pole fast} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MB w=80u l=0.3u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l41 sig_type=std_logic lab=MIR1}
C {lab_pin.sym} 1180 600 0 0 {name=l42 sig_type=std_logic lab=OUT_REP}
C {lab_pin.sym} 1220 570 0 1 {name=l43 sig_type=std_logic lab=SRC1_B}
C {lab_pin.sym} 1220 600 0 1 {name=l44 sig_type=std_logic lab=SRC1_B}
T {matches MA} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=ML1 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 sig_type=std_logic lab=MIR1}
C {lab_pin.sym} 1580 0 0 0 {name=l46 sig_type=std_logic lab=MIR1}
C {lab_pin.sym} 1620 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {mirror load diode} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=ML2 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=MIR1}
C {lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {mirror load output} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MT3 w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l53 sig_type=std_logic lab=SRC2_A}
C {lab_pin.sym} 1980 0 0 0 {name=l54 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 2020 -30 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {40 uA tail} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MT4 w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l57 sig_type=std_logic lab=SRC2_B}
C {lab_pin.sym} 1980 200 0 0 {name=l58 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 2020 170 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {40 uA tail} 2040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MC w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l61 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1980 400 0 0 {name=l62 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2020 370 0 1 {name=l63 sig_type=std_logic lab=SRC2_A}
C {lab_pin.sym} 2020 400 0 1 {name=l64 sig_type=std_logic lab=SRC2_A}
T {own well, small load on OUT1} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=ME w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l65 sig_type=std_logic lab=MIR2}
C {lab_pin.sym} 1980 600 0 0 {name=l66 sig_type=std_logic lab=MIR1}
C {lab_pin.sym} 2020 570 0 1 {name=l67 sig_type=std_logic lab=SRC2_B}
C {lab_pin.sym} 2020 600 0 1 {name=l68 sig_type=std_logic lab=SRC2_B}
T {matches MC} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=ML3 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l69 sig_type=std_logic lab=MIR2}
C {lab_pin.sym} 2380 0 0 0 {name=l70 sig_type=std_logic lab=MIR2}
C {lab_pin.sym} 2420 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {wide, low VGS keeps VDET under 1 V} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=ML4 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l73 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2380 200 0 0 {name=l74 sig_type=std_logic lab=MIR2}
C {lab_pin.sym} 2420 230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {mirror load output} 2440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MS2 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l77 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 2780 0 0 0 {name=l78 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 2820 -30 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {20 uA follower bias} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MS1 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 200 0 0 {name=l82 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2820 170 0 1 {name=l83 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 2820 200 0 1 {name=l84 sig_type=std_logic lab=VDET}
T {follower, 2 kohm drives 10 pF load} 2840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RG1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l85 sig_type=std_logic lab=BIAS_DET}
C {lab_pin.sym} 800 430 0 1 {name=l86 sig_type=std_logic lab=GATE_DET}
T {50 kohm gate bias, tiny load at 4 GHz} 820 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RG2 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 1 {name=l87 sig_type=std_logic lab=BIAS_DET}
C {lab_pin.sym} 1000 430 0 1 {name=l88 sig_type=std_logic lab=GATE_REP}
T {matches RG1} 1020 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 600 0 0 {name=RD1 w=0.5e-6 l=3280e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l89 sig_type=std_logic lab=OUT_DET}
C {lab_pin.sym} 800 630 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {45 kohm rsil load, sets the temperature slope} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 600 0 0 {name=RD2 w=0.5e-6 l=3280e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l91 sig_type=std_logic lab=OUT_REP}
C {lab_pin.sym} 1000 630 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches RD1} 1020 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 800 0 0 {name=RS1 w=1e-6 l=1.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 1 {name=l93 sig_type=std_logic lab=SRC1_A}
C {lab_pin.sym} 1400 830 0 1 {name=l94 sig_type=std_logic lab=SRC1_B}
T {2.2 kohm degeneration} 1420 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RO1 w=1e-6 l=270.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l95 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1600 430 0 1 {name=l96 sig_type=std_logic lab=MIR1}
T {70 kohm, stage 1 gain about 8} 1620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 800 0 0 {name=RS2 w=1e-6 l=1.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 770 0 1 {name=l97 sig_type=std_logic lab=SRC2_A}
C {lab_pin.sym} 2200 830 0 1 {name=l98 sig_type=std_logic lab=SRC2_B}
T {2.2 kohm degeneration} 2220 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 400 0 0 {name=RO2 w=0.5e-6 l=1893e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 1 {name=l99 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2400 430 0 1 {name=l100 sig_type=std_logic lab=MIR2}
T {26 kohm rsil, stage 2 gain about 4} 2420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l101 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 600 430 0 1 {name=l102 sig_type=std_logic lab=GATE_DET}
T {150 fF coupling, 17 fF load on RFOUT} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 630 0 1 {name=l104 sig_type=std_logic lab=GATE_REP}
T {matches CC on the replica gate} 620 590 0 0 0.2 0.2 {}
