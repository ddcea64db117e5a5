* sfdr_tr -- the whole IP over one period of a coherent -1 dBFS tone (1024 samples, 51 cycles, 99.6 kHz at 2 MS/s): the continuous load voltage for tcl/spectrum.tcl
*
* As benches/tone.sp: decoder gate netlist, clock buffer, 20 latches, bias and array, clocked
* through the R3 frame into the mixer-input loads (cayda_load) behind 0 V ammeters. CLK, RST_N and
* CODE from bench sources with 0.2 ns edges behind 1 kOhm (stim_sfdr.inc: a pre-roll of the tone's
* last 16 codes, the 1024-code record, its first code once more); IREF from the bench reference;
* WOC through the substrate estimate. Saves only the two load voltages, every time point.
.include ../spice/cayda_top.spice
.include rsub_est.spice
.include stim_sfdr.inc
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
* 0 V ammeters in series with the loads; the pins OUTP, OUTN carry the load voltages
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VSS cayda_load
Xln LN VSS cayda_load

* TMAX 50 ns: the post integrates linearly between time points. Over a 128-sample record the
* SFDR read 57.74 / 57.69 / 57.63 dBc at 50 / 10 / 2 ns, for 77k / 89k / 148k iterations
.param tmax=50n
.tran 1n {tstop} 0 {tmax}
.control
set num_threads=1
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.dat v(outp) v(outn)
rusage all
.endc
.end
