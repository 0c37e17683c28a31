* Aalsig injector, test tone into S1

.param vdd=1.2 tone=-25
.param tone_peak={2*sqrt(2*50*10^(tone/10)/1000)}

* test mode: TEST_EN high through the tester's driver, tone from a 50-ohm source
xdut testin test_en inj 0 injector
vten ten_drive 0 {vdd}
rten ten_drive test_en 1k
vtone tone_source 0 dc 0 ac {tone_peak}
rtone tone_source testin 50

* S1 stands as 25 ohm
rs1 inj 0 25

* normal mode: TEST_EN low, INJ driven to read its load on S1
xoff testin_off test_en_off inj_off 0 injector
rten_off test_en_off 0 1k
vprobe inj_off 0 dc 0 ac 1

.control
ac lin 1 4e9 4e9

* peak tone current into S1
let tone_ua = mag(v(inj)) / 25 * 1e6
echo "tone_ua = $&tone_ua"

* capacitance that INJ puts on S1 with the switch off
let inj_off_ff = abs(imag(i(vprobe))) / (2 * pi * 4e9) * 1e15
echo "inj_off_ff = $&inj_off_ff"
.endc

.end
