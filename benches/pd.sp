* pd -- a power-down cycle of the whole IP: pd_ua, wake_us, pd_iref_on_ua (tcl/post_pd.tcl)
* TWOS high, CODE 0x7F (full scale), RST_N high; inputs through 1 kOhm with 0.25 ns edges; WOC
* through the substrate estimate. From the operating point with the latches' .ic at code 255; CLK
* low at 0, at 2 MS/s from its first rise at 250 ns (the register takes 255) to 2 us after PD
* falls, then held low. PD rises at tpd1 with the reference still on, the reference goes off (0 A)
* at troff, and PD falls at tpd0 with the reference back; 26 us after that.
.include ../spice/cayda_top.spice
.include rsub_est.spice
.include latch_ic_255.inc
.include iref_mirror.inc

.param rsrc=1k tper=500n tpd1=0.6u troff=2.6u tpd0=22.6u tstop={tpd0+26u}
.param nclk={floor((tpd0 + 1.5u) / tper) + 1}
.csparam tstop={tstop}

Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance, on its own supply; 1 uA but between troff and tpd0
Vsref VDDR 0 {vdd}
Xiref IREF VDDR VSS iref_mirror toff={troff} ton={tpd0}
* the IP's supply through a 0 V ammeter: i(vip) is I(VDD), WOC's path included
Vip VDD VDDI 0
Xsub WOC VDDI rsub_est
Xdut VDDI VSS CLK RST_N PD TWOS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IREF OUTP OUTN WOC cayda_top
* 0 V ammeters to the loads
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VSS cayda_load
Xln LN VSS cayda_load

* CLK: nclk periods from 250 ns, then low. With the code held, its edges move no settled level,
* and each period costs ~280 iterations
Vclk CLKS 0 PULSE(0 {vdd} {tper/2} 0.25n 0.25n {tper/2-0.25n} {tper} {nclk})
Rclk CLKS CLK {rsrc}
Rrst RST_N VDD {rsrc}
Vpd PDS 0 PWL(0 0 {tpd1} 0 {tpd1+0.25n} {vdd} {tpd0} {vdd} {tpd0+0.25n} 0)
Rpd PDS PD {rsrc}
* two's complement 0x7F
Rtw TWOS VDD {rsrc}
Rc0 CODE0 VDD {rsrc}
Rc1 CODE1 VDD {rsrc}
Rc2 CODE2 VDD {rsrc}
Rc3 CODE3 VDD {rsrc}
Rc4 CODE4 VDD {rsrc}
Rc5 CODE5 VDD {rsrc}
Rc6 CODE6 VDD {rsrc}
Rc7 CODE7 VSS {rsrc}

* TMAX 100 ns: wake_us interpolates the last exit from a 0.5 LSB band of an exponential of ~1.5 us
.tran 1n {tstop} 0 100n
.control
set num_threads=1
save i(vip) v(outp) v(outn) v(pd) i(vsref) v(xdut.vbp) v(xdut.vbk) v(xdut.clkb)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.dat i(vip) v(outp) v(outn) v(pd) i(vsref) v(xdut.vbp) v(xdut.vbk) v(xdut.clkb)
* cost: iterations, time points, CPU time
rusage all
.endc
.end
