* Aalsig noise figure, 3 to 5 GHz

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

* noiseless 50-ohm source and load, so that only the amplifier adds noise
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
cpad1 rfin 0 50f
rload rfout 0 50 noisy=0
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
  noise v(rfout) vsrc lin 21 3e9 5e9
  setplot noise1
  wrdata nf.txt inoise_spectrum
else
  echo "bias outside its windows: no figures"
end
.endc

.end
