* Aalsig core

.subckt aalsig_core VDD VSS RFIN RFOUT S1 D1 D2 IDET VDD1 VDD2
xrf VDD VSS RFIN RFOUT S1 D1 D2 VB1 VB2 VDD1 VDD2 lna_rf
xbias VDD VSS VB1 VB2 IDET bias
.ends aalsig_core
