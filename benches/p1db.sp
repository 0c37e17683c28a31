* Aalsig input 1-dB compression

.include ../spice/aalsig.spice

.param vdd=1.2 freq=4e9 amp=1m

xdut rfin rfout testin test_en vdet vdd 0 aalsig

* supply and static pins
vdd vdd 0 {vdd}
vten ten_drive 0 0
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

* 50-ohm source and load, with the bench's own estimate of pad capacitance
vsrc src 0 dc 0 ac 1 sin(0 {amp} {freq})
rsrc src rfin 50
cpad1 rfin 0 50f
rload rfout 0 50
cpad2 rfout 0 50f

* frequency as a node voltage, for the control block
vfreq fnode 0 {freq}
rfreq fnode 0 1meg

* mixers that pick the fundamental out of the output
bcos out_cos 0 v=v(rfout)*cos(6.283185307*{freq}*time)
bsin out_sin 0 v=v(rfout)*sin(6.283185307*{freq}*time)

.control
op

* check the bias windows before any figure
let vb1 = v(xdut.xcore.vb1)
let vb2 = v(xdut.xcore.vb2)
let idd = -i(vdd)
let f0 = v(fnode)
let start_ps = floor((4e-9 - 4/f0)*1e12 + 0.5)
set start = "$&start_ps"
set frequency = "$&f0"
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&idd A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (idd gt 5e-3) and (idd lt 25e-3)
if inside
  ac lin 1 $frequency $frequency
  let s21 = db(2*v(rfout))
  echo "s21_db = $&s21" > p1db_s21.txt
  echo "pin_dbm pout_dbm" > p1db.txt

  * sweep the available input power, measuring the last four periods of each run
  foreach pin -45 -40 -35 -30 -25 -22 -20 -18 -16 -14 -12 -10 -8 -5
    let amplitude = 2*sqrt(2*50*10^($pin/10)/1000)
    alterparam amp = $&amplitude
    reset
    tran 2p 4n 0 5p
    meas tran in_phase integ v(out_cos) from={$start}p to=4n
    meas tran quadrature integ v(out_sin) from={$start}p to=4n
    let peak = 2*$frequency/4*sqrt(in_phase^2 + quadrature^2)
    let pout = 10*log10(peak^2/100*1000)
    echo "$pin $&pout" >> p1db.txt
  end
else
  echo "bias outside its windows: no figures"
end
.endc

.end
