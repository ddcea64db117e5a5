# The decoder, the latch driver and the clock buffer (helper B)

Files: rtl/cayda_decoder.sv, rtl/synth.tcl, tcl/gates2spice.tcl, mk/decoder.mk,
tests/gates2spice.test, tests/cases/gates2spice/, tests/decoder_rtl.test,
xschem/cayda_latch.sch, xschem/cayda_latch.sym, benches/latch.sp.

## Decoder

rtl/cayda_decoder.sv: d[i] = (code[7:4] > i) for the 15 unary cells, d[18:15] = code[3:0], one
19-bit register at clk rise, rst_n low resets it asynchronously to code 128 (d[7:0] = 1). No delay
cells (the review's R11).

`make build/rtl/cayda_decoder.spice` (mk/decoder.mk): Yosys (`yosys -c rtl/synth.tcl`: read_slang,
synth, dfflibmap, abc on the kit's typical Liberty, hilomap with conb_1, write_verilog) writes
build/rtl/cayda_decoder.v; tcl/gates2spice.tcl turns it into build/rtl/cayda_decoder.spice,
`.subckt cayda_decoder VDD VSS CLK RST_N CODE0..CODE7 D0..D18`, one X line a kit cell in the kit's
port order (VGND VNB to VSS, VPWR VPB to VDD). The build prints the counts and fails over budget.

| figure | value | budget | from |
|---|---|---|---|
| cells | 43 (11 dfrtp_1, 8 dfstp_1, 24 gates; no tie cell needed) | 60 | the build |
| transistors | 614 | 700 | the build (counted from the kit's cell SPICE) |
| power, tt | 2.21 uW | 5 uW | benches/latch.sp at tt, schematic, CODE toggling 0 <-> 255 every period (worst activity) |
| power, ss_cold / ff_hot | 1.62 / 4.10 uW | | the same bench at those corners |

The decoder's clock pins are charged by the clock buffer (clk_uw below), not counted here.

tests/decoder_rtl.test runs Icarus (iverilog -g2012) on the RTL: all 256 codes against an
independent statement of the decode, reset from time zero with no clock, an asynchronous reset
mid-run and a clock edge held in reset; it prints failures and reset_unknowns and wants both 0.
Checked to fail on the decoder off by one (>= for >) and on a wrong reset value (copies in /tmp).

## gates2spice

`tclsh tcl/gates2spice.tcl ?-lib CELLS.spice? ?-maxcells N? ?-maxfets N? IN.v OUT.spice`. Ports are
VDD VSS, then the module's ports in order, buses bit by bit from bit 0 in upper case (code[3] ->
CODE3). An `assign` merges two nets; an unconnected output pin gets its own node. A missing,
empty or garbled netlist, a cell not in the library, a constant on a pin (no tie cell), a missing
input pin, a whole bus or slice on a pin, two ports shorted by an assign, or a budget exceeded is an
error on stderr with exit 1, and no output is written. tests/gates2spice.test (13 tests) runs it
on hand-written inputs in tests/cases/gates2spice/ (a three-cell library in the kit's form, a good
netlist and its expected SPICE, garbled, unknown cell, constant, open input, missing, empty, nokit).

## Latch driver (cayda_latch)

Master: input transmission gate (on while CLK high) into m, inverter m -> mb, clocked-inverter
keeper mb -> m (on while CLK low only, so it never fights the input gate). Slave: s = NOR(mb, CLK)
and r = NOR(m, CLK), live only while CLK is low, drive a cross-coupled NOR pair GP = NOR(s, GN),
GN = NOR(r, GP). D = 1 -> at CLK fall s rises, GP is pulled down by a 1 um NMOS; GN's pull-up is two
series minimum PMOS, one gated by GP, so GN starts to rise only once GP is low, and rises slowly:
the outputs cross low and both switches conduct at the crossing (the review's R2). While CLK is high
s = r = 0 and the NOR pair holds the state. 26 transistors, all pfet_01v8/nfet_01v8, L = 0.18 um (see failure 7),
junction areas from W; 10 fF estimated wire load on each output.

State nodes for .ic (inside each instance): m, mb (master); the slave's state is the outputs
themselves, GP and GN. For D = 0: m = 0, mb = VDD, GP = VDD, GN = 0; for D = 1 the reverse.
s, r, ckb and the stack nodes kp, kn, sp, rp, gpu, gnu follow from m and CLK.

Figures: `signoff sim build/dev/B.toml latch --corner C` (a private configuration: cells
cayda_latch and cayda_steer), schematic netlists of cayda_latch and of cayda_steer (helper A's,
N = 16 and N = 1), the kit clock buffer, the decoder's gate netlist, 20 latches on the clock.
Run on 2026-12-24 after the last change to the latch (L = 0.18 um) and the bench.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| crossing_v (largest of both edges, N = 16 and N = 1) | 0.078 V | 0.092 V | 0.117 V | ~0.3 V at ss_cold (R2) |
| delay_ns (CLK fall at the latch pin to the crossing, N = 16) | 0.43 | 0.78 | 0.26 | (settle budget 20 ns) |
| skew_ns (N = 16 against N = 1) | 0.048 | 0.075 | 0.063 | 1 ns |
| power_uw (one latch, 2 MHz, D toggling every period) | 0.206 | 0.164 | 0.301 | 0.4 uW |
| of which leakage (leak_uw) | 0.0005 | 0.0005 | 0.006 | |
| rise_ns / fall_ns (10-90 %, N = 16) | 1.57 / 0.20 | 2.24 / 0.30 | 1.18 / 0.34 | |
| vs_v (V(S) of the N = 16 cell, bench VBO 0.3 V) | 0.90 | 0.99 | 0.75 | |
| glitch_v (decoder-fed latch, 35 ns after CLK rise) | 0.011 | 0.014 | 0.013 | |

The crossing is the GP/GN crossing voltage; with V(S) about 1 V at ss_cold in this bench and the
review's "about 0.3 V" bound, both switches are well on at every crossing.

CLK rise: the master opens while the slave's NOR gates close; the decoder's new D reaches a latch
0.55 ns (ss_cold) and 0.22 ns (ff_hot) after the clock's 50 % point, and the slave's s/r gates
moved 6 mV and 33 mV then (one-off runs of a copy of the bench saving v(xl0.s), v(xl0.r), made
with the first cut's L = 0.15 um): no glitch, the decoder's clock-to-output is the margin.
glitch_v above, from the final latch, shows the outputs still do not move.

## Clock buffer

One sky130_fd_sc_hd__clkbuf_4 drives the decoder's clk and the 20 latches' CLK (as the top
assembly has it, with 40 fF of estimated wire). The load is about 150 to 190 fF (clk_uw = 1.22 uW
at tt is 188 fF of switched capacitance with the buffer's own); that is a third of clkbuf_4's
Liberty max_capacitance (0.517 pF) against over half of clkbuf_2's (0.281 pF); clkbuf_8 doubles
its own input and internal charge for no need. Edges at the latches: 0.57 ns (tt), 0.62 ns
(ss_cold), 0.57 ns (ff_hot) fall time, 10-90 %. Power 1.22 / 0.94 / 1.65 uW (tt / ss_cold /
ff_hot). clkbuf_2 and clkbuf_8 were not simulated.

## Open

- The latch bench uses a bench 0.3 V for VBO and bench current sources for the units, not
  cayda_bias and cayda_src; the outputs are held at 0.25 V, not loaded by cayda_load.
- The CLK-rise margin rests on the decoder's clock-to-output (0.22 ns at ff_hot); no hold check
  covers the latches (the flow times only the decoder).
- No latch row is in signoff/cayda.toml yet (the lead's): the bench prints the figures above.

Design failures met in this block: the CAYDA design notes, section Design failures.
