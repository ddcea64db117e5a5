* latch -- cayda_latch driving one steering cell's switch pair: crossing_v, delay_ns, power_uw, skew_ns
* The top's clock path (the kit clock gate, GATE = not PD) drives all it drives in the top: 20
* latches, the decoder's 19 flops and the wire estimate. Latch A drives an N = 16 cell, latch B an
* N = 1 cell, both from a D that toggles 5 ns after every CLK rise, as the register's output does;
* the other 18 latches take the decoder's outputs with CODE toggling 0 <-> 255. Figures at the 3rd
* and 4th CLK falls:
*   crossing_v   the larger voltage at which GP and GN cross, both directions, both latches
*   delay_ns     CLK fall (50 %, at the latch pin) to the GP/GN crossing, larger of A's two
*   skew_ns      |crossing time A - crossing time B| at the same edge, the larger of the two edges
*   power_uw     latch A's supply power, 2 MHz, D toggling every period, over two periods
*   vs_v         V(S) of A's N = 16 cell while it steers
*   vth_sw_v     |Vt,sw|: the larger threshold of a cell's two switches at its crossing, from the
*                device model (@m...[vth]: DIBL and narrow width included, no body effect). ngspice
*                gives it signed, positive for a PMOS that needs Vsg > vth (at ff_hot the N = 1
*                switch's is slightly negative); the largest over both latches and both edges
*   r2_bound_v   V(S) - |Vt,sw| - 0.1 V, V(S) 10 ns before the edge; the least of the four crossings
*   r2_margin_v  bound less crossing voltage, the least of the four: >= 0 means both switches
*                conduct at every crossing with 0.1 V to spare
*   r2_margin_<edge>_<latch>_v   the same for each crossing (fall: D = 1, GP falls; rise: D = 0)
*   rise_ns, fall_ns   10-90 % rise of the slow (rising) output and fall of the fast one, latch A
*   clkfall_ns   10-90 % fall time of the gated clock at the latches
*   clkrise_ns   10-90 % rise time of the gated clock, the 4th CLK rise
*   gate_delay_ns  CLK pin 50 % fall to gated clock 50 % fall, the 3rd fall
*   clk_uw       the clock gate's and PD inverter's supply power: 20 latch clocks, 19 flip-flop
*                clocks and the wire
*   dec_uw       the decoder's supply power, CODE toggling 0 <-> 255 every period (its worst case)
*   leak_uw      latch A's supply power between edges (leakage), part of power_uw
*   glitch_v     largest movement of a decoder-fed latch's GP or GN in the 35 ns after a CLK rise,
*                where its D changes (the race at CLK rise: master opens, slave closes)
* Then PD goes high 5 ns after the 5th CLK rise, for two periods, with CLK running:
*   pd_clk_uw    the clock gate's and PD inverter's supply power over the two periods (the gated
*                clock's last fall, at the 5th CLK fall, included)
*   pd_gclk_v    the largest gated-clock voltage over the second period: ~0 when no pulse passes
.include ../build/rtl/cayda_decoder.spice
.include iref_mirror.inc

.param tper=500n

* a steering cell on its N separate units, so each draws its own mismatch; cascode well on VDD
.subckt units1 VDD VBP S
Xu VDD VBP S cayda_src
.ends units1
.subckt units2 VDD VBP S
Xa VDD VBP S units1
Xb VDD VBP S units1
.ends units2
.subckt units4 VDD VBP S
Xa VDD VBP S units2
Xb VDD VBP S units2
.ends units4
.subckt units16 VDD VBP S
Xa VDD VBP S units4
Xb VDD VBP S units4
Xc VDD VBP S units4
Xd VDD VBP S units4
.ends units16
.subckt cell16 VDD VBP GP GN VBO VBK OP ON
Xu VDD VBP s units16
Cw s VDD 112f  $ estimated wire load: the S bus over the unit array
Xs s GP GN VBO OP ON VDD VBK VDD cayda_steer N=16
Cws s 0 16f  $ estimated wire load of the lone cell: N x 1 fF of S wire to its units
Cwp OP 0 1f  $ estimated wire load: ~10 um of metal1 from the cascode drain to the output bus
Cwn ON 0 1f  $ estimated wire load: the same on the other side
.ends cell16
.subckt cell4 VDD VBP GP GN VBO VBK OP ON
Xu VDD VBP s units4
Cw s VDD 28f  $ estimated wire load: the S bus over the unit array
Xs s GP GN VBO OP ON VDD VBK VDD cayda_steer N=4
Cws s 0 4f  $ estimated wire load of the lone cell: N x 1 fF of S wire to its units
Cwp OP 0 1f  $ estimated wire load: ~10 um of metal1 from the cascode drain to the output bus
Cwn ON 0 1f  $ estimated wire load: the same on the other side
.ends cell4
.subckt cell2 VDD VBP GP GN VBO VBK OP ON
Xu VDD VBP s units2
Cw s VDD 14f  $ estimated wire load: the S bus over the unit array
Xs s GP GN VBO OP ON VDD VBK VDD cayda_steer N=2
Cws s 0 2f  $ estimated wire load of the lone cell: N x 1 fF of S wire to its units
Cwp OP 0 1f  $ estimated wire load: ~10 um of metal1 from the cascode drain to the output bus
Cwn ON 0 1f  $ estimated wire load: the same on the other side
.ends cell2
.subckt cell1 VDD VBP GP GN VBO VBK OP ON
Xu VDD VBP s units1
Cw s VDD 7f  $ estimated wire load: the S bus over the unit array
Xs s GP GN VBO OP ON VDD VBK VDD cayda_steer N=1
Cws s 0 1f  $ estimated wire load of the lone cell: N x 1 fF of S wire to its units
Cwp OP 0 1f  $ estimated wire load: ~10 um of metal1 from the cascode drain to the output bus
Cwn ON 0 1f  $ estimated wire load: the same on the other side
.ends cell1

Vsup VDD 0 {vdd}
Vss VSS 0 0
* bench reference, the first instance: the model's block decks put it first too, so its two
* nfets take the same mismatch draws there
Xiref IREF VDD VSS iref_mirror
* latch A's own supply, through a 0 V ammeter
Vpa VDD VDDA 0

* clock: 2 MHz, rises at 10 ns, falls at 260 ns; 1 ns edges through 1 kOhm into the clock gate's
* CLK pin (CLKI); CLK is the gated clock
Vclk CLKS 0 PULSE(0 {vdd} 10n 1n 1n {tper/2-1n} {tper})
Rclk CLKS CLKI 1k
* PD: low through the measured window, high from 2015 ns, 5 ns after the 5th CLK rise
Vpwd PDS 0 PWL(0 0 2015n 0 2016n {vdd})
Rpd PDS PD 1k
* the top's clock path, GATE = not PD, on its own supply ammeter
Vpc VDD VDDC 0
Xpdi PD VSS VSS VDDC VDDC PDB sky130_fd_sc_hd__inv_1
Xckb CLKI PDB VSS VSS VDDC VDDC CLK sky130_fd_sc_hd__dlclkp_4
Cw_pdb PDB VSS 2f  $ estimated wire load: ~20 um of metal1
Cw_clk CLK VSS 40f  $ estimated wire load: clock spine across 20 latches and the decoder, ~400 um at 0.1 fF/um

* D: toggles 5 ns after every CLK rise (high from 15 ns for one period, then low, ...)
Vd DS 0 PULSE(0 {vdd} 15n 1n 1n {tper-1n} {2*tper})
Rd DS DIN 1k

* the decoder, a load on the clock; reset to code 128 for the first 5 ns, then CODE toggles with D;
* offset binary
Vrst RSTS 0 PWL(0 0 5n 0 6n {vdd})
Rrst RSTS RSTN 1k
Rcode DS CODE 1k
Rtw TWOS VSS 1k
Vpd VDD VDDD 0
Xdec VDDD VSS CLK RSTN TWOS CODE CODE CODE CODE CODE CODE CODE CODE
+ DD0 DD1 DD2 DD3 DD4 DD5 DD6 DD7 DD8 DD9 DD10 DD11 DD12 DD13 DD14 DD15 DD16 DD17 DD18 cayda_decoder

* bias, powered down with the clock
Xbias VDD VSS IREF PD VBP VBO VBK cayda_bias
* every cell's two outputs join at OUT, loaded by both mixer-input loads in parallel (6.25 kOhm,
* 2 pF): about 33 uA makes 0.21 V, near the outputs' mid-scale voltage
Xlo1 OUT VSS cayda_load
Xlo2 OUT VSS cayda_load

* latch A -> N = 16, latch B -> N = 1
XLA VDDA VSS CLK DIN GPA GNA cayda_latch
XCA VDD VBP GPA GNA VBO VBK OUT OUT cell16
XLB VDD VSS CLK DIN GPB GNB cayda_latch
XCB VDD VBP GPB GNB VBO VBK OUT OUT cell1
* the other 18 latches, on the decoder's outputs D0..D17, each with its cell (D18 is left open)
XL0 VDD VSS CLK DD0 GP0 GN0 cayda_latch
XC0 VDD VBP GP0 GN0 VBO VBK OUT OUT cell16
XL1 VDD VSS CLK DD1 GP1 GN1 cayda_latch
XC1 VDD VBP GP1 GN1 VBO VBK OUT OUT cell16
XL2 VDD VSS CLK DD2 GP2 GN2 cayda_latch
XC2 VDD VBP GP2 GN2 VBO VBK OUT OUT cell16
XL3 VDD VSS CLK DD3 GP3 GN3 cayda_latch
XC3 VDD VBP GP3 GN3 VBO VBK OUT OUT cell16
XL4 VDD VSS CLK DD4 GP4 GN4 cayda_latch
XC4 VDD VBP GP4 GN4 VBO VBK OUT OUT cell16
XL5 VDD VSS CLK DD5 GP5 GN5 cayda_latch
XC5 VDD VBP GP5 GN5 VBO VBK OUT OUT cell16
XL6 VDD VSS CLK DD6 GP6 GN6 cayda_latch
XC6 VDD VBP GP6 GN6 VBO VBK OUT OUT cell16
XL7 VDD VSS CLK DD7 GP7 GN7 cayda_latch
XC7 VDD VBP GP7 GN7 VBO VBK OUT OUT cell16
XL8 VDD VSS CLK DD8 GP8 GN8 cayda_latch
XC8 VDD VBP GP8 GN8 VBO VBK OUT OUT cell16
XL9 VDD VSS CLK DD9 GP9 GN9 cayda_latch
XC9 VDD VBP GP9 GN9 VBO VBK OUT OUT cell16
XL10 VDD VSS CLK DD10 GP10 GN10 cayda_latch
XC10 VDD VBP GP10 GN10 VBO VBK OUT OUT cell16
XL11 VDD VSS CLK DD11 GP11 GN11 cayda_latch
XC11 VDD VBP GP11 GN11 VBO VBK OUT OUT cell16
XL12 VDD VSS CLK DD12 GP12 GN12 cayda_latch
XC12 VDD VBP GP12 GN12 VBO VBK OUT OUT cell16
XL13 VDD VSS CLK DD13 GP13 GN13 cayda_latch
XC13 VDD VBP GP13 GN13 VBO VBK OUT OUT cell16
XL14 VDD VSS CLK DD14 GP14 GN14 cayda_latch
XC14 VDD VBP GP14 GN14 VBO VBK OUT OUT cell16
XL15 VDD VSS CLK DD15 GP15 GN15 cayda_latch
XC15 VDD VBP GP15 GN15 VBO VBK OUT OUT cell1
XL16 VDD VSS CLK DD16 GP16 GN16 cayda_latch
XC16 VDD VBP GP16 GN16 VBO VBK OUT OUT cell2
XL17 VDD VSS CLK DD17 GP17 GN17 cayda_latch
XC17 VDD VBP GP17 GN17 VBO VBK OUT OUT cell4

* defined start: every latch holds D = 0 (m low, qp low, GP high, GN low) at t = 0; the decoder is
* reset for the first 5 ns, so its outputs move in the first period
.ic v(xla.m)=0 v(xla.mb)={vdd} v(xla.qp)=0 v(xla.qn)={vdd} v(gpa)={vdd} v(gna)=0
.ic v(xlb.m)=0 v(xlb.mb)={vdd} v(xlb.qp)=0 v(xlb.qn)={vdd} v(gpb)={vdd} v(gnb)=0
.ic v(xl0.m)=0 v(xl0.mb)={vdd} v(xl0.qp)=0 v(xl0.qn)={vdd} v(gp0)={vdd} v(gn0)=0 v(xl1.m)=0 v(xl1.mb)={vdd} v(xl1.qp)=0 v(xl1.qn)={vdd} v(gp1)={vdd} v(gn1)=0
.ic v(xl2.m)=0 v(xl2.mb)={vdd} v(xl2.qp)=0 v(xl2.qn)={vdd} v(gp2)={vdd} v(gn2)=0 v(xl3.m)=0 v(xl3.mb)={vdd} v(xl3.qp)=0 v(xl3.qn)={vdd} v(gp3)={vdd} v(gn3)=0
.ic v(xl4.m)=0 v(xl4.mb)={vdd} v(xl4.qp)=0 v(xl4.qn)={vdd} v(gp4)={vdd} v(gn4)=0 v(xl5.m)=0 v(xl5.mb)={vdd} v(xl5.qp)=0 v(xl5.qn)={vdd} v(gp5)={vdd} v(gn5)=0
.ic v(xl6.m)=0 v(xl6.mb)={vdd} v(xl6.qp)=0 v(xl6.qn)={vdd} v(gp6)={vdd} v(gn6)=0 v(xl7.m)=0 v(xl7.mb)={vdd} v(xl7.qp)=0 v(xl7.qn)={vdd} v(gp7)={vdd} v(gn7)=0
.ic v(xl8.m)=0 v(xl8.mb)={vdd} v(xl8.qp)=0 v(xl8.qn)={vdd} v(gp8)={vdd} v(gn8)=0 v(xl9.m)=0 v(xl9.mb)={vdd} v(xl9.qp)=0 v(xl9.qn)={vdd} v(gp9)={vdd} v(gn9)=0
.ic v(xl10.m)=0 v(xl10.mb)={vdd} v(xl10.qp)=0 v(xl10.qn)={vdd} v(gp10)={vdd} v(gn10)=0 v(xl11.m)=0 v(xl11.mb)={vdd} v(xl11.qp)=0 v(xl11.qn)={vdd} v(gp11)={vdd} v(gn11)=0
.ic v(xl12.m)=0 v(xl12.mb)={vdd} v(xl12.qp)=0 v(xl12.qn)={vdd} v(gp12)={vdd} v(gn12)=0 v(xl13.m)=0 v(xl13.mb)={vdd} v(xl13.qp)=0 v(xl13.qn)={vdd} v(gp13)={vdd} v(gn13)=0
.ic v(xl14.m)=0 v(xl14.mb)={vdd} v(xl14.qp)=0 v(xl14.qn)={vdd} v(gp14)={vdd} v(gn14)=0 v(xl15.m)=0 v(xl15.mb)={vdd} v(xl15.qp)=0 v(xl15.qn)={vdd} v(gp15)={vdd} v(gn15)=0
.ic v(xl16.m)=0 v(xl16.mb)={vdd} v(xl16.qp)=0 v(xl16.qn)={vdd} v(gp16)={vdd} v(gn16)=0 v(xl17.m)=0 v(xl17.mb)={vdd} v(xl17.qp)=0 v(xl17.qn)={vdd} v(gp17)={vdd} v(gn17)=0

* the measured window to 2010 ns, then the power-down stretch
.tran 0.02n 3015n 0 0.5n
.control
set num_threads=1
* the switches' thresholds: device names of the schematic netlist, so run with --schematic
save v(vdd) v(clki) v(clk) v(pd) v(gpa) v(gna) v(gpb) v(gnb) v(gp0) v(gn0) v(xca.s) v(xcb.s) i(vpa) i(vpc) i(vpd)
+ @m.xca.xs.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xca.xs.xmsn.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xcb.xs.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xcb.xs.xmsn.msky130_fd_pr__pfet_01v8_lvt[vth]
run
let half = v(vdd)[0] / 2
let v10 = v(vdd)[0] * 0.1
let v90 = v(vdd)[0] * 0.9
* the 3rd CLK fall (1260 ns): D = 1 (GP falls); the 4th (1760 ns): D = 0 (GP rises)
meas tran tc1 when v(clk)=$&half fall=1 td=1200n
meas tran tc2 when v(clk)=$&half fall=1 td=1700n
meas tran ta1 when v(gpa)=v(gna) cross=1 td=1200n
meas tran ta2 when v(gpa)=v(gna) cross=1 td=1700n
meas tran tb1 when v(gpb)=v(gnb) cross=1 td=1200n
meas tran tb2 when v(gpb)=v(gnb) cross=1 td=1700n
meas tran xa1 find v(gpa) at=ta1
meas tran xa2 find v(gpa) at=ta2
meas tran xb1 find v(gpb) at=tb1
meas tran xb2 find v(gpb) at=tb2
meas tran ia avg i(vpa) from=1005n to=2005n
meas tran ic avg i(vpc) from=1005n to=2005n
meas tran idec avg i(vpd) from=1005n to=2005n
* the decoder-fed latch 0 at CLK rise: its master opens as its slave closes while the decoder's
* new D arrives one clock-to-output later; its outputs must not move (they move only at CLK fall)
meas tran g1max max v(gp0) from=1005n to=1040n
meas tran g1min min v(gp0) from=1005n to=1040n
meas tran g2max max v(gn0) from=1005n to=1040n
meas tran g2min min v(gn0) from=1005n to=1040n
meas tran g3max max v(gp0) from=1505n to=1540n
meas tran g3min min v(gp0) from=1505n to=1540n
meas tran g4max max v(gn0) from=1505n to=1540n
meas tran g4min min v(gn0) from=1505n to=1540n
meas tran iq1 avg i(vpa) from=1300n to=1500n
meas tran iq2 avg i(vpa) from=1550n to=1750n
meas tran vs1 find v(xca.s) at=1250n
meas tran vs2 find v(xca.s) at=1750n
meas tran vsb1 find v(xcb.s) at=1250n
meas tran vsb2 find v(xcb.s) at=1750n
* |Vt,sw| at each crossing: the larger of the cell's two switches, as both must conduct
meas tran vtpa1 find @m.xca.xs.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth] at=ta1
meas tran vtna1 find @m.xca.xs.xmsn.msky130_fd_pr__pfet_01v8_lvt[vth] at=ta1
meas tran vtpa2 find @m.xca.xs.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth] at=ta2
meas tran vtna2 find @m.xca.xs.xmsn.msky130_fd_pr__pfet_01v8_lvt[vth] at=ta2
meas tran vtpb1 find @m.xcb.xs.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth] at=tb1
meas tran vtnb1 find @m.xcb.xs.xmsn.msky130_fd_pr__pfet_01v8_lvt[vth] at=tb1
meas tran vtpb2 find @m.xcb.xs.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth] at=tb2
meas tran vtnb2 find @m.xcb.xs.xmsn.msky130_fd_pr__pfet_01v8_lvt[vth] at=tb2
meas tran r10a when v(gna)=$&v10 rise=1 td=1200n
meas tran r90a when v(gna)=$&v90 rise=1 td=1200n
meas tran r10b when v(gpa)=$&v10 rise=1 td=1700n
meas tran r90b when v(gpa)=$&v90 rise=1 td=1700n
meas tran f90a when v(gpa)=$&v90 fall=1 td=1200n
meas tran f10a when v(gpa)=$&v10 fall=1 td=1200n
meas tran tf90 when v(clk)=$&v90 fall=1 td=1200n
meas tran tf10 when v(clk)=$&v10 fall=1 td=1200n
* the clock gate: its CLK pin at the 3rd fall, the gated clock's rise at the 4th CLK rise (1510 ns)
meas tran tp1 when v(clki)=$&half fall=1 td=1200n
meas tran tr10 when v(clk)=$&v10 rise=1 td=1300n
meas tran tr90 when v(clk)=$&v90 rise=1 td=1300n
* power-down with CLK running: PD high from 2015 ns; the second period starts at 2515 ns
meas tran ipd avg i(vpc) from=2015n to=3015n
meas tran gpd max v(clk) from=2515n to=3015n
meas tran pdmin min v(pd) from=2020n to=3015n
meas tran ckmax max v(clki) from=2515n to=3015n
* a measure that fails leaves its old value: refuse to print then
if ( tc1 < 1250n | tc1 > 1290n | tc2 < 1750n | tc2 > 1790n | ta1 < tc1 | ta2 < tc2 | tb1 < tc1 | tb2 < tc2 | ta1 > 1300n | ta2 > 1800n | tb1 > 1300n | tb2 > 1800n )
  echo "error: a crossing or clock edge was not found where expected"
  quit 1
