* iref_mirror -- the bench reference: 1 uA sunk out of IREF through a kit NMOS mirror, 1:1
.subckt iref_mirror IREF VDD VSS
* ideal 1 uA into the diode
Iin VDD NG 1u
* diode and output alike, separate instances, W 8 L 8 um: Vdsat 0.09 to 0.11 V against the pin's
* 0.37 V at ss_cold; gm/Id near 17 /V; 64 um2 for a 1:1 error of about 1 % (sigma); output about
* 20 MOhm (5 % a volt), which a longer L barely raises
XMD NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMO IREF NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
* estimated wire load: ~500 um of metal2 from the reference to the pin
CW IREF VSS 50f
.ends iref_mirror
