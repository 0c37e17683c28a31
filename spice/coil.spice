* Lumped coil

* Q of 10 at 4 GHz, and the drawn coil's DC resistance rdc
* The loss above rdc sits in rp across l1, so it grows towards the band and the DC drop
* that the bias replica copies stays the drawn coil's.
.subckt coil a b l=1n rdc=1
.param x={6.283185307*4e9*l} dr={x/10-rdc}
l1 a mid {(dr*dr+x*x)/(x*6.283185307*4e9)}
rp a mid {(dr*dr+x*x)/dr}
r1 mid b {rdc}
.ends coil
