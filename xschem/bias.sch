v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -340 0 0 {name=p3 lab=VB1}
C {opin.sym} -600 -310 0 0 {name=p4 lab=VB2}
C {opin.sym} -600 -280 0 0 {name=p5 lab=IDET}
T {beta multiplier} -20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit, wide for low VDSAT} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MP2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l5 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -50 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -80 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {unit, 1:1 with MP1} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {diode side, L=1u for matching} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=nres}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K=4, four MN1 fingers} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=RB w=1u l=20.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 1 {name=l17 sig_type=std_logic lab=nres}
C {lab_pin.sym} 0 480 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {sets 20 uA at tt} 40 440 0 0 0.2 0.2 {}
T {start-up} 380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPW l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l19 sig_type=std_logic lab=start}
C {lab_pin.sym} 380 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1.4 uA} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} 380 -50 0 0 {name=l24 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 -20 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {copies MN1, outpulls MPW} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 150 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_pin.sym} 420 180 0 1 {name=l29 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {start-up, off in operation} 460 140 0 0 0.2 0.2 {}
T {VB1 replica} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPB1 l=0.5u w=184.24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l31 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 780 -200 0 0 {name=l32 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {sets M1 to 5.11 mA at tt} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MR1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l35 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 780 -50 0 0 {name=l36 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 820 -20 0 1 {name=l37 sig_type=std_logic lab=src1}
C {lab_pin.sym} 820 -50 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {one M1 finger, N1=24} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 100 0 0 {name=RR1 w=2u l=1.53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 70 0 1 {name=l39 sig_type=std_logic lab=src1}
C {lab_pin.sym} 820 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {24 x (Ls1's 6.7 ohm + its lead's 1.6 ohm) at DC, 233 ohm with contacts} 860 90 0 0 0.2 0.2 {}
T {VB2 replica} 1180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPB2 l=0.5u w=369.72u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l41 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -230 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {sets M2 to 7.6 mA at tt} 1260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MR2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l45 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1180 -50 0 0 {name=l46 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1220 -20 0 1 {name=l47 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1220 -50 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {one M2 finger, N2=20} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 100 0 0 {name=RR2 w=2.5u l=0.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 70 0 1 {name=l49 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1220 130 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {Rs2 x 20, in rsil like Rs2} 1260 90 0 0 0.2 0.2 {}
T {detector current} 1580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPD l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 1580 -200 0 0 {name=l52 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -230 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {unit copy, 20 uA} 1660 -210 0 0 0.2 0.2 {}
