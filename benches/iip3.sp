* Aalsig two-tone third-order intercept at 4 GHz

.include ../spice/aalsig.spice

.param vdd=1.2 amp=1m
.param flow=3.99e9 fhigh=4.01e9

xdut rfin rfout testin test_en vdet vdd 0 aalsig

* supply and static pins
vdd vdd 0 {vdd}
vten ten_drive 0 0
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

* two tones of equal available power from one 50-ohm source, and the load
vlow src mid dc 0 sin(0 {amp} {flow})
vhigh mid 0 dc 0 sin(0 {amp} {fhigh})
rsrc src rfin 50
cpad1 rfin 0 50f
rload rfout 0 50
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
  echo "pin_dbm file" > iip3_runs.txt

  * 10 ns to settle, then 100 ns, one period of both tones, on a uniform 8 ps grid
  foreach pin -36 -30
    let amplitude = 2*sqrt(2*50*10^($pin/10)/1000)
    alterparam amp = $&amplitude
    reset
    tran 8p 110n 10n 8p
    linearize v(rfout)
    wrdata iip3_{$pin}.txt v(rfout)
    echo "$pin iip3_{$pin}.txt" >> iip3_runs.txt
  end
else
  echo "bias outside its windows: no figures"
end
.endc

.end
