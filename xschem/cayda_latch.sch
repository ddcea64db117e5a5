v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_latch: CMOS master-slave driver of one steering cell's PMOS switch pair.} 0 -620 0 0 0.3 0.3 {}
T {Master transparent while CLK high. At CLK fall the slave's 3-input NANDs (sb, rb) pulse only if the state must change, and flip} 0 -590 0 0 0.3 0.3 {}
T {a cross-coupled NAND pair (qp, qn); output inverters drive the switch gates. D = 1 -> qp high -> GP low (current to OUTP).} 0 -560 0 0 0.3 0.3 {}
T {qp and qn cross high (each pulls up fast and down through a series pair), and the inverters pull down faster than up,} 0 -530 0 0 0.3 0.3 {}
T {so GP and GN cross low: both switches conduct at the crossing.} 0 -500 0 0 0.3 0.3 {}
T {Clock edges reach no held node: sb and rb stay high while the state is right (the third input is the pair's other output),} 0 -470 0 0 0.3 0.3 {}
T {so no CLK edge reaches the switch gates (a latch that let it through put 11 mV on them, +-1.6 uA spikes in the output).} 0 -440 0 0 0.3 0.3 {}
T {State nodes for .ic: m, mb (master), qp, qn (slave), GP, GN (outputs); ckb, sb, rb and stack nodes follow from m, qp, qn and CLK.} 0 -410 0 0 0.3 0.3 {}
T {Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um). Sizes justified beside each device. L >= 0.18 um (leakage at ff_hot).} 0 -380 0 0 0.3 0.3 {}
C {iopin.sym} 40 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -250 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -220 0 0 {name=p3 lab=CLK}
C {ipin.sym} 40 -190 0 0 {name=p4 lab=D}
C {opin.sym} 40 -160 0 0 {name=p5 lab=GP}
C {opin.sym} 40 -130 0 0 {name=p6 lab=GN}
T {local clock inverse} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPCK W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l_MPCK_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 30 0 0 {name=l_MPCK_b sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l_MPCK_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l_MPCK_w sig_type=std_logic lab=VDD}
T {CLK inverse for the master and the slave's NANDs: minimum} 80 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=MNCK W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 90 0 0 {name=l_MNCK_t sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 150 0 0 {name=l_MNCK_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l_MNCK_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 120 0 1 {name=l_MNCK_w sig_type=std_logic lab=VSS}
T {minimum; ckb edge well under 1 ns (estimate)} 80 110 0 0 0.2 0.2 {}
T {master: transparent while CLK high} 700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MNT W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l_MNT_t sig_type=std_logic lab=m}
C {lab_pin.sym} 760 30 0 0 {name=l_MNT_b sig_type=std_logic lab=D}
C {lab_pin.sym} 720 0 0 0 {name=l_MNT_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 760 0 0 1 {name=l_MNT_w sig_type=std_logic lab=VSS}
T {input gate, on while CLK high: minimum, m is ~3 fF and D is} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=MPT W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 90 0 0 {name=l_MPT_t sig_type=std_logic lab=D}
C {lab_pin.sym} 760 150 0 0 {name=l_MPT_b sig_type=std_logic lab=m}
C {lab_pin.sym} 720 120 0 0 {name=l_MPT_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 760 120 0 1 {name=l_MPT_w sig_type=std_logic lab=VDD}
T {steady ~250 ns before CLK fall (decoder takes CODE at rise)} 780 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 240 0 0 {name=MPI W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 210 0 0 {name=l_MPI_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 270 0 0 {name=l_MPI_b sig_type=std_logic lab=mb}
C {lab_pin.sym} 720 240 0 0 {name=l_MPI_g sig_type=std_logic lab=m}
C {lab_pin.sym} 760 240 0 1 {name=l_MPI_w sig_type=std_logic lab=VDD}
T {m -> mb: minimum} 780 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MNI W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 330 0 0 {name=l_MNI_t sig_type=std_logic lab=mb}
C {lab_pin.sym} 760 390 0 0 {name=l_MNI_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 360 0 0 {name=l_MNI_g sig_type=std_logic lab=m}
C {lab_pin.sym} 760 360 0 1 {name=l_MNI_w sig_type=std_logic lab=VSS}
T {minimum} 780 350 0 0 0.2 0.2 {}
T {master keeper: mb -> m while CLK low} 1400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPK1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l_MPK1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 30 0 0 {name=l_MPK1_b sig_type=std_logic lab=kp}
C {lab_pin.sym} 1420 0 0 0 {name=l_MPK1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1460 0 0 1 {name=l_MPK1_w sig_type=std_logic lab=VDD}
T {clocked inverter, off while CLK high,} 1480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 120 0 0 {name=MPK2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 90 0 0 {name=l_MPK2_t sig_type=std_logic lab=kp}
C {lab_pin.sym} 1460 150 0 0 {name=l_MPK2_b sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 120 0 0 {name=l_MPK2_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1460 120 0 1 {name=l_MPK2_w sig_type=std_logic lab=VDD}
T {so the input gate never fights it:} 1480 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MNK2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l_MNK2_t sig_type=std_logic lab=m}
C {lab_pin.sym} 1460 270 0 0 {name=l_MNK2_b sig_type=std_logic lab=kn}
C {lab_pin.sym} 1420 240 0 0 {name=l_MNK2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1460 240 0 1 {name=l_MNK2_w sig_type=std_logic lab=VSS}
T {minimum everywhere (holds only)} 1480 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MNK1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=l_MNK1_t sig_type=std_logic lab=kn}
C {lab_pin.sym} 1460 390 0 0 {name=l_MNK1_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 360 0 0 {name=l_MNK1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1460 360 0 1 {name=l_MNK1_w sig_type=std_logic lab=VSS}
T {slave set: sb = NAND(m, ckb, qn): low only while CLK is low, D = 1 and the pair is reset} 2100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 0 0 0 {name=MPS1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l_MPS1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 30 0 0 {name=l_MPS1_b sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 0 0 0 {name=l_MPS1_g sig_type=std_logic lab=m}
C {lab_pin.sym} 2160 0 0 1 {name=l_MPS1_w sig_type=std_logic lab=VDD}
T {minimum: sb drives two gates of the NAND pair} 2180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 120 0 0 {name=MPS2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 90 0 0 {name=l_MPS2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 150 0 0 {name=l_MPS2_b sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 120 0 0 {name=l_MPS2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2160 120 0 1 {name=l_MPS2_w sig_type=std_logic lab=VDD}
T {pulls sb high at CLK rise} 2180 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 240 0 0 {name=MPS3 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 210 0 0 {name=l_MPS3_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 270 0 0 {name=l_MPS3_b sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 240 0 0 {name=l_MPS3_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 2160 240 0 1 {name=l_MPS3_w sig_type=std_logic lab=VDD}
T {ends the set pulse once qn has fallen} 2180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 360 0 0 {name=MNS1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 330 0 0 {name=l_MNS1_t sig_type=std_logic lab=sb}
C {lab_pin.sym} 2160 390 0 0 {name=l_MNS1_b sig_type=std_logic lab=sn1}
C {lab_pin.sym} 2120 360 0 0 {name=l_MNS1_g sig_type=std_logic lab=m}
C {lab_pin.sym} 2160 360 0 1 {name=l_MNS1_w sig_type=std_logic lab=VSS}
T {series triple, minimum: sb falls in well under 1 ns (estimate)} 2180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 480 0 0 {name=MNS2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 450 0 0 {name=l_MNS2_t sig_type=std_logic lab=sn1}
C {lab_pin.sym} 2160 510 0 0 {name=l_MNS2_b sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2120 480 0 0 {name=l_MNS2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2160 480 0 1 {name=l_MNS2_w sig_type=std_logic lab=VSS}
T {at CLK fall when m = 1 and qn = 1} 2180 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 600 0 0 {name=MNS3 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 570 0 0 {name=l_MNS3_t sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2160 630 0 0 {name=l_MNS3_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l_MNS3_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 2160 600 0 1 {name=l_MNS3_w sig_type=std_logic lab=VSS}
T {slave reset: rb = NAND(mb, ckb, qp): low only while CLK is low, D = 0 and the pair is set} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 900 0 0 {name=MPR1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 870 0 0 {name=l_MPR1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 930 0 0 {name=l_MPR1_b sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 900 0 0 {name=l_MPR1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 60 900 0 1 {name=l_MPR1_w sig_type=std_logic lab=VDD}
T {as the set side} 80 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1020 0 0 {name=MPR2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 990 0 0 {name=l_MPR2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1050 0 0 {name=l_MPR2_b sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 1020 0 0 {name=l_MPR2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 1020 0 1 {name=l_MPR2_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1140 0 0 {name=MPR3 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1110 0 0 {name=l_MPR3_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1170 0 0 {name=l_MPR3_b sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 1140 0 0 {name=l_MPR3_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 60 1140 0 1 {name=l_MPR3_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 1260 0 0 {name=MNR1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1230 0 0 {name=l_MNR1_t sig_type=std_logic lab=rb}
C {lab_pin.sym} 60 1290 0 0 {name=l_MNR1_b sig_type=std_logic lab=rn1}
C {lab_pin.sym} 20 1260 0 0 {name=l_MNR1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 60 1260 0 1 {name=l_MNR1_w sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 1380 0 0 {name=MNR2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1350 0 0 {name=l_MNR2_t sig_type=std_logic lab=rn1}
C {lab_pin.sym} 60 1410 0 0 {name=l_MNR2_b sig_type=std_logic lab=rn2}
C {lab_pin.sym} 20 1380 0 0 {name=l_MNR2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 1380 0 1 {name=l_MNR2_w sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 1500 0 0 {name=MNR3 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1470 0 0 {name=l_MNR3_t sig_type=std_logic lab=rn2}
C {lab_pin.sym} 60 1530 0 0 {name=l_MNR3_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l_MNR3_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 60 1500 0 1 {name=l_MNR3_w sig_type=std_logic lab=VSS}
T {qp = NAND(sb, qn): up fast, down slow} 700 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 900 0 0 {name=MPQP1 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 870 0 0 {name=l_MPQP1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 930 0 0 {name=l_MPQP1_b sig_type=std_logic lab=qp}
C {lab_pin.sym} 720 900 0 0 {name=l_MPQP1_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 900 0 1 {name=l_MPQP1_w sig_type=std_logic lab=VDD}
T {fast pull-up, 2x minimum: qp rises well inside 1 ns when sb falls (estimate)} 780 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1020 0 0 {name=MPQP2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 990 0 0 {name=l_MPQP2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1050 0 0 {name=l_MPQP2_b sig_type=std_logic lab=qp}
C {lab_pin.sym} 720 1020 0 0 {name=l_MPQP2_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 760 1020 0 1 {name=l_MPQP2_w sig_type=std_logic lab=VDD}
T {holds qp high while qn is low: minimum} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1140 0 0 {name=MNQP1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1110 0 0 {name=l_MNQP1_t sig_type=std_logic lab=qp}
C {lab_pin.sym} 760 1170 0 0 {name=l_MNQP1_b sig_type=std_logic lab=qpn}
C {lab_pin.sym} 720 1140 0 0 {name=l_MNQP1_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 760 1140 0 1 {name=l_MNQP1_w sig_type=std_logic lab=VSS}
T {series pull-down, minimum: qp falls only once qn is high,} 780 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1260 0 0 {name=MNQP2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1230 0 0 {name=l_MNQP2_t sig_type=std_logic lab=qpn}
C {lab_pin.sym} 760 1290 0 0 {name=l_MNQP2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1260 0 0 {name=l_MNQP2_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 1260 0 1 {name=l_MNQP2_w sig_type=std_logic lab=VSS}
T {so qp and qn cross high} 780 1250 0 0 0.2 0.2 {}
T {qn = NAND(rb, qp): up fast, down slow} 1400 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=MPQN1 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 870 0 0 {name=l_MPQN1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 930 0 0 {name=l_MPQN1_b sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 900 0 0 {name=l_MPQN1_g sig_type=std_logic lab=rb}
C {lab_pin.sym} 1460 900 0 1 {name=l_MPQN1_w sig_type=std_logic lab=VDD}
T {mirror of the qp side} 1480 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1020 0 0 {name=MPQN2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 990 0 0 {name=l_MPQN2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1050 0 0 {name=l_MPQN2_b sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 1020 0 0 {name=l_MPQN2_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 1460 1020 0 1 {name=l_MPQN2_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1140 0 0 {name=MNQN1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1110 0 0 {name=l_MNQN1_t sig_type=std_logic lab=qn}
C {lab_pin.sym} 1460 1170 0 0 {name=l_MNQN1_b sig_type=std_logic lab=qnn}
C {lab_pin.sym} 1420 1140 0 0 {name=l_MNQN1_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 1460 1140 0 1 {name=l_MNQN1_w sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1260 0 0 {name=MNQN2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 0 {name=l_MNQN2_t sig_type=std_logic lab=qnn}
C {lab_pin.sym} 1460 1290 0 0 {name=l_MNQN2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1260 0 0 {name=l_MNQN2_g sig_type=std_logic lab=rb}
C {lab_pin.sym} 1460 1260 0 1 {name=l_MNQN2_w sig_type=std_logic lab=VSS}
T {output inverters: GP = not qp, GN = not qn; down fast, up slow} 2100 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 900 0 0 {name=MPOP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 870 0 0 {name=l_MPOP_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 930 0 0 {name=l_MPOP_b sig_type=std_logic lab=GP}
C {lab_pin.sym} 2120 900 0 0 {name=l_MPOP_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 2160 900 0 1 {name=l_MPOP_w sig_type=std_logic lab=VDD}
T {weak pull-up, L 0.5: the switch turning off rises in ~2.4 ns (10-90 %, ss_cold)} 2180 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1020 0 0 {name=MNOP W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 990 0 0 {name=l_MNOP_t sig_type=std_logic lab=GP}
C {lab_pin.sym} 2160 1050 0 0 {name=l_MNOP_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1020 0 0 {name=l_MNOP_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 2160 1020 0 1 {name=l_MNOP_w sig_type=std_logic lab=VSS}
T {pull-down, minimum: the switch turning on falls in ~0.3 ns into ~35 fF (N = 16)} 2180 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1140 0 0 {name=MPON W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1110 0 0 {name=l_MPON_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 1170 0 0 {name=l_MPON_b sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 1140 0 0 {name=l_MPON_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 2160 1140 0 1 {name=l_MPON_w sig_type=std_logic lab=VDD}
T {as the GP side; crossing 0.055 V at ss_cold} 2180 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1260 0 0 {name=MNON W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1230 0 0 {name=l_MNON_t sig_type=std_logic lab=GN}
C {lab_pin.sym} 2160 1290 0 0 {name=l_MNON_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1260 0 0 {name=l_MNON_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 2160 1260 0 1 {name=l_MNON_w sig_type=std_logic lab=VSS}
T {as the GP side} 2180 1250 0 0 0.2 0.2 {}
C {capa.sym} 1500 1800 0 0 {name=CWGP m=1 value=10f}
C {lab_pin.sym} 1500 1770 0 0 {name=l_CWGP_p sig_type=std_logic lab=GP}
C {lab_pin.sym} 1500 1830 0 0 {name=l_CWGP_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1800 0 0 {name=CWGN m=1 value=10f}
C {lab_pin.sym} 1800 1770 0 0 {name=l_CWGN_p sig_type=std_logic lab=GN}
C {lab_pin.sym} 1800 1830 0 0 {name=l_CWGN_m sig_type=std_logic lab=VSS}
T {estimated wire load: latch to the switch gates, ~100 um of metal1/2 at 0.1 fF/um, each output} 1500 1720 0 0 0.2 0.2 {}
