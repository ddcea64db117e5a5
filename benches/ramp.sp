* ramp -- all 256 codes on the whole IP at 2 MS/s: dnl_lsb, inl_lsb (tcl/post.tcl)
* Inputs through 1 kOhm with 0.2 ns edges; WOC through the substrate estimate. 2 us lead-in with
* CLK running and RST_N low, from the operating point with the latches' .ic at code 128, so VBP
* starts at its DC value.
.include ../spice/cayda_top.spice
.include rsub_est.spice
.include stim_ramp.inc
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

.tran 1n {tstop} 0 50n
.control
set num_threads=1
save i(vmp) i(vmn) v(xdut.vbp)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.dat i(vmp) i(vmn) v(xdut.vbp)
* cost: iterations, time points, CPU time
rusage all
.endc
.end
