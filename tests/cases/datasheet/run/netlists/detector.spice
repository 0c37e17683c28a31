* detector, extracted by Magic
.subckt detector VDD VSS RFOUT IDET VDET
.ends detector
