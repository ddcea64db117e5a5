v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 5 -77 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 80 0 100 {}
T {VSS} 5 63 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
L 7 -100 -40 -80 -40 {}
T {CLK} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
L 7 -100 0 -80 0 {}
T {D} -75 -7 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=GP dir=out}
L 7 80 -40 100 -40 {}
T {GP} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=GN dir=out}
L 7 80 40 100 40 {}
T {GN} 75 33 0 1 0.2 0.2 {}
T {@symname} -60 20 0 0 0.25 0.25 {}
T {@name} -60 40 0 0 0.25 0.25 {}
