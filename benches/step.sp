* step -- full-scale steps 0 -> 255 -> 0 on the whole IP: settle_ns, ifs_ua; s_dip_mv for design
* (tcl/post.tcl)
* Inputs through 1 kOhm with 0.2 ns edges; WOC through the substrate estimate. 2 us lead-in with
* CLK running and RST_N low, from the operating point with the latches' .ic at code 128.
* v(outp), v(outn) are the load voltages (the 0 V ammeters add no drop). s0..s19 are labels in the
* drawn array's top cell, so they survive extraction.
.include ../spice/cayda_top.spice
.include rsub_est.spice
.include stim_step.inc
.include latch_ic.inc
.include iref_mirror.inc

Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
Xiref IREF VDD VSS iref_mirror
Xsub WOC VDD rsub_est
Xdut VDD VSS CLK RST_N PD TWOS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IREF OUTP OUTN WOC cayda_top
* active, offset binary: PD and TWOS low through the source resistance
Rpd PD VSS 1k
Rtw TWOS VSS 1k
* 0 V ammeters: i(vmp) is I(OUTP), i(vmn) is I(OUTN)
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VSS cayda_load
Xln LN VSS cayda_load

.tran 1n {tstop} 0 1n
* TMAX 1 ns: settle_ns interpolates the last crossing of a 1.6 mV band between time points;
* at TMAX 50 ns it reads about 20 ns short
.control
set num_threads=1
save i(vmp) i(vmn) v(outp) v(outn) v(xdut.vbp)
+ v(xdut.xarr.s0) v(xdut.xarr.s1) v(xdut.xarr.s2) v(xdut.xarr.s3) v(xdut.xarr.s4) v(xdut.xarr.s5) v(xdut.xarr.s6) v(xdut.xarr.s7) v(xdut.xarr.s8) v(xdut.xarr.s9) v(xdut.xarr.s10) v(xdut.xarr.s11) v(xdut.xarr.s12) v(xdut.xarr.s13) v(xdut.xarr.s14) v(xdut.xarr.s15) v(xdut.xarr.s16) v(xdut.xarr.s17) v(xdut.xarr.s18) v(xdut.xarr.s19)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.dat i(vmp) i(vmn) v(outp) v(outn) v(xdut.vbp)
+ v(xdut.xarr.s0) v(xdut.xarr.s1) v(xdut.xarr.s2) v(xdut.xarr.s3) v(xdut.xarr.s4) v(xdut.xarr.s5) v(xdut.xarr.s6) v(xdut.xarr.s7) v(xdut.xarr.s8) v(xdut.xarr.s9) v(xdut.xarr.s10) v(xdut.xarr.s11) v(xdut.xarr.s12) v(xdut.xarr.s13) v(xdut.xarr.s14) v(xdut.xarr.s15) v(xdut.xarr.s16) v(xdut.xarr.s17) v(xdut.xarr.s18) v(xdut.xarr.s19)
* cost: iterations, time points, CPU time
rusage all
.endc
.end
