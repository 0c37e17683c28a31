* Aalsig supply power, test mode off

.include ../spice/aalsig.spice

.param vdd=1.2

xdut rfin rfout testin test_en vdet vdd 0 aalsig

* 1 us supply ramp from 0 V
vdd vdd 0 pwl(0 0 1u {vdd})

* terminations and static pins
rsrc rfin 0 50
rload rfout 0 50
vten ten_drive 0 0
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

.control
tran 5n 5u 0 20n
meas tran idd avg i(vdd) from=4u to=5u
meas tran vb1 find v(xdut.xcore.vb1) at=5u
meas tran vb2 find v(xdut.xcore.vb2) at=5u
meas tran supply find v(vdd) at=5u
meas tran im1 avg i(v.xdut.vm1) from=4u to=5u
let current = -idd
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&current A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (current gt 5e-3) and (current lt 25e-3)
if inside
  let pdc = supply*current*1000
  let idd_ma = current*1000
  echo "pdc_mw = $&pdc"
  echo "idd_ma = $&idd_ma"
  let im1_ma = im1*1000
  echo "im1_ma = $&im1_ma"
else
  echo "bias outside its windows: no figures"
end
.endc

.end
