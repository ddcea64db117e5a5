* op -- headroom: bias and whole-array node voltages at code 255, at the corner signoff sets
* Prints (schematic; a margin is |Vds| - |Vdsat|): vbp_v, vbo_v, vs_v (cell 0's S), vc_v (its
* cascode source), vout_v, ifs_ua, margin_unit_v, margin_sw_v, margin_casc_v (a unit of cell 0, its
* on switch and on cascode), ibias_ua (all the bias draws from VDD, IREF included), ibias_extra_ua
* (besides IREF), vds_ref_v, margin_ref_v (reference unit XR1: should copy vds_unit_v),
* margin_vbounit_v (XB1), margin_rcasc_v (replica cascode), margin_sink_v (MN2, VBO's sink),
* iref_v (the IREF pin), margin_mirror_v (the bench reference's output nfet: its Vds is iref_v),
* pu_leak_pa (the power-down pull-up MPU, off: its drain current into VBP), pu_leak_lsb (what that
* leakage moves the level at code 255: the reference units lose it from IREF, 127 LSB x I / IREF).
* The switch works in triode: margin_sw_v is negative by design; drop_sw_v is its |Vds|.
* The margins read @m...[vdsat]: run with --schematic, or signoff renumbers the devices.
.include ../spice/cayda_array.spice
.include rsub_est.spice
.include iref_mirror.inc

.param rsrc=1k
Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
Xiref IREFB VDD VSS iref_mirror
* the bench reference's ammeter
Vai IREF IREFB 0
* bias, with its own supply ammeter
Vab VDD VDDB 0
Xbias VDDB VSS IREF PD VBP VBO VBK cayda_bias
Rpd PD VSS {rsrc}  $ active
* array at code 255; WOC through the substrate estimate
Xarr VDD VSS VBP VBO VBK GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 OUTP OUTN WOC cayda_array
Xsub WOC VDD rsub_est
* switch gates through the source resistance: cells 0..18 to OUTP, 19 to OUTN
Rgp0 GP0 VSS {rsrc}
Rgn0 GN0 VDD {rsrc}
Rgp1 GP1 VSS {rsrc}
Rgn1 GN1 VDD {rsrc}
Rgp2 GP2 VSS {rsrc}
Rgn2 GN2 VDD {rsrc}
Rgp3 GP3 VSS {rsrc}
Rgn3 GN3 VDD {rsrc}
Rgp4 GP4 VSS {rsrc}
Rgn4 GN4 VDD {rsrc}
Rgp5 GP5 VSS {rsrc}
Rgn5 GN5 VDD {rsrc}
Rgp6 GP6 VSS {rsrc}
Rgn6 GN6 VDD {rsrc}
Rgp7 GP7 VSS {rsrc}
Rgn7 GN7 VDD {rsrc}
Rgp8 GP8 VSS {rsrc}
Rgn8 GN8 VDD {rsrc}
Rgp9 GP9 VSS {rsrc}
Rgn9 GN9 VDD {rsrc}
Rgp10 GP10 VSS {rsrc}
Rgn10 GN10 VDD {rsrc}
Rgp11 GP11 VSS {rsrc}
Rgn11 GN11 VDD {rsrc}
Rgp12 GP12 VSS {rsrc}
Rgn12 GN12 VDD {rsrc}
Rgp13 GP13 VSS {rsrc}
Rgn13 GN13 VDD {rsrc}
Rgp14 GP14 VSS {rsrc}
Rgn14 GN14 VDD {rsrc}
Rgp15 GP15 VSS {rsrc}
Rgn15 GN15 VDD {rsrc}
Rgp16 GP16 VSS {rsrc}
Rgn16 GN16 VDD {rsrc}
Rgp17 GP17 VSS {rsrc}
Rgn17 GN17 VDD {rsrc}
Rgp18 GP18 VSS {rsrc}
Rgn18 GN18 VDD {rsrc}
Rgp19 GP19 VDD {rsrc}
Rgn19 GN19 VSS {rsrc}
* loads through 0 V ammeters
Vap OUTP LP 0
Xlp LP VSS cayda_load
Van OUTN LN 0
Xln LN VSS cayda_load

.control
set num_threads=1
save v(vbp) v(vbo) v(xarr.s0) v(xarr.xc0.cp) v(outp) v(outn) i(vap) i(van) i(vab) i(vai) v(woc)
+ @m.xarr.xu14.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xarr.xu14.xm1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xarr.xc0.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xarr.xc0.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xarr.xc0.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xarr.xc0.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xr1.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xr1.xm1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xbias.xb1.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xb1.xm1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xbias.xrs.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xrs.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ v(iref) @m.xiref.xmo.msky130_fd_pr__nfet_01v8[vds] @m.xiref.xmo.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmpu.msky130_fd_pr__pfet_01v8[id]
op
let vbp_v = v(vbp)
let vbo_v = v(vbo)
let vs_v = v(xarr.s0)
let vc_v = v(xarr.xc0.cp)
let vout_v = v(outp)
let voutn_v = v(outn)
let ifs_ua = (i(vap) + i(van)) * 1e6
let ioutp_ua = i(vap) * 1e6
let ibias_ua = i(vab) * 1e6
let iref_ua = i(vai) * 1e6
let ibias_extra_ua = ibias_ua - iref_ua
* unit Xu14 sits on s0 (unary cell 0); Xc0's MSP is its on switch, MCP its on cascode
let margin_unit_v = abs(@m.xarr.xu14.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xu14.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let vds_unit_v = abs(@m.xarr.xu14.xm1.msky130_fd_pr__pfet_01v8[vds])
let drop_sw_v = abs(@m.xarr.xc0.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin_sw_v = drop_sw_v - abs(@m.xarr.xc0.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_casc_v = abs(@m.xarr.xc0.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xc0.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* the bias's own devices: a reference unit, a VBO-branch unit, the replica's cascode, the VBO sink
let margin_ref_v = abs(@m.xbias.xr1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xr1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let vds_ref_v = abs(@m.xbias.xr1.xm1.msky130_fd_pr__pfet_01v8[vds])
let margin_vbounit_v = abs(@m.xbias.xb1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xb1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_rcasc_v = abs(@m.xbias.xrs.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xrs.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_sink_v = abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
* the pin, and the reference's output nfet
let iref_v = v(iref)
let margin_mirror_v = @m.xiref.xmo.msky130_fd_pr__nfet_01v8[vds] - @m.xiref.xmo.msky130_fd_pr__nfet_01v8[vdsat]
* the power-down pull-up, off
let pu_leak_pa = abs(@m.xbias.xmpu.msky130_fd_pr__pfet_01v8[id]) * 1e12
let pu_leak_lsb = 127 * pu_leak_pa * 1e-12 / (iref_ua * 1e-6)
* a failed operating point leaves no 1 uA in the reference: stop rather than print. 5 %: the
* mirror's own output conductance moves it by up to 1.6 % over the corners' pin voltages
if abs(iref_ua - 1) gt 0.05
  echo "error: op: the bench reference carries $&iref_ua uA, not 1 uA: no operating point"
  quit 1
end
echo "vbp_v = $&vbp_v"
echo "vbo_v = $&vbo_v"
echo "vs_v = $&vs_v"
echo "vc_v = $&vc_v"
echo "vout_v = $&vout_v"
echo "voutn_v = $&voutn_v"
echo "ifs_ua = $&ifs_ua"
echo "ioutp_ua = $&ioutp_ua"
echo "vds_unit_v = $&vds_unit_v"
echo "margin_unit_v = $&margin_unit_v"
echo "drop_sw_v = $&drop_sw_v"
echo "margin_sw_v = $&margin_sw_v"
echo "margin_casc_v = $&margin_casc_v"
echo "vds_ref_v = $&vds_ref_v"
echo "margin_ref_v = $&margin_ref_v"
echo "margin_vbounit_v = $&margin_vbounit_v"
echo "margin_rcasc_v = $&margin_rcasc_v"
echo "margin_sink_v = $&margin_sink_v"
echo "ibias_ua = $&ibias_ua"
echo "ibias_extra_ua = $&ibias_extra_ua"
echo "iref_ua = $&iref_ua"
echo "iref_v = $&iref_v"
echo "margin_mirror_v = $&margin_mirror_v"
echo "pu_leak_pa = $&pu_leak_pa"
echo "pu_leak_lsb = $&pu_leak_lsb"
* cost: iterations, time points, CPU time
rusage all
.endc
.end
