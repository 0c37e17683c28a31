* Aalsig test mode, detector-predicted gain

.include ../spice/aalsig.spice

.param vdd=1.2 freq=4e9 tone=-25
.param tone_peak={2*sqrt(2*50*10^(tone/10)/1000)}

xdut rfin rfout testin test_en vdet vdd 0 aalsig

* supply
vdd vdd 0 {vdd}

* tester: TEST_EN driven high through its driver, tone from a 50-ohm source
vten ten_drive 0 pwl(0 0 1n {vdd})
rten ten_drive test_en 1k
vtone tone_source 0 dc 0 sin(0 {tone_peak} {freq} 60n)
rtone tone_source testin 50

* fixture: RFIN and RFOUT terminated in 50 ohm, the tester's DC channel on VDET
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
cpad1 rfin 0 50f
rload rfout 0 50
cpad2 rfout 0 50f
rdet vdet 0 1meg
cdet vdet 0 10p

* frequency and tone as node voltages, for the control block
vfreq fnode 0 {freq}
rfreq fnode 0 1meg
vlevel tnode 0 {tone}
rlevel tnode 0 1meg

.control
op

* check the bias windows before any figure
let vb1 = v(xdut.xcore.vb1)
let vb2 = v(xdut.xcore.vb2)
let idd = -i(vdd)
let f0 = v(fnode)
let level = v(tnode)
set frequency = "$&f0"
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&idd A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (idd gt 5e-3) and (idd lt 25e-3)
if inside
  echo "tone_dbm = $&level" > testmode.txt

  * S21 in normal mode, TEST_EN still low at t = 0
  ac lin 1 $frequency $frequency
  let s21 = db(2*v(rfout))
  echo "s21_db = $&s21" >> testmode.txt

  * tone off, then on at 60 ns, reading VDET over the last 30 ns of each
  * Cap the step at 8 ps. At 20 ps gear damps the 4 GHz tone by 2 to 3 dB, by a
  * different amount at each corner, and that error lands in the prediction.
  tran 10p 410n 0 8p
  meas tran vdet_off avg v(vdet) from=30n to=60n
  meas tran vdet_on avg v(vdet) from=380n to=410n
  echo "vdet_off_v = $&vdet_off" >> testmode.txt
  echo "vdet_on_v = $&vdet_on" >> testmode.txt
else
  echo "bias outside its windows: no figures"
end
.endc

.end
