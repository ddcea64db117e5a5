v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_latch: CMOS master-slave driver of one steering cell's PMOS switch pair (CAYDA), second cut.} 0 -620 0 0 0.3 0.3 {}
T {Master transparent while CLK high; at CLK fall the slave's NAND set/reset (sb, rb) flips a cross-coupled NAND pair (qp, qn).} 0 -590 0 0 0.3 0.3 {}
T {Output inverters drive the switch gates through about 160 kOhm of res_xhigh_po each: D = 1 -> qp high -> GP low (current to OUTP).} 0 -560 0 0 0.3 0.3 {}
T {qp and qn cross high (the pair pulls up fast, down through a series pair), so GP and GN cross low: both switches conduct (review R2).} 0 -530 0 0 0.3 0.3 {}
T {The inverters pull down faster than up, and the resistor with the switch gate (~35 fF for N = 16) makes the edges a few ns,} 0 -500 0 0 0.3 0.3 {}
T {so the switches' gate charge reaches the outputs spread over ns, not 0.2 ns, and clock edges reach the gates only through} 0 -470 0 0 0.3 0.3 {}
T {the inverters at their rails and the RC: the first cut's CLK-edge spikes (+-1.6 uA in I(OUTP) - I(OUTN)) now stay inside 125 nA.} 0 -440 0 0 0.3 0.3 {}
T {State nodes for .ic: m, mb (master), qp, qn (slave), GP, GN (outputs); ckb, sb, rb and stack nodes follow from m and CLK.} 0 -410 0 0 0.3 0.3 {}
T {Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um). Sizes justified beside each device. Logic L = 0.18 um (leakage at ff_hot).} 0 -380 0 0 0.3 0.3 {}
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
T {minimum; ckb edge ~0.1 ns} 80 110 0 0 0.2 0.2 {}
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
T {} 1480 350 0 0 0.2 0.2 {}
T {slave set: sb = NAND(m, ckb) = not D while CLK low, 1 while CLK high} 2100 -60 0 0 0.3 0.3 {}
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
T {pulls sb high at CLK rise: the pair holds} 2180 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 240 0 0 {name=MNS1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 210 0 0 {name=l_MNS1_t sig_type=std_logic lab=sb}
C {lab_pin.sym} 2160 270 0 0 {name=l_MNS1_b sig_type=std_logic lab=sn}
C {lab_pin.sym} 2120 240 0 0 {name=l_MNS1_g sig_type=std_logic lab=m}
C {lab_pin.sym} 2160 240 0 1 {name=l_MNS1_w sig_type=std_logic lab=VSS}
T {series pair, minimum: sb falls in ~0.2 ns} 2180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 360 0 0 {name=MNS2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 330 0 0 {name=l_MNS2_t sig_type=std_logic lab=sn}
C {lab_pin.sym} 2160 390 0 0 {name=l_MNS2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 360 0 0 {name=l_MNS2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2160 360 0 1 {name=l_MNS2_w sig_type=std_logic lab=VSS}
T {at CLK fall when m = 1} 2180 350 0 0 0.2 0.2 {}
T {slave reset: rb = NAND(mb, ckb) = D while CLK low, 1 while CLK high} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 700 0 0 {name=MPR1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 670 0 0 {name=l_MPR1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 730 0 0 {name=l_MPR1_b sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 700 0 0 {name=l_MPR1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 60 700 0 1 {name=l_MPR1_w sig_type=std_logic lab=VDD}
T {as the set side} 80 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 820 0 0 {name=MPR2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 790 0 0 {name=l_MPR2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 850 0 0 {name=l_MPR2_b sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 820 0 0 {name=l_MPR2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 820 0 1 {name=l_MPR2_w sig_type=std_logic lab=VDD}
T {} 80 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 940 0 0 {name=MNR1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 910 0 0 {name=l_MNR1_t sig_type=std_logic lab=rb}
C {lab_pin.sym} 60 970 0 0 {name=l_MNR1_b sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 940 0 0 {name=l_MNR1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 60 940 0 1 {name=l_MNR1_w sig_type=std_logic lab=VSS}
T {} 80 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1060 0 0 {name=MNR2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1030 0 0 {name=l_MNR2_t sig_type=std_logic lab=rn}
C {lab_pin.sym} 60 1090 0 0 {name=l_MNR2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1060 0 0 {name=l_MNR2_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 1060 0 1 {name=l_MNR2_w sig_type=std_logic lab=VSS}
T {} 80 1050 0 0 0.2 0.2 {}
T {qp = NAND(sb, qn): up fast, down slow} 700 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 700 0 0 {name=MPQP1 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l_MPQP1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 730 0 0 {name=l_MPQP1_b sig_type=std_logic lab=qp}
C {lab_pin.sym} 720 700 0 0 {name=l_MPQP1_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 700 0 1 {name=l_MPQP1_w sig_type=std_logic lab=VDD}
T {fast pull-up, 2x minimum: qp rises in ~0.1 ns when sb falls} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 820 0 0 {name=MPQP2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 790 0 0 {name=l_MPQP2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 850 0 0 {name=l_MPQP2_b sig_type=std_logic lab=qp}
C {lab_pin.sym} 720 820 0 0 {name=l_MPQP2_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 760 820 0 1 {name=l_MPQP2_w sig_type=std_logic lab=VDD}
T {holds qp high while qn is low: minimum} 780 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 940 0 0 {name=MNQP1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 910 0 0 {name=l_MNQP1_t sig_type=std_logic lab=qp}
C {lab_pin.sym} 760 970 0 0 {name=l_MNQP1_b sig_type=std_logic lab=qpn}
C {lab_pin.sym} 720 940 0 0 {name=l_MNQP1_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 760 940 0 1 {name=l_MNQP1_w sig_type=std_logic lab=VSS}
T {series pull-down, minimum: qp falls only once qn is high,} 780 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1060 0 0 {name=MNQP2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1030 0 0 {name=l_MNQP2_t sig_type=std_logic lab=qpn}
C {lab_pin.sym} 760 1090 0 0 {name=l_MNQP2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1060 0 0 {name=l_MNQP2_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 1060 0 1 {name=l_MNQP2_w sig_type=std_logic lab=VSS}
T {so qp and qn cross high} 780 1050 0 0 0.2 0.2 {}
T {qn = NAND(rb, qp): up fast, down slow} 1400 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=MPQN1 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 0 {name=l_MPQN1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 730 0 0 {name=l_MPQN1_b sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 700 0 0 {name=l_MPQN1_g sig_type=std_logic lab=rb}
C {lab_pin.sym} 1460 700 0 1 {name=l_MPQN1_w sig_type=std_logic lab=VDD}
T {mirror of the qp side} 1480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 820 0 0 {name=MPQN2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 790 0 0 {name=l_MPQN2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 850 0 0 {name=l_MPQN2_b sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 820 0 0 {name=l_MPQN2_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 1460 820 0 1 {name=l_MPQN2_w sig_type=std_logic lab=VDD}
T {} 1480 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 940 0 0 {name=MNQN1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l_MNQN1_t sig_type=std_logic lab=qn}
C {lab_pin.sym} 1460 970 0 0 {name=l_MNQN1_b sig_type=std_logic lab=qnn}
C {lab_pin.sym} 1420 940 0 0 {name=l_MNQN1_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 1460 940 0 1 {name=l_MNQN1_w sig_type=std_logic lab=VSS}
T {} 1480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1060 0 0 {name=MNQN2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l_MNQN2_t sig_type=std_logic lab=qnn}
C {lab_pin.sym} 1460 1090 0 0 {name=l_MNQN2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1060 0 0 {name=l_MNQN2_g sig_type=std_logic lab=rb}
C {lab_pin.sym} 1460 1060 0 1 {name=l_MNQN2_w sig_type=std_logic lab=VSS}
T {} 1480 1050 0 0 0.2 0.2 {}
T {output inverters: GP = not qp, GN = not qn; down faster than up} 2100 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 700 0 0 {name=MPOP W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 670 0 0 {name=l_MPOP_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 730 0 0 {name=l_MPOP_b sig_type=std_logic lab=gpi}
C {lab_pin.sym} 2120 700 0 0 {name=l_MPOP_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 2160 700 0 1 {name=l_MPOP_w sig_type=std_logic lab=VDD}
T {weak pull-up (L 1.5): the rising gate (the switch turning off) is the slow edge} 2180 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 820 0 0 {name=MNOP W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 790 0 0 {name=l_MNOP_t sig_type=std_logic lab=gpi}
C {lab_pin.sym} 2160 850 0 0 {name=l_MNOP_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 820 0 0 {name=l_MNOP_g sig_type=std_logic lab=qp}
C {lab_pin.sym} 2160 820 0 1 {name=l_MNOP_w sig_type=std_logic lab=VSS}
T {pull-down (L 0.8), about 3x the pull-up: the crossing stays low} 2180 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 940 0 0 {name=MPON W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 910 0 0 {name=l_MPON_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 970 0 0 {name=l_MPON_b sig_type=std_logic lab=gni}
C {lab_pin.sym} 2120 940 0 0 {name=l_MPON_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 2160 940 0 1 {name=l_MPON_w sig_type=std_logic lab=VDD}
T {as the GP side} 2180 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1060 0 0 {name=MNON W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1030 0 0 {name=l_MNON_t sig_type=std_logic lab=gni}
C {lab_pin.sym} 2160 1090 0 0 {name=l_MNON_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1060 0 0 {name=l_MNON_g sig_type=std_logic lab=qn}
C {lab_pin.sym} 2160 1060 0 1 {name=l_MNON_w sig_type=std_logic lab=VSS}
T {as the GP side} 2180 1050 0 0 0.2 0.2 {}
T {gate filters: the inverter's output to the switch gate} 0 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 1500 0 0 {name=RGP
L=26
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 40 1470 2 0 {name=l_RGP_p lab=gpi}
C {lab_pin.sym} 40 1530 2 0 {name=l_RGP_m lab=GP}
C {lab_pin.sym} 20 1500 0 0 {name=l_RGP_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 740 1500 0 0 {name=RGN
L=26
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 1470 2 0 {name=l_RGN_p lab=gni}
C {lab_pin.sym} 740 1530 2 0 {name=l_RGN_m lab=GN}
C {lab_pin.sym} 720 1500 0 0 {name=l_RGN_b lab=VSS}
T {res_xhigh_po W 0.35 L 26 um: 159 kOhm at 2 kOhm/sq (the kit's model, tt); with the N = 16 gate and wire (~35 fF)} 80 1550 0 0 0.2 0.2 {}
T {tau ~5.6 ns: 26 um against 17.5 um and 40 um: the best least I(OUTP) + I(OUTN) at ss_cold (docs/design-notes.md). Body: the substrate, VSS.} 80 1575 0 0 0.2 0.2 {}
C {capa.sym} 1500 1500 0 0 {name=CWGP m=1 value=10f}
C {lab_pin.sym} 1500 1470 0 0 {name=l_CWGP_p sig_type=std_logic lab=GP}
C {lab_pin.sym} 1500 1530 0 0 {name=l_CWGP_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1500 0 0 {name=CWGN m=1 value=10f}
C {lab_pin.sym} 1800 1470 0 0 {name=l_CWGN_p sig_type=std_logic lab=GN}
C {lab_pin.sym} 1800 1530 0 0 {name=l_CWGN_m sig_type=std_logic lab=VSS}
T {estimated wire load: latch to the switch gates, ~100 um of metal1/2 at 0.1 fF/um, each output} 1500 1420 0 0 0.2 0.2 {}
