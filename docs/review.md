# CAYDA review table

One line for each finding of the design review of the plan (the CAYDA design review, findings R1 to
R12): what in the project handles it, and the test or run that shows it, or 'open' with why.
Runs named here are `signoff sim signoff/cayda.toml BENCH --corner C` (schematic) unless marked.

| finding | handled by | shown by | status |
|---|---|---|---|
| R1 four-high stack can't be biased | three-high stack: pfet_01v8 units, pfet_01v8_lvt switches and output cascodes, cascode bodies on WOC (xschem/cayda_src.sch, xschem/cayda_steer.sch) | benches/op.sp at tt, ss_cold, ff_hot (`make headroom`); numbers in docs/design-notes.md | PENDING_R1 |
| R2 crossing above the switches' threshold leaves both off | latch output stage pulls down fast, up slow (xschem/cayda_latch.sch); goal step.sum_min_pct >= 90 in signoff/cayda.toml | benches/latch.sp crossing_v at ss_cold; step bench sum_min_pct | PENDING_R2 |
| R3 sample frame races the decoder register | CODE moves at CLK fall, register at rise, latches at the next fall, judged before the fall after (tcl/gen_stimulus.tcl, tcl/post.tcl) | tests/gen_stimulus.test (stim-1.5, stim-1.6), tests/post.test; function_tt in `signoff run` | PENDING_R3 |
| R4 model SFDR could not fail | five mismatch seeds on the model's SFDR rows | open: the model is not built yet (signoff/pending: model) | open |
| R5 voltage through a nominal resistance | 0 V ammeters Vmp, Vmn in series with the loads in every transient bench; figures from i(vmp), i(vmn) | benches/ramp.sp, step.sp, tone.sp; zout from the currents into the pins | PENDING_R5 |
| R6 Y22 fitter can't separate Cgd, Cjdb, Rsub | benches/cell_y22.sp records drain, VBO-source and Rsub currents | cell_y22 at tt (figures in docs/design-notes.md); the fitter itself is open (signoff/pending: fitter) | partly open |
| R7 VBP settles slowly; latches start undefined | 10 us lead-in with CLK running and RST_N low; .ic on every latch (benches/latch_ic.inc); VBP drift printed | ramp post vbp_drift_mv; tone vbp_drift_mv | PENDING_R7 |
| R8 model fault could not move the model | fault: N = 8 cell instantiated as N = 4 | open: needs the model (signoff/pending: fault_model) | open |
| R9 latch-skew fault could not fail settle | fault: bias reference from 7 of its 8 units, on step.ifs_ua | PENDING_R9 | open |
| R10 CI time rests on an unmeasured ramp | ramp time measured at tt; bench minutes set from it | docs/design-notes.md, section Simulation time | PENDING_R10 |
| R11 delay cells behind the register do nothing | none in rtl/cayda_decoder.sv | build/rtl/cayda_decoder.stat (cell list, no delay cells) | PENDING_R11 |
| R12 swing ignored +8% and high resistor; LSB ambiguous | 0.50 V in the headroom budget; one LSB = one code step, 0.5 LSB = 125 nA differential in tcl/post.tcl | op at ss_cold (vout_v); tests/post.test | PENDING_R12 |
