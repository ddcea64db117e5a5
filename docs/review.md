# CAYDA review table

One line for each finding of the design review of the plan (the CAYDA design review, findings R1 to
R12): what in the project handles it, and the test or run that shows it, or 'open' with why.
Runs named here are `signoff sim signoff/cayda.toml BENCH --corner C` (schematic) unless marked.

| finding | handled by | shown by | status |
|---|---|---|---|
| R1 four-high stack can't be biased | three-high stack: pfet_01v8 units, pfet_01v8_lvt switches and output cascodes, cascode bodies on WOC (xschem/cayda_src.sch, xschem/cayda_steer.sch) | benches/op.sp at tt, ss_cold, ff_hot (`make headroom`); numbers in docs/design-notes.md | handled (schematic): every margin positive at ss_cold, least 0.234 V (unit source); vout_v 0.446 V <= 0.50 V |
| R2 crossing above the switches' threshold leaves both off | latch second cut: output inverters pull down fast, up slow, behind a NAND pair that crosses high (xschem/cayda_latch.sch); goal step.sum_min_pct >= 90 in signoff/cayda.toml | latch bench (`signoff sim signoff/cayda.toml latch --corner C`): crossing_v 0.090 / 0.055 / 0.138 V (tt / ss_cold / ff_hot); step bench sum_min_pct | partly open: the switches cross low, so both conduct; the goal's figure (-25.5 % at ff_hot, the worst) is short of 90 % from gate charge and S-node charge sharing, not from both switches off (the CAYDA design notes, I4; signoff/pending) |
| R3 sample frame races the decoder register | CODE moves at CLK fall, register at rise, latches at the next fall, judged before the fall after (tcl/gen_stimulus.tcl, tcl/post.tcl) | tests/gen_stimulus.test (stim-1.5, stim-1.6), tests/post.test; function_tt in `signoff run` | handled: function_tt and function met (tone error_lsb 0.031 / 0.040 / 0.026 LSB at tt / ss_cold / ff_hot, limit 1) |
| R4 model SFDR could not fail | five mismatch seeds on the model's SFDR rows | open: the model is not built yet (signoff/pending: model) | open |
| R5 voltage through a nominal resistance | 0 V ammeters Vmp, Vmn in series with the loads in every transient bench; figures from i(vmp), i(vmn) | benches/ramp.sp, step.sp, tone.sp; zout from the currents into the pins | handled |
| R6 Y22 fitter can't separate Cgd, Cjdb, Rsub | benches/cell_y22.sp records drain, VBO-source and Rsub currents | cell_y22 at tt (figures in docs/design-notes.md); the fitter itself is open (signoff/pending: fitter) | partly open |
| R7 VBP settles slowly; latches start undefined | 10 us lead-in with CLK running and RST_N low; .ic on every latch (benches/latch_ic.inc); VBP drift printed | ramp post vbp_drift_mv; tone vbp_drift_mv | handled: vbp_drift_mv at most 0.0007 mV (step) and 0.0034 mV (tone) over the three corners, 0.0002 to 0.0006 mV (ramp, 5 samples at tt) |
| R8 model fault could not move the model | fault: N = 8 cell instantiated as N = 4 | open: needs the model (signoff/pending: fault_model) | open |
| R9 latch-skew fault could not fail settle | [[fault]] in signoff/cayda.toml: tests/faults/bias_7_of_8.patch (bias reference from 7 of its 8 units), fails = spec:ifs; latch skew held by R2's goal | clean: step ifs_ua 32.184 / 32.105 / 32.275 uA (tt / ss_cold / ff_hot), in 29.44 to 34.56; on a patched copy: 36.768 uA at tt (step), 36.68 to 36.87 uA at the three corners (op bench); the faults check of `signoff run` plants it in CI | handled |
| R10 CI time rests on an unmeasured ramp | ramp time measured at tt; bench minutes set from it | docs/design-notes.md, section Simulation time | handled: T_ramp 2281 to 2339 s a run at tt (5 mismatch samples sharing 8 cores with other runs); ramp minutes 60; CI wall time 84 minutes (`.ci/run` on a clean clone, 2026-12-24) |
| R11 delay cells behind the register do nothing | none in rtl/cayda_decoder.sv; the build fails over 60 cells or 700 transistors (mk/decoder.mk) | `make netlists` prints 43 cells, 614 transistors; build/rtl/cayda_decoder.stat lists no delay cell | handled |
| R12 swing ignored +8% and high resistor; LSB ambiguous | 0.50 V in the headroom budget; one LSB = one code step, 0.5 LSB = 125 nA differential in tcl/post.tcl | op at ss_cold (vout_v); tests/post.test | handled: vout_v 0.446 V at ss_cold (I_FS 32.11 uA, the high resistor corner); post.tcl's LSB tests in tests/post.test |
