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
T {IDET input and PTAT bias} -420 -300 0 0 0.3 0.3 {}
T {rectifier and replica} 380 -300 0 0 0.3 0.3 {}
T {first stage} 780 -300 0 0 0.3 0.3 {}
T {second stage} 1180 -300 0 0 0.3 0.3 {}
T {transimpedance amplifier} 1980 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MB0 w=4u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=IDET}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IDET sink, pin near 0.4 V} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 50 0 0 {name=MNC w=0.5u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 0 1 {name=l5 sig_type=std_logic lab=START}
C {lab_pin.sym} -420 50 0 0 {name=l6 sig_type=std_logic lab=IDET}
C {lab_pin.sym} -380 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 50 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {pulls START low, about 0.25 uA} -360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 250 0 0 {name=MPC w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 280 0 1 {name=l9 sig_type=std_logic lab=START}
C {lab_pin.sym} -420 250 0 0 {name=l10 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} -380 220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 250 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one bias unit, lifts START once running} -360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 450 0 0 {name=MPK w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 480 0 1 {name=l13 sig_type=std_logic lab=BIAS_C}
C {lab_pin.sym} -420 450 0 0 {name=l14 sig_type=std_logic lab=START}
C {lab_pin.sym} -380 420 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 450 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {start-up kick into MQ4, off in operation} -360 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP0 w=4u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l17 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {bias diode, four 0.64 uA units} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPB w=4u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l21 sig_type=std_logic lab=BIAS_C}
C {lab_pin.sym} -20 450 0 0 {name=l22 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 20 420 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 450 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {copies MP0 into MQ4 and MQ1} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 750 0 0 {name=MQ4 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=l25 sig_type=std_logic lab=BIAS_C}
C {lab_pin.sym} -420 750 0 0 {name=l26 sig_type=std_logic lab=BIAS_C}
C {lab_pin.sym} -380 780 0 1 {name=l27 sig_type=std_logic lab=BIAS_Q1}
C {lab_pin.sym} -380 750 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches MQ3, same drain voltage on MQ1 and MQ2} -360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MQ1 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l29 sig_type=std_logic lab=BIAS_Q1}
C {lab_pin.sym} -20 650 0 0 {name=l30 sig_type=std_logic lab=BIAS_Q1}
C {lab_pin.sym} 20 680 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {weak inversion at 2.6 uA} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MQ2 w=80u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l33 sig_type=std_logic lab=BIAS_QC}
C {lab_pin.sym} -20 850 0 0 {name=l34 sig_type=std_logic lab=BIAS_Q1}
C {lab_pin.sym} 20 880 0 1 {name=l35 sig_type=std_logic lab=BIAS_Q2}
C {lab_pin.sym} 20 850 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {four MQ1, ratio K = 4} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MQ3 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l37 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} -20 1050 0 0 {name=l38 sig_type=std_logic lab=BIAS_C}
C {lab_pin.sym} 20 1080 0 1 {name=l39 sig_type=std_logic lab=BIAS_QC}
C {lab_pin.sym} 20 1050 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {cascode, MQ2 drain off VDD} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=RQ w=0.5e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1220 0 1 {name=l41 sig_type=std_logic lab=BIAS_Q2}
C {lab_pin.sym} 0 1280 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {16 kohm, UT ln 4 over RQ is PTAT} 20 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MCD w=2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l43 sig_type=std_logic lab=RECTIFIER}
C {lab_pin.sym} 380 -150 0 0 {name=l44 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 420 -180 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {1.3 uA, two bias units} 440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MCR w=8u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 80 0 1 {name=l47 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 380 50 0 0 {name=l48 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 420 20 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {four times MCD} 440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MD w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 250 0 0 {name=l52 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 420 220 0 1 {name=l53 sig_type=std_logic lab=RECTIFIER}
C {lab_pin.sym} 420 250 0 1 {name=l54 sig_type=std_logic lab=RECTIFIER}
T {follower, weak inversion, 32 fF on RFOUT} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MR w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 480 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 450 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l57 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 420 450 0 1 {name=l58 sig_type=std_logic lab=REPLICA}
T {four MD at four times the current} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 650 0 0 {name=CD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 620 0 1 {name=l59 sig_type=std_logic lab=RECTIFIER}
C {lab_pin.sym} 400 680 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.5 pF holds the source at 4 GHz} 420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 850 0 0 {name=CR model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 820 0 1 {name=l61 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 400 880 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {four times CD, same settling} 420 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MT1 w=40u l=4u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l63 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 780 -150 0 0 {name=l64 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 820 -180 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -150 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {26 uA tail, 40 units} 840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 50 0 0 {name=MA w=200u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 80 0 1 {name=l67 sig_type=std_logic lab=OUT1_DET}
C {lab_pin.sym} 780 50 0 0 {name=l68 sig_type=std_logic lab=RECTIFIER}
C {lab_pin.sym} 820 20 0 1 {name=l69 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 820 50 0 1 {name=l70 sig_type=std_logic lab=TAIL1}
T {weak inversion, gm RL about 5} 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MB w=200u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l71 sig_type=std_logic lab=OUT1_REP}
C {lab_pin.sym} 780 250 0 0 {name=l72 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 820 220 0 1 {name=l73 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 820 250 0 1 {name=l74 sig_type=std_logic lab=TAIL1}
T {matches MA} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 450 0 0 {name=RLA w=0.5e-6 l=1072e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 420 0 1 {name=l75 sig_type=std_logic lab=OUT1_DET}
C {lab_pin.sym} 800 480 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {15 kohm rsil, first temperature slope} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 650 0 0 {name=RLB w=0.5e-6 l=1072e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 620 0 1 {name=l77 sig_type=std_logic lab=OUT1_REP}
C {lab_pin.sym} 800 680 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {matches RLA} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MTC w=80u l=4u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l79 sig_type=std_logic lab=TAIL2_DET}
C {lab_pin.sym} 1180 -150 0 0 {name=l80 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 1220 -180 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -150 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {51 uA tail, 80 units} 1240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=MTE w=80u l=4u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 80 0 1 {name=l83 sig_type=std_logic lab=TAIL2_REP}
C {lab_pin.sym} 1180 50 0 0 {name=l84 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 1220 20 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 50 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {matches MTC} 1240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MC w=120u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l87 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1180 250 0 0 {name=l88 sig_type=std_logic lab=OUT1_DET}
C {lab_pin.sym} 1220 220 0 1 {name=l89 sig_type=std_logic lab=TAIL2_DET}
C {lab_pin.sym} 1220 250 0 1 {name=l90 sig_type=std_logic lab=TAIL2_DET}
T {near weak inversion} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=ME w=120u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 480 0 1 {name=l91 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1180 450 0 0 {name=l92 sig_type=std_logic lab=OUT1_REP}
C {lab_pin.sym} 1220 420 0 1 {name=l93 sig_type=std_logic lab=TAIL2_REP}
C {lab_pin.sym} 1220 450 0 1 {name=l94 sig_type=std_logic lab=TAIL2_REP}
T {matches MC} 1240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 650 0 0 {name=RS2 w=1e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 620 0 1 {name=l95 sig_type=std_logic lab=TAIL2_DET}
C {lab_pin.sym} 1200 680 0 1 {name=l96 sig_type=std_logic lab=TAIL2_REP}
T {3.4 kohm, linear over 4 sigma} 1220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=ML1 w=40u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l97 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1580 -150 0 0 {name=l98 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1620 -120 0 1 {name=l99 sig_type=std_logic lab=MIRROR_SRC1}
C {lab_pin.sym} 1620 -150 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {mirror diode} 1640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=ML2 w=40u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l101 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1580 50 0 0 {name=l102 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1620 80 0 1 {name=l103 sig_type=std_logic lab=MIRROR_SRC2}
C {lab_pin.sym} 1620 50 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {mirror output into SUM} 1640 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=RM1 w=2e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 1 {name=l105 sig_type=std_logic lab=MIRROR_SRC1}
C {lab_pin.sym} 1600 280 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {65 mV degeneration for matching} 1620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 450 0 0 {name=RM2 w=2e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 420 0 1 {name=l107 sig_type=std_logic lab=MIRROR_SRC2}
C {lab_pin.sym} 1600 480 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {matches RM1} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 650 0 0 {name=RSH w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 620 0 1 {name=l109 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1600 680 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {78 kohm, sets VDET near 0.5 V} 1620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=MT5 w=20u l=4u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 1 {name=l111 sig_type=std_logic lab=AMP_TAIL}
C {lab_pin.sym} 1980 -150 0 0 {name=l112 sig_type=std_logic lab=BIAS_P}
C {lab_pin.sym} 2020 -180 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -150 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {13 uA tail, 20 units} 2040 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 50 0 0 {name=M1 w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 80 0 1 {name=l115 sig_type=std_logic lab=AMP_DIODE}
C {lab_pin.sym} 1980 50 0 0 {name=l116 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2020 20 0 1 {name=l117 sig_type=std_logic lab=AMP_TAIL}
C {lab_pin.sym} 2020 50 0 1 {name=l118 sig_type=std_logic lab=AMP_TAIL}
T {inverting input, own well} 2040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=M2 w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 280 0 1 {name=l119 sig_type=std_logic lab=AMP_OUT1}
C {lab_pin.sym} 1980 250 0 0 {name=l120 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2020 220 0 1 {name=l121 sig_type=std_logic lab=AMP_TAIL}
C {lab_pin.sym} 2020 250 0 1 {name=l122 sig_type=std_logic lab=AMP_TAIL}
T {matches M1} 2040 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=M3 w=10u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l123 sig_type=std_logic lab=AMP_DIODE}
C {lab_pin.sym} 1980 450 0 0 {name=l124 sig_type=std_logic lab=AMP_DIODE}
C {lab_pin.sym} 2020 480 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 450 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {load mirror diode} 2040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 650 0 0 {name=M4 w=10u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 620 0 1 {name=l127 sig_type=std_logic lab=AMP_OUT1}
C {lab_pin.sym} 1980 650 0 0 {name=l128 sig_type=std_logic lab=AMP_DIODE}
C {lab_pin.sym} 2020 680 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 650 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {matches M3} 2040 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M6 w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l131 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 2380 -150 0 0 {name=l132 sig_type=std_logic lab=AMP_OUT1}
C {lab_pin.sym} 2420 -120 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -150 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {output stage} 2440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 50 0 0 {name=M7 w=60u l=4u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 80 0 1 {name=l135 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 2380 50 0 0 {name=l136 sig_type=std_logic lab=BIAS_OUT}
C {lab_pin.sym} 2420 20 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 50 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {41 uA source, 60 units of MP7} 2440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 650 0 0 {name=MB7 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l139 sig_type=std_logic lab=BIAS_OUT}
C {lab_pin.sym} 2380 650 0 0 {name=l140 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 2420 680 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {5.4 uA from IDET} 2440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 850 0 0 {name=MP7 w=8u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 880 0 1 {name=l143 sig_type=std_logic lab=BIAS_OUT}
C {lab_pin.sym} 2380 850 0 0 {name=l144 sig_type=std_logic lab=BIAS_OUT}
C {lab_pin.sym} 2420 820 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 850 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {own line, AMP_OUT swing stays off BIAS_P} 2440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=RZ w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 1 {name=l147 sig_type=std_logic lab=AMP_OUT1}
C {lab_pin.sym} 2400 280 0 1 {name=l148 sig_type=std_logic lab=COMP}
T {2.1 kohm, compensation zero} 2420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 450 0 0 {name=CC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 420 0 1 {name=l149 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2400 480 0 1 {name=l150 sig_type=std_logic lab=AMP_OUT}
T {0.34 pF Miller capacitor} 2420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 -150 0 0 {name=RF w=0.5e-6 l=1550e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -180 0 1 {name=l151 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2800 -120 0 1 {name=l152 sig_type=std_logic lab=AMP_OUT}
T {22 kohm rsil, second temperature slope} 2820 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 50 0 0 {name=CF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 20 0 1 {name=l153 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2800 80 0 1 {name=l154 sig_type=std_logic lab=AMP_OUT}
T {0.94 pF, phase margin of the loop} 2820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 250 0 0 {name=RISO w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 220 0 1 {name=l155 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 2800 280 0 1 {name=l156 sig_type=std_logic lab=VDET}
T {2 kohm, isolates the 10 pF tester load} 2820 240 0 0 0.2 0.2 {}
