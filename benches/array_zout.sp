* array_zout -- the drawn array alone: differential output impedance at 500 kHz, code 128: zdiff_mohm
* Gates held at code 128 through 1 kOhm, VBP and VBO from the bias at this corner, WOC through the
* substrate estimate. Each output is held at its own mid-scale voltage (its current times a lone
* load's resistance), then .ac with +-0.5 V differential drive: zdiff = (vp - vn) / ((ip - in) / 2).
* Only the pins are read: extraction renames the array's inner nets.
.include ../spice/cayda_array.spice
.include rsub_est.spice
* bias and load: schematic bench fixtures, not cells of the array's configuration
.include ../build/fixtures/cayda_bias.spice
.include ../build/fixtures/cayda_load.spice
.include iref_mirror.inc

.param rsrc=1000
Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
Xiref IREF VDD VSS iref_mirror
* bias
Xbias VDD VSS IREF PD VBP VBO VBK cayda_bias
Rpd PD VSS 1k  $ active
Xsub WOC VDD rsub_est

* gates at code 128: on = 0 V, off = VDD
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
* cells 8..19 steer to OUTN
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

* VSS: the drawn array's substrate taps
Xarr VDD VSS VBP VBO VBK GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 OUTP OUTN WOC cayda_array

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
