* cell_y22 -- one N = 16 steering cell's output admittance, term by term
* OUTP, the on side, driven with AC on 0.2 V (16 uA x 12.5 kOhm); OUTN held at 0.2 V. Ammeters:
*   i(vad)  into the drain      Y22 = Gds + w^2 Rsub Cjdb^2/(1+D^2) + jw (Cgd + Cjdb/(1+D^2) + Cother)
*   i(vavb) out of the VBO pin  Cgd
*   i(vaw)  out of the W pin    Cjdb through the Rsub estimate (NCELL = 1), D = w Rsub Cjdb
* The bias is 0.2 to 0.4 MOhm, not an AC ground: each branch is fitted against its own terminal
* voltage. cell_y22.dat (wr_vecnames; tcl/fit_y22.tcl finds columns by name): frequency, re and im
* of yd yg yw vg vw vcs, per volt of drive.
* Prints at 500 kHz (schematic, Rsub estimated):
*   y22_re_ns, y22_im_ff   Re Y22 in nS, Im Y22 / w in fF
*   gds_500k_ns            Re Y22 less the Rsub term
*   cgd_500k_ff            Im i(vavb) / w
*   rsub_est_kohm          the estimate, from a lone copy
*   cjdb_500k_ff           Im i(vaw) / w x (1 + D^2)
*   rsub_term_ns           w^2 Rsub Cjdb^2 / (1 + D^2): D ~ 3e-6, far too small to read from Re i(vaw)
*   iw_re_ns               Re i(vaw): impact ionisation and body gm, not Rsub; no fit may read it as Rsub
*   cother_500k_ff         y22_im_ff - cgd_500k_ff - Cjdb/(1+D^2): drain wire and the source node
.include rsub_est.spice

.param rsrc=1k vmid=0.2
Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference: 1 uA, 100 MOhm || 1 pF
Iref IREFB VSS 1u
Rref IREFB VSS 100meg
Cref IREFB VSS 1p
Vai IREF IREFB 0
Xbias VDD VSS IREF VBP VBO cayda_bias
* 16 separate units, as in a unary cell
Xu1 VDD VBP S cayda_src
Xu2 VDD VBP S cayda_src
Xu3 VDD VBP S cayda_src
Xu4 VDD VBP S cayda_src
Xu5 VDD VBP S cayda_src
Xu6 VDD VBP S cayda_src
Xu7 VDD VBP S cayda_src
Xu8 VDD VBP S cayda_src
Xu9 VDD VBP S cayda_src
Xu10 VDD VBP S cayda_src
Xu11 VDD VBP S cayda_src
Xu12 VDD VBP S cayda_src
Xu13 VDD VBP S cayda_src
Xu14 VDD VBP S cayda_src
Xu15 VDD VBP S cayda_src
Xu16 VDD VBP S cayda_src
* on to OUTP
Xc S GP GN VBOC OUTP OUTN WC cayda_steer N=16
* estimated wire loads of the undrawn lone cell: 16 x 1 fF of S wire, 1 fF on each drain
CWS S 0 16f
CWP OUTP 0 1f
CWN OUTN 0 1f
Rgp GP VSS {rsrc}
Rgn GN VDD {rsrc}
* positive out of the cell's VBO pin
Vavb VBOC VBO 0
* positive out of the cell's W pin
Vaw WC WS 0
Xsub WS VDD rsub_est NCELL=1
* drains: 0 V ammeters in
Vd DP 0 dc {vmid} ac 1
Vad DP OUTP 0
Vn DN 0 dc {vmid}
Van DN OUTN 0
* lone copy of the Rsub estimate, to read its value
Vrs RSP 0 dc 0 ac 1
Xrs RSP 0 rsub_est NCELL=1

.control
set num_threads=1
save i(vad) i(vavb) i(vaw) i(van) i(vrs) v(vbo) v(s) v(vboc) v(wc) v(xc.cp)
op
let idc_ua = i(vad) * -1e6
let vbo_v = v(vbo)
let vs_v = v(s)
echo "idc_ua = $&idc_ua"
echo "vbo_v = $&vbo_v"
echo "vs_v = $&vs_v"
ac dec 10 10k 100meg
let yd = i(vad)
let yg = i(vavb)
let yw = i(vaw)
let vg = v(vboc)
let vw = v(wc)
let vcs = v(xc.cp)
set wr_vecnames
option numdgt=10
wrdata cell_y22.dat yd yg yw vg vw vcs
ac lin 1 500k 500k
let w = 2 * pi * real(frequency)
let y22_re_ns = real(i(vad)) * 1e9
let y22_im_ff = imag(i(vad)) / w * 1e15
let cgd_500k_ff = imag(i(vavb)) / w * 1e15
let rsub = -1 / real(i(vrs))
let rsub_est_kohm = rsub / 1e3
let cj0 = imag(i(vaw)) / w
let dd = w * rsub * cj0
let cjdb = cj0 * (1 + dd * dd)
let cjdb_500k_ff = cjdb * 1e15
let rsub_term_ns = w * w * rsub * cjdb * cjdb / (1 + dd * dd) * 1e9
let iw_re_ns = real(i(vaw)) * 1e9
let cother_500k_ff = y22_im_ff - cgd_500k_ff - cj0 * 1e15
let gds_500k_ns = y22_re_ns - rsub_term_ns
let d_sub = dd
* a missing point or a zero current is an error
let ok = (w gt 0) and (abs(i(vad)) gt 0) and (abs(i(vavb)) gt 0) and (abs(i(vaw)) gt 0) and (rsub gt 0)
if ok = 0
  echo "error: cell_y22: a probe current is missing at 500 kHz"
  quit 1
end
echo "y22_re_ns = $&y22_re_ns"
echo "y22_im_ff = $&y22_im_ff"
echo "gds_500k_ns = $&gds_500k_ns"
echo "cgd_500k_ff = $&cgd_500k_ff"
echo "cjdb_500k_ff = $&cjdb_500k_ff"
echo "rsub_est_kohm = $&rsub_est_kohm"
echo "rsub_term_ns = $&rsub_term_ns"
echo "d_sub = $&d_sub"
echo "iw_re_ns = $&iw_re_ns"
echo "cother_500k_ff = $&cother_500k_ff"
* cost: iterations, time points, CPU time
rusage all
.endc
.end
