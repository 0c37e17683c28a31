* Aalsig coil lead

* A coil's pair of leads from its pins to the core's edge, TopMetal2 6 um wide and
* 10 um apart, of length len um. The loop inductance of the pair and the metal of both
* lines are in series with the coil, and the signal line's capacitance to the
* substrate is split between its two ends.
* Per um: 0.83 pH for the pair (two strips 3 um thick, 16 um between centres),
* 3.67 mohm for both lines at 11 mohm/sq, and 81.8 aF for the signal line from the
* kit's TopMetal2 extraction values (3.233 aF/um2 of area, 31.175 aF/um of edge).
.subckt lead core coil VSS len=100
.param l_lead={len*0.83e-12} r_lead={len*3.67e-3} c_lead={len*81.8e-18}
l1 core mid {l_lead}
r1 mid coil {r_lead}
c1 core VSS {c_lead/2}
c2 coil VSS {c_lead/2}
.ends lead
