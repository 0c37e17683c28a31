v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=TESTIN}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=TEST_EN}
C {opin.sym} -600 -340 0 0 {name=p3 lab=INJ}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rsil.sym} -300 -150 0 0 {name=R1 w=4e-6 l=33e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -180 0 1 {name=l1 sig_type=std_logic lab=TESTIN}
C {lab_pin.sym} -300 -120 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {60 ohm shunt, terminates the pad} -270 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -150 0 0 {name=M1 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -180 0 1 {name=l3 sig_type=std_logic lab=TESTIN}
C {lab_pin.sym} -100 -150 0 0 {name=l4 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} -60 -120 0 1 {name=l5 sig_type=std_logic lab=SW}
C {lab_pin.sym} -60 -150 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {switch, about 20 ohm on} -50 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 140 -150 0 0 {name=R2 w=2e-6 l=56e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -180 0 1 {name=l7 sig_type=std_logic lab=SW}
C {lab_pin.sym} 140 -120 0 1 {name=l8 sig_type=std_logic lab=INJ}
T {200 ohm series, tone enters as a current} 170 -110 0 0 0.15 0.15 {}