end
if ( tp1 < 1250n | tp1 > tc1 | tr10 < 1510n | tr10 > 1530n | tr90 < tr10 | tr90 > 1530n )
  echo "error: a clock gate edge was not found where expected"
  quit 1
end
* no pulse proves nothing unless PD was high and CLK ran
if ( pdmin < v90 | ckmax < v90 )
  echo "error: PD not high or CLK not running in the power-down stretch"
  quit 1
end
let crossing_v = max(max(xa1, xa2), max(xb1, xb2))
let delay_ns = max(ta1 - tc1, ta2 - tc2) * 1e9
let skew_ns = max(abs(ta1 - tb1), abs(ta2 - tb2)) * 1e9
let power_uw = v(vdd)[0] * ia * 1e6
let clk_uw = v(vdd)[0] * ic * 1e6
let dec_uw = v(vdd)[0] * idec * 1e6
let glitch_v = max(max(g1max - g1min, g2max - g2min), max(g3max - g3min, g4max - g4min))
let leak_uw = v(vdd)[0] * (iq1 + iq2) / 2 * 1e6
let vs_v = min(vs1, vs2)
let vta1 = max(vtpa1, vtna1)
let vta2 = max(vtpa2, vtna2)
let vtb1 = max(vtpb1, vtnb1)
let vtb2 = max(vtpb2, vtnb2)
let vth_sw_v = max(max(vta1, vta2), max(vtb1, vtb2))
let bda1 = vs1 - vta1 - 0.1
let bda2 = vs2 - vta2 - 0.1
let bdb1 = vsb1 - vtb1 - 0.1
let bdb2 = vsb2 - vtb2 - 0.1
let r2_bound_v = min(min(bda1, bda2), min(bdb1, bdb2))
let r2_margin_fall_a_v = bda1 - xa1
let r2_margin_rise_a_v = bda2 - xa2
let r2_margin_fall_b_v = bdb1 - xb1
let r2_margin_rise_b_v = bdb2 - xb2
let r2_margin_v = min(min(r2_margin_fall_a_v, r2_margin_rise_a_v), min(r2_margin_fall_b_v, r2_margin_rise_b_v))
let rise_ns = max(r90a - r10a, r90b - r10b) * 1e9
let fall_ns = (f10a - f90a) * 1e9
let clkfall_ns = (tf10 - tf90) * 1e9
let clkrise_ns = (tr90 - tr10) * 1e9
let gate_delay_ns = (tc1 - tp1) * 1e9
let pd_clk_uw = v(vdd)[0] * ipd * 1e6
let pd_gclk_v = gpd
echo "crossing_v = $&crossing_v"
echo "crossing_fall_a_v = $&xa1"
echo "crossing_rise_a_v = $&xa2"
echo "crossing_fall_b_v = $&xb1"
echo "crossing_rise_b_v = $&xb2"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
echo "power_uw = $&power_uw"
echo "vs_v = $&vs_v"
echo "vth_sw_v = $&vth_sw_v"
echo "r2_bound_v = $&r2_bound_v"
echo "r2_margin_v = $&r2_margin_v"
echo "r2_margin_fall_a_v = $&r2_margin_fall_a_v"
echo "r2_margin_rise_a_v = $&r2_margin_rise_a_v"
echo "r2_margin_fall_b_v = $&r2_margin_fall_b_v"
echo "r2_margin_rise_b_v = $&r2_margin_rise_b_v"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "clkfall_ns = $&clkfall_ns"
echo "clkrise_ns = $&clkrise_ns"
echo "gate_delay_ns = $&gate_delay_ns"
echo "clk_uw = $&clk_uw"
echo "dec_uw = $&dec_uw"
echo "leak_uw = $&leak_uw"
echo "glitch_v = $&glitch_v"
echo "pd_clk_uw = $&pd_clk_uw"
echo "pd_gclk_v = $&pd_gclk_v"
* cost: iterations, time points, CPU time
rusage all
.endc
.end
