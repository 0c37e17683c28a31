* Aalsig core bias, extracted core

.include ../spice/coils.spice

.param vdd=1.2

xdut vdd 0 rfin rfout s1 d1 d2 idet vdd1 vdd2 aalsig_core

* coils, outside the core
xls1 s1 0 0 ls1
xld1 vdd1 d1 0 ld1
xld2 vdd2 d2 0 ld2

* terminations, and the detector's input device on IDET
rsrc rfin 0 50
rload rfout 0 50
xmb0 idet idet 0 0 sg13_lv_nmos w=4u l=1u ng=4

* 1 us supply ramp from 0 V; the bias is read from the transient, not from an operating point
vdd vdd 0 pwl(0 0 1u {vdd})

.control
tran 5n 5u 0 20n
meas tran idd avg i(vdd) from=4u to=5u
meas tran vb1 avg v(xdut.vb1) from=4u to=5u
meas tran vb2 avg v(xdut.vb2) from=4u to=5u
meas tran supply avg v(vdd) from=4u to=5u
let current = -idd
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&current A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (current gt 5e-3) and (current lt 25e-3)
if inside
  let idd_ma = current*1000
  let headroom = supply - vb2
  echo "idd_ma = $&idd_ma"
  echo "vb2_headroom_v = $&headroom"
else
  echo "bias outside its windows: no figures"
end
.endc

.end
