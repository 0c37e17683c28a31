v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=RFIN}
C {opin.sym} -600 -310 0 0 {name=p4 lab=RFOUT}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=S1}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=D1}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=D2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=VB1}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=VB2}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VDD1}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VDD2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=M1 w=120u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -320 -150 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} -280 -120 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} -280 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {CG at 5.1 mA, its gm and the CS loading set the 50 ohm match} -270 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -150 0 0 {name=M2 w=100u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -180 0 1 {name=l5 sig_type=std_logic lab=D2}
C {lab_pin.sym} -100 -150 0 0 {name=l6 sig_type=std_logic lab=G2}
C {lab_pin.sym} -60 -120 0 1 {name=l7 sig_type=std_logic lab=SR2}
C {lab_pin.sym} -60 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {CS, 100 um keeps its gate and Miller load on D1 small} -50 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 140 -150 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -180 0 1 {name=l9 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 140 -120 0 1 {name=l10 sig_type=std_logic lab=S1}
T {Cin 5 pF, 8 ohm at 4 GHz} 170 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 -150 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -180 0 1 {name=l11 sig_type=std_logic lab=G1}
C {lab_pin.sym} 360 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Cg1 5 pF, grounds the CG gate} 390 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 -150 0 0 {name=C3 model=cap_cmim w=15.45e-6 l=15.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 -120 0 1 {name=l14 sig_type=std_logic lab=G2}
T {Cmid 0.36 pF, divides with the CS input to unload D1} 610 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 50 0 0 {name=C4 model=cap_cmim w=41.84e-6 l=41.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 20 0 1 {name=l15 sig_type=std_logic lab=D2}
C {lab_pin.sym} -300 80 0 1 {name=l16 sig_type=std_logic lab=RFOUT}
T {Cout 2.63 pF, series arm of the output match} -270 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} -80 50 0 0 {name=R1 w=0.5e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 20 0 1 {name=l17 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -80 80 0 1 {name=l18 sig_type=std_logic lab=G1}
T {Rg1 2 kohm, isolates VB1 from G1} -50 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 140 50 0 0 {name=R2 w=0.5e-6 l=726e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 20 0 1 {name=l19 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 140 80 0 1 {name=l20 sig_type=std_logic lab=G2}
T {Rg2 10 kohm, keeps its noise off D1; 0.5 um wide to load G2 least} 170 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 50 0 0 {name=R3 w=2e-6 l=1.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 20 0 1 {name=l21 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 360 80 0 1 {name=l22 sig_type=std_logic lab=D1}
T {Rdq1 287 ohm, sets Re(Z2) and the interstage Q; rppd tracks the bias} 390 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 580 50 0 0 {name=R4 w=2e-6 l=1.89e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 20 0 1 {name=l23 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 580 80 0 1 {name=l24 sig_type=std_logic lab=D2}
T {Rdq2 280 ohm, output match with Ld2 and Cout} 610 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 250 0 0 {name=R5 w=50e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 220 0 1 {name=l25 sig_type=std_logic lab=SR2}
C {lab_pin.sym} -300 280 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {Rs2 0.25 ohm rsil, the source contact of M2 without degeneration} -270 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 250 0 0 {name=R6 w=20e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 220 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 280 0 1 {name=l28 sig_type=std_logic lab=VDD1}
T {Rf1 10 ohm, stage 1 supply filter} -50 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 140 250 0 0 {name=R7 w=40e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 280 0 1 {name=l30 sig_type=std_logic lab=VDD2}
T {Rf2 5 ohm, stage 2 supply filter} 170 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 250 0 0 {name=C5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 220 0 1 {name=l31 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 360 280 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {8.4 pF, stage 1 return} 390 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 250 0 0 {name=C6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l33 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 580 280 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {8.4 pF, stage 2 return} 610 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 450 0 0 {name=C7 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 420 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 480 0 1 {name=l36 sig_type=std_logic lab=DMP}
T {8.4 pF, supply decoupling} -270 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 450 0 0 {name=R8 w=70e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 420 0 1 {name=l37 sig_type=std_logic lab=DMP}
C {lab_pin.sym} -80 480 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {3 ohm, damps C7 against the bond wire} -50 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 140 450 0 0 {name=R9 w=8e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 420 0 1 {name=l39 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 140 480 0 1 {name=l40 sig_type=std_logic lab=SNB}
T {Rsn 150 ohm, damps the output above the band} 170 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 450 0 0 {name=C8 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 420 0 1 {name=l41 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 360 480 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {Csn 0.1 pF, 400 ohm at 4 GHz, 100 ohm at 16 GHz} 390 490 0 0 0.15 0.15 {}
