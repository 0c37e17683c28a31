* Aalsig start-up

.include ../spice/aalsig.spice

.param vdd=1.2 steady=0

xdut rfin rfout testin test_en vdet vdd 0 aalsig

* supply: a 1 us ramp from 0 V, or steady from the start
vdd vdd 0 pwl(0 {vdd*steady} 1u {vdd})

* terminations and static pins
rsrc rfin 0 50
rload rfout 0 50
vten ten_drive 0 0
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

* The second run holds the beta multiplier in its zero-current state for the
* operating point and releases it at t = 0, so only the start-up device can wake it.
.ic v(xdut.xcore.xbias_pgate)={vdd*steady} v(xdut.xcore.xbias_ngate)=0

.control
tran 5n 10u 0 20n
wrdata startup_ramp.txt -i(vdd) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(vdd)
alterparam steady=1
reset
tran 5n 10u 0 20n
wrdata startup_hold.txt -i(vdd) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(vdd)
.endc

.end
