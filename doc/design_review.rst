CAYDA design review table
=========================

One row a finding of the CAYDA design review: the review of the plan (R1 to R12), of the first
cut (N1 to N6), of the plan for drawing and modelling (D1 to D5), of the plan beyond the
specification (M1 to M4) and of the built IP (V1 to V12). Severity: *high*, a row of the
specification fails or cannot be judged; *medium*, a figure says more than its check shows, or a
budget is missed; *low*, a harness or document defect that leaves every figure right.

"CI" is ``.ci/run`` on a clean clone of commit 19e0d7f with an empty HOME, 2026-12-25, "CI2"
the same on a clean clone of commit cabdf93, 2026-12-26 (the steering cell's second cut), and
"CI3" the same on a clean clone of commit e84a4d2, 2026-12-26 (power-down and two's complement);
their sign-off folders are build/signoff/cayda and build/signoff/cayda_array of each clone.
Whole-IP figures are extracted (the array drawn and extracted, the other blocks schematic);
the model's are marked model. Details are in the CAYDA design notes, under the section named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 28 25 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - four-high PMOS stack: no bias at ss_cold
     - high
     - three-high stack, lvt switches and cascodes, cascode bodies on WOC
     - ``make headroom``: least margin 0.234 V (unit source, ss_cold, schematic); design notes,
       Headroom
     - handled
   * - R2
     - a crossing near VDD/2 leaves both switches off
     - high
     - latch second cut: outputs pull down fast, up slow
     - latch bench at each corner: crossing 0.090 / 0.055 / 0.138 V against bounds 0.809 / 0.501 /
       1.149 V (schematic); design notes, Latch driver
     - handled
   * - R3
     - CODE edge races the register
     - high
     - CODE at CLK fall, register at rise, latches at the next fall, judged before the one after
     - tests/gen_stimulus.test, tests/post.test; function_tt and function rows in CI
     - handled
   * - R4
     - the model's SFDR could not fail
     - high
     - per-cell currents of the transistors' own draw at the seed (V1); sfdr over 5 seeds a corner
     - CI: sfdr 67.22 to 67.39 dBc over 15 seeds (margin 17.2 dB, stretch 9.2 dB), each within
       0.07 dB of the ramp's own levels; 30 seeds at tt: 60.0 to 67.4 dBc, stretch margin 2.0 dB
       (model); design notes, The model on the transistors' own draw
     - handled
   * - R5
     - voltage over a nominal resistance misreads the load corner
     - high
     - 0 V ammeters in series with the loads; figures from currents
     - benches/ramp.sp, step.sp, tone.sp
     - handled
   * - R6
     - Cgd, Cjdb and Rsub not separable from Y22 alone
     - high
     - the sweep records the VBO-source and Rsub currents; each branch fitted on its own voltages
     - tests/fit_y22.test; cell_y22 at three corners; design notes, The Y22 fitter
     - handled
   * - R7
     - VBP settles slowly; latches start undefined
     - medium
     - start from the operating point with every latch's .ic; 2 us lead-in; VBP drift printed
     - vbp_drift_mv in every transient bench of CI
     - handled
   * - R8
     - the model fault (cascodes dropped) could not move the model
     - high
     - superseded by D1
     - see D1
     - handled
   * - R9
     - the latch-skew fault could not fail settle
     - medium
     - fault: bias reference from 7 of 8 units, fails spec:ifs
     - CI: the fault caught at every corner
     - handled
   * - R10
     - CI time rests on an unmeasured ramp
     - medium
     - every deck prints rusage; ``make ci-cost`` per bench
     - CI: 226.6 core-minutes against 200, 36.7 minutes wall (design notes, Simulation time)
     - open: ci_budget on signoff/pending
   * - R11
     - delay cells behind the register do nothing
     - low
     - none used; the decoder budget in cells and transistors
     - ``make netlists`` (43 cells, 614 transistors)
     - handled
   * - R12
     - swing ignored +8 % and the high resistor; LSB ambiguous
     - medium
     - 0.50 V headroom budget; one LSB is one code step
     - op at ss_cold: vout_v 0.446 V; tests/post.test
     - handled
   * - N1
     - the ramp's cost would stop CI once extracted
     - medium
     - tolerance study: reltol 1e-3, trtol 20, chgtol 1e-15, gear, KLU, 0.2 ns edges
     - ``make ramp-study``; CI's ramp: 118,984 to 124,189 iterations a run at tt against 60,000
     - open: ci_budget
   * - N2
     - one ramp run turned a unary cell on for one period
     - high
     - found numerical: ngspice stepped across a clock edge; chgtol 1e-15, 0.2 ns edges, and the
       clock a PWL with every corner (design notes, I12, I14)
     - CI's 15 ramp runs: no flipped bit (dnl at most 0.155 LSB)
     - handled
   * - N3
     - settle judged the load current, not the load
     - high
     - settle_ns from V(OUTP) - V(OUTN); step TMAX 1 ns
     - tests/post.test (step6 cases); settle row in CI
     - handled
   * - N4
     - a goal on a bench figure could never pass
     - low
     - goal removed; step prints s_dip_mv; the latch bench prints R2's bound
     - step and latch benches
     - handled
   * - N5
     - the table called R10 handled at 84 minutes
     - low
     - R10, N1 and D2 kept open until the budget is met
     - this table
     - handled
   * - N6
     - ideal wire loads in a drawn cell
     - high
     - the array's schematic holds no ideal element
     - ``signoff run signoff/cayda_array.toml``: LVS match; tests/gen_array.test
     - handled
   * - D1
     - the model fault (N = 8 as N = 4) moved nothing
     - high
     - fault: gate lines of cells 17 and 18 crossed at Xarr, fails spec:model_match
     - CI: caught at every corner
     - handled
   * - D2
     - a ramp budget of 100,000 iterations breaks CI's
     - medium
     - ramp budget 60,000 a run; seeded model runs simulate no whole-IP transient
     - CI's cost table
     - open: ci_budget
   * - D3
     - the bare formula cannot fit the real cell
     - high
     - branches on their own voltages, Cother as a fifth term, the S-node term, branch-sum check
     - tests/fit_y22.test; cell_y22 at three corners
     - handled
   * - D4
     - cayda_steer both drawn leaf and replica, with ideal capacitors
     - high
     - cayda_steer is four transistors; estimates beside the replica
     - LVS match in CI; tests/gen_array.test
     - handled
   * - D5
     - the model's array figures unreadable from the flat extraction
     - high
     - per-cell currents at the pins in one run; both sides' admittance from all 20 drawn cells
     - model bench: zout_check_pct within 10 % in CI
     - handled
   * - M1
     - the wake from a kept-alive sleep takes 7.5 us
     - high
     - power-down pulls VBP and VBK to VDD (MPU, MPUK), NB to VSS (MNPD) and VBO to VSS with its
       diode opened (MNPO, MPSV), so the cascodes conduct from the first instant of the wake; the
       wake is the bias's own recovery, held by the project's row wake_us (<= 25 us)
     - pd bench in CI3: wake_us 12.85 / 12.41 / 13.02 us at tt / ss_cold / ff_hot, no overshoot
       (extracted); the goal of 5 us is not met (no wake boost); design notes, Power-down and two's
       complement, and P10 (VBO pulled to VDD overshot 41 %)
     - handled
   * - M2
     - at ff_hot, switches forced off pass 4.3 uA a side
     - high
     - stop the current at the unit sources' gates (VBP at VDD); the switches are not forced
     - pd bench in CI3: pd_ua 0.098 uA at ff_hot, 0.016 at tt, 0.014 at ss_cold (extracted), the
       project's row pd_ua (<= 0.5 uA); the planted fault (the clock gate's GATE tied high) reads
       0.96 / 0.81 / 1.27 uA and is caught at every corner
     - handled
   * - M3
     - the sleep budget counted the VBO branch as 1 uA
     - medium
     - the bias off in power-down (every branch at Vgs = 0) with the reference off; budget
       0.5 uA of leakage
     - pd_ua as for M2 (CI3); the op bench's pull-up leakage in normal operation 0.007 pA,
       9e-7 LSB at ff_hot (schematic, build/i13/op3_ff_hot)
     - handled
   * - M4
     - with the reference at 0 A the array copies its leakage
     - medium
     - the PD pull-up holds VBP at VDD whatever the reference does; the bench turns its reference
       off as the mirror at 0 A with its enable holding the mirror's gate
     - pd bench in CI3: pd_ua with the reference off as for M2; pd_iref_on_ua 1.11 / 1.22 /
       1.18 uA with it left on (printed: its 1 uA through the pull-up)
     - handled
   * - V1
     - the model's SFDR is not the transistors' (another draw, 30 % narrower)
     - high
     - bias and array first in cayda_top, as in the model's block deck; the ramp prints
       sfdr_static_dbc by the model bench's procedure
     - ``make draw-check`` in CI: every cell within 0.0041 LSB of its step in the ramp's levels (sample 1, each corner); the model's SFDR within 0.07 dB of the ramp's sfdr_static_dbc at all 15 seeds
     - handled
   * - V2
     - the model's cell capacitances are read and never used
     - medium
     - each side moves with its own pole; tdel only the switches' delay; the model reports its
       impedance
     - tests/model.test (model-3.4, model-3.5); model.zout_mohm beside zout in CI
     - handled
   * - V3
     - the fitter's and the posts' tests miss a factor of 2 and a lost abs
     - medium
     - every printed figure checked; cases with an S-node branch, well current, printed precision;
       negative worst-of cases
     - tests/fit_y22.test, tests/post.test; mutation table in the tests notes
     - handled: every listed mutation caught
   * - V4
     - the suite passes when a test file cannot load
     - medium
     - a file that errors or stops early fails the suite by name
     - tests/all.tcl; the tests notes, The suite's checks
     - handled
   * - V5
     - the off-side cascode source floats after every switch event (0.0505 LSB at 490 ns, tt)
     - medium
     - keep-alives of about 4.5 nA from VDD into each cascode's source (cayda_steer MKP, MKN; VBK
       from the bias); their common-mode current costs the tone's error 0.66 LSB (design notes K8)
     - row step_tail (signoff/cayda.toml, <= 0.01 LSB): CI2 0.0066 / 0.0094 / 0.0053 LSB at tt /
       ss_cold / ff_hot; tests/post.test (post-step-tail*); design notes, Steering cell second cut
     - handled, 6 % margin at ss_cold
   * - V6
     - the steering row's taps hang on local interconnect
     - medium
     - every tap stripe of the steering row and the array's column p-taps strapped in metal 1 with
       contacts along the length; the substrate estimate takes the strap (48.65 Ohm for the array)
     - CI2 ``signoff run signoff/cayda_array.toml``: DRC clean, LVS 376 devices and 48 ports;
       tests/layout.test (strap and contact coverage); layout notes, The steering cell's second cut
     - handled
   * - V7
     - the cascode characterised by Y22, not sized by it
     - medium
     - a sweep of cascode W, L and keep-alive current on cell_y22 at three corners; chosen W = N x 0.8,
       L = 1.4 um: code-dependent |Y22| at 500 kHz 5.62 nS against 15.97, unit margin 0.148 V at ss_cold
     - benches/cell_y22.sp, tcl/y22_sweep.tcl (tests/y22_sweep.test); design notes, Steering cell
       second cut (the table); zout in CI2 5.30 to 5.73 MOhm (first cut 5.87 to 6.33)
     - handled
   * - V8
     - the reference pin sits at 0.36 V at ss_cold
     - medium
     - every bench takes IREF through a kit nfet_01v8 mirror (benches/iref_mirror.inc); the
       datasheet gives the pin's voltage (0.37 to 0.86 V) and the compliance a reference needs
     - every whole-IP row in CI2; op's iref_v and margin_mirror_v; datasheet, The reference pin
     - handled
   * - V9
     - the corner crossings were never run
     - medium
     - ``make crossings``: each block's shortest bench at six crossings
     - the crossings notes (``make crossings``, 2026-12-25)
     - handled: no row or budget missed; the code-255 output, 0.476 V hot with the high resistor, open in the design notes
   * - V10
     - no review table where and as the specification asks
     - low
     - this file; one documentation folder, doc/
     - this table
     - handled
   * - V11
     - ``make test`` stops on an empty pending list; machine paths in the datasheet; the INL cause
     - low
     - ``|| echo (none)``; runs named from the clone's build/; the design notes corrected
     - tests/datasheet.test (datasheet-3.1), tests/plots.test (plots-9.1); design notes, The
       whole IP with the array extracted
     - handled
   * - V12
     - three recorded runs in the datasheet give the first cut's figures as the current design's
     - medium
     - restated from CI3's draw check and rows; the 30-seed study and crossings named as the first cut's
     - CAYDA datasheet, Recorded runs beyond the sign-off
     - handled
