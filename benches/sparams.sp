* Aalsig S-parameters, 0.1 to 20 GHz

.include ../spice/aalsig.spice

.param vdd=1.2

xdut rfin rfout testin test_en vdet vdd 0 aalsig

* supply and static pins
vdd vdd 0 {vdd}
vten ten_drive 0 0
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

* ports, with the bench's own estimate of pad capacitance
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
rpad1 p1 rfin 0.1
cpad1 rfin 0 50f
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
rpad2 p2 rfout 0.1
cpad2 rfout 0 50f

.control
op

* check the bias windows before any figure
let vb1 = v(xdut.xcore.vb1)
let vb2 = v(xdut.xcore.vb2)
let idd = -i(vdd)
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&idd A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (idd gt 5e-3) and (idd lt 25e-3)
if inside
  sp lin 200 0.1e9 20e9 0
  wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
else
  echo "bias outside its windows: no figures"
end
.endc

.end
