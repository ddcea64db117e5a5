v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayda_src -- one unit current source of CAYDA: 125 nA = IREF/8 (256 of them make 32 uA)} -260 -200 0 0 0.3 0.3 {}
T {pfet_01v8 W=0.5 L=12 (6 um2):
- |Vov| = 0.28 V, |Vdsat| = 0.26 V at 125 nA, tt (|Vgs| 1.21 V): strong inversion, so
  the unit current follows VBP, not subthreshold exponentials
- sigma(I)/I = 1.25 to 1.59 % (4 mismatch seeds x 48 separate devices of
  this size at one gate voltage, tt, signoff sim --samples 4; schematic), under the 2 % budget;
  0.5 x 7.5 um (3.75 um2) gives 2.2 %, over it
- |Vds| = 0.50 V at ss_cold, full scale (op bench): |Vds| - |Vdsat| = 0.23 V,
  over the 0.1 V of the budget
- body = S (the unit well is tied to VDD with the source)
- junctions: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um)} 80 -120 0 0 0.2 0.2 {}
N 0 -90 0 -60 {lab=S}
N 0 -60 0 -30 {lab=S}
N 0 0 40 0 {lab=S}
N 40 0 40 -60 {lab=S}
N 40 -60 0 -60 {lab=S}
N 0 30 0 90 {lab=D}
N -80 0 -20 0 {lab=G}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=M1
L=12
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {iopin.sym} 0 -90 3 0 {name=p1 lab=S}
C {ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {iopin.sym} 0 90 1 0 {name=p3 lab=D}
