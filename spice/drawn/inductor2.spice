* Two-pi model of the kit's inductor2

* The kit has no inductor model, so each drawn coil's file passes its fitted
* elements to this one. Resistances scale with rsh_rsil/7.0 and capacitances
* with cap_cpara, both set by the kit's corner libraries. The series resistors
* carry TopMetal2's temperature coefficient of 3800 ppm/K.
.subckt inductor2 LA LB SUB w=0 s=0 d=0 nr_r=0
+ r1=1 l1=1e-9 rskin1=1 lskin1=1e-9 cs1=1e-15
+ r2=1 l2=1e-9 rskin2=1 lskin2=1e-9 cs2=1e-15
+ cox_m=1e-15 rsub_m=1e3 csub_m=1e-15

* section 1
r1 LA x1 {r1} scale={rsh_rsil/7.0} tc1=0.0038
l1 x1 M {l1}
rskin1 x1 y1 {rskin1} scale={rsh_rsil/7.0} tc1=0.0038
lskin1 y1 M {lskin1}
cs1 LA M {cs1} scale={cap_cpara}

* section 2
r2 M x2 {r2} scale={rsh_rsil/7.0} tc1=0.0038
l2 x2 LB {l2}
rskin2 x2 y2 {rskin2} scale={rsh_rsil/7.0} tc1=0.0038
lskin2 y2 LB {lskin2}
cs2 M LB {cs2} scale={cap_cpara}

* substrate at the middle
cox_m M sm {cox_m} scale={cap_cpara}
rsub_m sm SUB {rsub_m} scale={rsh_rsil/7.0}
csub_m sm SUB {csub_m} scale={cap_cpara}
.ends inductor2
