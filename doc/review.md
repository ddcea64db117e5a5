# CAYDA review table

One line for each finding of the CAYDA design review: the review of the plan (R1 to R12), the
review of the first cut (N1 to N6) and the review of the plan for drawing and modelling (D1 to D5):
what in the project handles it, and the test or run that shows it, or 'open' with why. Runs named
here are `signoff sim signoff/cayda.toml BENCH --corner C`, schematic, unless marked; "extracted"
marks runs with the drawn array extracted (every whole-IP bench since issue 5). "CI" is `.ci/run` on
a clean clone of commit f09cdd6 with an empty HOME, 2026-12-25 (the CAYDA design notes, section
Simulation time); its figures of the rows judged before the model was built are the same as those
of the CI on 387220d.

| finding | handled by | shown by | status |
|---|---|---|---|
| R1 four-high stack can't be biased | three-high stack: pfet_01v8 units, pfet_01v8_lvt switches and output cascodes, cascode bodies on WOC (xschem/cayda_src.sch, xschem/cayda_steer.sch) | benches/op.sp at tt, ss_cold, ff_hot (`make headroom`); numbers in doc/design-notes.md | handled (schematic): every margin positive at ss_cold, least 0.234 V (unit source); vout_v 0.446 V <= 0.50 V |
| R2 crossing above the switches' threshold leaves both off | latch second cut: output inverters pull down fast, up slow, behind a NAND pair that crosses high (xschem/cayda_latch.sch); the goal on step.sum_min_pct is removed (N4) | latch bench (`signoff sim signoff/cayda.toml latch --corner C --schematic`, 2026-12-25): crossing_v 0.090 / 0.055 / 0.138 V against V(S) - Vt,sw - 0.1 V = 0.809 / 0.501 / 1.149 V (tt / ss_cold / ff_hot), least margin 0.446 V at ss_cold (the CAYDA design notes, section Latch driver); the step bench prints the S nodes' deepest dip for design | handled (schematic latch): both switches conduct at every crossing at every corner |
| R3 sample frame races the decoder register | CODE moves at CLK fall, register at rise, latches at the next fall, judged before the fall after (tcl/gen_stimulus.tcl, tcl/post.tcl) | tests/gen_stimulus.test (stim-1.5, stim-1.6), tests/post.test; function_tt in `signoff run` | handled: function_tt and function met (tone error_lsb 0.044 / 0.054 / 0.038 LSB at tt / ss_cold / ff_hot, limit 1; CI, extracted) |
| R4 model SFDR could not fail | the model's parameters from block simulations at the run's corner and seed (tcl/model_bench.tcl), so the per-cell currents carry the sample's mismatch; sfdr and sfdr_stretch over the unseeded and five seeded runs a corner | `signoff sim signoff/cayda.toml model --corner C`, 2026-12-25 (model, parameters from the extracted array): sfdr_dbc 67.216 to 67.388 / 67.325 to 67.388 / 67.326 to 67.386 dBc (tt / ss_cold / ff_hot), limit 50, stretch 58 (CI: the same 15 figures); the CAYDA design notes, section The real-number model | handled: the row can fail on a sample's mismatch; at this mismatch the SFDR is the tone's 8-bit quantisation |
| R5 voltage through a nominal resistance | 0 V ammeters Vmp, Vmn in series with the loads in every transient bench; figures from i(vmp), i(vmn) | benches/ramp.sp, step.sp, tone.sp; zout from the currents into the pins | handled |
| R6 Y22 fitter can't separate Cgd, Cjdb, Rsub | benches/cell_y22.sp records drain, VBO-source and Rsub currents and the terminal voltages; tcl/fit_y22.tcl fits each branch against its own voltages (the bench's post script) | tests/fit_y22.test (known values recovered within 5 %, swapped branches reported, bad sweeps refused); cell_y22 at tt / ss_cold / ff_hot, 2026-12-25, schematic: branch sum within 1.50 / 1.65 / 1.31 % of Y22 over 10 kHz to 100 MHz (the CAYDA design notes, section The Y22 fitter) | handled |
| R7 VBP settles slowly; latches start undefined | the transient starts from the operating point with .ic on every latch (benches/latch_ic.inc), and a 2 us lead-in with CLK running and RST_N low (tcl/gen_stimulus.tcl; it was 10 us); VBP drift printed | the ramp notes, section Lead-in: VBP moved < 0.1 uV over the first cut's whole 10 us lead-in, and 2 us against 10 us moved no level by more than 0.00017 LSB; ramp, step and tone print vbp_drift_mv in CI | handled: vbp_drift_mv at most 0.002 mV in CI's ramps (extracted) |
| R8 model fault could not move the model | superseded by D1: the N = 8 cell as N = 4 moves nothing; the fault becomes the gate lines of binary cells 17 and 18 crossed at Xarr | see D1 | handled (by D1) |
| R9 latch-skew fault could not fail settle | [[fault]] in signoff/cayda.toml: tests/faults/bias_7_of_8.patch (bias reference from 7 of its 8 units), fails = spec:ifs; latch skew held by R2's crossing | CI (extracted): clean step ifs_ua 32.210 / 32.132 / 32.299 uA (tt / ss_cold / ff_hot), in 29.44 to 34.56; the patched copy 36.799 / 36.708 / 36.902 uA, caught by spec:ifs at every corner | handled |
| R10 CI time rests on an unmeasured ramp | ramp time measured by count: every deck prints ngspice's `rusage all`, post prints tran_iterations and analysis_cpu_s; bench minutes set from the runs | the CAYDA design notes, section Simulation time (CI's per-bench table) | open: the ramp is measured and CI's wall time is within its budget (44.0 minutes on 8 cores against 45, CI), but CI's ngspice runs take 283.4 CPU core-minutes against 200 (the ramp alone 229.9) and the ramp 117,175 to 122,558 iterations a run at tt against 60,000 (N1, D2; signoff/pending: ci_budget) |
| R11 delay cells behind the register do nothing | none in rtl/cayda_decoder.sv; the build fails over 60 cells or 700 transistors (mk/decoder.mk) | `make netlists` prints 43 cells, 614 transistors; build/rtl/cayda_decoder.stat lists no delay cell | handled |
| R12 swing ignored +8% and high resistor; LSB ambiguous | 0.50 V in the headroom budget; one LSB = one code step, 0.5 LSB = 125 nA differential in tcl/post.tcl | op at ss_cold (vout_v); tests/post.test | handled: vout_v 0.446 V at ss_cold (I_FS 32.11 uA, the high resistor corner); post.tcl's LSB tests in tests/post.test |
| N1 the ramp's cost would stop CI once extracted | tolerance study (the ramp notes): reltol 1e-3, trtol 20, chgtol 1e-15, gear, KLU, 0.2 ns bench edges, 2 us lead-in; decoder on transistors | `make ramp-study` (the chosen settings against the first cut's on the 256 settled levels at tt, sample 1: largest change 0.00042 LSB, limit 0.01); ramp at tt in CI: 117,175 to 122,558 transient iterations a run (extracted) | open: the budget is missed by about 2x (<= 60,000 a run at tt, aim 40,000); under settings that resolve the kit cells the clock alone costs about 74,000 (the ramp notes, section Where the iterations go), so it needs fewer clocked cells or better-conditioned kit cells |
| N2 one ramp run put a unary cell on for one period | decided numerical: reruns of that deck (the ramp notes, section The flipped bit): the flop's D, reset and clock did not move; < 20 ps steps at that edge remove the flip; fix by chgtol 1e-15 and 0.2 ns edges | the 15 ramp runs at the chosen settings (schematic, the ramp notes) and CI's 15 (extracted): no flipped or missed bit, dnl <= 0.214 LSB (schematic) and <= 0.184 LSB (extracted) | handled |
| N3 the settle row judged the load current | tcl/post.tcl settle_ns on V(OUTP) - V(OUTN) from the clock edge that updates the switches, 0.5 LSB of its own settled swing over 255; a step that never settles is an error; step TMAX 1 ns | tests/post.test with tests/cases/post/step6_* (clean exponential, late glitch, never settles); CI's step (extracted): settle_ns 101.1 / 122.0 / 85.3 ns (tt / ss_cold / ff_hot), limit 250 | handled |
| N4 the goal on step.sum_min_pct could never pass | goal and its pending row removed; step prints s_dip_mv (deepest dip of any cell's S node through the edges); the latch bench prints R2's bound | CI's step (extracted): s_dip_mv 326 / 260 / 393 mV (tt / ss_cold / ff_hot); R2 above | handled |
| N5 R10 called handled with CI at 84 min | R10, N1 and D2 kept open until CI meets the budget; this table lists N1 to N6 and D1 to D5 | this table | handled (the rows themselves stay open) |
| N6 ideal wire loads in a drawn cell | cayda_steer is four transistors; the array's schematic holds no ideal element; estimates stay in undrawn levels (cayda_bias's replica, decks) | `signoff run signoff/cayda_array.toml`: LVS match (336 devices, 47 ports), SIGNOFF PASS; tests/gen_array.test, net-no-ideal (no C, R, L, V, I, E, G, F, H or B line) | handled |
| D1 the model fault could not move the model | tests/faults/cells_17_18_crossed.patch, the gate lines of binary cells 17 and 18 crossed at Xarr in spice/cayda_top.spice, [[fault]] fails = spec:model_match | patched copy, `signoff sim signoff/cayda.toml model --corner C --samples 0`, 2026-12-25: error_lsb 4.069 / 4.070 / 4.073 LSB (tt / ss_cold / ff_hot), limit 0.25; the clean design 0.0845 / 0.1014 / 0.0728 LSB (model against the whole IP on transistors, array extracted); CI: the same figures, the [[fault]] caught by spec:model_match at every corner (4.0687 to 4.0729 LSB) | handled |
| D2 a ramp budget of 100,000 iterations breaks CI's | the ramp at <= 60,000 a run at tt; every deck prints its CPU time; the per-bench core-minutes table with the array extracted; the model bench simulates the 64-code transistor ramp only in its unseeded run | the CAYDA design notes, section Simulation time: the ramp 117,175 to 122,558 iterations a run at tt; the model bench's seeded runs about 4,400 iterations, its unseeded about 34,800; CI 283.4 CPU core-minutes, 44.0 minutes wall | open: missed, the ramp by about 2x and CI's core-minutes by 83.4 (42 %), the ramp alone 229.9; CI's wall time is met (N1; signoff/pending: ci_budget) |
| D3 the fitter cannot fit the real cell with the bare formula | benches/cell_y22.sp records v(VBOC), v(WC) and the cascode's source; tcl/fit_y22.tcl fits each branch on its own voltages, names Cother as the fifth term and the S node's move above 10 MHz, and checks the branch sum | tests/fit_y22.test (D << 1, D = 1, 0.3 MOhm VBO with 2.6 fF unnamed, swaps, bad sweeps); cell_y22 at three corners: Cother 2.88 / 3.04 / 2.79 fF, branch sum within 1.50 / 1.65 / 1.31 % (the CAYDA design notes, section The Y22 fitter, F5 to F7) | handled |
| D4 cayda_steer is both drawn leaf and replica, with ideal capacitors | cayda_steer is four transistors (xschem/cayda_steer.sch), one n-well a switch pair tied to its S, the cascodes in WOC; the wire estimates beside the replica in xschem/cayda_bias.sch; tcl/gen_array.tcl writes no Cw* line (tests/gen_array.test, net-no-ideal); cayda_array's schematic includes both leaf subcircuits | `signoff run signoff/cayda_array.toml`: DRC zero, LVS match; tests/gen_array.test | handled |
| D5 the model's array parameters from the extracted array | tcl/model_bench.tcl: per-cell currents at the extracted array's pins in one run across alter (21 operating points, outputs at mid-scale); each side's admittance from the 20 drawn cells' fits (on-state where steered, off-state elsewhere) plus the extracted bus, checked against the array's zout at 500 kHz | the model runs: model against array zout -6.8 / -7.6 / -5.9 % (check: within 10 %) at tt / ss_cold / ff_hot; the CAYDA design notes, section The real-number model (M1) | handled |
