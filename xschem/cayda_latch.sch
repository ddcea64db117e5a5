v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_latch: CMOS master-slave driver of one steering cell's PMOS switch pair (CAYDA).} 0 -560 0 0 0.3 0.3 {}
T {Master transparent while CLK high; slave (s, r into a cross-coupled NOR pair) passes it at CLK fall.} 0 -530 0 0 0.3 0.3 {}
T {D = 1 -> GP low (current to OUTP), GN high. Outputs pull down fast and up slow, and the rising one} 0 -500 0 0 0.3 0.3 {}
T {starts only once the other is low: GP and GN cross low, both switches conduct (review R2).} 0 -470 0 0 0.3 0.3 {}
T {State nodes for .ic: m, mb (master), GP, GN (slave); s, r follow m and CLK.} 0 -440 0 0 0.3 0.3 {}
T {Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um). Sizes justified beside each device.} 0 -410 0 0 0.3 0.3 {}
T {L = 0.18 um throughout, not 0.15: at ff_hot, 0.15 um leaked 0.066 uW a latch against 0.4 uW; 0.18 um leaks 0.006.} 0 -380 0 0 0.3 0.3 {}
C {iopin.sym} 40 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -260 0 0 {name=p3 lab=CLK}
C {ipin.sym} 40 -230 0 0 {name=p4 lab=D}
C {opin.sym} 40 -200 0 0 {name=p5 lab=GP}
C {opin.sym} 40 -170 0 0 {name=p6 lab=GN}
T {local clock inverse} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPCK W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l_MPCK_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 30 0 0 {name=l_MPCK_b sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l_MPCK_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l_MPCK_w sig_type=std_logic lab=VDD}
T {CLK inverse for the master's gates: minimum, 3 gates} 80 -10 0 0 0.2 0.2 {}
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
T {slave set: s = NOR(mb, CLK) = D while CLK low} 2100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 0 0 0 {name=MPS1 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l_MPS1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 30 0 0 {name=l_MPS1_b sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 0 0 0 {name=l_MPS1_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2160 0 0 1 {name=l_MPS1_w sig_type=std_logic lab=VDD}
T {series pair 2x minimum: s rises in ~0.2 ns} 2180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 120 0 0 {name=MPS2 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 90 0 0 {name=l_MPS2_t sig_type=std_logic lab=sp}
C {lab_pin.sym} 2160 150 0 0 {name=l_MPS2_b sig_type=std_logic lab=s}
C {lab_pin.sym} 2120 120 0 0 {name=l_MPS2_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 2160 120 0 1 {name=l_MPS2_w sig_type=std_logic lab=VDD}
T {into the 1 um pull-down gate} 2180 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 240 0 0 {name=MNS1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 210 0 0 {name=l_MNS1_t sig_type=std_logic lab=s}
C {lab_pin.sym} 2160 270 0 0 {name=l_MNS1_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 240 0 0 {name=l_MNS1_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 2160 240 0 1 {name=l_MNS1_w sig_type=std_logic lab=VSS}
T {minimum: s falls while CLK is high,} 2180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 360 0 0 {name=MNS2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 330 0 0 {name=l_MNS2_t sig_type=std_logic lab=s}
C {lab_pin.sym} 2160 390 0 0 {name=l_MNS2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 360 0 0 {name=l_MNS2_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2160 360 0 1 {name=l_MNS2_w sig_type=std_logic lab=VSS}
T {when the outputs hold anyway} 2180 350 0 0 0.2 0.2 {}
T {slave reset: r = NOR(m, CLK) = not D while CLK low} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 700 0 0 {name=MPR1 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 670 0 0 {name=l_MPR1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 730 0 0 {name=l_MPR1_b sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 700 0 0 {name=l_MPR1_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 700 0 1 {name=l_MPR1_w sig_type=std_logic lab=VDD}
T {as the set side} 80 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 820 0 0 {name=MPR2 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 790 0 0 {name=l_MPR2_t sig_type=std_logic lab=rp}
C {lab_pin.sym} 60 850 0 0 {name=l_MPR2_b sig_type=std_logic lab=r}
C {lab_pin.sym} 20 820 0 0 {name=l_MPR2_g sig_type=std_logic lab=m}
C {lab_pin.sym} 60 820 0 1 {name=l_MPR2_w sig_type=std_logic lab=VDD}
T {} 80 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 940 0 0 {name=MNR1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 910 0 0 {name=l_MNR1_t sig_type=std_logic lab=r}
C {lab_pin.sym} 60 970 0 0 {name=l_MNR1_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 940 0 0 {name=l_MNR1_g sig_type=std_logic lab=m}
C {lab_pin.sym} 60 940 0 1 {name=l_MNR1_w sig_type=std_logic lab=VSS}
T {} 80 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1060 0 0 {name=MNR2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1030 0 0 {name=l_MNR2_t sig_type=std_logic lab=r}
C {lab_pin.sym} 60 1090 0 0 {name=l_MNR2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1060 0 0 {name=l_MNR2_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 1060 0 1 {name=l_MNR2_w sig_type=std_logic lab=VSS}
T {} 80 1050 0 0 0.2 0.2 {}
T {GP = NOR(s, GN): down fast, up slow} 700 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 700 0 0 {name=MPGP1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l_MPGP1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 730 0 0 {name=l_MPGP1_b sig_type=std_logic lab=gpu}
C {lab_pin.sym} 720 700 0 0 {name=l_MPGP1_g sig_type=std_logic lab=s}
C {lab_pin.sym} 760 700 0 1 {name=l_MPGP1_w sig_type=std_logic lab=VDD}
T {weak pull-up, series pair; starts only when GN} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 820 0 0 {name=MPGP2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 790 0 0 {name=l_MPGP2_t sig_type=std_logic lab=gpu}
C {lab_pin.sym} 760 850 0 0 {name=l_MPGP2_b sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 820 0 0 {name=l_MPGP2_g sig_type=std_logic lab=GN}
C {lab_pin.sym} 760 820 0 1 {name=l_MPGP2_w sig_type=std_logic lab=VDD}
T {is already low, so GP and GN cross low (R2)} 780 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 940 0 0 {name=MNGP1 W=1 L=0.18 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 910 0 0 {name=l_MNGP1_t sig_type=std_logic lab=GP}
C {lab_pin.sym} 760 970 0 0 {name=l_MNGP1_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 940 0 0 {name=l_MNGP1_g sig_type=std_logic lab=s}
C {lab_pin.sym} 760 940 0 1 {name=l_MNGP1_w sig_type=std_logic lab=VSS}
T {fast pull-down: ~35 fF (N=16 gate + wire) in ~0.2 ns} 780 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1060 0 0 {name=MNGP2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1030 0 0 {name=l_MNGP2_t sig_type=std_logic lab=GP}
C {lab_pin.sym} 760 1090 0 0 {name=l_MNGP2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1060 0 0 {name=l_MNGP2_g sig_type=std_logic lab=GN}
C {lab_pin.sym} 760 1060 0 1 {name=l_MNGP2_w sig_type=std_logic lab=VSS}
T {holds GP low while GN is high: minimum} 780 1050 0 0 0.2 0.2 {}
T {GN = NOR(r, GP): down fast, up slow} 1400 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=MPGN1 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 0 {name=l_MPGN1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 730 0 0 {name=l_MPGN1_b sig_type=std_logic lab=gnu}
C {lab_pin.sym} 1420 700 0 0 {name=l_MPGN1_g sig_type=std_logic lab=r}
C {lab_pin.sym} 1460 700 0 1 {name=l_MPGN1_w sig_type=std_logic lab=VDD}
T {mirror of the GP side} 1480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 820 0 0 {name=MPGN2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 790 0 0 {name=l_MPGN2_t sig_type=std_logic lab=gnu}
C {lab_pin.sym} 1460 850 0 0 {name=l_MPGN2_b sig_type=std_logic lab=GN}
C {lab_pin.sym} 1420 820 0 0 {name=l_MPGN2_g sig_type=std_logic lab=GP}
C {lab_pin.sym} 1460 820 0 1 {name=l_MPGN2_w sig_type=std_logic lab=VDD}
T {} 1480 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 940 0 0 {name=MNGN1 W=1 L=0.18 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l_MNGN1_t sig_type=std_logic lab=GN}
C {lab_pin.sym} 1460 970 0 0 {name=l_MNGN1_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 940 0 0 {name=l_MNGN1_g sig_type=std_logic lab=r}
C {lab_pin.sym} 1460 940 0 1 {name=l_MNGN1_w sig_type=std_logic lab=VSS}
T {} 1480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1060 0 0 {name=MNGN2 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l_MNGN2_t sig_type=std_logic lab=GN}
C {lab_pin.sym} 1460 1090 0 0 {name=l_MNGN2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1060 0 0 {name=l_MNGN2_g sig_type=std_logic lab=GP}
C {lab_pin.sym} 1460 1060 0 1 {name=l_MNGN2_w sig_type=std_logic lab=VSS}
T {} 1480 1050 0 0 0.2 0.2 {}
C {capa.sym} 2200 760 0 0 {name=CWGP m=1 value=10f}
C {lab_pin.sym} 2200 730 0 0 {name=l_CWGP_p sig_type=std_logic lab=GP}
C {lab_pin.sym} 2200 790 0 0 {name=l_CWGP_m sig_type=std_logic lab=VSS}
C {capa.sym} 2500 760 0 0 {name=CWGN m=1 value=10f}
C {lab_pin.sym} 2500 730 0 0 {name=l_CWGN_p sig_type=std_logic lab=GN}
C {lab_pin.sym} 2500 790 0 0 {name=l_CWGN_m sig_type=std_logic lab=VSS}
T {estimated wire load: latch to the switch gates, ~100 um of metal1/2 at 0.1 fF/um, each output} 2200 680 0 0 0.2 0.2 {}
