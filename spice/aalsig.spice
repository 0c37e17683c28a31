* Aalsig

.include coils.spice
.include lead.spice
.include aalsig_core.spice

.subckt aalsig RFIN RFOUT TESTIN TEST_EN VDET VDD VSS
xcore VDD VSS RFIN RFOUT S1 D1 D2 IDET VDD1 VDD2 aalsig_core
xinj TESTIN TEST_EN S1 VSS injector
xdet VDD VSS RFOUT IDET VDET detector

* coils, outside the drawn core, each at the end of its lead (doc/layout.md)
xls1 S1_COIL LS1_RETURN VSS ls1
xld1 VDD1 D1_COIL VSS ld1
xld2 VDD2 D2_COIL VSS ld2
xlead1 S1 S1_COIL VSS lead len=430
xlead2 D1 D1_COIL VSS lead len=80
xlead3 D2 D2_COIL VSS lead len=420

* M1's current, returned from Ls1 to VSS through a sense source that the benches read
vm1 LS1_RETURN VSS 0

* estimated wire loads of the runs from the core's edge to the pads and detector
xw4 RFIN VSS cparasitic c=10f
xw8 RFOUT VSS cparasitic c=10f
xw9 IDET VSS cparasitic c=10f

* pad protection, the kit's 2 kV diode pairs; the chip's supply clamp is outside the IP
xesd1 VDD RFIN VSS diodevdd_2kv
xesd2 VDD RFIN VSS diodevss_2kv
xesd3 VDD RFOUT VSS diodevdd_2kv
xesd4 VDD RFOUT VSS diodevss_2kv
xesd5 VDD TESTIN VSS diodevdd_2kv
xesd6 VDD TESTIN VSS diodevss_2kv
xesd7 VDD TEST_EN VSS diodevdd_2kv
xesd8 VDD TEST_EN VSS diodevss_2kv
xesd9 VDD VDET VSS diodevdd_2kv
xesd10 VDD VDET VSS diodevss_2kv

* estimated wire loads of the runs from the injector and the detector to their pads
xw1 TESTIN VSS cparasitic c=20f
xw2 TEST_EN VSS cparasitic c=10f
xw3 VDET VSS cparasitic c=20f
.ends aalsig
