* zout -- differential output impedance at 500 kHz, code 128: zdiff_mohm
* The whole IP at DC, RST_N low (register at code 128) and CLK high. Each output is held at its
* own mid-scale voltage (its current times a lone load's resistance at this corner), then .ac with
* +-0.5 V differential drive: zdiff = (vp - vn) / ((ip - in) / 2), WOC through the substrate estimate.
* Only the pins are read: extraction renames the array's inner nets. The latch .nodeset only
* guides the operating point; code 128 is checked at the pins, so a missed state fails the run.
.include ../spice/cayda_top.spice
.include rsub_est.spice
.include latch_ic.inc
* the clock gate's latch holds GATE = 1 (its inner nodes, the kit cell's names): with CLK high its
* state at DC is otherwise undefined, and at tt the operating point gave 65 units to OUTP
.nodeset v(xdut.xckb.a_477_413#)=0 v(xdut.xckb.a_627_153#)={vdd}
.include iref_mirror.inc

.param rsrc=1000
Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
Xiref IREF VDD VSS iref_mirror
Xsub WOC VDD rsub_est
* CLK high, RST_N low, CODE = 128, through the source resistance
VCLK CLK_src 0 {vdd}
RCLK CLK_src CLK {rsrc}
VRSTN RST_N_src 0 0
RRSTN RST_N_src RST_N {rsrc}
VC0 C_lo 0 0
VC7 CODE7_src 0 {vdd}
RC0 C_lo CODE0 {rsrc}
RC1 C_lo CODE1 {rsrc}
RC2 C_lo CODE2 {rsrc}
RC3 C_lo CODE3 {rsrc}
RC4 C_lo CODE4 {rsrc}
RC5 C_lo CODE5 {rsrc}
RC6 C_lo CODE6 {rsrc}
RC7 CODE7_src CODE7 {rsrc}
Xdut VDD VSS CLK RST_N PD TWOS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IREF OUTP OUTN WOC cayda_top
* active, offset binary: PD and TWOS low through the source resistance
Rpd PD VSS 1k
Rtw TWOS VSS 1k
* outputs held, 0 V ammeters into the pins
Vp OUTPS 0 dc 0.2 ac 0.5
Vap OUTPS OUTP 0
Vn OUTNS 0 dc 0.2 ac 0.5 180
Van OUTNS OUTN 0
* a lone load, for its resistance at this corner
Vrl RL 0 1
Xrl RL VSS cayda_load

.control
set num_threads=1
op
let rload = -1 / i(vrl)
let vmp = -i(vap) * rload
let vmn = -i(van) * rload
alter vp dc = vmp
alter vn dc = vmn
op
let vop = v(outp)
let von = v(outn)
let ip_ua = -i(vap) * 1e6
let in_ua = -i(van) * 1e6
* code 128 at the pins: I(OUTP) - I(OUTN) within 125 nA of zero, each side 16 uA within 8 %
let idiff_ua = ip_ua - in_ua
if ( abs(idiff_ua) gt 0.125 | ip_ua lt 14.72 | ip_ua gt 17.28 | in_ua lt 14.72 | in_ua gt 17.28 )
  echo "error: I(OUTP) = $&ip_ua uA and I(OUTN) = $&in_ua uA: the operating point is not code 128"
  quit 1
end
echo "vout_p_v = $&vop"
echo "vout_n_v = $&von"
echo "ip_ua = $&ip_ua"
echo "in_ua = $&in_ua"
ac lin 1 500k 500k
let id = (i(vap) - i(van)) / 2
let zd = mag(1 / id) / 1e6
echo "zdiff_mohm = $&zd"
* cost: iterations, time points, CPU time
rusage all
.endc
.end
