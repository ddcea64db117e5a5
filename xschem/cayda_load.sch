v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_load -- the mixer input that CAYDA drives, one side: 12.5 kOhm of res_high_po || 1 pF of cap_mim_m3_1 to VSS} -300 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=R1
W=1.41
L=53.1
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} -100 -30 2 0 {name=l_r_p lab=OUT}
C {lab_pin.sym} -100 30 2 0 {name=l_r_m lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l_r_b lab=VSS}
T {R1: res_high_po W = 1.41 um, L = 53.1 um (37.7 squares at ~317 Ohm/sq plus
its heads): 12.51 kOhm at tt, 13.95 kOhm at ss_cold (res high, 0 C), 11.10 kOhm
at ff_hot (load bench, build/dev, schematic). Body terminal b to VSS.} -60 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 2 0 {name=l_c_p lab=OUT}
C {lab_pin.sym} 200 30 2 0 {name=l_c_m lab=VSS}
T {C1: cap_mim_m3_1 22.2 x 22.2 um: 2 fF/um2 x 493 um2
+ 0.38 fF/um of edge = 1.00 pF at tt (21 x 21 um gives 0.90 pF)} 240 40 0 0 0.18 0.18 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=OUT}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=VSS}
