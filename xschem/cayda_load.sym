v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=OUT dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {OUT} 4 -46 0 0 0.15 0.15 {}
T {VSS} 4 32 0 0 0.15 0.15 {}
T {@symname} -26 -8 0 0 0.15 0.15 {}
T {@name} 34 -30 0 0 0.2 0.2 {}
