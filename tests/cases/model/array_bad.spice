* stand-in of an extracted cayda_array: two cells only
.subckt cayda_array VDD VSS VBP VBO GP0 GP1 GN0 GN1 OUTP OUTN WOC
X1 s0 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=12
X2 s0 GP0 xc0_cp s0 sky130_fd_pr__pfet_01v8_lvt ad=1.008 pd=7.02 as=1.9488 ps=14.02 w=6.72 l=0.35
X3 OUTP VBO xc0_cp WOC sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=0.5
X4 s1 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=12
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=12
Cw1 OUTP xc0_cp 3e-16
Cw2 s0 s1 2e-14
Cw3 OUTP VSS 4e-14
Cw4 OUTN VSS 5e-14
Cw5 OUTP OUTN 1e-15
Cw6 GN1 s0 1e-16
R7 s0 s1 10
.ends
