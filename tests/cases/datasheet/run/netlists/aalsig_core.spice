* aalsig_core, extracted by Magic
.subckt aalsig_core VDD VSS RFIN RFOUT S1 D1 D2 IDET VDD1 VDD2
.ends aalsig_core
