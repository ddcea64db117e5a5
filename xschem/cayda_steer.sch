v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_steer -- one steering cell of N units (N = 16 unary; 8, 4, 2, 1 binary): lvt switch pair under lvt output cascodes} -420 -330 0 0 0.3 0.3 {}
T {Parameter N (default 16): every width scales with N, every length is fixed, so the current density and
the node voltages are those of the N = 16 cell at every N. GP low steers to OUTP, GN low to OUTN.
Four transistors and nothing else: the cell is drawn, so it holds no wire estimate; the estimates
of its wires stand beside each undrawn use of it (the replica in cayda_bias, the lone cells of the
latch and cell_y22 benches).} -420 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=MSP
L=0.35
W='N*0.42'
nf=1
mult=1
ad='N*0.42*0.29'
pd='2*(N*0.42+0.29)'
as='N*0.42*0.29'
ps='2*(N*0.42+0.29)'
nrd='0.29/(N*0.42)'
nrs='0.29/(N*0.42)'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 -70 2 0 {name=l_MSP_D lab=CP}
C {lab_pin.sym} -220 -100 0 0 {name=l_MSP_G lab=GP}
C {lab_pin.sym} -180 -130 2 0 {name=l_MSP_S lab=S}
C {lab_pin.sym} -180 -100 2 0 {name=l_MSP_B lab=S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MSN
L=0.35
W='N*0.42'
nf=1
mult=1
ad='N*0.42*0.29'
pd='2*(N*0.42+0.29)'
as='N*0.42*0.29'
ps='2*(N*0.42+0.29)'
nrd='0.29/(N*0.42)'
nrs='0.29/(N*0.42)'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -70 2 0 {name=l_MSN_D lab=CN}
C {lab_pin.sym} 180 -100 0 0 {name=l_MSN_G lab=GN}
C {lab_pin.sym} 220 -130 2 0 {name=l_MSN_S lab=S}
C {lab_pin.sym} 220 -100 2 0 {name=l_MSN_B lab=S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 100 0 0 {name=MCP
L=0.5
W='N*0.5'
nf=1
mult=1
ad='N*0.5*0.29'
pd='2*(N*0.5+0.29)'
as='N*0.5*0.29'
ps='2*(N*0.5+0.29)'
nrd='0.29/(N*0.5)'
nrs='0.29/(N*0.5)'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 130 2 0 {name=l_MCP_D lab=OUTP}
C {lab_pin.sym} -220 100 0 0 {name=l_MCP_G lab=VBO}
C {lab_pin.sym} -180 70 2 0 {name=l_MCP_S lab=CP}
C {lab_pin.sym} -180 100 2 0 {name=l_MCP_B lab=W}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MCN
L=0.5
W='N*0.5'
nf=1
mult=1
ad='N*0.5*0.29'
pd='2*(N*0.5+0.29)'
as='N*0.5*0.29'
ps='2*(N*0.5+0.29)'
nrd='0.29/(N*0.5)'
nrs='0.29/(N*0.5)'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 130 2 0 {name=l_MCN_D lab=OUTN}
C {lab_pin.sym} 180 100 0 0 {name=l_MCN_G lab=VBO}
C {lab_pin.sym} 220 70 2 0 {name=l_MCN_S lab=CN}
C {lab_pin.sym} 220 100 2 0 {name=l_MCN_B lab=W}
T {MSP, MSN switches: pfet_01v8_lvt W = N x 0.42 um (the least width per unit), L = 0.35 um
(the least lvt length). Gate at 0 V is |Vgs| ~ 1.1 to 1.4 V, deep triode: drop 2 mV at N = 16
(2 uA) at tt, far under the 0.05 V of the budget. Body on S (no body effect, no S-to-well diode
current). Least width keeps the gate charge that the latch moves small.} 260 -170 0 0 0.2 0.2 {}
T {MCP, MCN output cascodes: pfet_01v8_lvt W = N x 0.5 um, L = 0.5 um, gate VBO, body on W (the WOC
well, reached through the Rsub estimate in benches). 2 uA at N = 16: |Vgs| 0.52 V tt, 0.67 V
ss_cold, 0.32 V ff_hot (op bench), moderate inversion, so VBO stays >= 0.15 V at ss_cold (0.45 V);
|Vds| - |Vdsat| 0.61 V at ss_cold, full scale. L = 0.5 um, not the least, for gm x ro; the width
sets the drain junction (W x 0.29 um), the largest part of the output capacitance.
cell_y22 at tt, schematic, N = 16, 500 kHz: Re Y22 = 1.27 nS, Im Y22 / w = 5.79 fF, of which
Cgd = 0.24 fF, Cjdb = 2.89 fF (through Rsub, estimate 0.32 kOhm: term 2.6e-5 nS, D = 2.9e-6),
the rest 2.65 fF (the 1 fF drain-wire estimate and the source node's capacitance seen through
the cascode).} 260 40 0 0 0.2 0.2 {}
C {iopin.sym} -620 -200 0 0 {name=p1 lab=S}
C {ipin.sym} -620 -180 0 0 {name=p2 lab=GP}
C {ipin.sym} -620 -160 0 0 {name=p3 lab=GN}
C {ipin.sym} -620 -140 0 0 {name=p4 lab=VBO}
C {iopin.sym} -620 -120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -620 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -620 -80 0 0 {name=p7 lab=W}
