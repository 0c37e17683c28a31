* Detector step for a 4 GHz tone

.param vdd=1.2 freq=4e9 tone_peak=11m

xdut vdd 0 rfout idet vdet detector

* supply
vdd vdd 0 {vdd}

* LNA output: its 50-ohm termination in parallel with the drain, 25 ohm in all
vtone tone_source 0 dc 0 sin(0 {tone_peak} {freq} 60n)
rtone tone_source rfout 25

* bias cell's feed into IDET: 20 uA with the pin at 0.4 V, at any supply
ridet vdd idet {(vdd-0.4)/20u}

* tester's DC channel
rdet vdet 0 1meg
cdet vdet 0 10p

.control
* tone off, then on at 60 ns, reading VDET over the last 30 ns of each
* Cap the step at 8 ps, because gear at 20 ps damps the 4 GHz tone.
tran 10p 410n 0 8p
meas tran vdet_off avg v(vdet) from=30n to=60n
meas tran vdet_on avg v(vdet) from=380n to=410n
meas tran idet_v avg v(idet) from=30n to=60n
let step_mv = (vdet_on - vdet_off)*1000
echo "idet pin: $&idet_v V"
echo "vdet_off_v = $&vdet_off"
echo "dvdet_mv = $&step_mv"
.endc

.end
