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

* The second run holds the beta multipliers of the bias cell and of the detector
* in their zero-current states for the operating point and releases them at
* t = 0, so only their start-up devices can wake them.
.ic v(xdut.xcore.xbias_pgate)={vdd*steady} v(xdut.xcore.xbias_ngate)=0
.ic v(xdut.xdet.bias_p)={vdd*steady} v(xdut.xdet.bias_c)=0 v(xdut.xdet.bias_q1)=0

.control
tran 5n 10u 0 20n
wrdata startup_ramp.txt -i(vdd) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(vdd) v(xdut.xdet.bias_p)
alterparam steady=1
reset
tran 5n 10u 0 20n
wrdata startup_hold.txt -i(vdd) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(vdd) v(xdut.xdet.bias_p)
.endc

.end
