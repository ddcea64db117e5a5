v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_steer -- one steering cell of N units (N = 16 unary; 8, 4, 2, 1 binary): lvt switch pair under lvt output cascodes} -420 -330 0 0 0.3 0.3 {}
T {Parameter N (default 16): every width but the keep-alives' scales with N, every length is fixed, so the current
density and the node voltages are those of the N = 16 cell at every N. wc, lc, lk: cascode width per unit,
cascode length, keep-alive length (defaults in the symbol; cell_y22 sweeps them). GP low steers to OUTP, GN low to OUTN.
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
L=lc
W='N*wc'
nf=1
mult=1
ad='N*wc*0.29'
pd='2*(N*wc+0.29)'
as='N*wc*0.29'
ps='2*(N*wc+0.29)'
nrd='0.29/(N*wc)'
nrs='0.29/(N*wc)'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 130 2 0 {name=l_MCP_D lab=OUTP}
C {lab_pin.sym} -220 100 0 0 {name=l_MCP_G lab=VBO}
C {lab_pin.sym} -180 70 2 0 {name=l_MCP_S lab=CP}
C {lab_pin.sym} -180 100 2 0 {name=l_MCP_B lab=W}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MCN
L=lc
W='N*wc'
nf=1
mult=1
ad='N*wc*0.29'
pd='2*(N*wc+0.29)'
as='N*wc*0.29'
ps='2*(N*wc+0.29)'
nrd='0.29/(N*wc)'
nrs='0.29/(N*wc)'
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
T {MCP, MCN output cascodes: pfet_01v8_lvt W = N x wc, L = lc, gate VBO, body on W (the WOC well,
reached through the Rsub estimate in benches). wc = 0.8 um, lc = 1.4 um from the cell_y22 sweep
(N = 16, S node 111 fF as extracted, 500 kHz; design notes, Steering cell second cut):
code-dependent |Y22_on - Y22_off| 5.6 nS worst corner (first cut 0.5 / 0.5: 16.0 nS), mostly
Im: 1.7 fF against 4.8 fF, because a longer cascode hides the S node better (gm ro up).
Longer is headroom: unit |Vds| - |Vdsat| 0.148 V at ss_cold (0.1 V the floor; it falls 0.022 V
per 0.4 um of lc), cascode margin 0.62 V at 0.5 V out. Width buys that margin back with little |dif|.} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MKP
L=lk
W=0.42
nf=1
mult=1
ad=0.122
pd=1.42
as=0.122
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -480 -70 2 0 {name=l_MKP_D lab=CP}
C {lab_pin.sym} -520 -100 0 0 {name=l_MKP_G lab=VBK}
C {lab_pin.sym} -480 -130 2 0 {name=l_MKP_S lab=VDD}
C {lab_pin.sym} -480 -100 2 0 {name=l_MKP_B lab=W}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MKN
L=lk
W=0.42
nf=1
mult=1
ad=0.122
pd=1.42
as=0.122
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -70 2 0 {name=l_MKN_D lab=CN}
C {lab_pin.sym} 480 -100 0 0 {name=l_MKN_G lab=VBK}
C {lab_pin.sym} 520 -130 2 0 {name=l_MKN_S lab=VDD}
C {lab_pin.sym} 520 -100 2 0 {name=l_MKN_B lab=W}
T {MKP, MKN keep-alives: pfet_01v8 W = 0.42, L = lk = 2 um, gate VBK, from VDD into each cascode's
source, ~4.5 nA whatever N. Without them the cascode just switched off floats and its source node
discharges in subthreshold into the output it left (a 1/t tail, 0.05 LSB 490 ns after a full-scale
step). Equal on both sides, so only common-mode; their Vds differs between on and off side
(~0.2 V), a per-cell offset under 0.01 LSB. Same W in every cell: narrow pfets conduct more per um in weak inversion.
I_k hardly moves Y22 (sweep: 2.4 to 8.9 nA change |dif| by 1 %). More I_k
shortens the tail but is common-mode current in the outputs, which the tone's error counts
against I_FS: 40 x 16 nA cost 2.3 LSB there; 40 x 4.5 nA cost 0.65.} -700 -420 0 0 0.2 0.2 {}
C {iopin.sym} -620 -200 0 0 {name=p1 lab=S}
C {ipin.sym} -620 -180 0 0 {name=p2 lab=GP}
C {ipin.sym} -620 -160 0 0 {name=p3 lab=GN}
C {ipin.sym} -620 -140 0 0 {name=p4 lab=VBO}
C {iopin.sym} -620 -120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -620 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -620 -80 0 0 {name=p7 lab=W}
C {ipin.sym} -620 -60 0 0 {name=p8 lab=VBK}
C {iopin.sym} -620 -40 0 0 {name=p9 lab=VDD}
