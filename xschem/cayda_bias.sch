v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_bias -- wide-swing cascode bias, slaved to IREF (1 uA sunk by the bench out of pin IREF): VBP for the 256 unit gates, VBO for the output cascodes, VBK for the keep-alives; PD high turns all off} -900 -560 0 0 0.3 0.3 {}
T {No feedback amplifier, no self-biased loop: with IREF = 0 every branch is off,
and with IREF flowing the only state is the one below. Budget: 1 uA (VBO generator) + 1 uA (its sink's diode) besides IREF.} -900 -520 0 0 0.2 0.2 {}
C {xschem/cayda_src.sym} -800 -380 0 0 {name=XR1 }
C {lab_pin.sym} -800 -420 2 0 {name=l_XR1_0 lab=VDD}
C {lab_pin.sym} -840 -380 0 0 {name=l_XR1_1 lab=VBP}
C {lab_pin.sym} -800 -340 2 0 {name=l_XR1_2 lab=SR}
C {xschem/cayda_src.sym} -720 -380 0 0 {name=XR2 }
C {lab_pin.sym} -720 -420 2 0 {name=l_XR2_0 lab=VDD}
C {lab_pin.sym} -760 -380 0 0 {name=l_XR2_1 lab=VBP}
C {lab_pin.sym} -720 -340 2 0 {name=l_XR2_2 lab=SR}
C {xschem/cayda_src.sym} -640 -380 0 0 {name=XR3 }
C {lab_pin.sym} -640 -420 2 0 {name=l_XR3_0 lab=VDD}
C {lab_pin.sym} -680 -380 0 0 {name=l_XR3_1 lab=VBP}
C {lab_pin.sym} -640 -340 2 0 {name=l_XR3_2 lab=SR}
C {xschem/cayda_src.sym} -560 -380 0 0 {name=XR4 }
C {lab_pin.sym} -560 -420 2 0 {name=l_XR4_0 lab=VDD}
C {lab_pin.sym} -600 -380 0 0 {name=l_XR4_1 lab=VBP}
C {lab_pin.sym} -560 -340 2 0 {name=l_XR4_2 lab=SR}
C {xschem/cayda_src.sym} -480 -380 0 0 {name=XR5 }
C {lab_pin.sym} -480 -420 2 0 {name=l_XR5_0 lab=VDD}
C {lab_pin.sym} -520 -380 0 0 {name=l_XR5_1 lab=VBP}
C {lab_pin.sym} -480 -340 2 0 {name=l_XR5_2 lab=SR}
C {xschem/cayda_src.sym} -400 -380 0 0 {name=XR6 }
C {lab_pin.sym} -400 -420 2 0 {name=l_XR6_0 lab=VDD}
C {lab_pin.sym} -440 -380 0 0 {name=l_XR6_1 lab=VBP}
C {lab_pin.sym} -400 -340 2 0 {name=l_XR6_2 lab=SR}
C {xschem/cayda_src.sym} -320 -380 0 0 {name=XR7 }
C {lab_pin.sym} -320 -420 2 0 {name=l_XR7_0 lab=VDD}
C {lab_pin.sym} -360 -380 0 0 {name=l_XR7_1 lab=VBP}
C {lab_pin.sym} -320 -340 2 0 {name=l_XR7_2 lab=SR}
C {xschem/cayda_src.sym} -240 -380 0 0 {name=XR8 }
C {lab_pin.sym} -240 -420 2 0 {name=l_XR8_0 lab=VDD}
C {lab_pin.sym} -280 -380 0 0 {name=l_XR8_1 lab=VBP}
C {lab_pin.sym} -240 -340 2 0 {name=l_XR8_2 lab=SR}
T {XR1..XR8: the reference, 8 separate cayda_src units (8 x 125 nA = IREF): separate instances, so each has its own mismatch
draw like an array unit.} -900 -460 0 0 0.2 0.2 {}
C {xschem/cayda_steer.sym} -500 -200 0 0 {name=XRS N=8}
C {lab_pin.sym} -500 -260 2 0 {name=l_XRS_0 lab=SR}
C {lab_pin.sym} -580 -220 0 0 {name=l_XRS_1 lab=VSS}
C {lab_pin.sym} -580 -200 0 0 {name=l_XRS_2 lab=VDD}
C {lab_pin.sym} -580 -180 0 0 {name=l_XRS_3 lab=VBO}
C {lab_pin.sym} -540 -140 0 0 {name=l_XRS_4 lab=IREF}
C {lab_pin.sym} -460 -140 2 0 {name=l_XRS_5 lab=IREF}
C {lab_pin.sym} -420 -200 2 0 {name=l_XRS_6 lab=VDD}
C {lab_pin.sym} -420 -180 2 0 {name=l_XRS_7 lab=VBK}
C {lab_pin.sym} -420 -220 2 0 {name=l_XRS_8 lab=VDD}
T {XRS: replica of the steering cell, N = 8 (1 uA, the same current density as every array cell): GP at VSS holds its switch on,
GN at VDD the other off, cascode at VBO, its well W on VDD. The diode is taken at its drain (IREF = VBP), so the reference
units see the same switch drop and the same cascode source voltage as every array unit: they copy the array's |Vds|.} -900 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} -300 -200 0 0 {name=RD
W=0.5
L=5
model=res_generic_m1
mult=1
}
C {lab_pin.sym} -300 -230 2 0 {name=l_RD_1 lab=IREF}
C {lab_pin.sym} -300 -170 2 0 {name=l_RD_2 lab=VBP}
T {RD: the metal1 strap of the diode connection
(0.5 x 5 um, ~1 Ohm), kept as the kit's metal
resistor so that IREF and VBP stay two pins} -260 -230 0 0 0.15 0.15 {}
C {xschem/cayda_src.sym} 100 -380 0 0 {name=XB1 }
C {lab_pin.sym} 100 -420 2 0 {name=l_XB1_0 lab=VDD}
C {lab_pin.sym} 60 -380 0 0 {name=l_XB1_1 lab=VBP}
C {lab_pin.sym} 100 -340 2 0 {name=l_XB1_2 lab=NB}
C {xschem/cayda_src.sym} 180 -380 0 0 {name=XB2 }
C {lab_pin.sym} 180 -420 2 0 {name=l_XB2_0 lab=VDD}
C {lab_pin.sym} 140 -380 0 0 {name=l_XB2_1 lab=VBP}
C {lab_pin.sym} 180 -340 2 0 {name=l_XB2_2 lab=NB}
C {xschem/cayda_src.sym} 260 -380 0 0 {name=XB3 }
C {lab_pin.sym} 260 -420 2 0 {name=l_XB3_0 lab=VDD}
C {lab_pin.sym} 220 -380 0 0 {name=l_XB3_1 lab=VBP}
C {lab_pin.sym} 260 -340 2 0 {name=l_XB3_2 lab=NB}
C {xschem/cayda_src.sym} 340 -380 0 0 {name=XB4 }
C {lab_pin.sym} 340 -420 2 0 {name=l_XB4_0 lab=VDD}
C {lab_pin.sym} 300 -380 0 0 {name=l_XB4_1 lab=VBP}
C {lab_pin.sym} 340 -340 2 0 {name=l_XB4_2 lab=NB}
C {xschem/cayda_src.sym} 420 -380 0 0 {name=XB5 }
C {lab_pin.sym} 420 -420 2 0 {name=l_XB5_0 lab=VDD}
C {lab_pin.sym} 380 -380 0 0 {name=l_XB5_1 lab=VBP}
C {lab_pin.sym} 420 -340 2 0 {name=l_XB5_2 lab=NB}
C {xschem/cayda_src.sym} 500 -380 0 0 {name=XB6 }
C {lab_pin.sym} 500 -420 2 0 {name=l_XB6_0 lab=VDD}
C {lab_pin.sym} 460 -380 0 0 {name=l_XB6_1 lab=VBP}
C {lab_pin.sym} 500 -340 2 0 {name=l_XB6_2 lab=NB}
C {xschem/cayda_src.sym} 580 -380 0 0 {name=XB7 }
C {lab_pin.sym} 580 -420 2 0 {name=l_XB7_0 lab=VDD}
C {lab_pin.sym} 540 -380 0 0 {name=l_XB7_1 lab=VBP}
C {lab_pin.sym} 580 -340 2 0 {name=l_XB7_2 lab=NB}
C {xschem/cayda_src.sym} 660 -380 0 0 {name=XB8 }
C {lab_pin.sym} 660 -420 2 0 {name=l_XB8_0 lab=VDD}
C {lab_pin.sym} 620 -380 0 0 {name=l_XB8_1 lab=VBP}
C {lab_pin.sym} 660 -340 2 0 {name=l_XB8_2 lab=NB}
T {XB1..XB8: 8 more separate cayda_src units at VBP: a 1 uA copy of IREF for the VBO generator} 100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 2 0 {name=l_MN1_D lab=NB}
C {lab_pin.sym} 180 -200 0 0 {name=l_MN1_G lab=NB}
C {lab_pin.sym} 220 -170 2 0 {name=l_MN1_S lab=VSS}
C {lab_pin.sym} 220 -200 2 0 {name=l_MN1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN2
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -230 2 0 {name=l_MN2_D lab=VBO}
C {lab_pin.sym} 480 -200 0 0 {name=l_MN2_G lab=NB}
C {lab_pin.sym} 520 -170 2 0 {name=l_MN2_S lab=VSS}
C {lab_pin.sym} 520 -200 2 0 {name=l_MN2_B lab=VSS}
T {MN1, MN2: nfet_01v8 W = 1 um, L = 4 um, a 1:1 mirror that sinks the 1 uA of XB1..XB8
out of VBO. |Vds| of MN2 = VBO >= 0.45 V at ss_cold, over its Vdsat (~0.1 V).} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MV
L=4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 30 2 0 {name=l_MV_D lab=VBO}
C {lab_pin.sym} 480 0 0 0 {name=l_MV_G lab=VBO}
C {lab_pin.sym} 520 -30 2 0 {name=l_MV_S lab=VSV}
C {lab_pin.sym} 520 0 2 0 {name=l_MV_B lab=VDD}
T {MV: the VBO diode, pfet_01v8_lvt W = 0.42 um, L = 4 um at 1 uA, from VDD: VBO = VDD - |Vgs(MV)|.
A long, narrow lvt device runs at a large overdrive, so |Vgs(MV)| - |Vgs(cascode)| = |Vds| of the units + switch drop:
0.54 V tt, 0.50 V ss_cold, 0.61 V ff_hot (op bench), inside the window that keeps every unit saturated
(>= |Vdsat| + 0.1 V, ~0.37 V) and the replica cascode saturated (its margin 0.42 V at ff_hot, the least).
Why from VDD, not a diode stack from VSS: VBO must follow VDD. A stack from VSS is highest at ss_cold
and lowest at ff_hot, the reverse of what is needed (needed VBO: <= 0.59 V ss_cold, >= 0.69 V ff_hot for
the replica cascode to stay saturated), so no stack serves all three corners.} 560 40 0 0 0.2 0.2 {}
C {capa.sym} -700 100 0 0 {name=CWP
m=1
value=20f
}
C {lab_pin.sym} -700 70 2 0 {name=l_CWP_1 lab=VBP}
C {lab_pin.sym} -700 130 2 0 {name=l_CWP_2 lab=VSS}
C {capa.sym} -500 100 0 0 {name=CWO
m=1
value=20f
}
C {lab_pin.sym} -500 70 2 0 {name=l_CWO_1 lab=VBO}
C {lab_pin.sym} -500 130 2 0 {name=l_CWO_2 lab=VSS}
C {capa.sym} -300 100 0 0 {name=CWSR
m=1
value=8f
}
C {lab_pin.sym} -300 70 2 0 {name=l_CWSR_1 lab=SR}
C {lab_pin.sym} -300 130 2 0 {name=l_CWSR_2 lab=VSS}
C {capa.sym} -100 100 0 0 {name=CWIR
m=1
value=2f
}
C {lab_pin.sym} -100 70 2 0 {name=l_CWIR_1 lab=IREF}
C {lab_pin.sym} -100 130 2 0 {name=l_CWIR_2 lab=VSS}
T {CWSR, CWIR: estimated wire loads of the replica XRS, which is not drawn: its S net runs ~10 um of
metal per unit to its 8 reference units (N x 1 fF = 8 fF at 0.1 fF/um), and each cascode drain
~10 um to the diode strap (1 fF each, 2 fF on IREF).} -360 150 0 0 0.15 0.15 {}
T {CWP, CWO, CWK: estimated wire load, 20 fF each:
~200 um of metal2 from the bias to the array at 0.1 fF/um} -760 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MN3A
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -230 2 0 {name=l_MN3A_D lab=VBK}
C {lab_pin.sym} 780 -200 0 0 {name=l_MN3A_G lab=NB}
C {lab_pin.sym} 820 -170 2 0 {name=l_MN3A_S lab=K1}
C {lab_pin.sym} 820 -200 2 0 {name=l_MN3A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN3B
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -230 2 0 {name=l_MN3B_D lab=K1}
C {lab_pin.sym} 880 -200 0 0 {name=l_MN3B_G lab=NB}
C {lab_pin.sym} 920 -170 2 0 {name=l_MN3B_S lab=K2}
C {lab_pin.sym} 920 -200 2 0 {name=l_MN3B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN3C
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 2 0 {name=l_MN3C_D lab=K2}
C {lab_pin.sym} 980 -200 0 0 {name=l_MN3C_G lab=NB}
C {lab_pin.sym} 1020 -170 2 0 {name=l_MN3C_S lab=K3}
C {lab_pin.sym} 1020 -200 2 0 {name=l_MN3C_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MN3D
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -230 2 0 {name=l_MN3D_D lab=K3}
C {lab_pin.sym} 1080 -200 0 0 {name=l_MN3D_G lab=NB}
C {lab_pin.sym} 1120 -170 2 0 {name=l_MN3D_S lab=VSS}
C {lab_pin.sym} 1120 -200 2 0 {name=l_MN3D_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MK1
L=2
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
C {lab_pin.sym} 820 30 2 0 {name=l_MK1_D lab=VBK}
C {lab_pin.sym} 780 0 0 0 {name=l_MK1_G lab=VBK}
C {lab_pin.sym} 820 -30 2 0 {name=l_MK1_S lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l_MK1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MK2
L=2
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
C {lab_pin.sym} 920 30 2 0 {name=l_MK2_D lab=VBK}
C {lab_pin.sym} 880 0 0 0 {name=l_MK2_G lab=VBK}
C {lab_pin.sym} 920 -30 2 0 {name=l_MK2_S lab=VDD}
C {lab_pin.sym} 920 0 2 0 {name=l_MK2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MK3
L=2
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
C {lab_pin.sym} 1020 30 2 0 {name=l_MK3_D lab=VBK}
C {lab_pin.sym} 980 0 0 0 {name=l_MK3_G lab=VBK}
C {lab_pin.sym} 1020 -30 2 0 {name=l_MK3_S lab=VDD}
C {lab_pin.sym} 1020 0 2 0 {name=l_MK3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MK4
L=2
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
C {lab_pin.sym} 1120 30 2 0 {name=l_MK4_D lab=VBK}
C {lab_pin.sym} 1080 0 0 0 {name=l_MK4_G lab=VBK}
C {lab_pin.sym} 1120 -30 2 0 {name=l_MK4_S lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=l_MK4_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MK5
L=2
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
C {lab_pin.sym} 1220 30 2 0 {name=l_MK5_D lab=VBK}
C {lab_pin.sym} 1180 0 0 0 {name=l_MK5_G lab=VBK}
C {lab_pin.sym} 1220 -30 2 0 {name=l_MK5_S lab=VDD}
C {lab_pin.sym} 1220 0 2 0 {name=l_MK5_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MK6
L=2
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
C {lab_pin.sym} 1320 30 2 0 {name=l_MK6_D lab=VBK}
C {lab_pin.sym} 1280 0 0 0 {name=l_MK6_G lab=VBK}
C {lab_pin.sym} 1320 -30 2 0 {name=l_MK6_S lab=VDD}
C {lab_pin.sym} 1320 0 2 0 {name=l_MK6_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MK7
L=2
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
C {lab_pin.sym} 1420 30 2 0 {name=l_MK7_D lab=VBK}
C {lab_pin.sym} 1380 0 0 0 {name=l_MK7_G lab=VBK}
C {lab_pin.sym} 1420 -30 2 0 {name=l_MK7_S lab=VDD}
C {lab_pin.sym} 1420 0 2 0 {name=l_MK7_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MK8
L=2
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
C {lab_pin.sym} 1520 30 2 0 {name=l_MK8_D lab=VBK}
C {lab_pin.sym} 1480 0 0 0 {name=l_MK8_G lab=VBK}
C {lab_pin.sym} 1520 -30 2 0 {name=l_MK8_S lab=VDD}
C {lab_pin.sym} 1520 0 2 0 {name=l_MK8_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MK9
L=2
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
C {lab_pin.sym} 1620 30 2 0 {name=l_MK9_D lab=VBK}
C {lab_pin.sym} 1580 0 0 0 {name=l_MK9_G lab=VBK}
C {lab_pin.sym} 1620 -30 2 0 {name=l_MK9_S lab=VDD}
C {lab_pin.sym} 1620 0 2 0 {name=l_MK9_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MK10
L=2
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
C {lab_pin.sym} 1720 30 2 0 {name=l_MK10_D lab=VBK}
C {lab_pin.sym} 1680 0 0 0 {name=l_MK10_G lab=VBK}
C {lab_pin.sym} 1720 -30 2 0 {name=l_MK10_S lab=VDD}
C {lab_pin.sym} 1720 0 2 0 {name=l_MK10_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MK11
L=2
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
C {lab_pin.sym} 820 180 2 0 {name=l_MK11_D lab=VBK}
C {lab_pin.sym} 780 150 0 0 {name=l_MK11_G lab=VBK}
C {lab_pin.sym} 820 120 2 0 {name=l_MK11_S lab=VDD}
C {lab_pin.sym} 820 150 2 0 {name=l_MK11_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MK12
L=2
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
C {lab_pin.sym} 920 180 2 0 {name=l_MK12_D lab=VBK}
C {lab_pin.sym} 880 150 0 0 {name=l_MK12_G lab=VBK}
C {lab_pin.sym} 920 120 2 0 {name=l_MK12_S lab=VDD}
C {lab_pin.sym} 920 150 2 0 {name=l_MK12_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MK13
L=2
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
C {lab_pin.sym} 1020 180 2 0 {name=l_MK13_D lab=VBK}
C {lab_pin.sym} 980 150 0 0 {name=l_MK13_G lab=VBK}
C {lab_pin.sym} 1020 120 2 0 {name=l_MK13_S lab=VDD}
C {lab_pin.sym} 1020 150 2 0 {name=l_MK13_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MK14
L=2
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
C {lab_pin.sym} 1120 180 2 0 {name=l_MK14_D lab=VBK}
C {lab_pin.sym} 1080 150 0 0 {name=l_MK14_G lab=VBK}
C {lab_pin.sym} 1120 120 2 0 {name=l_MK14_S lab=VDD}
C {lab_pin.sym} 1120 150 2 0 {name=l_MK14_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MK15
L=2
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
C {lab_pin.sym} 1220 180 2 0 {name=l_MK15_D lab=VBK}
C {lab_pin.sym} 1180 150 0 0 {name=l_MK15_G lab=VBK}
C {lab_pin.sym} 1220 120 2 0 {name=l_MK15_S lab=VDD}
C {lab_pin.sym} 1220 150 2 0 {name=l_MK15_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=MK16
L=2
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
C {lab_pin.sym} 1320 180 2 0 {name=l_MK16_D lab=VBK}
C {lab_pin.sym} 1280 150 0 0 {name=l_MK16_G lab=VBK}
C {lab_pin.sym} 1320 120 2 0 {name=l_MK16_S lab=VDD}
C {lab_pin.sym} 1320 150 2 0 {name=l_MK16_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=MK17
L=2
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
C {lab_pin.sym} 1420 180 2 0 {name=l_MK17_D lab=VBK}
C {lab_pin.sym} 1380 150 0 0 {name=l_MK17_G lab=VBK}
C {lab_pin.sym} 1420 120 2 0 {name=l_MK17_S lab=VDD}
C {lab_pin.sym} 1420 150 2 0 {name=l_MK17_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MK18
L=2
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
C {lab_pin.sym} 1520 180 2 0 {name=l_MK18_D lab=VBK}
C {lab_pin.sym} 1480 150 0 0 {name=l_MK18_G lab=VBK}
C {lab_pin.sym} 1520 120 2 0 {name=l_MK18_S lab=VDD}
C {lab_pin.sym} 1520 150 2 0 {name=l_MK18_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MK19
L=2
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
C {lab_pin.sym} 1620 180 2 0 {name=l_MK19_D lab=VBK}
C {lab_pin.sym} 1580 150 0 0 {name=l_MK19_G lab=VBK}
C {lab_pin.sym} 1620 120 2 0 {name=l_MK19_S lab=VDD}
C {lab_pin.sym} 1620 150 2 0 {name=l_MK19_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=MK20
L=2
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
C {lab_pin.sym} 1720 180 2 0 {name=l_MK20_D lab=VBK}
C {lab_pin.sym} 1680 150 0 0 {name=l_MK20_G lab=VBK}
C {lab_pin.sym} 1720 120 2 0 {name=l_MK20_S lab=VDD}
C {lab_pin.sym} 1720 150 2 0 {name=l_MK20_B lab=VDD}
T {MN3A..MN3D, MK1..MK20: keep-alive bias VBK. MN3A..D, four nfet_01v8 W = 0.42 L = 4 in series, sink
~100 nA (MN1's 1 uA by W/L). A single W 0.42 L 20 device gave a false operating point at ss_cold (VBK at
0.07 V, 15 uA through it): the kit's long narrow bin. MK1..MK20 are twenty copies of the steering cell's
keep-alive device (pfet_01v8 W = 0.42 L = 2, separate: a wide diode would not match, narrow pfets conduct
more per um in weak inversion), so each keep-alive carries ~5 nA, 40 of them ~0.2 uA: what the outputs
can take before the keep-alives' common-mode current costs the tone's error a full LSB.} 760 60 0 0 0.2 0.2 {}
C {capa.sym} 100 100 0 0 {name=CWK
m=1
value=20f
}
C {lab_pin.sym} 100 70 2 0 {name=l_CWK_1 lab=VBK}
C {lab_pin.sym} 100 130 2 0 {name=l_CWK_2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=l_CK_p lab=VBK}
C {lab_pin.sym} 1500 30 2 0 {name=l_CK_m lab=VDD}
T {CK: cap_mim_m3_1 10 x 10 um (0.2 pF) from VBK to VDD, the keep-alives' source: holds VBK against
the kicks of 40 keep-alive gates through their Cgd at every switch event (VBK's own conductance is
twenty weak-inversion diodes, ~6 uS). Without it the latch bench stopped at a CLK fall at ss_cold
("timestep too small, trouble with node vbk").} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 400 0 0 {name=MPDI
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -680 430 2 0 {name=l_MPDI_D lab=PDN}
C {lab_pin.sym} -720 400 0 0 {name=l_MPDI_G lab=PD}
C {lab_pin.sym} -680 370 2 0 {name=l_MPDI_S lab=VDD}
C {lab_pin.sym} -680 400 2 0 {name=l_MPDI_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 480 0 0 {name=MNDI
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -680 450 2 0 {name=l_MNDI_D lab=PDN}
C {lab_pin.sym} -720 480 0 0 {name=l_MNDI_G lab=PD}
C {lab_pin.sym} -680 510 2 0 {name=l_MNDI_S lab=VSS}
C {lab_pin.sym} -680 480 2 0 {name=l_MNDI_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 400 0 0 {name=MPU
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -480 430 2 0 {name=l_MPU_D lab=VBP}
C {lab_pin.sym} -520 400 0 0 {name=l_MPU_G lab=PDN}
C {lab_pin.sym} -480 370 2 0 {name=l_MPU_S lab=VDD}
C {lab_pin.sym} -480 400 2 0 {name=l_MPU_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MPUK
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 430 2 0 {name=l_MPUK_D lab=VBK}
C {lab_pin.sym} -420 400 0 0 {name=l_MPUK_G lab=PDN}
C {lab_pin.sym} -380 370 2 0 {name=l_MPUK_S lab=VDD}
C {lab_pin.sym} -380 400 2 0 {name=l_MPUK_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=MNPO
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 450 2 0 {name=l_MNPO_D lab=VBO}
C {lab_pin.sym} -220 480 0 0 {name=l_MNPO_G lab=PD}
C {lab_pin.sym} -180 510 2 0 {name=l_MNPO_S lab=VSS}
C {lab_pin.sym} -180 480 2 0 {name=l_MNPO_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPSV
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -70 2 0 {name=l_MPSV_D lab=VSV}
C {lab_pin.sym} 480 -100 0 0 {name=l_MPSV_G lab=PD}
C {lab_pin.sym} 520 -130 2 0 {name=l_MPSV_S lab=VDD}
C {lab_pin.sym} 520 -100 2 0 {name=l_MPSV_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 480 0 0 {name=MNPD
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 450 2 0 {name=l_MNPD_D lab=NB}
C {lab_pin.sym} -120 480 0 0 {name=l_MNPD_G lab=PD}
C {lab_pin.sym} -80 510 2 0 {name=l_MNPD_S lab=VSS}
C {lab_pin.sym} -80 480 2 0 {name=l_MNPD_B lab=VSS}
C {capa.sym} -300 420 0 0 {name=CWPD
m=1
value=2f
}
C {lab_pin.sym} -300 390 2 0 {name=l_CWPD_1 lab=PDN}
C {lab_pin.sym} -300 450 2 0 {name=l_CWPD_2 lab=VSS}
T {Power-down: MPDI/MNDI invert PD. With PD high MPU holds VBP at VDD, so every unit source is off at its
gate whatever IREF does; MPUK holds VBK at VDD (keep-alives off); MNPD holds NB at VSS (nfet mirror off).
MPSV opens the VBO diode MV and MNPO takes VBO to VSS: every cascode, the replica's too, conducts from the
first instant of the wake, so the reference's 1 uA reaches IREF through the replica at once. With VBO
pulled to VDD instead the replica cascode stayed off while VBO came down, VBP fell below its final value
and the output overshot full scale by 28 % (tt) and 41 % (ss_cold). A diode node left to drift off
discharges in weak inversion, a current falling as 1/t. MPSV W 1 L 0.5: about 10 mV in MV's source (ff_hot).
Pull-ups pfet_01v8 W 0.42 L 1: 7 fA off at ff_hot against 78 pA for 0.01 LSB of gain (a W 1 L 0.15
leaks 10 nA there, 1.3 LSB); on, ~20 uA. Inverter at L 0.5 for low leakage; speed is not needed.
CWPD: estimated wire load, ~20 um of metal1.} -900 520 0 0 0.2 0.2 {}
C {iopin.sym} -900 250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 290 0 0 {name=p3 lab=IREF}
C {ipin.sym} -900 370 0 0 {name=p7 lab=PD}
C {opin.sym} -900 310 0 0 {name=p4 lab=VBP}
C {opin.sym} -900 330 0 0 {name=p5 lab=VBO}
C {opin.sym} -900 350 0 0 {name=p6 lab=VBK}
