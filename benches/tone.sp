* tone -- 64 samples of a -1 dBFS, 3-cycle tone at 2 MS/s on the whole IP: power_uw here,
* error_lsb from tcl/post.tcl
* Inputs through 1 kOhm with 0.2 ns edges; WOC through the substrate estimate. 2 us lead-in with
* CLK running and RST_N low, from the operating point with the latches' .ic at code 128, so VBP
* starts at its DC value.
.include ../spice/cayda_top.spice
.include rsub_est.spice
.include stim_tone.inc
.include latch_ic.inc
.include iref_mirror.inc

Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
* its own supply keeps the mirror's 1 uA feed out of power_uw
Vsref VDDR 0 {vdd}
Xiref IREF VDDR VSS iref_mirror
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

.csparam vddv={vdd}
.tran 1n {tstop} 0 50n
.control
set num_threads=1
save i(vmp) i(vmn) v(xdut.vbp) i(vsup)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.dat i(vmp) i(vmn) v(xdut.vbp)
* power: all of VDD (WOC's path and IREF's 1 uA included), first judged edge to the end
let tj0 = tlead + tper
meas tran isup avg i(vsup) from=$&tj0 to=$&tstop
let pw = -isup * vddv * 1e6
echo "power_uw = $&pw"
* cost: iterations, time points, CPU time
rusage all
.endc
.end
