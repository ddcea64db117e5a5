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
*   ik_na                  the keep-alive current of the off side
* Then the sizing sweep on a second copy (Xq, its own bias and units), one line a point, no figure:
*   "sweep | wc W | lc L | lk LK | ik_na I | on RE IM | off RE IM | dif RE IM | unit_m U | casc_m C"
*   wc, lc: cascode width per unit and length (um); lk: keep-alive length (sets its current)
*   on, off: Y22 of OUTQP at 500 kHz, steered to it and away, drains at 0.2 V: Re in nS, Im / w in fF
*   dif: on - off, the code-dependent part; unit_m, casc_m: |Vds| - |Vdsat| (V) of a unit and of the
*   on cascode, steered on, drains at 0.5 V (the ss_cold output at I_FS + 8 %). Needs --schematic.
.include rsub_est.spice
.include iref_mirror.inc

.param rsrc=1k vmid=0.2
* sweep point
.param swc=0.5 slc=0.5 slk=2 son=1 svd=0.2
Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
Xiref IREFB VDD VSS iref_mirror
Vai IREF IREFB 0
Xbias VDD VSS IREF PD VBP VBO VBK cayda_bias
Rpd PD VSS 1k  $ active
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
Xc S GP GN VBOC OUTP OUTN WC VBK VDD cayda_steer N=16
* S wiring as extracted from the drawn array (s8, the largest unary S node: 111.4 fF); 1 fF on each drain
CWS S 0 111f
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

* ---- sizing sweep: a second copy with its own bias, steered by son
Xbias2 VDD VSS IREF2 PD2 VBP2 VBO2 VBK2 cayda_bias
Rpd2 PD2 VSS 1k  $ active
Xiref2 IREF2 VDD VSS iref_mirror
Xq1 VDD VBP2 SQ cayda_src
Xq2 VDD VBP2 SQ cayda_src
Xq3 VDD VBP2 SQ cayda_src
Xq4 VDD VBP2 SQ cayda_src
Xq5 VDD VBP2 SQ cayda_src
Xq6 VDD VBP2 SQ cayda_src
Xq7 VDD VBP2 SQ cayda_src
Xq8 VDD VBP2 SQ cayda_src
Xq9 VDD VBP2 SQ cayda_src
Xq10 VDD VBP2 SQ cayda_src
Xq11 VDD VBP2 SQ cayda_src
Xq12 VDD VBP2 SQ cayda_src
Xq13 VDD VBP2 SQ cayda_src
Xq14 VDD VBP2 SQ cayda_src
Xq15 VDD VBP2 SQ cayda_src
Xq16 VDD VBP2 SQ cayda_src
Xq SQ GQP GQN VBO2 OUTQP OUTQN WQ VBK2 VDD cayda_steer N=16 wc={swc} lc={slc} lk={slk}
CWSQ SQ 0 111f
CWQP OUTQP 0 1f
CWQN OUTQN 0 1f
Vgqp GQPS 0 {vdd*(1-son)}
Rgqp GQPS GQP {rsrc}
Vgqn GQNS 0 {vdd*son}
Rgqn GQNS GQN {rsrc}
XsubQ WQ VDD rsub_est NCELL=1
Vqd DQP 0 dc {svd} ac 1
Vaqd DQP OUTQP 0
Vqn DQN 0 dc {svd}
Vaqn DQN OUTQN 0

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
op
let ik_na = @m.xc.xmkn.msky130_fd_pr__pfet_01v8[id] * 1e9
echo "ik_na = $&ik_na"
* ---- sizing sweep
foreach lkv 1 2 4
  foreach lcv 0.35 0.5 0.7 1.0 1.4
    foreach wcv 0.3 0.5 0.8 1.2 2.0
      alterparam swc = $wcv
      alterparam slc = $lcv
      alterparam slk = $lkv
      alterparam son = 1
      alterparam svd = 0.2
      reset
      op
      let ikq = @m.xq.xmkn.msky130_fd_pr__pfet_01v8[id] * 1e9
      set ikqs = $&ikq
      ac lin 1 500k 500k
      let wq = 2 * pi * real(frequency)
      let onr = real(i(vaqd)) * 1e9
      let oni = imag(i(vaqd)) / wq * 1e15
      set onrs = $&onr
      set onis = $&oni
      alterparam son = 0
      reset
      ac lin 1 500k 500k
      let wq = 2 * pi * real(frequency)
      let offr = real(i(vaqd)) * 1e9
      let offi = imag(i(vaqd)) / wq * 1e15
      let difr = $onrs - offr
      let difi = $onis - offi
      set offrs = $&offr
      set offis = $&offi
      set difrs = $&difr
      set difis = $&difi
      alterparam son = 1
      alterparam svd = 0.5
      reset
      op
      let um = abs(@m.xq1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xq1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      let cm = abs(@m.xq.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xq.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      echo "sweep | wc $wcv | lc $lcv | lk $lkv | ik_na $ikqs | on $onrs $onis | off $offrs $offis | dif $difrs $difis | unit_m $&um | casc_m $&cm"
    end
  end
end
* cost: iterations, time points, CPU time
rusage all
.endc
.end
