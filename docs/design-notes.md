# CAYDA design notes

Each design failure met while building CAYDA, with its cause and its fix; the headroom budget; the
whole IP's figures; the drawn array; simulation time. Every figure names its run and says whether
it is schematic (xschem netlists, the kit's models, junction areas and estimated wire loads) or
extracted (the current-source and switch array drawn by layout/cayda_array.tcl and extracted by
the sign-off command, capacitance only, inside a whole IP whose other blocks are schematic). Runs
are `signoff sim signoff/cayda.toml BENCH --corner C` on this machine unless they say otherwise.
Since issue 5 every whole-IP bench simulates the extracted array; the figures of the first cut
(issue 2) were schematic throughout and are kept below as such. No figure here comes from a model.
Block details are in the block notes (docs/notes/): the analog core, the array, the logic, the
benches, the ramp's cost and the layout.

## Headroom (the review's R1)

op bench, full scale, schematic. Since the array is drawn, the op bench runs with --schematic (as
`make headroom` does): it reads device operating points by name, which the extracted array renumbers.

Run: `make headroom` (= `signoff sim signoff/cayda.toml op --corner C --schematic` for C = tt,
ss_cold, ff_hot). Array: spice/cayda_array.spice as committed. First run by the analog core's helper; rerun on
2026-12-24 with the second-cut latch, giving the same figures to the digits shown.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| vbp_v | 0.586 | 0.363 | 0.855 | |
| vbo_v | 0.745 | 0.454 | 1.051 | >= 0.15 at ss_cold |
| vs_v (v(xarr.s0), cell 0's S) | 1.263 | 1.122 | 1.373 | |
| vc_v (cell 0's cascode source) | 1.261 | 1.119 | 1.371 | |
| vout_v (OUTP, code 255) | 0.401 | 0.446 | 0.357 | <= 0.50 at ss_cold |
| ifs_ua | 32.18 | 32.11 | 32.28 | 29.44 to 34.56 |
| vds_unit_v | 0.536 | 0.498 | 0.607 | |
| margin_unit_v | 0.272 | 0.234 | 0.322 | >= 0.1 |
| drop_sw_v | 0.0017 | 0.0024 | 0.0015 | <= 0.05 |
| margin_sw_v (triode by design) | -0.658 | -0.472 | -0.865 | < 0 |
| margin_casc_v | 0.790 | 0.609 | 0.929 | > 0 |
| vds_ref_v (XR1) | 0.544 | 0.513 | 0.605 | = vds_unit_v |
| margin_ref_v | 0.279 | 0.250 | 0.320 | >= 0.1 |
| margin_vbounit_v (XB1) | 0.793 | 0.580 | 0.997 | |
| margin_rcasc_v (replica cascode) | 0.593 | 0.676 | 0.423 | > 0 |
| margin_sink_v (MN2) | 0.565 | 0.282 | 0.850 | > 0 |
| ibias_ua (IREF included) | 3.03 | 3.00 | 3.05 | |
| ibias_extra_ua | 2.02 | 2.00 | 2.04 | <= 3 |

The budget closes at ss_cold. The bias draws 3.0 uA from VDD, IREF's 1 uA included: 5.4 uW at tt.
Mismatch, op at tt with `--samples 3`: ifs_ua 32.12 to 32.21, margin_unit_v 0.261 to 0.278.

The margins read @m...[vds] and [vdsat]. signoff renumbers devices in netlists it builds from a
layout; while every block is schematic the names survive with or without --schematic (both were
run at tt and agree), but the bench is meant to run with --schematic, as make headroom does.


## The whole IP, first cut (issue 2, schematic)

Schematic, the whole IP of spice/cayda_top.spice in each bench (decoder gate netlist, clock buffer,
20 second-cut latches, bias, array) with the mixer-input loads, bench IREF and the substrate
estimate on WOC. Runs: `signoff sim signoff/cayda.toml BENCH --corner C` on 2026-12-24 (ramp at tt
with its 5 fixed-seed mismatch samples; the other benches without mismatch); the ramp at ss_cold
and ff_hot from CI's `signoff run` on a clean clone the same day, which repeated every other
figure here to the digits shown.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| step settle_ns | 70.6 | 84.6 | 58.8 | <= 250 |
| step ifs_ua | 32.184 | 32.105 | 32.275 | 29.44 to 34.56 |
| step sum_min_pct (goal) | -19.2 | -5.4 | -25.5 | >= 90 (missed) |
| zout zdiff_mohm | 5.25 | 4.98 | 5.49 | >= 1 (stretch 3) |
| tone power_uw | 66.1 | 59.0 | 74.0 | <= 150 at tt |
| tone error_lsb | 0.031 | 0.040 | 0.026 | <= 1 |
| ramp dnl_lsb (worst of 5 samples) | 0.214 | 16.02 (sample 1; 2 to 5: 0.210) | 0.202 | <= 0.5 (missed at ss_cold, I9) |
| ramp inl_lsb (worst of 5 samples) | 0.325 | 16.02 (sample 1; 2 to 5: 0.323) | 0.306 | <= 1 (missed at ss_cold, I9) |
| vbp_drift_mv (step / tone) | 0.0004 / 0.0020 | 0.0007 / 0.0034 | 0.0003 / 0.0014 | |

The power at tt is 66 uW against 150: the array's 32 uA and the bias's 3 uA (63 uW at 1.8 V) and
about 3 uW of decoder, clock and latches.

## Latch driver, second cut

The first-cut latch missed settle by a factor of 7 (design failures, I3). The second cut
(xschem/cayda_latch.sch) pulses its set and reset only when the state changes, so the clock reaches
no held node, and keeps the low crossing with output inverters that pull down fast and up slow.
Latch bench, schematic: crossing 0.090 / 0.055 / 0.138 V, skew 0.16 / 0.20 / 0.14 ns, 0.25 / 0.19 /
0.34 uW a latch (tt / ss_cold / ff_hot); the whole table is in the logic notes, section Latch driver.

## Simulation time (the review's R10)

T_ramp, the ramp at tt (139 us of the whole IP: 10 us lead-in, 256 codes at 2 MS/s), `signoff sim
signoff/cayda.toml ramp --corner tt` on 2026-12-24, second-cut latch, its 5 mismatch samples run
at once on this machine's 8 cores while other benches ran beside them (load average 8 to 15):
2281 to 2339 s a run (38 to 39 minutes), 44,300 to 45,400 time points each. The first-cut design,
an earlier run under a similar load (10 runs on 8 cores), took 1746 and 1799 s for the two
samples that finished; its other three hit the 30-minute limit (design failures, I8).
The ramp's minutes in signoff/cayda.toml are 60, about 1.5 times the longest measured run.
Other benches, the same day at tt: step 192 s, tone about 600 s, zout 14 s, latch 135 s.

CI: the ramp runs 15 times (5 samples at 3 corners), so by the review's budget CI takes about
ceil(15 / 8) x T_ramp + the rest = 2 x 39 + about 15 minutes, some 95 minutes on 8 cores, against
the specification's aim of 30 minutes. Measured: `.ci/run` on a clean clone with an empty HOME,
2026-12-24, took 5037 s (84 minutes) wall time, `signoff run` 4889 s of it for the rows and 144 s
for the planted fault; its 15 ramp runs took 1912 to 2093 s each, 8 at a time.

## Design failures

### The whole IP (integration)

I1. The first step runs (17 us) were far slower than the edges needed. Cause: with no TMAX, ngspice
    caps the step at TSTEP (1 ns here), so every run had a point each nanosecond besides the edges. Fix: the
    transient benches give `.tran 1n {tstop} 0 50n`; the stimulus' PWL corners still set
    breakpoints at every edge. The step bench then ran in 2.5 to 3 minutes (155 to 171 s of wall time at the
    three corners, 7 runs sharing the 8 cores).
I2. With trapezoidal integration the current through the load capacitors rang point to point
    (+-0.5 uA), which the ammeters read and sum_min_pct took as -145 %. Cause: trapezoidal
    integration's undamped mode on a capacitor driven by a current step. Fix: `method=gear` in the
    configuration's [spice] options (with `klu`, which ran about 30 % faster here).
I3. First-cut latch: settle_ns 1750.8 at tt, 1751.3 at ss_cold, 1750.7 at ff_hot, against 250.
    Cause: at every CLK edge, rising or falling, the slave's clocked NOR inputs s and r switched
    and coupled into the cross-coupled NOR pair that held GP and GN (-11 mV on an ON switch's gate),
    and each such glitch gave a +-1 to 1.6 uA spike in I(OUTP) - I(OUTN) lasting well under 1 ns.
    The specification's settle counts any departure from the 125 nA band, so the figure was the
    last clock edge before the next code. Attempts, each a step run at tt unless named:
    (a) NAND set/reset clocked by ckb into a NAND pair, output inverters (pull-down L 0.8 um,
        pull-up L 1.5 um): gate glitch 2 to 4 mV, spikes still +-0.5 uA, settle 1750.7 ns;
        sum_min_pct 6.8 %.
    (b) (a) with a poly resistor between each inverter and its switch gate (an RC of a few ns):
        settle 76 to 94 ns, met. Sweep (sum_min_pct at tt / ss_cold): res_xhigh_po L 17.5 um
        88.7 / 84.2, 26 um 89.5 / 88.1, 40 um 89.3 / 87.1, 40 um with pull-down L 0.5 um
        89.2 / 87.3; res_high_po L 160 um 86.3 / 81.6, 240 um 89.1 / 85.6. But the RC makes both
        edges alike (10-90 % 10.7 and 9.9 ns): crossing 0.60 to 0.64 V and skew 1.58 ns at tt
        (latch bench), over the latch's budgets (about 0.3 V at ss_cold, 1 ns).
    (c) set/reset NANDs given a third input, the pair's other output, so that sb and rb pulse only
        when the state must change and stay high otherwise: no held node sees the clock. With long
        inverters (pull-down L 8 um, pull-up L 6 um), no resistor: settle 82.9 / 102.3 ns, met;
        crossing 0.03 V; but skew 4.8 ns, 0.55 uW a latch (budget 0.4) and sum_min_pct 39 / 46 %.
    (d) (c) with short inverters, pull-down W 0.42 L 0.18 um, pull-up W 0.42 L 0.5 um: settle
        70.6 ns at tt; latch bench at ss_cold: crossing 0.055 V, skew 0.20 ns, 0.19 uW, fall
        0.31 ns, rise 2.35 ns, gate movement at CLK rise 0.13 mV. (d) with L 0.5 / 1.5 um: settle
        71.2 ns, crossing 0.014 V, skew 0.44 ns, sum_min_pct 0.9 %.
    Fix: (d), the latch's second cut (xschem/cayda_latch.sch): it meets settle and every latch
    budget of the architecture. (b)'s resistor is not kept: its crossing and skew break R2.
I4. The project's goal on the least I(OUTP) + I(OUTN) (sum_min_pct >= 90) is not met: first cut
    -50 % at tt, -45 % ss_cold, -38 % ff_hot; second cut -19.2 % at tt, -5.4 % ss_cold, -25.5 % ff_hot. Cause, by reading the
    waveforms of I3's runs: two effects. A switch gate falling in 0.2 to 0.3 ns passes its gate
    charge through the cascode as a spike of tens of uA; slower edges (I3 b, c) spread it. And
    when a switch turns on, its cascode's source, which floated down while the switch was off,
    takes charge from the S node (S carries the array's estimated 0.1 pF of wire for a unary
    cell): the sum rose to about 54 uA near the crossing and dipped to 29 uA 12 to 16 ns later in
    (b), while the unit currents recharged S. Slower edges help the first, not the second, and
    they cost the crossing and skew budgets. Not fixed: it needs the steering cell (a keep-alive
    current in the off side, or a smaller S node). Since issue 5 the goal is gone (the design
    review, N4: signoff records no bench figure, and the sum also counts gate charge and charge
    sharing while both switches conduct); R2 is shown by the latch bench's crossing against
    V(S) - |Vt,sw| - 0.1 V, and the step bench prints the S-node dip (section Settling on the load).
I5. res_xhigh_po, tried in I3 (b), is slow in ngspice and loses its temperature coefficient
    (Known on these machines, section ngspice), and its model carries a voltage coefficient; the
    sweep moved to res_high_po before (b) was dropped altogether.
I6. The tone's power measure failed ("no such vector as 'i(vsup)'"). Cause: the control block's
    save list named only the ammeters and VBP. Fix: i(vsup) saved too. Its VBP-drift measure at
    exactly tstop was "out of interval"; the drift is printed by tcl/post.tcl from the wave file,
    so the deck's own measure was removed.
I7. The latch bench's cell under each latch first took its unit current from a bench current
    source, its VBO from a bench source and its outputs from a 0.25 V source (standing in for
    the IP's own blocks). Fix: units of cayda_src (separate instances, in a hierarchy of
    units1 to units16) at the bias block's VBP and VBO, outputs into two cayda_load. A first try
    with one cayda_src at m = N failed: ngspice reported "Too few parameters for subcircuit type
    cayda_decoder" for an `m={N}` on a subcircuit instance inside a parameterised subcircuit.
I8. The ramp at tt with minutes = 30: 3 of its 5 mismatch samples timed out. Cause: 10 ngspice
    runs shared 8 cores, and one ramp run takes close to 30 minutes even so. Fix: the time per run
    was measured (section Simulation time) and the bench's minutes set from it.
I9. CI's ramp at ss_cold, mismatch sample 1 (signoff run on a clean clone, 2026-12-24): dnl_lsb and
    inl_lsb 16.02. The levels show one unary cell (+4.0 uA in I(OUTP) - I(OUTN)) on for the single
    period of code 212 (116.5 to 117.0 us) and off again at the next edge; every other code is
    right. A rerun of the same deck with the same start-up file and seed, saving inner nodes,
    repeated it to the digit and showed the cause: the decoder's register bit D14 (a kit
    sky130_fd_sc_hd__dfrtp_1, whose input stayed 0) rose to 1 between 116.50016 and 116.50039 us,
    as the bench clock source began to fall and before the buffered clock moved, and fell back at
    the next CLK rise; latch 14, still
    transparent, took the 1. A 16 us run of the same sample over codes 205 to 215 did not repeat
    it. Cause not settled: a flop whose input and clock do not move should not flip, so this looks
    like a numerical jump of the flop's static latch on a long time step, helped by the kit's cell
    SPICE carrying no junction areas (its inner nodes have almost no capacitance); a physical
    upset is not ruled out. Settled in issue 5 as numerical (I12).
I10. D4 (issue 5): the drawn leaf cayda_steer held three ideal capacitors (CWS, CWP, CWN) and the
    generated array 24 Cw* lines; the first LVS of a drawn array would have failed on them, and an
    extracted array that kept them would count its wires twice (the design review, N6, D4). Fix:
    cayda_steer is four transistors; its estimates stand beside the replica XRS in cayda_bias
    (CWSR 8 fF on its S, CWIR 2 fF on IREF) and in the lone-cell benches (latch, cell_y22);
    tcl/gen_array.tcl writes none (tests net-no-ideal, net-devices). Effect while the array was
    still simulated as a schematic: zout at tt 5.25 -> 11.21 MOhm (no wire at all on the outputs);
    extracted, 6.12 MOhm.
I11. Settle on the load voltage (issue 5, N3) moved with the simulator's step, not the circuit:
    at tt, array extracted, settle_ns read 98.4 ns (reltol 1e-4, TMAX 50 ns), 79.1 ns (the chosen
    options, TMAX 50 ns), 96.9 ns (the chosen options with reltol 1e-4, TMAX 50 ns). Cause: the
    figure is the last crossing of a 1.6 mV band (0.5 LSB of an 0.80 V swing) by the tail of a
    13.8 ns exponential, interpolated linearly between time points that are up to 50 ns apart
    there. Fix: the step deck's own TMAX of 1 ns: 101.13 / 101.35 / 101.39 ns at reltol 1e-3 /
    1e-4 / 1e-5 (step runs in a scratch configuration, 2026-12-25, extracted array, tt); 22,552
    iterations, 159 s of analysis. The ramp and tone judge settled values 495 ns after the edge
    and keep TMAX 50 ns.
I12. N2 (the flipped bit of I9) is numerical. The very deck of CI's ss_cold sample 1, rerun alone
    with the flop's nodes saved, repeats dnl 16.0237: the flop's D, RESET_B and clock did not
    move, and its master's stored node jumped from 1.62 to 0.26 V in one 0.29 ns time step while
    the bench clock was inside its edge; the same deck with steps held under 20 ps around that
    one edge gives no flip (dnl 0.1153). The kit cell's held nodes carry under 2 fC (its SPICE has
    no junction areas), below ngspice's default chgtol of 1e-14 C, so the truncation-error test
    does not hold them. Looser tolerances brought the same kind of event back elsewhere (a latch
    master at tt, a flop missing its data at ss_cold under trapezoidal integration). Fix: chgtol
    1e-15 in the [spice] options, with gear, reltol 1e-3, trtol 20 and 0.2 ns bench edges; none
    of the 15 ramp runs (5 samples x 3 corners, schematic) shows a wrong bit (the ramp notes,
    sections The flipped bit and The 15 runs).
I13. The ramp's budget of 60,000 transient iterations at tt (the design review, D2) is missed by
    2x: 117,299 at tt, sample 1 (117,000 to 125,000 over the 15 runs). Attempts, each a full ramp
    run (the ramp notes, section The tolerance study, and below):
    (a) the looser options that the review's cut suggested (reltol 1e-3, trtol 20; trtol 40;
        reltol 2e-3; trapezoidal integration): 63,000 to 86,000 iterations, but each gave a
        wrong bit in at least one run at tt or ss_cold (I12);
    (b) chgtol 3e-15: 94,655, right in the two runs tried, not enough runs to trust;
    (c) the decoder's and clock buffer's kit cells simulated from their extracted layouts (the
        sign-off command's parasitics = "c" for each kit cell), so that their inner nodes carry
        junction and wire capacitance: with chgtol 1e-15, 111,529 iterations but 920 s of analysis
        against 590 s (tt, sample 1, array extracted); without chgtol, 81,310 iterations and 680 s,
        but a 16 LSB flip at ss_cold, sample 2 (scratch configuration, 2026-12-25).
    Cause (the ramp notes, section Where the iterations go): under settings that resolve the kit
    cells the clock alone costs about 283 iterations a period, 74,000 over the ramp's 262 periods,
    before any code moves; the register's 19 flops and the 20 latches switch their clock stages
    at every edge. Not fixed: it needs fewer clocked cells or cells with better-conditioned inner
    nodes; the review table's rows R10, N1 and D2 stay open with the figure.

### The drawn array (layout/cayda_array.tcl; the layout notes)

L1. First Magic DRC of the drawn array: 3,824 errors, metal 2 not far enough past via1 and via2 on
    0.14 um tracks (Magic's via carries its own metal, but the rule wants metal past a whole pair
    of edges). Fix: metal-2 pads at every via on a track; zero in Magic's full rules and the kit's
    KLayout deck.
L2. First extraction: neighbouring S buses coupled 36 fF, and OUTP to OUTN 26.8 fF (which counts
    twice in |Zdiff|), over their 250 to 270 um of parallel run. Fix: bus pitch 1.2 um and the
    output buses 3.0 um apart: 26 fF and 8.3 fF; the block grew from 58.5 to 70.3 um tall.
L3. A Tcl error in the script left Magic's exit status 0. Fix: the drawing runs under one catch
    that exits 1, and the make rule fails when no GDS was written.

### The benches' post-processing and the step bench (issue 5; the bench notes)

E1. The first step run ended "can't read settle_band": tcl/post.tcl was read while half edited.
    Fix: the run was repeated on the finished post.
E2. A second `signoff sim` of one bench refused to start while the first used the default folder.
    Fix: --out per run.
E3. The first R2 bound took |vth|; at ff_hot the N = 1 switch's BSIM4 vth is slightly negative at
    the crossing, so the bound read 0.05 V low. Fix: vth signed, cross-checked against a
    constant-current threshold.
E4. The first code-128 check in zout and array_zout accepted codes 64 to 192, and an edit left a
    stray `quit 1` that stopped array_zout every time. Fix: |I(OUTP) - I(OUTN)| < 125 nA and 16 uA
    +-8 % a side; shown to fail on code 112.
E5. The test-case generator stopped on `format` with a NaN (Tcl's `string is double` accepts
    "nan", as C2). Fix: NaN cells written as text.
E6. tests/all.tcl failed a post test that passed alone: another test file left a global array of
    the same name. Fix: the test reads its expected value from its namespace.

### The ramp's tolerance study (issue 5; the ramp notes, section Settings that failed)

T1. reltol 1e-3 with trtol 20 (gear) gave a wrong level at tt (a latch master fell, -4 LSB), and
    with 0.2 ns edges wrong bits in 2 of 5 samples. Cause and fix: I12 (chgtol 1e-15).
T2. Trapezoidal integration missed a flop's data at ss_cold without chgtol and rang by 0.011 to
    0.024 LSB in sampled levels with it, over the study's 0.01 LSB. Fix: gear.
T3. trtol 40 or reltol 2e-3 flipped a unary cell at ss_cold. Fix: reltol 1e-3, trtol 20.
T4. A clock source with no breakpoints (a behavioural tanh of a sine) was stepped over (10 to
    50 ns steps across its edges; levels wrong by up to 34 LSB). Not kept: the clock stays a PULSE.
T5. Counting iterations by windows with `stop when` and `resume` changed the run it counted.
    Replaced by cut variants.
T6. tcl/ramp_levels.tcl first took every run's frame from benches/ramp.frame and so judged the
    first cut's runs (10 us lead-in) at the wrong times (129 LSB). Fix: the period and lead-in come
    from each deck's own stimulus line.

### The analog core (bias, unit source, steering cell, load)

A1. Unit source 0.5 x 7.5 um: sigma(I)/I 1.95 to 2.48 % over 3 seeds, above the 2 % budget.
   Cause: 3.75 um2 at |Vov| 0.22 V. Fix: W 0.5 L 12 um (6 um2, |Vov| 0.28 V): 1.25 to 1.59 %.
   Cost: more gate capacitance on VBP (estimate ~10 pF with 280 gates, tau ~1.4 us with the
   reference diode's ~7 uS), so the 10 us lead-in of the architecture (R7) is 7 tau, not 10.
A2. VBO from a diode stack to VSS (the first cut's plan) cannot serve all corners. Cause: VBO must
   follow VDD; needed VBO is <= 0.59 V at ss_cold (units saturated) and >= 0.69 V at ff_hot (the
   replica cascode saturated, or the reference stops copying the array's |Vds|), while a stack from
   VSS is highest at ss_cold. Fix: VBO taken from VDD by the long lvt diode MV, fed by a 1 uA NMOS
   sink (MN1, MN2) from 8 more units: +1 uA, 2.0 uA besides IREF in all, under the 3 uA budget.
A3. xschem 3.4.7 writes no parameters on the top cell's .subckt line (only in a cell expanded below
   another: cayda_bias's netlist reads ".subckt cayda_steer ... W  N=16"), with or without
   top_is_subckt. Cause: its spice netlister prints the top line as name and pins only. Effect:
   "cayda_steer N=4" fails, and cayda_steer's two copies differ ("defined twice, in different
   ways"). Fix: mk/analog.mk's own rule for build/xschem/cayda_steer.spice runs the same xschem
   command, appends N=16 to the top line, and fails if the line is not as expected.
A4. Symbols placed by bare name (C {cayda_src.sym}) are not found when xschem runs from the project
   root, as the Makefile does: the netlist says "XR1 - cayda_src IS MISSING" and xschem exits 10.
   Fix: place them as xschem/cayda_src.sym (relative to the root, where make runs).
A5. The bias netlist embeds cayda_src and cayda_steer but the Makefile's pattern rule remakes it
   only when cayda_bias.sch or a .sym changes. Fix: mk/analog.mk adds both .sch files as its
   prerequisites.
A6. A floating pin (a body left unwired) makes xschem exit 10 with no message; the Makefile's rule
   stops on it, which is the wanted behaviour.
A7. cayda_load: 21 x 21 um of cap_mim_m3_1 is 0.90 pF, and res_high_po L 54.5 um 12.83 kOhm at tt.
   Fix: 22.2 x 22.2 um (1.00 pF) and L 53.1 um (12.51 kOhm; 13.95 kOhm at ss_cold).
A8. cell_y22 first read Rsub from Z = 1/i(vaw) and got -101 kOhm. Cause: at 500 kHz D = 4e-6, so the
   Rsub term (3.5e-5 nS) is swamped by the well's own real current (-0.008 nS: impact-ionisation
   current into the well and body transconductance). Fix: Rsub read from a second copy of the
   estimate probed alone, Cjdb from Im i(vaw), the term from the formula, and Re i(vaw) printed
   as iw_re_ns. For the fitter: Rsub is not constrained by these sweeps below ~100 MHz.
A9. ngspice control language: `>` inside a let is an output redirect ("ambiguous output redirect")
   and a one-point .ac gives scalars that cannot be indexed. Fix: `gt`, and no indexing.

### The array assembly and the post-processing

C1. The generated netlist named its table by the path as given on the command line, so the test
   (absolute path) made a file that differed from the committed one. Fix: the header names the
   table relative to the project's root.
C2. Tcl's `string is double` accepts "nan" and expr then fails with a domain error, so a NaN in a
   wave gave a confusing message. Fix: NaN and Inf are looked for before the number check.
C3. The post test's synthetic ramp gave a false DNL of 0.01 LSB: its helper decided the level at
   t_f + 1 ns with a 1 ns threshold that floating-point rounding crossed. Fix: 0.5 ns threshold.
C4. An ideal case printed error_lsb = 2.7e-14, which the sign-off command's prefix check can take
   for a missing unit prefix. Fix: figures below 1e-9 print as 0.

### The decoder, the first-cut latch and the clock buffer

B1. Synthesis stopped at `check -assert`: "d[i] is used but has no driver" for every output. The
   kit cells were unknown modules without pin directions. Fix: `read_liberty -lib` first.
B2. Icarus warned "constant selects in always_* processes are not fully supported" on a for loop in
   always_comb writing slices of d_next. Fix: a generate loop of continuous assigns on a named msb.
   Yosys then gave 43 cells / 614 transistors (38 / 608 before, ABC's choice); both in budget.
B3. The first latch netlist had ports CLK D GP GN VDD VSS: xschem orders them as the pins are
   placed. Fix: pins placed in the interface's order, VDD VSS CLK D GP GN, in .sch and .sym.
B4. The bench's decoder instance had 18 of its 19 outputs: ngspice "Too few parameters". Fixed.
B5. A sum-of-currents figure on the cell under the latch read -14 %: its outputs were held by a bench
   source with no load capacitance, so the edges' gate-coupled currents went straight through the
   ammeters; it was not R2's quantity. Removed; the step bench judges sum_min_pct with the loads.
B6. An Icarus bench that sets rst_n = 0 in its declaration makes no negedge, and the register stays X
   until a clock edge. The test drives rst_n from an initial block (x -> 0 is a negedge); the
   project's reset test must do the same or run a clock edge in reset.
B7. The first latch (all L = 0.15 um) drew 0.379 uW at ff_hot against 0.4 uW, 0.066 uW of it leakage
   at 85 C. Fix: L = 0.18 um throughout: 0.301 uW, 0.006 uW leakage; delay at ss_cold 0.61 -> 0.78 ns,
   crossing 0.073 -> 0.092 V, clock power +7 %.

## Open

- The project's goal step.sum_min_pct is missed (I4); it is in signoff/pending. `signoff run` also
  records no bench figure that no row uses, so it reports the goal as not measured ("this run
  measured no figure step.sum_min_pct"); the step bench prints it, and that print stands in.
- dnl and inl miss at ss_cold, mismatch sample 1, from one decoder flop's one-period flip (I9).
- The kit's sky130_fd_sc_hd cell SPICE, which the decoder's gate netlist and the clock buffer use as
  the kit has it, gives its transistors no junction areas (ad, as, pd, ps): their drain capacitance
  is missing from every bench, so the decoder's and clock buffer's power and edges read somewhat
  low. The project's own cells all carry junction areas.
- Estimated wire loads return to two conventions: cayda_steer's to the global node 0, the array
  assembly's to VDD and WOC (the array notes, section Open). One is to be chosen when drawn.
- CI takes about 95 minutes on 8 cores against the specification's aim of 30 (section Simulation
  time); the ramp's 15 runs are nearly all of it.
- Nothing is drawn: every transistor row is judged on the schematic.
