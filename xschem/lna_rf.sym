v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 240 100 240 {}
L 4 -100 -10 -100 240 {}
L 4 100 -10 100 240 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 110 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 7 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 7 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RFIN dir=in}
L 7 -120 50 -100 50 {}
T {RFIN} -95 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=RFOUT dir=out}
L 7 -120 70 -100 70 {}
T {RFOUT} -95 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=S1 dir=inout}
L 7 -120 90 -100 90 {}
T {S1} -95 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=D1 dir=inout}
L 7 -120 110 -100 110 {}
T {D1} -95 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=D2 dir=inout}
L 7 -120 130 -100 130 {}
T {D2} -95 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=VB1 dir=in}
L 7 -120 150 -100 150 {}
T {VB1} -95 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=VB2 dir=in}
L 7 -120 170 -100 170 {}
T {VB2} -95 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=VDD1 dir=inout}
L 7 -120 190 -100 190 {}
T {VDD1} -95 184 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=VDD2 dir=inout}
L 7 -120 210 -100 210 {}
T {VDD2} -95 204 0 0 0.15 0.15 {}
