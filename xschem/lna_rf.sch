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
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=M1 w=120u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -320 -150 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} -280 -120 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} -280 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {CG, 4 mA at 33 uA/um, gm 36 mS} -270 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -150 0 0 {name=M2 w=200u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -180 0 1 {name=l5 sig_type=std_logic lab=D2}
C {lab_pin.sym} -100 -150 0 0 {name=l6 sig_type=std_logic lab=G2}
C {lab_pin.sym} -60 -120 0 1 {name=l7 sig_type=std_logic lab=SR2}
C {lab_pin.sym} -60 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {CS, 7 mA at 35 uA/um keeps VB2 low} -50 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 140 -150 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -180 0 1 {name=l9 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 140 -120 0 1 {name=l10 sig_type=std_logic lab=S1}
T {Cin 5 pF, 6 ohm at 4 GHz} 170 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 -150 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -180 0 1 {name=l11 sig_type=std_logic lab=G1}
C {lab_pin.sym} 360 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Cg1 5 pF, grounds the CG gate} 390 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 -150 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 -120 0 1 {name=l14 sig_type=std_logic lab=G2}
T {Cmid 2 pF, 10x Cgs2 seen through Rs2} 610 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C4 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l15 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 -120 0 1 {name=l16 sig_type=std_logic lab=RFOUT}
T {Cout 3 pF} 830 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} -300 50 0 0 {name=R1 w=0.5e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 20 0 1 {name=l17 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -300 80 0 1 {name=l18 sig_type=std_logic lab=G1}
T {Rg1 2 kohm, isolates VB1 from G1} -270 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} -80 50 0 0 {name=R2 w=0.5e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 20 0 1 {name=l19 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -80 80 0 1 {name=l20 sig_type=std_logic lab=G2}
T {Rg2 2 kohm, shunts D1 lightly} -50 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 140 50 0 0 {name=R3 w=1e-6 l=140e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 20 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 80 0 1 {name=l22 sig_type=std_logic lab=D1}
T {Rdq1 980 ohm, Z2 for the loading-effect match} 170 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 360 50 0 0 {name=R4 w=2e-6 l=28e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 20 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 80 0 1 {name=l24 sig_type=std_logic lab=D2}
T {Rdq2 100 ohm, output match} 390 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 50 0 0 {name=C5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 20 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {7.4 pF supply decoupling at the coil feed} 610 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 50 0 0 {name=R5 w=20e-6 l=0.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 20 0 1 {name=l27 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 800 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Rs2 15 ohm rppd, linearity, flat over T} 830 90 0 0 0.15 0.15 {}
