v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname N=@N"
template="name=x1 N=16 wc=0.8 lc=1.4 lk=2"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -40 40 -40 60 {}
L 4 40 40 40 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=GN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBO dir=in}
B 5 -42.5 57.5 -37.5 62.5 {name=OUTP dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=OUTN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=W dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VBK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
T {S} 4 -56 0 0 0.15 0.15 {}
T {GP} -56 -26 0 0 0.15 0.15 {}
T {GN} -56 -6 0 0 0.15 0.15 {}
T {VBO} -56 14 0 0 0.15 0.15 {}
T {OUTP} -54 26 0 0 0.15 0.15 {}
T {OUTN} 26 26 0 0 0.15 0.15 {}
T {W} 46 -6 0 0 0.15 0.15 {}
T {VBK} 36 14 0 0 0.15 0.15 {}
T {VDD} 36 -26 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
L 4 60 -20 80 -20 {}
T {@symname N=@N} -56 -36 0 0 0.2 0.2 {}
T {@name} 64 -40 0 0 0.2 0.2 {}
