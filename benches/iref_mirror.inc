* iref_mirror -- the bench reference: 1 uA sunk out of IREF through a kit NMOS mirror, 1:1
.subckt iref_mirror IREF VDD VSS toff=1 ton=2
* ideal 1 uA into the diode; off (0 A, 20 ns edges) from toff to ton, by default after any run
Iin VDD NG PWL(0 1u {toff} 1u {toff+20n} 0 {ton} 0 {ton+20n} 1u)
* diode and output alike, separate instances, W 8 L 8 um: Vdsat 0.09 to 0.11 V against the pin's
* 0.37 V at ss_cold; gm/Id near 17 /V; 64 um2 for a 1:1 error of about 1 % (sigma); output about
* 20 MOhm (5 % a volt), which a longer L barely raises
XMD NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMO IREF NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
* enable: off, a kit nfet holds the mirror's gate at VSS (a diode left to drift off would copy its
* weak-inversion discharge, a current falling as 1/t, into IREF); after the pair, which keeps its draws
Ven EN VSS PWL(0 0 {toff} 0 {toff+20n} {vdd} {ton} {vdd} {ton+20n} 0)
Ren EN ENR 1k
XMZ NG ENR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* estimated wire load: ~500 um of metal2 from the reference to the pin
CW IREF VSS 50f
.ends iref_mirror
