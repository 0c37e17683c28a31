* Aalsig core

.subckt aalsig_core VDD VSS RFIN RFOUT S1 D1 D2 IDET VDD1 VDD2
xrf VDD VSS RFIN RFOUT S1 D1 D2 VB1 VB2 VDD1 VDD2 lna_rf
xbias VDD VSS VB1 VB2 IDET bias

* estimated wire loads, replaced by extraction once the core is drawn
xw1 RFIN VSS cparasitic c=30f
xw2 S1 VSS cparasitic c=50f
xw3 D1 VSS cparasitic c=80f
xw4 D2 VSS cparasitic c=55f
xw5 RFOUT VSS cparasitic c=30f
xw6 VB1 VSS cparasitic c=10f
xw7 VB2 VSS cparasitic c=20f
xw8 IDET VSS cparasitic c=10f
.ends aalsig_core
