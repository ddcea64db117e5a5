# The decoder, the latch driver and the clock buffer

Files: rtl/cayda_decoder.sv, rtl/synth.tcl, tcl/gates2spice.tcl, mk/decoder.mk,
tests/gates2spice.test, tests/cases/gates2spice/, tests/decoder_rtl.test,
xschem/cayda_latch.sch, xschem/cayda_latch.sym, benches/latch.sp.

## Decoder

Since issue 13 the decoder has the input twos: CODE7 is inverted before the decode (two's
complement in, offset binary to the array); tests/decoder_rtl.test checks every code in both
formats, the logic bench the same through the model (doc/notes/modes.md).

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

## Latch driver (cayda_latch), second cut

The first cut (helper B's: a NOR slave clocked by CLK into a cross-coupled NOR pair that drove the
switch gates) met every latch budget but coupled each clock edge into the switch gates, and so
missed settle; its figures, the cause and the attempts that led here are in the CAYDA design
notes, section Design failures, I3.

Master (unchanged): input transmission gate (on while CLK high) into m, inverter m -> mb,
clocked-inverter keeper mb -> m (on while CLK low only, so it never fights the input gate).
Slave: sb = NAND(m, ckb, qn) and rb = NAND(mb, ckb, qp) set and reset a cross-coupled NAND pair
qp = NAND(sb, qn), qn = NAND(rb, qp). The third input makes sb and rb short pulses at the CLK fall
that changes the state, and keeps them high otherwise, so no held node sees the clock. Output
inverters GP = not qp, GN = not qn, each with a minimum pull-down (W 0.42 L 0.18 um) and a weak
pull-up (W 0.42 L 0.5 um). D = 1: at CLK fall sb pulses low, qp rises at once, qn falls through its
series pull-down only after; GP falls fast, GN rises slowly, so GP and GN cross low and both
switches conduct at the crossing (the review's R2). 34 transistors, all pfet_01v8/nfet_01v8,
L >= 0.18 um, junction areas from W; 10 fF estimated wire load on each output.

State nodes for .ic (inside each instance): m, mb (master), qp, qn (slave); GP, GN (outputs). For
D = 0: m = 0, mb = VDD, qp = 0, qn = VDD, GP = VDD, GN = 0; for D = 1 the reverse.

Figures: `signoff sim signoff/cayda.toml latch --corner C` (benches/latch.sp), schematic: latch A
on an N = 16 cell, latch B on an N = 1 cell, each cell on its own cayda_src units at cayda_bias's
VBP and VBO, every cell's outputs into two cayda_load; the kit clock buffer, the decoder's gate
netlist and 20 latches on the clock. Run on 2026-12-24 on the second cut as committed.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| crossing_v (largest of both edges, N = 16 and N = 1) | 0.090 V | 0.055 V | 0.138 V | about 0.3 V at ss_cold (R2) |
| vs_v (V(S) of the N = 16 cell) | 1.257 V | 1.115 V | 1.367 V | |
| delay_ns (CLK fall at the latch pin to the crossing, N = 16) | 0.76 | 1.10 | 0.58 | |
| skew_ns (N = 16 against N = 1) | 0.16 | 0.20 | 0.14 | 1 ns |
| power_uw (one latch, 2 MHz, D toggling every period) | 0.253 | 0.192 | 0.344 | 0.4 uW |
| of which leakage (leak_uw) | 0.0007 | 0.0005 | 0.0077 | |
| rise_ns / fall_ns (10-90 %, N = 16) | 1.63 / 0.26 | 2.35 / 0.31 | 1.30 / 0.25 | |
| glitch_v (decoder-fed latch's GP or GN, 35 ns after CLK rise) | 0.19 mV | 0.13 mV | 0.25 mV | |
| clk_uw (the clock buffer) | 0.77 | 0.59 | 1.01 | |
| dec_uw (the decoder, CODE 0 <-> 255 every period) | 2.10 | 1.60 | 3.26 | 5 uW |

Clock edges at the latches, clkfall_ns: 0.29 (tt), 0.37 (ss_cold), 0.27 (ff_hot).

## Clock buffer

Since issue 13 the kit clock gate sky130_fd_sc_hd__dlclkp_4 (GATE = not PD) stands where the
buffer stood, with the same drive; its figures against the buffer's are in doc/notes/clock_gate.md.
What follows is the buffer's choice, which the gate's drive strength follows.

One sky130_fd_sc_hd__clkbuf_4 drives the decoder's clk and the 20 latches' CLK (as the top
assembly has it, with 40 fF of estimated wire). With the first-cut latches the load was about 150
to 190 fF (clk_uw = 1.22 uW at tt was 188 fF of switched capacitance with the buffer's own): a
third of clkbuf_4's Liberty max_capacitance (0.517 pF) against over half of clkbuf_2's (0.281 pF);
clkbuf_8 doubles its own input and internal charge for no need. With the second-cut latches, whose
clock reaches fewer gates, the buffer draws 0.77 / 0.59 / 1.01 uW (tt / ss_cold / ff_hot) and the
clock falls in 0.29 / 0.37 / 0.27 ns at the latches (latch bench). clkbuf_2 and clkbuf_8 were not
simulated.

## Open

- The CLK-rise margin rests on the decoder's clock-to-output (0.22 ns at ff_hot, first-cut run);
  no hold check covers the latches (the flow times only the decoder).
- The latch bench is a design bench in signoff/cayda.toml: no row binds its figures; the
  architecture's latch budgets are read from its output by hand.

Design failures met in this block: the CAYDA design notes, section Design failures.
