* Lumped coil

* Q of 10 at 4 GHz
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {6.283185307*4e9*l/10}
.ends coil
