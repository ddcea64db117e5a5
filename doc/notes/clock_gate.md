# The clock gate in the latch bench

Whether the kit clock gate that replaced the clock buffer keeps the latch bench's crossing and skew
budgets at every corner (CAYDA issue 13, part 1's timing check). Files: benches/latch.sp.

## The bench's clock path

benches/latch.sp now clocks its 20 latches and the decoder's 19 flip-flops through the top's clock
path: the bench's clock (1 ns edges, 1 kOhm) into the CLK pin of sky130_fd_sc_hd__dlclkp_4, whose
GATE is PDB from a kit sky130_fd_sc_hd__inv_1 on PD; PD comes through 1 kOhm and feeds the bias
too, as in the top; the top's wire estimates, 40 fF on the gated clock and 2 fF on PDB. The
decoder's TWOS is tied low through 1 kOhm. Every figure it printed before is printed from the same
window; clk_uw is now the gate's and the inverter's supply power. New:

- gate_delay_ns: CLK pin 50 % fall to the gated clock's 50 % fall, the 3rd fall (1260 ns);
- clkrise_ns: 10-90 % rise of the gated clock, the 4th CLK rise (1510 ns);
- pd_clk_uw: the gate's and inverter's supply power while PD is high and CLK runs, the mean over
  the two periods from 2015 ns (PD rises 5 ns after the 5th CLK rise) to 3015 ns, the run's end.
  The gate's latch holds GATE while CLK is high, so the pulse under way ends at the 5th CLK fall;
  that last fall is inside the mean;
- pd_gclk_v: the largest gated-clock voltage over the second period (2515 to 3015 ns); a pulse
  let through at the 6th or 7th CLK rise would read near VDD.

The deck stops with an error when the gate's CLK-pin fall or the gated rise is not where expected,
or when PD was below 90 % of VDD or CLK never rose above it in the second period, so a stopped
clock cannot read as no pulse. The stretch costs 5,280 to 5,890 transient iterations a run (the
0.5 ns TMAX alone asks 2,000 time points for its 1,000 ns): 16,290 against 10,607 at tt.

## Against the clock buffer

Runs of 2026-12-26, 06:57 to 07:06 UTC, schematic (xschem netlists, the kit's cell SPICE), on the
working tree with the power-down changes not yet committed (cayda_bias netlisted at 06:51 with
its PD pull-ups and the switch under VBO's diode, the bench reference with its enable). New:
`signoff sim signoff/cayda.toml latch --corner C --schematic --out build/modes_latch/C`. Old: the
deck at HEAD (sky130_fd_sc_hd__clkbuf_4) copied to build/modes_latch/gd_src/latch_gd.sp with
what the cells' new pins need (the bias's PD and the decoder's TWOS, each to VSS through 1 kOhm),
its include paths, and gate_delay_ns and clkrise_ns measured the same way on the buffer; run
through a copy of signoff/cayda.toml that names that deck, same options, into
build/modes_latch/old_C. The measures added to the old copy move no other figure: an earlier round
of the plain copy, on an earlier bias netlist, agrees with it to 1e-6 at each corner.

| figure | tt old | tt new | ss_cold old | ss_cold new | ff_hot old | ff_hot new |
|---|---|---|---|---|---|---|
| crossing_v (V) | 0.0923 | 0.0928 | 0.0577 | 0.0574 | 0.1434 | 0.1441 |
| delay_ns | 0.766 | 0.740 | 1.113 | 1.063 | 0.563 | 0.567 |
| skew_ns | 0.164 | 0.161 | 0.202 | 0.202 | 0.142 | 0.142 |
| r2_margin_v (V) | 0.8175 | 0.8171 | 0.5250 | 0.5253 | 1.1274 | 1.1267 |
| clkfall_ns | 0.420 | 0.335 | 0.435 | 0.311 | 0.337 | 0.241 |
| clkrise_ns | 0.506 | 0.501 | 0.712 | 0.678 | 0.439 | 0.401 |
| gate_delay_ns (old: the buffer's) | 0.401 | 0.406 | 0.621 | 0.590 | 0.344 | 0.335 |
| gate_delay_ns + delay_ns | 1.167 | 1.146 | 1.734 | 1.653 | 0.907 | 0.902 |
| clk_uw | 0.754 | 0.796 | 0.573 | 0.616 | 1.025 | 1.106 |
| pd_clk_uw | | 0.0608 | | 0.0395 | | 0.1295 |
| pd_gclk_v (V) | | 0.00041 | | 0.00024 | | 0.00072 |
| transient iterations | 10,239 | 16,290 | 10,302 | 15,937 | 11,113 | 16,680 |
| the same, to 2010 ns | | 10,607 | | 10,656 | | 10,795 |

The bias of those runs is the one committed (the switch under VBO's diode kept; the design notes,
section Design failures, P3 and P10): rerun on the committed tree into build/i13/latch2_C, the
new column's figures again to the digits shown. Without that switch (build/i13/latch_C, VBO
pulled to VDD in power-down) R2 margin read 0.827 / 0.537 / 1.135 V.

The budgets: R2, r2_margin_v >= 0 (both switches conduct at every crossing with 0.1 V to spare);
skew well under 1 ns; the clock path's delay, gate_delay_ns and then delay_ns to the crossing,
adds to the settling figure, which the step bench counts from the CLK pin's edge.

All three hold at every corner, and the gate changes none of them by more than its run-to-run
scatter: R2's margin moves under 0.001 V, skew under 0.004 ns, and CLK pin to crossing is 0.005 to
0.081 ns shorter than through the buffer, against settle_ns of about 104 ns. The gate's fall is
faster (0.24 to 0.34 ns against 0.34 to 0.44), its delay the buffer's within 0.031 ns. The clock
costs 5.6 to 7.9 % more power (0.04 to 0.08 uW). In power-down no pulse reaches the gated clock
(under 1 mV), and the gate draws 0.040 to 0.130 uW over the two periods; over the second period
alone, without the last fall, 0.029 / 0.019 / 0.068 uW at tt / ss_cold / ff_hot (a scratch copy
with that mean added, build/modes_latch/p2_C, same tree): the gate's own CLK input stages, which
keep toggling.

The stretch's figures shift with the bias's power-down: an earlier round on the bias netlisted at
06:31 (no switch under VBO's diode) gave pd_clk_uw 0.0595 and pd_gclk_v 0.00056 at tt. The same
round gave r2_margin_v 0.007 to 0.012 V higher at each corner, old and new alike: the switch
under VBO's diode lowers V(S) by 8 to 12 mV, which R2's bound follows.

## The bench's checks, mutated

Each on a copy of the new deck (build/modes_latch/mut_src, run at tt into build/modes_latch/mN_*,
2026-12-26 06:36 to 06:41, the bias netlisted at 06:31):

| mutation | result | caught |
|---|---|---|
| gate replaced by clkbuf_4 (no gating) | pd_gclk_v 1.804 V, pd_clk_uw 0.754 uW (= clk_uw) | yes, by the figures |
| GATE from PD, not PDB (sign) | no gated edge in the window; exit 1 "a clock gate edge was not found" | yes |
| PD never rises | exit 1 "PD not high or CLK not running" | yes |
| dlclkp_1 in place of dlclkp_4 (the 1x drive) | gate_delay 0.566, clkfall 0.755, clkrise 1.504, delay 0.866, skew 0.160 ns, r2_margin 0.827 V | the figures move; no budget fails, as none is that tight |
| gate_delay's CLK-pin edge swapped to the rise | exit 1 "a clock gate edge was not found" | yes |
| CLK stopped low from 2300 ns | exit 1 "PD not high or CLK not running" | yes |

With GATE from PD the deck's first check was skipped, not failed: its condition reads measures
that failed (no crossing), and ngspice skips an `if` whose vectors are missing, with only a
warning ("vector ta1 is not available"). The sign-off
command voids a run whose measure failed, so such a run still cannot pass; the gate check caught
it here first.
