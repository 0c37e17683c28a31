* Coil model two-port

.include corner.spice
.include inductor2.spice
.include coil.spice

v1 a 0 dc 0 ac 1 portnum 1 z0 50
v2 b 0 dc 0 ac 1 portnum 2 z0 50
xcoil a b 0 coil

.control
set num_threads=1
sp lin 60 0.5g 30g
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
