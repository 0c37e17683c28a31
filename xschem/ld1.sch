v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=B}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/inductor.sym} -300 -150 0 0 {name=L1 w=6e-6 s=5e-6 d=266e-6 nr_r=3 m=1 device=inductor2 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -300 -120 0 1 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} -270 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {kit spiral as drawn by layout/coils.py, substrate on VSS} -270 -200 0 0 0.15 0.15 {}
