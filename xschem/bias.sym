v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} -30 85 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -68 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 4 -100 60 -80 60 {}
T {VSS} -75 52 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VB1 dir=out}
L 4 80 -60 100 -60 {}
T {VB1} 75 -68 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VB2 dir=out}
L 4 80 -20 100 -20 {}
T {VB2} 75 -28 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IDET dir=out}
L 4 80 20 100 20 {}
T {IDET} 75 12 0 1 0.2 0.2 {}
