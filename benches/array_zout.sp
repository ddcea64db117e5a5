* array_zout -- the drawn array alone: differential output impedance at 500 kHz, code 128: zdiff_mohm
*
* cayda_array (extracted once drawn; spice/cayda_array.spice is its schematic) with nothing of the
* IP around it but what sets its operating point, for the locked array_zout row:
* - its 40 switch gates held at mid-scale code 128 by bench sources through the benches' 1 kOhm
*   source impedance: unary cells 0..7 to OUTP, 8..14 to OUTN, binary cells 15..18 (code bits
*   0..3, all 0) to OUTN, cell 19 (the always-on unit) to OUTN. GP low steers a cell to OUTP,
*   GN low to OUTN; the other gate of the pair is held at VDD;
* - VBP and VBO from cayda_bias at this corner, on the bench reference of the other decks
*   (1 uA with 100 MOhm || 1 pF of its own);
* - WOC, the output cascodes' well, to VDD through the substrate estimate benches/rsub_est.spice
*   (an estimate, not extracted); VSS, the drawn array's p-substrate taps, to the bench's ground;
* - both outputs held by bench sources at their mid-scale voltages, found first from the load at
*   this corner as benches/zout.sp does (a lone cayda_load under 1 V gives its resistance R; each
*   side's voltage is its own current at code 128 times R), then .ac at 500 kHz with +-0.5 V of
*   differential drive.
* zdiff = (vp - vn) / ((ip - in) / 2), ip and in the currents into OUTP and OUTN, read at the
* array's pins through the bench's 0 V ammeters: no inner net of the array is probed.
.include ../spice/cayda_array.spice
.include rsub_est.spice
* the bias and the load around the array: schematic blocks of the IP, read as bench fixtures
* (plain subcircuits that mk/analog.mk makes from their xschem netlists), not cells of the drawn
* array's configuration, which judges the array alone
.include ../build/fixtures/cayda_bias.spice
.include ../build/fixtures/cayda_load.spice

.param rsrc=1000
Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference and the bias block
Iref IREF VSS 1u
Rref IREF VSS 100meg
Cref IREF VSS 1p
Xbias VDD VSS IREF VBP VBO cayda_bias
Xsub WOC VDD rsub_est

* gates at code 128 through the bench's source impedance: on = 0 V, off = VDD
VGLO GLO 0 0
VGHI GHI 0 {vdd}
* cells 0..7 steer to OUTP: GP low, GN high
RGP0 GLO GP0 {rsrc}
RGN0 GHI GN0 {rsrc}
RGP1 GLO GP1 {rsrc}
RGN1 GHI GN1 {rsrc}
RGP2 GLO GP2 {rsrc}
RGN2 GHI GN2 {rsrc}
RGP3 GLO GP3 {rsrc}
RGN3 GHI GN3 {rsrc}
RGP4 GLO GP4 {rsrc}
RGN4 GHI GN4 {rsrc}
RGP5 GLO GP5 {rsrc}
RGN5 GHI GN5 {rsrc}
RGP6 GLO GP6 {rsrc}
RGN6 GHI GN6 {rsrc}
RGP7 GLO GP7 {rsrc}
RGN7 GHI GN7 {rsrc}
* cells 8..14 (unary), 15..18 (binary, code bits 0..3 = 0) and 19 (always on) steer to OUTN
RGP8 GHI GP8 {rsrc}
RGN8 GLO GN8 {rsrc}
RGP9 GHI GP9 {rsrc}
RGN9 GLO GN9 {rsrc}
RGP10 GHI GP10 {rsrc}
RGN10 GLO GN10 {rsrc}
RGP11 GHI GP11 {rsrc}
RGN11 GLO GN11 {rsrc}
RGP12 GHI GP12 {rsrc}
RGN12 GLO GN12 {rsrc}
RGP13 GHI GP13 {rsrc}
RGN13 GLO GN13 {rsrc}
RGP14 GHI GP14 {rsrc}
RGN14 GLO GN14 {rsrc}
RGP15 GHI GP15 {rsrc}
RGN15 GLO GN15 {rsrc}
RGP16 GHI GP16 {rsrc}
RGN16 GLO GN16 {rsrc}
RGP17 GHI GP17 {rsrc}
RGN17 GLO GN17 {rsrc}
RGP18 GHI GP18 {rsrc}
RGN18 GLO GN18 {rsrc}
RGP19 GHI GP19 {rsrc}
RGN19 GLO GN19 {rsrc}

* the array, in its port order: VDD VSS VBP VBO GP0..GP19 GN0..GN19 OUTP OUTN WOC
Xarr VDD VSS VBP VBO GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 OUTP OUTN WOC cayda_array

* outputs held by the bench, 0 V ammeters into the array's pins
Vp OUTPS 0 dc 0.2 ac 0.5
Vap OUTPS OUTP 0
Vn OUTNS 0 dc 0.2 ac 0.5 180
Van OUTNS OUTN 0
* the load at this corner, alone, to find the mid-scale voltage
Vrl RL 0 1
Xrl RL VSS cayda_load

.control
set num_threads=1
op
let rload = -1 / i(vrl)
let ipdc = -i(vap)
let indc = -i(van)
let vmp = ipdc * rload
let vmn = indc * rload
alter vp dc = vmp
alter vn dc = vmn
op
let vop = v(outp)
let von = v(outn)
let ip_ua = -i(vap) * 1e6
let in_ua = -i(van) * 1e6
* code 128 at the pins: 128 units a side (cell 19's unit on OUTN), so I(OUTP) - I(OUTN) is within
* half a code step (125 nA) of zero, and each side is 16 uA within the full-scale tolerance of 8 %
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
* ngspice's own counts (iterations, time points accepted and rejected, analysis CPU time): the bench's cost
rusage all
.endc
.end
