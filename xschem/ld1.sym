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
L 4 -100 70 100 70 {}
L 4 -100 -10 -100 70 {}
L 4 100 -10 100 70 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 110 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=A dir=inout}
L 7 -120 10 -100 10 {}
T {A} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=B dir=inout}
L 7 -120 30 -100 30 {}
T {B} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 7 -120 50 -100 50 {}
T {VSS} -95 44 0 0 0.15 0.15 {}
