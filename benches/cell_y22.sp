* cell_y22 -- one N = 16 steering cell's output admittance, term by term (the review's R6 and D3)
*
* One cayda_steer N = 16 on its 16 separate cayda_src units, biased by cayda_bias from the bench
* reference (1 uA sunk out of IREF, 100 MOhm || 1 pF). The conducting side's drain (OUTP; GP held
* low through the bench's source resistance) is driven by an AC voltage source at its mid-scale DC
* voltage, 0.2 V (16 uA x 12.5 kOhm); the other side's drain (OUTN) is held at 0.2 V by a source too.
* Three currents, each through its own 0 V ammeter:
*   i(vad)  into the driven drain                      -> Y22 = Gds + w^2 Rsub Cjdb^2/(1+D^2)
*                                                               + jw (Cgd + Cjdb/(1+D^2) + Cother)
*   i(vavb) out of the cell's VBO pin into the bias    -> Cgd (the driven cascode's gate-drain C)
*   i(vaw)  out of the cell's W pin through the Rsub   -> Cjdb with Rsub, D = w Rsub Cjdb
*           ESTIMATE benches/rsub_est.spice (one cell: NCELL = 1)
* and the terminal voltages each branch is fitted against (the design review, D3): v(VBOC), the
* cell's VBO pin (the bias is about 0.2 to 0.4 MOhm, not an AC ground), v(WC), its W pin (Rsub =
* v(WC) / i(vaw)), and v(xc.cp), the driven cascode's source inside the cell.
* .ac 10 kHz to 100 MHz, 10 points a decade, written by wrdata to cell_y22.dat in the run's folder
* for tcl/fit_y22.tcl (the post script): with wr_vecnames the first line names the columns, which
* the fitter finds by name: frequency, then re and im of yd = i(vad), yg = i(vavb), yw = i(vaw),
* vg = v(vboc), vw = v(wc), vcs = v(xc.cp), each per volt of drive (the names the model bench's
* cell decks write too). The fitter prints gds_ns, cgd_ff, cjdb_ff, rsub_kohm, cother_ff, d_500k,
* fit_err_pct and their spans. Then this deck's own reads at 500 kHz, all schematic, and through
* the Rsub estimate (the five that the fitter also names carry _500k or _est, so both are recorded):
*   y22_re_ns, y22_im_ff   Re Y22 in nS, Im Y22 / w in fF
*   gds_500k_ns            Re Y22 less the Rsub term (at 500 kHz the two differ by ~1e-4 nS)
*   cgd_500k_ff            Im(i(vavb)) / w (with what the gate sees from the cascode's source)
*   rsub_est_kohm          the Rsub estimate's own value (a second copy of rsub_est, NCELL = 1,
*                          probed alone: no other element shares the number)
*   cjdb_500k_ff           Im(i(vaw)) / w x (1 + D^2), D = w Rsub Cjdb
*   rsub_term_ns           w^2 Rsub Cjdb^2 / (1 + D^2), in nS (D ~ 3e-6 here, so this term is
*                          far too small to read from Re i(vaw): the review's R6)
*   iw_re_ns               Re i(vaw) as measured: the well's real current per volt of drain, which
*                          is not Rsub's (impact-ionisation current into the well and body
*                          transconductance); printed so that no fit reads it as Rsub
*   cother_500k_ff         y22_im_ff - cgd_500k_ff - Cjdb/(1+D^2): what no probe names (the 1 fF
*                          wire load estimate on the drain, the source node seen through the cascode)
.include rsub_est.spice

.param rsrc=1k vmid=0.2
Vsup VDD 0 {vdd}
Vss VSS 0 0
* the bench reference
Iref IREFB VSS 1u
Rref IREFB VSS 100meg
Cref IREFB VSS 1p
Vai IREF IREFB 0
Xbias VDD VSS IREF VBP VBO cayda_bias
* 16 separate unit sources, as in a unary cell of the array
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
* the cell: GP low (on, to OUTP), GN high, through the bench's source resistance
Xc S GP GN VBOC OUTP OUTN WC cayda_steer N=16
* estimated wire loads of the lone cell (they stood inside cayda_steer until it was drawn; the
* design review, D4): 16 x 1 fF of S wire to its units, 1 fF from each cascode drain to its bus
CWS S 0 16f
CWP OUTP 0 1f
CWN OUTN 0 1f
Rgp GP VSS {rsrc}
Rgn GN VDD {rsrc}
* VBO from the bias through a 0 V ammeter (positive: out of the cell's VBO pin)
Vavb VBOC VBO 0
* W through the Rsub estimate, with a 0 V ammeter (positive: out of the cell's W pin)
Vaw WC WS 0
Xsub WS VDD rsub_est NCELL=1
* the drains: OUTP driven (AC 1 V on 0.2 V), OUTN held at 0.2 V; 0 V ammeters into the drains
Vd DP 0 dc {vmid} ac 1
Vad DP OUTP 0
Vn DN 0 dc {vmid}
Van DN OUTN 0
* a second copy of the Rsub estimate, alone, to read its value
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
* a number that did not come out of the sweep (no point, a zero current) prints as an error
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
* ngspice's own counts (iterations, time points accepted and rejected, analysis CPU time): the bench's cost
rusage all
.endc
.end
