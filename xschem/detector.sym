v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 0 -130 0 {}
L 4 -150 30 -130 30 {}
L 4 130 0 150 0 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VDD dir=inout}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VSS dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=RFOUT dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=IDET dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=VDET dir=out}
T {VDD} -125 -67 0 0 0.2 0.2 {}
T {VSS} -125 -37 0 0 0.2 0.2 {}
T {RFOUT} -125 -7 0 0 0.2 0.2 {}
T {IDET} -125 23 0 0 0.2 0.2 {}
T {VDET} 125 -7 0 1 0.2 0.2 {}
T {@symname} -40 40 0 0 0.3 0.3 {}
T {@name} 135 -95 0 0 0.2 0.2 {}
