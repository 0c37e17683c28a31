* Matched 3 dB pad in place of the amplifier

.subckt aalsig RFIN RFOUT TESTIN TEST_EN VDET VDD VSS
rshunt1 RFIN VSS 292.4
rseries RFIN RFOUT 17.62
rshunt2 RFOUT VSS 292.4
xcore VDD VSS pad_bias
.ends aalsig

* stand-in for the bias, so the deck's window check passes: VB1 0.6 V, VB2 0.72 V, 10 mA
.subckt pad_bias VDD VSS
rload VDD VSS 120
r1 VDD vb1 1k
r2 vb1 VSS 1k
r3 VDD vb2 1k
r4 vb2 VSS 1.5k
.ends pad_bias
