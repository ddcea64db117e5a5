v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=PD dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBO dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VBK dir=out}
T {VDD} 4 -66 0 0 0.15 0.15 {}
T {VSS} 4 52 0 0 0.15 0.15 {}
T {IREF} -56 -6 0 0 0.15 0.15 {}
T {PD} -56 24 0 0 0.15 0.15 {}
T {VBP} 30 -26 0 0 0.15 0.15 {}
T {VBO} 30 14 0 0 0.15 0.15 {}
T {VBK} 30 34 0 0 0.15 0.15 {}
T {@symname} -56 -46 0 0 0.2 0.2 {}
T {@name} 64 -50 0 0 0.2 0.2 {}
