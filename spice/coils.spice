* Aalsig coils, lumped

.include coil.spice

* l is the drawn coil's effective inductance at 4 GHz, rdc its DC resistance
.subckt ls1 A B VSS
x1 A B coil l=7.62n rdc=6.73
.ends ls1

.subckt ld1 A B VSS
x1 A B coil l=6.55n rdc=6.77
.ends ld1

.subckt ld2 A B VSS
x1 A B coil l=3.84n rdc=6.8
.ends ld2
