# CAYDA design notes

Each design failure met while building CAYDA, with its cause and its fix; the headroom budget; the
whole IP's figures; the drawn array; simulation time. Every figure names its run and says whether
it is schematic (xschem netlists, the kit's models, junction areas and estimated wire loads),
extracted (the current-source and switch array drawn by layout/cayda_array.tcl and extracted by
the sign-off command, capacitance only, inside a whole IP whose other blocks are schematic) or
model (model/cayda_dac.sv with parameters from block simulations). Runs
are `signoff sim signoff/cayda.toml BENCH --corner C` on this machine unless they say otherwise.
Since issue 5 every whole-IP bench simulates the extracted array; the figures of the first cut
(issue 2) were schematic throughout and are kept below as such. Block details are in the block
notes (doc/notes/): the analog core, the array, the logic, the benches, the ramp's cost, the
layout, the tests, the corner crossings and the continuous-time spectrum.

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

## The drawn array (issue 5; the layout notes)

layout/cayda_array.tcl draws cayda_array in Magic from spice/cayda_cc_table.txt, the table the
generated assembly uses (`make layout`, built into build/layout/, never committed; picture:
doc/cayda_array.png, made by layout/cayda_array_png.py, `make layout-png`). 273.5 x 70.3 um
(19,238 um2): an 18 x 18 grid of unit sources (the 16 x 16 of the table in a ring of 68 dummies,
every terminal on VDD), column pitch 15 um, row pitch 1.2 um, the 12 um channels along x so each
column shares one poly gate band; each column its own VDD n-well with an n-tap stripe beside every
unit's source and a p-tap stripe (VSS) beside every unit's drain; one metal-2 drain track a cell
a column down to that cell's metal-3 source bus s<i> (pitch 1.2 um); the 20 steering cells in a
row below, each switch pair in its own n-well tied to its S, the 40 output cascodes in one WOC well
with its own n-tap stripe, p-taps between. Every port is labelled on metal in the top cell, and
s0 .. s19 are labelled too, so the extracted netlist keeps those names for the step bench's probes.

signoff/cayda_array.toml (kind analog, the locked array limits), `signoff run` on 2026-12-25:
DRC zero (the kit's KLayout deck and Magic's full rules), LVS match (336 devices, 47 ports; the
dummies dropped as shorted), extraction 2,429 fF of wiring (capacitance only), array_zout met at
every corner (5.87 to 6.33 MOhm, extracted array, schematic bias and load as the bench's
fixtures), the planted layout fault (a unit of cell 0 wired to cell 1's drain track: LVS reads
W 8.5 and 7.5 um against 8) caught by LVS, SIGNOFF PASS. signoff/cayda.toml lists cayda_array as
its drawn leaf, so every whole-IP bench simulates the extracted array.

Extracted wiring on the outputs: OUTP 46.0 fF, OUTN 49.8 fF (8.3 fF of it between them), under
the budget of 0.15 pF a side. Hand check against zout (|Zdiff| ~ 2 / (w C)): zout at tt, array
extracted, 6.121 MOhm gives C = 2 / (2 pi x 500 kHz x 6.121 MOhm) = 104 fF a side; by hand, the
wiring with the mutual part counted twice (54.3 and 58.1 fF) plus the 38 cascode fingers' drain
junctions and overlap at the outputs' 1.6 V from WOC (27.9 fF, the kit's tt junction parameters)
makes 82 to 86 fF: about 20 % of the capacitance that zout implies is not in this hand sum (the
cascodes' channel charge and what the conducting ones pass through from their sources). The S
nodes carry 71 to 111 fF of wiring (unary cells) against the first cut's 112 to 148 fF estimates;
the small binary cells' are above theirs (s15, s19: 21 fF against about 12). 35 to 67 % of a unary
S node's wiring is coupling to its two neighbouring buses. The substrate estimate
benches/rsub_est.spice is revalued from the drawn WOC tap spacing (the stripe 0.48 um above the
N = 16 cascodes, mean path 2.48 um, 13.1 um of well a cell): 0.96 kOhm a branch, 0.32 kOhm for one
cell (it was 1.28 and 0.43), still an estimate.

## The whole IP with the array extracted (issue 5, CI)

Runs: CI's `signoff run signoff/cayda.toml` (`.ci/run` on a clean clone of commit 387220d, empty
HOME, 2026-12-25, SIGNOFF OPEN with only not-built rows failing). Every whole-IP bench simulates
the drawn array as the sign-off command extracted it (capacitance only), inside bias, latches,
clock buffer, decoder gate netlist and loads that are schematic; the ramp with its 5 fixed-seed
mismatch samples at each corner, the other benches without mismatch. Margin: the least distance to
the limit over the corners, as a share of the limit.

| figure | tt | ss_cold | ff_hot | limit | least margin |
|---|---|---|---|---|---|
| ramp dnl_lsb (worst of 5; span) | 0.184 (0.113 to 0.184) | 0.179 (0.110 to 0.179) | 0.173 (0.109 to 0.173) | <= 0.5 | 0.316 LSB (63 %) |
| ramp inl_lsb (worst of 5; span) | 0.366 (0.132 to 0.366) | 0.364 (0.140 to 0.364) | 0.344 (0.122 to 0.344) | <= 1.0 | 0.634 LSB (63 %) |
| zout zdiff_mohm | 6.121 | 5.870 | 6.334 | >= 1 (stretch 3) | 4.87 MOhm (stretch: 2.87) |
| step settle_ns (up / down) | 101.1 (98.5 / 101.1) | 122.0 (119.6 / 122.0) | 85.3 (82.4 / 85.3) | <= 250 | 128 ns (51 %) |
| step ifs_ua | 32.210 | 32.132 | 32.299 | 29.44 to 34.56 | 2.26 uA |
| tone power_uw | 66.18 | (59.04) | (73.86) | <= 150, tt only | 83.8 uW (56 %) |
| tone error_lsb (function) | 0.044 | 0.054 | 0.038 | <= 1 | 0.946 LSB |
| step s_dip_mv (design only, no row) | 326 | 260 | 393 | | |
| vbp_drift_mv (ramp worst / step / tone) | 0.0019 / 0.0014 / 0.0093 | 0.0022 / 0.0019 / 0.0116 | 0.0018 / 0.0012 / 0.0071 | | |

No ramp run shows a flipped or missed bit: the largest DNL of the 15 is 0.184 LSB, of the size the
units' mismatch gives. Against the schematic array (the ramp notes, section The 15 runs; the same
options, seeds and stimulus) the extracted array moves the worst DNL from 0.214 / 0.210 / 0.203 to
0.184 / 0.179 / 0.173 LSB and the worst INL from 0.325 / 0.323 / 0.307 to 0.366 / 0.364 / 0.344
LSB. These are other mismatch samples, not the same samples moved: mismatch draws follow the order
in which the flattened deck instantiates devices, and the extracted array is flat, renumbered and
carries its 68 dummies among the units, so a seed draws another value for each unit than in the
schematic array. Capacitance cannot move a settled level. (An earlier version of these notes put
the change on the S-bus coupling; that was wrong.)
zout is 5.87 to 6.33 MOhm against the schematic's 4.98 to 5.49: the extracted output wiring
(46 to 50 fF a side) is below the first cut's estimates plus the steering cells' old ideal
capacitors (the hand check is in the section The drawn array).

Issue 11's CI (a clean clone of 19e0d7f, 2026-12-25; extracted): the ramp draws another sample
at each seed, since the bias and array now come first in cayda_top (section The model on the
transistors' own draw), and its clock is a PWL (I14). Worst of 5 (span): dnl_lsb 0.155 (0.096 to
0.155) / 0.150 (0.093 to 0.150) / 0.146 (0.090 to 0.146), inl_lsb 0.332 (0.111 to 0.332) / 0.329
(0.120 to 0.329) / 0.313 (0.101 to 0.313) at tt / ss_cold / ff_hot, sample 3 the worst at every
corner. zout, settle, ifs, error_lsb and s_dip_mv, run without mismatch, are those of the table
above to its digits; power at tt 66.27 uW (the clock's PWL moves the supply's average by 0.09 uW).

Settling on the load (N3), extracted, TMAX 1 ns in the step deck (I11): 101.1 / 122.0 / 85.3 ns.
The load-set floor, ln 510 x R (1 pF + C_out) with C_out about 0.10 pF a side (the hand check in
the section The drawn array), is about 86 ns at tt (12.51 kOhm, tau 13.8 ns) and 96 ns at ss_cold
(13.95 kOhm, the high resistor); the figures are 15 and 26 ns above it. That remainder is not
broken down here (the latch and switch delay is about 1 ns; the rest is a slower part of the
tail). The first cut's figures (70.6 / 84.6 / 58.8 ns) read the load current, and the
bench helper's voltage figures on the schematic (91.8 / 112.4 / 75.6 ns) were taken at TMAX 50 ns,
which reads the crossing up to 20 ns early (I11); neither compares with these.

The S-node dip (N4; R2 seen from the cell): the deepest fall of any cell's S node through the two
full-scale edges, 326 / 260 / 393 mV extracted (tt / ss_cold / ff_hot), against 455 / 359 / 558 mV
on the schematic array (the bench notes, section The S-node dip, TMAX 50 ns), whose S nodes carried
no wire capacitance once D4 took the estimates off; the extracted S buses (71 to 111 fF a unary
cell) hold S up. It is charge sharing between S and the cascode source of the side turning on,
while both switches conduct (the latch's crossing, section Latch driver): no row judges it, and the
settle row is met with it.

## Latch driver, second cut

The first-cut latch missed settle by a factor of 7 (design failures, I3). The second cut
(xschem/cayda_latch.sch) pulses its set and reset only when the state changes, so the clock reaches
no held node, and keeps the low crossing with output inverters that pull down fast and up slow.
Latch bench, schematic: crossing 0.090 / 0.055 / 0.138 V, skew 0.16 / 0.20 / 0.14 ns, 0.25 / 0.19 /
0.34 uW a latch (tt / ss_cold / ff_hot); the whole table is in the logic notes, section Latch driver.

R2 at every corner (issue 5): the latch bench (`signoff sim signoff/cayda.toml latch --corner C
--schematic`, 2026-12-25, schematic, the bench's own 1 ns clock edges) prints the crossing of GP and
GN against V(S) - |Vt,sw| - 0.1 V, V(S) the cell's steady source 10 ns before the edge and Vt,sw
the BSIM4 vth of the harder-to-turn-on switch at the crossing (signed; the bench notes, section
The latch bench's crossing):

| corner | crossing_v (worst of 4) | V(S) N = 16 / N = 1 | vth_sw_v | bound (least) | margin (least) |
|---|---|---|---|---|---|
| tt | 0.090 | 1.257 / 1.220 | 0.348 | 0.809 | 0.719 |
| ss_cold | 0.055 | 1.115 / 1.100 | 0.514 | 0.501 | 0.446 |
| ff_hot | 0.138 | 1.367 / 1.309 | 0.118 | 1.149 | 1.011 |

Both switches conduct at every crossing, with at least 0.45 V beyond R2's 0.1 V.

## Simulation time (the review's R10; the design review's N1 and D2)

Budget (the architecture, Simulation and CI): the ramp <= 60,000 transient iterations a run at tt
(aim 40,000); every ngspice run of CI together <= 200 core-minutes, so CI also fits a 2-core
machine; CI <= 45 minutes wall on 8 cores. Counts are ngspice's `rusage all`, which every deck
prints; the ramp's, step's and tone's post-processing print tran_iterations, tran_accepted,
tran_rejected and analysis_cpu_s as bench figures (not rows).

CI of issue 13 (power-down and two's complement): `.ci/run` on a clean clone of commit e84a4d2
with an empty HOME, 2026-12-26, on this machine's 8 cores, otherwise idle: 2927 s wall (48.8
minutes), exit 0, both configurations SIGNOFF PASS, 482 tests. `make ci-cost` on that clone:

| bench folder | runs | transient iterations a run | CPU core-minutes | wall minutes |
|---|---|---|---|---|
| cayda/spec/ramp | 15 | 125,408 to 141,136 (tt: 125,408 to 131,689) | 226.3 | 227.5 |
| cayda/spec/model | 399 decks (18 runs) | 0 to 35,703 | 12.9 | 16.0 |
| cayda/spec/tone | 3 | 36,457 to 38,496 | 12.8 | 13.0 |
| cayda/spec/step | 3 | 22,950 to 23,547 | 8.8 | 9.0 |
| cayda/spec/pd | 3 | 9,066 to 10,187 | 4.1 | 4.3 |
| cayda/faults/cells_17_18_crossed/run/spec/model (the planted fault) | 69 decks (3 runs) | 0 to 35,824 | 11.0 | 11.7 |
| cayda/faults/bias_7_of_8/run/spec/step (the planted fault) | 3 | 22,906 to 23,542 | 7.6 | 7.8 |
| cayda/faults/clock_gate_tied_high/run/spec/pd (the planted fault) | 3 | 13,459 to 15,347 | 5.2 | 5.4 |
| cayda/spec/zout | 3 | 0 (.ac) | 0.3 | 0.5 |
| cayda_array/spec/array_zout | 3 | 0 (.ac) | 0.0 | 0.1 |
| all | 504 | | 289.0 | 295.4 |

Against the budgets: the pd bench and its fault take 9.3 core-minutes, within the 10 the issue
gives them. The ramp's iterations rose about 6 % (tt 125,408 to 131,689 against 119,900 to
123,328). What changed on the ramp's path is the clock gate, whose latch and gate switch at every
edge where the buffer had two stages, and the TWOS gate before the decode; their shares were not
separated. The ramp's CPU time did not rise with its iterations (226.3 against 230.6). CI 48.8 minutes wall against 45 and 289.0 core-minutes against 200: both missed, on
signoff/pending (ci_budget) with the ramp's iterations. A first CI of issue 13 (a clean clone of
55398d5) failed (P8, P9), and a second (a8a1b27) passed both configurations in 49.2 minutes with
VBO pulled to VDD in power-down (P10).

CI of issue 12 (the steering cell's second cut): `.ci/run` on a clean clone of commit 40d2935
with an empty HOME, 2026-12-26, on this machine's 8 cores, idle but for the last four minutes of
a model run in its first minutes: 2962 s wall (49.4 minutes), exit 0, both configurations SIGNOFF
PASS. `make ci-cost` on that clone:

| bench folder | runs | transient iterations a run | CPU core-minutes | wall minutes |
|---|---|---|---|---|
| cayda/spec/ramp | 15 | 119,900 to 128,479 (tt: 119,900 to 123,328) | 230.6 | 231.8 |
| cayda/spec/model | 399 decks (18 runs) | 0 to 32,188 | 13.5 | 16.7 |
| cayda/spec/tone | 3 | 34,555 to 35,184 | 13.6 | 13.8 |
| cayda/spec/step | 3 | 22,342 to 22,602 | 10.0 | 10.3 |
| cayda/faults/cells_17_18_crossed/run/spec/model (the planted fault) | 69 decks (3 runs) | 0 to 32,386 | 12.7 | 13.5 |
| cayda/faults/bias_7_of_8/run/spec/step (the planted fault) | 3 | 22,336 to 22,600 | 9.0 | 9.2 |
| cayda/spec/zout | 3 | 0 (.ac) | 0.3 | 0.5 |
| cayda_array/spec/array_zout | 3 | 0 (.ac) | 0.0 | 0.1 |
| all | 498 | | 289.7 | 296.0 |

Against the budget: the iterations are those of issue 11 within 1 %, but a ramp run took 840 to
890 s of CPU against about 740 (the extracted array and the bias carry 64 more devices and the
strapped taps' capacitance), so the 15 runs, two waves on 8 cores, take about 30 minutes, and CI
49.4 minutes against 45: missed, on signoff/pending with the core-minutes (289.7 against 200) and
the iterations. A first CI of the same design (a clean clone of cabdf93) took 49.7 minutes with
the transistor spectrum running beside it; its figures are the same to the last digit.

CI of issue 11: `.ci/run` on a clean clone of commit 19e0d7f with an empty HOME, 2026-12-25, on
this machine's 8 cores, nothing else running: 2203 s wall (36.7 minutes), exit 0; `signoff run
signoff/cayda.toml` 1737 s for the rows and 397 s for the three planted faults, `signoff run
signoff/cayda_array.toml` about 15 s. The table is `make ci-cost` (tcl/ci_cost.tcl over that
clone's build/signoff/cayda and build/signoff/cayda_array): one row a bench folder, CPU minutes
being ngspice's analysis time summed over its runs (each run one thread, so one core), wall
minutes the same runs' elapsed time. The model bench's rows count every deck of every run (the
cells, the 20 drawn cells, the step and, unseeded, the 64-code transistor ramp); the logic bench
and the flow run no ngspice.

| bench folder | runs | transient iterations a run | CPU core-minutes | wall minutes |
|---|---|---|---|---|
| cayda/spec/ramp | 15 | 118,077 to 129,874 (tt: 118,984 to 124,189) | 182.8 | 183.9 |
| cayda/spec/model | 399 decks (18 runs) | 0 to 32,133 (the unseeded ramp64; the step about 4,400) | 10.6 | 13.0 |
| cayda/spec/tone | 3 | 34,423 to 35,213 | 10.2 | 10.4 |
| cayda/spec/step | 3 | 22,350 to 22,600 | 7.1 | 7.3 |
| cayda/faults/cells_17_18_crossed/run/spec/model (the planted fault) | 69 decks (3 runs) | 0 to 32,228 | 9.1 | 9.6 |
| cayda/faults/bias_7_of_8/run/spec/step (the planted fault) | 3 | 22,356 to 22,596 | 6.6 | 6.8 |
| cayda/spec/zout | 3 | 0 (.ac) | 0.3 | 0.5 |
| cayda_array/spec/array_zout | 3 | 0 (.ac) | 0.0 | 0.1 |
| all | 498 | | 226.6 | 231.5 |

A seeded model run costs about 6 s of ngspice analysis (4,407 transient iterations at tt), an
unseeded one about 3 minutes (its 64-code transistor ramp, 32,133 iterations at tt). The clock as
a PWL (I14) costs the ramp about 3 % more iterations than the PULSE did (tt sample 1: 118,984
against 115,267; the levels within 0.00006 LSB of each other). The issue's first CI, on 75771ca
with the PULSE clock, took 216.7 core-minutes and failed on I14.

The CI of issue 6 (a clean clone of f09cdd6, the old draw, the PULSE clock) took 44.0 minutes wall
and 283.4 core-minutes (the ramp 229.9, 116,659 to 125,305 iterations), a second on 3a09fc3 40.5
minutes and 258.1, and the one before the model (387220d) 35.1 minutes and 243.0: ngspice's CPU
time for the same iterations varies by about a fifth between runs here, so the iterations, which
do not vary, are the budget's firm measure.

Against the budget:
- CI wall time: 36.7 minutes, within 45 (met). The ramps ran 8 at once, then 7 beside the other
  benches; the model bench and its fault add some minutes at the end.
- Core-minutes: 226.6 against 200, missed by 26.6 (13 %); the ramp alone is 182.8. On a 2-core
  machine the same CI would take about 226 / 2 = 113 minutes of ngspice.
- The ramp at tt: 118,984 to 124,189 transient iterations a run (all 15: 118,077 to 129,874)
  against 60,000, missed by about 2x. Three recorded attempts and more (the ramp notes, sections
  The tolerance study and Settings that failed; I13): every setting under 90,000 iterations gave a
  wrong bit in at least one run; chgtol 3e-15 (94,655, right in the two runs tried) would save
  about 20 %, which still misses; the kit cells with their extracted capacitance (I13c) took
  111,000. Cause: under settings that resolve the kit cells' inner nodes the clock alone costs
  about 74,000 iterations over the ramp's 262 periods (the register's 19 flops and the 20 latches
  switch their clock stages at every edge). It needs fewer cells clocked at each edge or
  better-conditioned kit cells, a circuit change not made here. The review table's R10, N1 and D2
  stay open with these figures, and signoff/pending holds the row ci_budget.

The first cut (issue 2, schematic, reltol 1e-4 and a 10 us lead-in) took 248,187 iterations and
2281 to 2339 s a ramp run at tt, and CI 84 minutes wall (5037 s, `.ci/run` on a clean clone,
2026-12-24).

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

I14. CI on a clean clone of 75771ca (2026-12-25, the new draws): ramp dnl_lsb 1.97 and inl_lsb 1.86
    at tt, sample 3, every other run right. Code 40 read as 42 for one period: at the CLK fall at
    22.5 us latch 16's slave flipped and came back, so bit 1 stayed on one period more. The deck
    rerun alone repeats it; ngspice stepped from the fall's first corner (22.499875 us) straight to
    22.500388 us, across the whole edge: a PULSE source sets its next corner only as it reaches
    one, so after the first corner the step was bounded by the next breakpoint it knew, a code
    bit's corner 5 ns on (a tenth of that). 6 of the 42 falls before 23 us were crossed so in that
    run. The same deck with forced 5 ps steps at that edge, or with the clock as a PWL carrying
    every corner, gives code 40 right and crosses no fall in one step (+2.7 % iterations over the
    first 23 us). I12's flip was the same mechanism (a master node jumping in one 0.29 ns step inside
    the edge); chgtol 1e-15 had hidden it in the 15 runs then. Fix: tcl/gen_stimulus.tcl writes the
    clock as a PWL with a corner at each end of every edge (tests/gen_stimulus.test, stim-1.6).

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

### The simulation-cost table (tcl/ci_cost.tcl)

S1. The first read of CI's logs stopped on build/signoff/cayda/faults/bias_7_of_8/run.log: that is
    the sign-off command's own log of the planted fault's run, with no rusage lines (its ngspice
    runs are in folders below it). Fix: a run.log counts as an ngspice run only beside its deck
    run.sp (test cost-2.6).
S2. The test cases under tests/cases/ci_cost/*/spec/ were not added to git: .gitignore's `spec/`
    ignored every folder of that name, not only the sign-off command's default output at the
    root. Fix: `/spec/`.

### The test harness (issue 6)

T1. tests/all.tcl added tcltest's counts after each file, but in one process those counts run on
   from file to file, so it printed running sums (1,551 passed where 222 tests ran; issue 5's
   "402"). Fix: the last file's counts are the totals.
T2. A test body in tests/fit_y22.test set a global scalar `e`, and gen_array.test's table test,
   run later in the same process, then failed on its array `e`. Fix: the fit test names its
   variables apart.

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

### The model's draw and admittances (issue 11)

G1. The model's per-cell currents were another mismatch sample than the ramp's at the same seed
   (unary spread 0.26 to 0.40 % rms against 0.42 to 0.47 %; SFDR 67.2 to 67.4 dBc against 59.3 to
   67.8 dBc from the ramp's levels). Cause: draws follow the order in which the flattened deck
   instantiates devices; cayda_top put the decoder, clock buffer and latches before the bias and
   array, the model's decks put the bias and array first. Fix: bias and array first in cayda_top.
G2. A hand-made check deck (the ramp's deck with 20 codes, run by plain `ngspice -b`) disagreed
   with the model by up to 0.19 LSB a cell even in the same order; the first reference unit matched
   and every later device differed. Cause: the sign-off command runs ngspice in HSPICE
   compatibility (ngbehavior=hsa, as the model bench's .spiceinit sets it), and without it the kit's
   AGAUSS expressions consume the random stream differently. Fix: the check deck under the same
   .spiceinit: within 0.003 LSB for the cells away from code 0. Every deck that must share a sample
   runs under the same compatibility mode.
G3. Measured from code 0, the binary cells disagreed by 0.03 to 0.07 LSB on that deck. Cause: the
   first codes after the lead-in's 128 -> 0 step carry the tail of the cascodes just turned off.
   Fix: the draw check's pairs avoid code 0 (binary cells from code 128, unary cell i from
   16 i + 15 to 16 i + 31).
G4. model_tb's clock fell at (n + 1/2) periods, not at n periods as the benches' does, so the model
   switched 250 ns later in the frame and was judged 245 ns after its switches moved instead of
   495 ns. Found by the new step test (model-3.5). Fix: the first fall at one period. error_lsb and
   sfdr_dbc did not move in the digits printed (tt, probe runs before and after).
G5. tcl/draw_check.tcl found the project's root from [info script] inside a proc: right when run,
   wrong when sourced by another script. Fix: taken once when the file is read.

### The steering cell's second cut (issue 12)

K1. The cascode just switched off floated: after a full-scale step the differential load voltage
   was -0.126 LSB off its final value at 200 ns, -0.0505 at 490 ns and -0.018 at 1 us (tt,
   extracted first cut, build/i12/step0 of this issue's runs), close to 32 LSB ns / t. Cause: the
   off cascode's source node discharges in subthreshold through the cascode into the output it
   left, at a current C n VT / t that never sets a time constant. Fix: a keep-alive into each
   cascode's source (MKP, MKN in cayda_steer: pfet_01v8 W 0.42 L 2 from VDD, gate VBK), equal on
   both sides, so the off cascode settles at its keep-alive current. tail_lsb 0.0029 tt, 0.0039
   ss_cold, 0.0025 ff_hot with 16 nA keep-alives (schematic array, build/i12/step2_C); 0.0066,
   0.0094, 0.0053 with the final 4.5 nA (K8; extracted). The row step_tail holds it.
K2. The first keep-alives scaled with N like every other width (W = N x 0.42) and the bias's VBK
   diode was one wide device (64 x 0.42 um): the N = 1 cell's keep-alive drew 18 nA against the
   N = 16 cell's 26 nA, and the diode 95 nA, about 1.07 uA in all against the 1 uA budget. Cause:
   in weak inversion a 0.42 um pfet_01v8 conducts several times more per um than a wide one.
   Fix: one 0.42 um keep-alive a side in every cell whatever N, and separate copies of it as
   the diode in the bias (six then, twenty now, K8).
K3. The keep-alive sink MN3 (nfet_01v8 W 0.42 L 21) stopped ngspice with "could not find a valid
   modelname". Cause: the kit's binned nfet_01v8 has no bin for that width beyond L = 20 um as the
   sign-off command loads it. Fix then: L = 20 (84 nA); see K9.
K4. The bias's new pin VBK made xschem exit 10 with no message and a .subckt line without VBK.
   Cause: the pin list comes from xschem/cayda_bias.sym, which did not have it. Fix: VBK on the
   symbol. The same for cayda_steer (VBK, VDD); its top .subckt line now gets all of the symbol's
   parameters (N, wc, lc, lk) from mk/analog.mk (A3's workaround, widened).
K5. The sweep in cell_y22's control block lost its on-state figures ("RHS onr - offr invalid").
   Cause: each ac makes a new plot, and the vectors of the plot before are out of reach. Fix: the
   figures carried in `set` variables between analyses.
K6. The latch bench's lone cells (subcircuits cell16 .. cell1) took the cell's new VBK pin on a
   local node: no operating point at ss_cold ("singular matrix, check node xcb.s"). Fix: VBK a port
   of those subcircuits, wired to the bias's VBK.
K7. With K6 mended, the latch bench at ss_cold stopped at the CLK fall at 0.76 us: "timestep too
   small, trouble with node vbk" (ngspice with KLU; without KLU, or with the keep-alives off, or
   with the ideal reference, it ran). Cause: VBK is held only by six weak-inversion diodes and
   20 fF of wire, and the 40 keep-alive gates kick it through their Cgd whenever CP and CN swing.
   Fix: CK, 0.2 pF of cap_mim_m3_1 from VBK to VDD in the bias, as any bias line gets.

K8. The first full sign-off run of the second cut (working tree at a9c8a3a, `signoff run -j 6`,
   build/i12/full) failed the function rows: the tone's error 2.29 LSB at tt (limit 1). Cause: 40
   keep-alives of 16 nA put 0.63 uA of common-mode current into the outputs; the row judges
   I(OUTP) - I(OUTN) against (2k - 256) I_FS / 256 with I_FS = I(OUTP) + I(OUTN), so that current
   reads as a 2 % gain error, 128 K / I_FS LSB at the ends. Fix: keep-alives of about 4.5 nA
   (twenty diode copies in the bias): 0.71 LSB at tt, the tail 0.0094 LSB at ss_cold (section
   Steering cell second cut). The issue's budget (1 uA of keep-alive) was set before this was seen.
K9. The same run failed sfdr at ss_cold sample 3 (16.1 dBc) and model_match at ss_cold (105 LSB).
   Cause: in the model bench's per-cell deck one operating point (cell 14 alone to OUTP) converged
   to a false state: VBK at 0.07 V, VBO 0.94 V, 15 uA through MN3 (nfet_01v8 W 0.42 L 20) at
   Vgs 0.58 V while MN1 on the same gate carried 32 nA; no warning. The kit's long narrow bin gives
   current that the device cannot carry. Fix: MN3 as four W 0.42 L 4 in series (MN3A..D); the
   model bench at ss_cold then gives model_match 0.038 LSB (build/i12/model4_ss). K7's "trouble
   with node vbk" may have had the same cause; CK stays, as a bias line wants it.
K10. The same run could not apply the fault cells_17_18_crossed: its patch held the old Xarr line
   (no VBK). Fix: the patch remade against the new line; nothing in the project checks that the
   patches apply beyond the sign-off command itself.

### Power-down (issue 13)

P1. The pd bench's first run (build/i13/pd_tt) gave no pd_ua: I(VDD) in power-down moved 26.6 % a
   microsecond 2.5 us after the reference went off. Cause: the bench reference's mirror, its input
   at 0 A, left its gate to drift off; a diode node discharging in weak inversion gives a current
   falling as 1/t, copied into IREF and drawn through MPU. Fix: the bench reference has an enable,
   a kit nfet that holds the mirror's gate at VSS while it is off (benches/iref_mirror.inc).
P2. Then 12.5 % (build/i13/pd_tt2). Cause: the same in the bias: the VBO diode MV with 3 pF of
   cascode gates, and NB with the nfet mirror and the keep-alive stack. Fix: a pull-up MPUO held VBO
   at VDD (VBO is now held at VSS instead, P10), MNPD holds NB at VSS (MPUK already held VBK).
P3. Then still 2 to 12 % a microsecond after 2.5 us, at every corner, and about 1 % only 12 to 18
   us after the reference went off (build/i13/pd3_C, 16-us power-down; build/i13/dbg3). Seen: the
   units' channel charge kicks the S nodes about 80 mV above VDD at PD's rise, and they relax in
   weak inversion. Tried: VBO to VSS with a switch opening MV (MNPO, MPSV), so every cascode
   conducts and S sits near 0.4 V (build/i13/pd4_C): the drift stayed the same, and MPSV's drop cost
   the latch's R2 margin 0.01 V; taken out, then put back for P10. On the schematic (build/i13/dbg4, an ammeter a
   block) the moving part is spread: the latch drivers 3.6 to 1.2 nA, the cascodes' n-well 1.4 to
   0.4 nA, the array 0.8 to 0.5 nA over 13 us, all relaxing as 1/t; the cause in each is not
   isolated. Fix: the bench holds 20 us of power-down with the reference off; drift 0.04 to 0.35 %.
P4. Single microseconds of I(VDD) in power-down jumped by 0.3 to 0.5 nA (2 to 3 %) at random
   windows (build/i13/pd3_C, dbg3), on a leakage whose parts moved smoothly. Cause: most of pd_ua
   is the clock gate's input stage, a few fC an edge, and the charge integrated from the accepted
   time points is good to a few %. Fix: the drift judged as the slope over the last four
   microseconds (tcl/post_pd.tcl).
P5. The last microsecond's mean read 16 % high (build/i13/pd4_tt). Cause: the window ended at PD's
   50 % crossing, and the first half of PD's edge already switches the inverters. Fix: power-down
   ends where PD starts to fall (95 %).
P6. The first deck cost 18,664 iterations at tt with a 4.5-us power-down (build/i13/pd_tt), about
   280 a clock period: over 10 core-minutes for six runs once power-down had to be 20 us. Fix: the
   run starts at code 255 from the latches' .ic (no reset lead-in), and CLK stops 2 us after PD
   falls (the code held, its edges move no settled level): 9,096 to 10,191 with the 20 us. TMAX
   250 ns saved 12 % more but moved wake_us by 0.11 us: 100 ns kept.
P7. Yosys mapped the new TWOS path onto sky130_fd_sc_hd__lpflow_isobufsrc_1, a low-power
   isolation cell. Fix: abc -dont_use sky130_fd_sc_hd__lpflow_* in rtl/synth.tcl.
P8. The first CI of issue 13 (a clean clone of 55398d5) failed zout at tt: "I(OUTP) =
   8.18 uA and I(OUTN) = 23.7 uA: the operating point is not code 128". Cause: zout solves its
   operating point with CLK high, where the clock gate's latch holds a state that DC leaves
   undefined; the operating point took it low, so the latch drivers saw no clock and half of them
   settled wrong. CLK low instead failed ff_hot (code 0; build/i13/zout_C). Fix: a .nodeset on the
   clock gate's two latch nodes (the kit cell's own names), GATE = 1 held: 5.517 / 5.300 / 5.727
   MOhm, as before (build/i13/zout2_C). The transient benches start with CLK high too, but their
   2 us lead-in runs the clock, and the gate's latch opens at the first CLK low.
P9. The same CI failed the faults therm_off_by_one and cells_17_18_crossed: "must say in its first
   lines that it is a deliberate test bug". Cause: remaking them for the new ports, their first
   lines were read from the file that the same shell line was already writing (the redirect
   emptied it first). Fix: the lines restored from the patches of 9bfaade; each applies
   (`git apply --check`).
P10. The plot of the second CI's power-down cycle (a clean clone of a8a1b27, both configurations
   SIGNOFF PASS; VBO pulled to VDD by a pull-up MPUO in place of MNPO and MPSV) showed the output overshooting its level after the wake: 28 % at tt and 41 % at
   ss_cold (0.61 V differential), 3 % at ff_hot, VBP 40 to 60 mV under its final value
   (build/i13/pd8_C, the same figures as that CI's runs). Cause: VBO comes down from VDD only as the VBO
   branch's units turn on, so the replica cascode stays off while VBP falls; the reference's 1 uA
   then comes out of VBP's gate charge alone and takes it past its level, and the array follows.
   Fix: VBO held at VSS in power-down, MV's source opened by MPSV (the P3 attempt), so every
   cascode conducts from the first instant: no overshoot at any corner, wake_us 12.85 / 12.41 /
   13.02 us (build/i13/pd9_C). The wake row judged only the last exit from the band and passed
   with the overshoot; the bench notes now state the largest value after the wake.

## Open

- The keep-alives trade two figures with little room on either side: step_tail 0.0094 LSB at
  ss_cold against 0.01, and the tone's error 0.76 LSB at ff_hot against 1, most of it the
  keep-alives' common-mode current read against I_FS (K8). A keep-alive current that scaled with
  each cell's capacitance, or none in the small binary cells, would give both more room; neither
  was tried.
- The corner crossings (section Corner crossings) and the 30-seed SFDR study were run on the first
  cut only.
- Power-down (section Power-down and two's complement): the wake misses its goal of 5 us (12.4 to
  13.0 us); a wake boost (VBP pulled down hard for the first microseconds) was not built. No row
  bounds the wake's overshoot (P10 was seen on the plot, not by a row), nor the 40 ns spike of
  OUTP to 0.62 to 0.66 V as power-down begins (section Power-down and two's complement). The
  slow relaxation of I(VDD) in power-down (P3) is not traced to a device; the bench holds 20 us
  for it. The model's wake is one exponential matched at 0.5 LSB, the transistors' a delay and a
  rise. The pd bench runs at code 255 only.

- The simulation budget (section Simulation time): the ramp's 118,984 to 124,189 iterations a
  run at tt against 60,000, and CI's 226.6 core-minutes against 200 (CI on a clean clone of
  19e0d7f); CI's wall time (36.7 minutes) is within 45. It needs fewer clocked cells or
  better-conditioned kit cells.
- The output at code 255 reaches 0.476 V at ff, 85 C, 1.98 V with res and cap high (schematic;
  section Corner crossings), 0.514 V if I_FS were also 8 % high, over the 0.50 V headroom budget;
  no sign-off corner pairs the high resistor with 85 C. The cascode keeps 0.81 V of margin there;
  whether the mixer input takes 0.51 V is the system's to say.
- The latch bench keeps its own PULSE clock (1 ns edges); the stepping hazard of I14 has not been
  checked there.
- Seeds 1 to 5 of the sfdr rows all give the tone's own quantisation (67.2 to 67.4 dBc); over 30
  seeds the model gives 60.0 to 67.4 dBc (section The model on the transistors' own draw): the
  five-seed rows see the good end of the spread.
- The draw check's pairs still avoid code 0 (G3); with the keep-alives the tail that made them do
  so is under 0.01 LSB from 490 ns, and no run has checked the pairs from code 0 again.
- The kit's sky130_fd_sc_hd cell SPICE, which the decoder's gate netlist and the clock buffer use as
  the kit has it, gives its transistors no junction areas (ad, as, pd, ps): their drain capacitance
  is missing from every bench, so the decoder's and clock buffer's power and edges read somewhat
  low, and their inner nodes switch in tens of picoseconds, which is most of the ramp's cost. The
  project's own cells all carry junction areas.
- LVS merges each cell's parallel units, so two units exchanged between two cells, one each way,
  keep every width and would pass it (the layout notes, section What LVS can and cannot see). What
  guards the placement is the table's own test (tests/gen_array.test) and the layout script's
  reading of that same table; no check reads the placement back from the drawn GDS.
- The latch bench keeps its own 1 ns clock edges; the whole-IP benches have 0.2 ns edges since
  the ramp study. Its crossing and skew figures are for 1 ns edges.
- Only capacitance is extracted (the sign-off command's extraction of the array); wire resistance
  of the 1.2 um-pitch buses is not in any figure.
- The model's impedance reads 5.2 to 7.7 % below the extracted array's at 500 kHz (section The
  real-number model); the share of each drawn cell's and the buses' capacitance in it is not
  separated.

## The Y22 fitter (issue 6; the design review, R6 and D3)

tcl/fit_y22.tcl fits the .ac sweep of benches/cell_y22.sp (one N = 16 cell on its 16 units, WOC
through the substrate estimate, 10 kHz to 100 MHz, 10 points a decade) branch by branch, each
against its own terminal voltages: the VBO branch (Cgd, with Cgs and Cgb), the W branch (Cjdb,
with Cjsb, Cgb and the well's real current), Rsub from v(W) / i(vaw), and the rest of Y22 as
Gds + jw Cother + (Gs + jw Cs) dv, where dv is the cascode source's move from its low-frequency
value. Its check is the sum of the branches against the simulated Y22 at every point. It is the
cell_y22 bench's post script, and the model bench fits every drawn cell with it.

| corner | gds_ns | cgd_ff | cjdb_ff | rsub_kohm | cother_ff | d_500k | s_cs_ff | fit_err_pct (whole sweep) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.934 (0.931 to 0.949) | 0.1602 | 2.715 | 0.320 | 2.883 (2.798 to 3.016) | 2.73e-6 | 61.2 | 1.50 |
| ss_cold | 1.320 (1.315 to 1.337) | 0.1545 | 2.966 | 0.320 | 3.045 (2.944 to 3.222) | 2.98e-6 | 64.2 | 1.65 |
| ff_hot | 0.622 (0.620 to 0.635) | 0.1661 | 2.475 | 0.320 | 2.792 (2.722 to 2.899) | 2.49e-6 | 59.1 | 1.31 |

Runs: `signoff sim signoff/cayda.toml cell_y22 --corner C --samples 0`, 2026-12-25, schematic (the
spans in brackets are the fitter's; Cgd and Cjdb spans are within 0.1 %). Cother is half of Im Y22 / w
at 500 kHz (5.79 fF at tt): the S node seen through the cascode and the 1 fF wire estimate. On the
20 drawn cells of the model bench (extracted devices and capacitors), the branch sums meet their
sweeps within 2.97 % at tt, 3.00 % at ss_cold and 3.42 % at ff_hot (fit_err_pct, the largest over each
corner's unseeded and five seeded model runs below).
The test cases (tests/cases/fit_y22/, written by tcl/gen_fit_cases.tcl from known values) are listed
with their results by tests/fit_y22.test (fit-0.1). Since issue 11 every figure the fitter prints is
checked against its known value within 5 %, among cases with a known S-node branch and well
current, one laid out at ngspice's printed precision and two on either side of the 5 % limit; each
mutation of the fitter that the review named is caught (the CAYDA tests notes, sections The
fitter's cases and Mutations). No case misses.

Failures met:
F5. The bare formula (Gds + w^2 Rsub Cjdb^2/(1+D^2) + jw (Cgd + Cjdb/(1+D^2))) left half of Im Y22
   unnamed, and VBO, a bias node of about 0.3 MOhm, is not an AC ground, so i(vavb) / jw is not Cgd
   alone (the design review, D3). Fix: benches/cell_y22.sp records v(VBOC), v(WC) and the cascode's
   source, and each branch is fitted against its own voltages, with Cother as the fifth term.
F6. With Gds and Cother constant, the branch sum missed the N = 16 cell's Y22 by 26.6 % at 100 MHz
   (within 5 % to 20 MHz): above 10 MHz the cascode's source node falls behind the drain and the
   cascode carries more current into it, and Re Y22 rises 600-fold. Fix: the S-node term
   (Gs + jw Cs) dv on the measured source voltage: 1.50 % over the whole sweep at tt.
F7. In the N = 1 cells of the drawn array the source node moves from about 1 MHz, and Gds and
   Cother taken as the middle of their bands (100 kHz and 10 MHz) missed by 9.4 % at 10 kHz. Fix:
   Gds, Cother, Gs and Cs in one weighted least squares over the whole sweep; the bands give only
   the spans: 1.6 % for the N = 1 cells.

## The real-number model (issue 6; the design review, R4, D1, D2, D5)

This section is issue 6's model and its figures. Since issue 11 its per-cell currents are the
transistors' own draw and each side moves with its own pole (sections The model on the
transistors' own draw and The model's admittances); the table below is of the old draw.

model/cayda_dac.sv: the decoder RTL (rtl/cayda_decoder.sv) registers CODE at CLK rise; the model
latches its 20 steering lines at CLK fall, as the latches do. Each side is its sources and its
admittance: I_x = sum of the per-cell currents steered to x, G_x and C_x the sum of each cell's
on-state fit where steered there and its off-state point elsewhere, plus the bus capacitance and
the load at the corner. Its voltage moves exponentially, V_x = R (I_x + G_x vmid) / (1 + G_x R) as
the end value, with the settling constant tau, from the fall plus tdel, and the output current is
V_x / R + C_load dV_x/dt. Its 130 parameters come from one file that tcl/model_bench.tcl writes at the
run's corner and seed (the bench's header says what each block simulation does).

| corner | sfdr_dbc, 5 samples (unseeded) | error_lsb | zout model / array (MOhm) | tau_ns | tdel_ns | ifs_ua |
|---|---|---|---|---|---|---|
| tt | 67.216 to 67.388 (67.359) | 0.0845 | 5.709 / 6.123 (-6.8 %) | 14.42 | 3.28 | 32.215 |
| ss_cold | 67.325 to 67.388 (67.359) | 0.1014 | 5.423 / 5.871 (-7.6 %) | 17.75 | 2.48 | 32.141 |
| ff_hot | 67.326 to 67.386 (67.358) | 0.0728 | 5.961 / 6.335 (-5.9 %) | 11.50 | 4.23 | 32.302 |

Runs: `signoff sim signoff/cayda.toml model --corner C` (unseeded and seeds 1 to 5), 2026-12-25;
model, with its parameters from the extracted array, schematic bias, latches and loads; error_lsb
against the whole IP on transistors with the array extracted. Limits: sfdr_dbc >= 50 dBc (58 the
stretch), error_lsb <= 0.25 LSB. The SFDR is the tone's own 8-bit quantisation (its largest spur at
bin 1575, 1291 or 615, with or without mismatch): the five samples of a corner span 0.17 dB at most.
The unseeded run takes 3.3 to 3.9 minutes (the 64-code transistor ramp, about 34,800 transient
iterations); a seeded run about 18 s (4,400 iterations, the step).

The planted fault of the design review's D1 (tests/faults/cells_17_18_crossed.patch: the gate lines
of binary cells 17 and 18 crossed at Xarr in spice/cayda_top.spice), on a patched copy of the
project, `signoff sim signoff/cayda.toml model --corner C --samples 0`, 2026-12-25: error_lsb 4.069 /
4.070 / 4.073 LSB at tt / ss_cold / ff_hot (limit 0.25; clean 0.0845 / 0.1014 / 0.0728): missed at
every corner, as the review expects (bit 2 steers 8 units and bit 3 four). Its model figures are the
clean design's, since the model is built from the array alone.

Failures met:
M1. The first model took each cell's admittance from the schematic cell, and its impedance at code
   128 read 20 % below the extracted array's: the drawn drain junctions are half the schematic's
   estimate. Fix: each cell as drawn (its extracted devices and capacitors, other cells' nets
   grounded), the buses from the extracted capacitors on OUTP and OUTN alone: -5.2 to -7.7 %.
   Leaving out the couplings between the cells' S nodes instead gave +14 %.
M2. Code 0 sets error_lsb: after the lead-in's step from 128 to 0, the transistor outputs still drift
   by about 20 nA 400 ns later (a slow tail of the array's S nodes and the bias), which the model's
   single exponential does not carry. The difference falls along the ramp as the tail dies: at tt
   0.085 LSB at code 0, 0.049 at 4, 0.029 at 8, at most 0.017 from code 12 on (model_ramp64.csv).
M3. Icarus passes no typed string parameter between modules: the model's PARAMS is untyped.

## The model on the transistors' own draw (issue 11)

Until issue 11 the model's per-cell currents were another mismatch sample than the transistors' at
the same seed: cayda_top instantiated the decoder, the clock buffer and the 20 latches (about
1,550 kit devices, each drawing its own numbers) before the bias and the array, while the model's
block decks instantiate the bias and the array first. Now cayda_top instantiates the bias and the
array first as well, so every whole-IP bench and the model's cells deck give each device of the
bias and the array the same draw at a seed. The whole-IP samples are therefore new samples: the
ramp's 15 runs and the figures of the review that found this (59.3 dBc at tt sample 5 among them)
belong to the old order and compare with nothing here. Putting the analog blocks first also keeps
their sample when the logic changes (a clock gate in place of the clock buffer moves no draw of
the array).

Per-cell check (tcl/draw_check.tcl, `make draw-check`, which `make test` runs after the sign-off):
at sample 1 of each corner, each cell's current in the model's parameter file (dip + din, LSB =
250 nA) against its step in the ramp's settled levels, between two codes that differ by that cell
alone; limit 0.05 LSB. The pairs avoid code 0: the first codes after the lead-in's 128 -> 0 step
carry the tail of the cascodes just turned off (the review's V5). On a 20-code check deck at tt,
sample 1 (the ramp's deck with codes 0, 1, 2, 4, 8, 16, ..., 240; 2026-12-25), the binary cells
measured from code 0 differed by +0.030 to +0.072 LSB and unary cell 0 (0 -> 16) by +0.071 LSB,
falling with the time since the step; the unary cells 1 to 12 agreed within 0.005 LSB.

| cell | codes | tt ramp / model / diff | ss_cold ramp / model / diff | ff_hot ramp / model / diff |
|---|---|---|---|---|
| 0 | 15 -> 31 | 16.0502 / 16.0524 / +0.0021 | 16.0134 / 16.0162 / +0.0028 | 16.0968 / 16.0988 / +0.0020 |
| 1 | 31 -> 47 | 16.0409 / 16.0420 / +0.0011 | 16.0045 / 16.0066 / +0.0021 | 16.0880 / 16.0889 / +0.0009 |
| 2 | 47 -> 63 | 16.0275 / 16.0288 / +0.0012 | 15.9909 / 15.9927 / +0.0017 | 16.0758 / 16.0767 / +0.0010 |
| 3 | 63 -> 79 | 16.0892 / 16.0903 / +0.0012 | 16.0515 / 16.0532 / +0.0017 | 16.1339 / 16.1347 / +0.0008 |
| 4 | 79 -> 95 | 16.0083 / 16.0094 / +0.0011 | 15.9726 / 15.9745 / +0.0019 | 16.0572 / 16.0582 / +0.0009 |
| 5 | 95 -> 111 | 16.0470 / 16.0484 / +0.0014 | 16.0104 / 16.0125 / +0.0021 | 16.0939 / 16.0947 / +0.0008 |
| 6 | 111 -> 127 | 15.9691 / 15.9704 / +0.0013 | 15.9349 / 15.9368 / +0.0019 | 16.0196 / 16.0207 / +0.0011 |
| 7 | 127 -> 143 | 16.0723 / 16.0737 / +0.0014 | 16.0349 / 16.0369 / +0.0020 | 16.1180 / 16.1191 / +0.0010 |
| 8 | 143 -> 159 | 16.0609 / 16.0626 / +0.0017 | 16.0238 / 16.0262 / +0.0024 | 16.1072 / 16.1084 / +0.0012 |
| 9 | 159 -> 175 | 16.0594 / 16.0612 / +0.0018 | 16.0219 / 16.0245 / +0.0026 | 16.1061 / 16.1075 / +0.0014 |
| 10 | 175 -> 191 | 16.0933 / 16.0950 / +0.0017 | 16.0548 / 16.0574 / +0.0026 | 16.1383 / 16.1399 / +0.0016 |
| 11 | 191 -> 207 | 15.9911 / 15.9931 / +0.0020 | 15.9559 / 15.9589 / +0.0030 | 16.0408 / 16.0424 / +0.0016 |
| 12 | 207 -> 223 | 15.9778 / 15.9798 / +0.0020 | 15.9428 / 15.9461 / +0.0033 | 16.0281 / 16.0297 / +0.0016 |
| 13 | 223 -> 239 | 15.8971 / 15.8994 / +0.0024 | 15.8649 / 15.8684 / +0.0035 | 15.9509 / 15.9528 / +0.0018 |
| 14 | 239 -> 255 | 16.1443 / 16.1468 / +0.0026 | 16.1035 / 16.1077 / +0.0041 | 16.1872 / 16.1893 / +0.0021 |
| 15 | 128 -> 129 | 0.9891 / 0.9899 / +0.0008 | 0.9870 / 0.9881 / +0.0011 | 0.9925 / 0.9937 / +0.0011 |
| 16 | 128 -> 130 | 1.9824 / 1.9833 / +0.0009 | 1.9783 / 1.9792 / +0.0010 | 1.9892 / 1.9908 / +0.0016 |
| 17 | 128 -> 132 | 4.0333 / 4.0346 / +0.0013 | 4.0235 / 4.0249 / +0.0014 | 4.0437 / 4.0451 / +0.0014 |
| 18 | 128 -> 136 | 7.9855 / 7.9866 / +0.0011 | 7.9688 / 7.9700 / +0.0013 | 8.0102 / 8.0112 / +0.0010 |

Run: CI (`.ci/run` on a clean clone of 19e0d7f with an empty HOME, 2026-12-25), `make draw-check` as
`make test` runs it on build/signoff/cayda; extracted array, schematic bias, latches and loads;
model. Largest difference 0.0041 LSB (cell 14, ss_cold); every cell of every corner within the 0.05
LSB limit. The model reads 0.001 to 0.004 LSB high throughout, more on the high unary cells: likely
because it takes each cell at vmid and the ramp at the load voltage of its code.

SFDR at every seed and corner: the model's sfdr_dbc against the ramp's sfdr_static_dbc, the same
tone (205 cycles in 4096 samples, -1 dBFS) played through the ramp's own 256 settled levels by the
same procedure (post::sfdr, tested with known answers in tests/model.test); limit 1 dB.

| corner | sample | model sfdr_dbc | ramp sfdr_static_dbc | difference |
|---|---|---|---|---|
| tt | 1 | 67.346 | 67.351 | -0.004 |
| tt | 2 | 67.324 | 67.324 | +0.000 |
| tt | 3 | 67.216 | 67.148 | +0.068 |
| tt | 4 | 67.388 | 67.387 | +0.001 |
| tt | 5 | 67.368 | 67.367 | +0.002 |
| ss_cold | 1 | 67.347 | 67.351 | -0.005 |
| ss_cold | 2 | 67.325 | 67.325 | +0.000 |
| ss_cold | 3 | 67.350 | 67.354 | -0.004 |
| ss_cold | 4 | 67.388 | 67.386 | +0.001 |
| ss_cold | 5 | 67.369 | 67.367 | +0.002 |
| ff_hot | 1 | 67.347 | 67.351 | -0.004 |
| ff_hot | 2 | 67.326 | 67.325 | +0.001 |
| ff_hot | 3 | 67.350 | 67.353 | -0.003 |
| ff_hot | 4 | 67.386 | 67.385 | +0.001 |
| ff_hot | 5 | 67.369 | 67.368 | +0.001 |

Run: CI (`.ci/run` on a clean clone of 19e0d7f with an empty HOME, 2026-12-25), `make draw-check` as
`make test` runs it on build/signoff/cayda; extracted array, schematic bias, latches and loads;
model. Largest difference 0.068 dB (tt sample 3); within 0.005 dB elsewhere. All 15 are the tone's
own quantisation (67.15 to 67.39 dBc): at these five seeds no mismatch pattern rises above it.

Five seeds say little about the distribution: at tt the model bench over seeds 1 to 30
(`signoff sim signoff/cayda.toml model --corner tt --samples 30 --out build/lead/seeds30`,
2026-12-25, model, parameters from the extracted array at each seed) gives:

| seeds | least | median | most | below 58 | below 60 | below 62 | below 64 |
|---|---|---|---|---|---|---|---|
| 1 to 30 | 60.00 (seed 9) | 65.31 | 67.40 | 0 | 0 | 3 | 9 |

Seeds 1 to 5, the sign-off's, all fall at 67.2 to 67.4 dBc; the other 25 spread from 60.0 to 67.4.
So the sfdr rows' five seeds sit at the good end of the spread: the stretch's 58 dBc holds at all
30 seeds, by 2.0 dB at the worst (seed 9), not by the 9 dB that the five seeds show. Each seeded
run cost about 6 s of ngspice analysis (the cells deck, 20 drawn cells and the step; 4,407
transient iterations at tt).

## The model's admittances (issue 11)

Each side of the model is a Norton source with its conductance G_x and capacitance C_x (the 20
drawn cells' on-state fit where steered there and off-state point elsewhere, plus the extracted
bus) into the load R_x || C_load, so its voltage moves with its own pole,
tau_x = (C_load + C_x) / (1 / R_x + G_x), which changes with the switch state. The settling
constant is gone; tdel, the delay from CLK fall to the switches' move, carries what the pole does
not: the model bench fits each side's step (the array, bias and loads, gates driven 0 -> 255 -> 0)
by its 1/e time and subtracts that side's pole. The model itself reports |Zdiff| at 500 kHz and
code 128 (model.zout_mohm), which the bench checks against the array's own (within 10 %).
tests/model.test holds the impedance and a step 17 ns after the switches move against values
worked by hand from a parameter file of round numbers; doubling or zeroing the cells' capacitance,
the pole without the cells' conductance and the impedance from one side are each caught
(the CAYDA tests notes, section Mutations).

| corner | zout_mohm, model / array | check | pole_tau_ns (OUTP, code 255) | step_tau_ns (measured) | tdel_ns | error_lsb |
|---|---|---|---|---|---|---|
| tt | 5.709 / 6.123 | -6.75 % | 14.36 | 14.33 | 3.88 | 0.0845 |
| ss_cold | 5.423 / 5.871 | -7.63 % | 17.88 | 17.75 | 2.98 | 0.1014 |
| ff_hot | 5.961 / 6.335 | -5.92 % | 11.36 | 11.54 | 4.71 | 0.0728 |

Run: CI (above), build/signoff/cayda/spec/model/C of that clone; model, parameters from the extracted
array, schematic bias and loads; error_lsb against the whole IP on transistors (extracted). The
pole alone carries the step's time constant within 1.6 % at every corner; what the step shows
beyond it is now in tdel (3 to 4.7 ns, from about 2.5 to 4.2 ns with the old settling constant).
model_match holds at every corner with the same figures as before: the settled samples do not see
the capacitance. The model's impedance stays 5.9 to 7.6 % under the array's, as with the old
Tcl check, since it is the same sum, now taken by the model.

## Steering cell second cut (issue 12)

What changed in cayda_steer: a keep-alive a side (MKP, MKN: pfet_01v8 W 0.42 L 2 from VDD into
the cascode's source, gate VBK), and the cascodes at W = N x 0.8, L = 1.4 um (first cut N x 0.5,
0.5). The bias gives VBK from twenty copies of the keep-alive device as a diode under a four-high
stack of nfet_01v8 0.42 / 4 (about 90 nA), decoupled by CK (0.2 pF to VDD). Each keep-alive
carries about 4.3 nA at ss_cold (op, schematic), 0.17 uA over the array's 40, 0.26 uA with the
diode. Both sides' keep-alives flow into the outputs, and the replica in the bias has them too.

How much keep-alive: enough to end the tail, little enough for the tone's error. The keep-alives
are common-mode current in I(OUTP) + I(OUTN), which the row function takes as I_FS, while only
the units' part is steered: the tone's error at a code k grows as (2k - 256) K / (2 I_FS) for a
keep-alive total K, 128 K / I_FS LSB at the ends (K8). At 16 nA each (K = 0.63 uA) the tone's
error was 2.29 LSB at tt; at about 4.5 nA it is 0.71 / 0.64 / 0.76 LSB at tt / ss_cold / ff_hot
(build/i12/tone4_C, the design of 9130034, extracted), and the tail below meets its budget with 6 %
to spare at ss_cold. Neither has much room: a smaller K lengthens the tail, a larger one the error.

The floating cascode (V5). The differential error after the full-scale step 0 -> 255, against the
value at the end of the hold, in LSB; the first cut extracted at tt (build/i12/step0 at 9f9286e),
the second cut extracted at each corner (`signoff sim signoff/cayda.toml step --corner C --out
build/i12/step4_C`, 2026-12-26, the design of cabdf93):

| after the edge | 200 ns | 490 ns | 1 us | 1.5 us |
|---|---|---|---|---|
| first cut, tt | -0.126 | -0.0505 | -0.0179 | -0.0063 |
| second cut, tt | -0.0759 | -0.0066 | -0.0018 | -0.0007 |
| second cut, ss_cold | -0.0929 | -0.0094 | -0.0024 | -0.0009 |
| second cut, ff_hot | -0.0781 | -0.0052 | -0.0014 | -0.0006 |

tail_lsb (the worst of both steps from 490 ns on) 0.0066 tt, 0.0094 ss_cold, 0.0053 ff_hot
against 0.01; settle 104.3 / 124.1 / 91.9 ns. With 16 nA keep-alives the tails were 0.0048 /
0.0069 / 0.0036 (step3_C): what is left decays with a few hundred ns, the off cascode's source
settling at its keep-alive current through the cascode's own capacitance (W 12.8 x L 1.4 um at
N = 16).

The sizing sweep (V7): benches/cell_y22.sp sweeps a second N = 16 cell over cascode width per unit
wc, length lc and keep-alive length lk, with the S node's wiring as extracted from the drawn array
(s8, 111.4 fF). Per point: Y22 of the output at 500 kHz steered to it (on) and away (off), drains
at 0.2 V; their difference, the code-dependent part; and, drains at 0.5 V (the ss_cold output at
I_FS + 8 %), the margins |Vds| - |Vdsat| of a unit source and of the on cascode. Runs:
`signoff sim signoff/cayda.toml cell_y22 --corner C --schematic --out build/i12/y22g_C` for tt,
ss_cold, ff_hot, 2026-12-26, the design of cabdf93 (schematic, no mismatch); the table by
`tclsh tcl/y22_sweep.tcl` from the three run.log files, lk = 2 (I_k 4.8 nA at tt). Re in nS,
Im / w in fF; worst |dif| = sqrt(Re^2 + (w Im)^2) at the worst of the three corners:

| wc | lc | I_k tt (nA) | on tt (nS, fF) | off tt (nS, fF) | dif tt (nS, fF) | worst \|dif\| (nS) | unit margin ss_cold (V) | cascode margin ss_cold (V) |
|---|---|---|---|---|---|---|---|---|
| 0.3 | 0.35 | 4.8 | 1.388, 9.36 | 0.075, 2.93 | 1.313, 6.43 | 21.72 | 0.312 | 0.479 |
| 0.5 | 0.35 | 4.8 | 1.260, 10.44 | 0.108, 4.11 | 1.152, 6.33 | 21.73 | 0.332 | 0.468 |
| 0.8 | 0.35 | 4.8 | 1.120, 11.98 | 0.167, 5.88 | 0.953, 6.10 | 21.12 | 0.354 | 0.451 |
| 1.2 | 0.35 | 4.8 | 1.003, 14.14 | 0.264, 8.23 | 0.738, 5.91 | 20.59 | 0.372 | 0.435 |
| 2.0 | 0.35 | 4.8 | 0.843, 18.64 | 0.514, 12.93 | 0.329, 5.72 | 19.98 | 0.393 | 0.416 |
| 0.3 | 0.5 | 4.8 | 1.492, 7.56 | 0.059, 2.88 | 1.433, 4.67 | 15.48 | 0.213 | 0.566 |
| 0.5 | 0.5 | 4.8 | 1.355, 8.83 | 0.083, 4.05 | 1.272, 4.78 | 15.97 | 0.231 | 0.560 |
| 0.8 | 0.5 | 4.8 | 1.173, 10.54 | 0.127, 5.80 | 1.045, 4.74 | 15.97 | 0.254 | 0.546 |
| 1.2 | 0.5 | 4.8 | 1.027, 12.82 | 0.201, 8.13 | 0.826, 4.69 | 15.90 | 0.272 | 0.532 |
| 2.0 | 0.5 | 4.8 | 0.835, 17.40 | 0.386, 12.78 | 0.449, 4.62 | 15.77 | 0.294 | 0.514 |
| 0.3 | 0.7 | 4.8 | 1.587, 6.30 | 0.050, 2.86 | 1.537, 3.44 | 11.59 | 0.163 | 0.604 |
| 0.5 | 0.7 | 4.8 | 1.406, 7.62 | 0.069, 4.02 | 1.337, 3.60 | 12.08 | 0.181 | 0.601 |
| 0.8 | 0.7 | 4.8 | 1.184, 9.46 | 0.105, 5.76 | 1.079, 3.70 | 12.41 | 0.205 | 0.588 |
| 1.2 | 0.7 | 4.8 | 1.023, 11.86 | 0.164, 8.07 | 0.859, 3.78 | 12.73 | 0.224 | 0.575 |
| 2.0 | 0.7 | 4.8 | 0.822, 16.57 | 0.312, 12.70 | 0.509, 3.87 | 13.13 | 0.247 | 0.558 |
| 0.3 | 1.0 | 4.8 | 1.448, 5.02 | 0.039, 2.83 | 1.409, 2.19 | 7.46 | 0.128 | 0.623 |
| 0.5 | 1.0 | 4.8 | 1.110, 6.07 | 0.051, 3.98 | 1.059, 2.09 | 6.96 | 0.145 | 0.623 |
| 0.8 | 1.0 | 4.8 | 0.886, 7.91 | 0.076, 5.70 | 0.809, 2.20 | 7.26 | 0.170 | 0.612 |
| 1.2 | 1.0 | 4.8 | 0.740, 10.34 | 0.117, 8.01 | 0.623, 2.34 | 7.66 | 0.189 | 0.602 |
| 2.0 | 1.0 | 4.8 | 0.567, 15.14 | 0.217, 12.60 | 0.349, 2.53 | 8.32 | 0.213 | 0.587 |
| 0.3 | 1.4 | 4.8 | 1.386, 4.33 | 0.033, 2.81 | 1.353, 1.52 | 5.30 | 0.100 | 0.634 |
| 0.5 | 1.4 | 4.8 | 1.042, 5.56 | 0.045, 3.96 | 0.997, 1.60 | 5.47 | 0.123 | 0.630 |
| 0.8 | 1.4 | 4.8 | 0.767, 7.37 | 0.067, 5.68 | 0.700, 1.68 | 5.62 | 0.148 | 0.622 |
| 1.2 | 1.4 | 4.8 | 0.603, 9.78 | 0.102, 7.98 | 0.500, 1.80 | 5.94 | 0.168 | 0.613 |
| 2.0 | 1.4 | 4.8 | 0.421, 14.57 | 0.188, 12.57 | 0.232, 2.00 | 6.55 | 0.192 | 0.600 |

Reading it: the code-dependent part is mostly imaginary (w x 1.7 fF = 5.3 nS against 0.70 nS of
Re at the chosen point), and it falls with the cascode's length, since a longer cascode hides the
S node behind more gm ro; width barely moves it but raises the code-independent part (off) and
buys headroom. Length costs the unit sources' margin at ss_cold, 0.022 V per 0.4 um. Chosen: wc
0.8, lc 1.4: worst |dif| 5.62 nS against 15.97 for the first cut's 0.5 / 0.5 (2.8 times less),
unit margin 0.148 V at ss_cold (floor 0.1 V), cascode margin 0.62 V. At lc 1.4, wc 0.5 gives
5.47 nS with 0.123 V, and wc 0.3 sits on the floor (0.100 V; its N = 1 cascodes are also under
the kit's least lvt width). The keep-alive's current hardly moves Y22: at wc 0.8, lc 1.4, lk 1, 2
and 4 (8.9, 4.8, 2.4 nA) give 5.61, 5.62 and 5.66 nS; the keep-alive is set by the tail and K8.
The same sweep with 16 nA keep-alives (y22f_C, at 996b66b) chose the same point (5.57 nS).

The cost in the code-independent part: each side carries more cascode junction and gate edge, so
zout falls by about 10 %: zout 5.51 / 5.29 / 5.72 MOhm at tt / ss_cold / ff_hot (build/i12/zout_C
at 996b66b, extracted; array_zout in the layout notes gives the same) against the first cut's
6.12 / 5.87 / 6.33 in CI of 19e0d7f. CI's figures are in the README.

The bench reference (V8): every bench takes IREF through benches/iref_mirror.inc (the bench notes,
section The bench reference). IREF sits at 0.370 V at ss_cold, 0.591 tt, 0.859 ff_hot (op,
schematic); the mirror keeps 0.28 V of margin at ss_cold and sinks 0.985 to 1.013 uA over the
corners, so I_FS reads 1.5 % low at ss_cold against the ideal source.

## Power-down and two's complement (issue 13)

Two pins on cayda_top (spice/cayda_top.spice, ports VDD VSS CLK RST_N PD TWOS CODE0..7 IREF OUTP
OUTN WOC):

- PD, high = powered down, asynchronous. In cayda_bias (xschem/cayda_bias.sch, pin PD): an
  inverter MPDI/MNDI (W 0.42 L 0.5) makes PDN; MPU and MPUK (pfet_01v8 W 0.42 L 1, gate PDN) hold
  VBP and VBK at VDD, MNPD (nfet_01v8 W 0.42 L 1, gate PD) holds NB at VSS, and MPSV (pfet_01v8
  W 1 L 0.5 in the VBO diode's source, gate PD) opens the diode while MNPO (nfet_01v8 W 0.42 L 1)
  takes VBO to VSS. Every unit source and keep-alive is then off at its gate whatever IREF does
  (the review's M2 and M4), no bias branch draws (M3), and the cascodes conduct, so the replica
  passes the reference's current from the first instant of the wake (P10). In cayda_top the kit clock gate
  sky130_fd_sc_hd__dlclkp_4 replaces clkbuf_4, GATE = not PD from a kit inv_1, so the register and
  the 20 latch drivers hold their state and draw no clock power.
- TWOS, static: CODE7 inverted before the decode (rtl/cayda_decoder.sv, one xnor2 more in the gate
  netlist); 0x7F full scale, 0x80 zero scale. No analog block changes.

The pull-up's size: off in normal operation it must move no settled level by more than 0.01 LSB,
78 pA of IREF at 127 LSB. The op bench prints its drain current (pu_leak_pa, pu_leak_lsb): 0.0070
pA, 8.8e-7 LSB at ff_hot (`signoff sim signoff/cayda.toml op --corner ff_hot --schematic --out
build/i13/op3_ff_hot`, the bias as committed). A W 1 L 0.15 pull-up, the review's check, leaks 9.9 nA there (1.3 LSB; a
one-device ngspice deck at ff_hot in a scratch folder, not kept). On, MPU carries the reference if the system leaves it on: VBP 42 mV
under VDD at tt with 1 uA, the units off.

The pd bench (the bench notes, section The power-down bench) at the three corners, extracted
array, in CI (section Simulation time, CI of issue 13): pd_ua 0.016 / 0.014 / 0.098 uA at tt /
ss_cold / ff_hot against 0.5 (goal 0.15 at ff_hot: met), most of it the clock gate's input stage
at 2 MS/s (13 nA at tt on the schematic) and at ff_hot the cells' leakage; wake_us 12.85 / 12.41 /
13.02 us against 25 (goal 5: not met; no wake boost was built). The wake is VBP charged down from
VDD by the 1 uA reference through the unit gates: about 4 us before any unit conducts, then the
output rises without overshoot. Entering power-down the S nodes' charge (about 1 V on some pF)
flows through the cascodes, now fully on, into the loads: OUTP at code 255 rises to 0.62 / 0.57 /
0.66 V for about 40 ns (CI's pd runs), over the 0.5 V headroom for that time; with VBO pulled to
VDD (P10) the cascodes closed first and the charge stayed, but the wake overshot by microseconds.
With the reference left on in power-down I(VDD) is 1.11 / 1.22 /
1.18 uA (pd_iref_on_ua, printed): the reference's 1 uA through MPU. The planted fault (GATE tied
high) reads 0.96 / 0.81 / 1.27 uA.

The clock gate against the clock buffer, the latch bench (doc/notes/clock_gate.md; schematic):
its delay within 0.031 ns of the buffer's, its fall faster (0.24 to 0.34 ns), skew 0.143 to 0.206
ns, R2 margin 0.817 / 0.525 / 1.127 V (MPSV's drop in the VBO diode, about 10 mV, costs 0.01 V of it), so
the crossing and skew budgets hold at every corner; with
PD high and CLK running no pulse reaches the gated clock (under 1 mV) and the gate draws 0.04 to
0.13 uW.

The model (doc/notes/modes.md) carries PD and TWOS: the clock gate as a latch and an AND, the
sources off at once in power-down, the loads through their poles, the wake one exponential matched
to the pd bench's tt wake_us (12.849 us) at 0.5 LSB; the transistors' wake is a 4 us delay and a
faster rise, so the two agree at that point only. The logic bench checks both formats at all 256
codes, PD entered and left at every nanosecond of the frame, 12 resets in power-down and no unknown
output (47,640 checks). The flow routes twos and times it like CODE (setup slack 248.5 ns slow).

## Corner crossings (issue 11)

`make crossings` (2026-12-25, 7 min 58 s wall, three runs at once; the CAYDA crossings notes hold
the command, the whole table and its checks): each block's shortest bench (op, latch, zout, step,
cell_y22) once at six crossings that the sign-off's three corners leave out, no mismatch. Every
run ended and every figure met its row or budget. Worse than at any sign-off corner:

| figure | worst crossing | there | worst sign-off corner | limit or budget |
|---|---|---|---|---|
| step.settle_ns (extracted) | ff, 85 C, 1.98 V, res and cap high | 129.07 ns | 122.0 ns (ss_cold) | <= 250 ns |
| op vout_v, code 255 (schematic) | the same | 0.476 V | 0.446 V (ss_cold) | <= 0.50 V |
| op margin_casc_v (schematic) | ff, 85 C, 1.62 V, res and cap low | 0.582 V | 0.609 V (ss_cold) | > 0 |

The first two come from the load resistor, highest when high and hot (14.82 kOhm against 13.95 at
ss_cold): no sign-off corner pairs the high resistor with 85 C. Scaled as the headroom budget is
written (I_FS + 8 %), the output at code 255 there would be 0.514 V, over the 0.50 V budget; the
cascode still has 0.81 V of margin there, so nothing stops working, but the mixer input's range
is the system's to confirm. Left open (section Open). The cascode's margin is smallest hot at the
low supply: the same |Vds| as at ss_cold with a larger |Vdsat| (0.091 against 0.065 V).

## Logic bench and flow (issue 6)

**Logic bench** (benches/logic_tb.sv, run by tcl/logic_bench.tcl with Icarus 13, iverilog -g2012):
the decoder RTL inside the real-number model (model/cayda_dac.sv, PARAMS = "": nominal), 793
periods of 500 ns: every code rising, falling and in a scrambled order (k x 167 + 89 mod 256), 13
full- and mid-scale jumps, four periods in reset from time zero with CODE moving, and an
asynchronous reset between edges held through a rise. 8,726 checks: d after each fall and before
and after each rise against a decode of its own (shift and subtract); the four outputs 25 ns after
each rise (within 0.01 LSB) and 1 ns before each fall (within 0.001 LSB) against k x 125 nA,
(256 - k) x 125 nA and those currents into 12.5 kOhm, for the code the latches took at the last fall.

| figure | value | run (2026-12-25) |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/cayda.toml logic --corner tt` (1.6 s) |
| logic.reset_unknowns | 0 | the same |
| failures with tests/faults/therm_off_by_one.patch | 8,053 of 8,726 checks (reset_unknowns 0) | `tclsh tcl/logic_bench.tcl` in a copy of the project, patched; the unpatched copy 0 |

Mutants of the model, run by hand on copies in /tmp (not kept): latches at CLK rise 1,574
failures; latches fed from CODE (no register) 6,312; latches at both edges 8, which only the
asynchronous reset between edges shows; latches starting unknown, outputs NaN: 3,172 failures and
3,172 unknowns.

**Flow** (flow/flow.tcl with flow/config.mk, flow/cayda_decoder.sdc, flow/post_cts.tcl and
flow/corners.tcl): ORFS at $FLOW_HOME, sky130hd, synthesis by slang, 60 x 60 um core in an
80 x 80 um die, CORNERS = slow fast (ss_100C_1v60, ff_n40C_1v95), 5 % derates on cells and nets
early and late, 500 ns clock, CODE and RST_N 250 ns after CLK rise, D held 1 ns either side of the
next CLK fall, SKIP_CTS_REPAIR_TIMING with the SDC read again after the tree. Routed: 19 flops, 20
gates, 29 port and fanout buffers, 4 clock buffers, 812 um2 of cells (24 %). Each corner is timed
on its own extraction (the kit's max RC rules at slow, min RC at fast), with recovery and removal on.

| figure | value | figure | value |
|---|---|---|---|
| flow.drc_violations | 0 | flow.setup_slack_slow_ns | 247.0095 |
| flow.antenna_violations | 0 | flow.hold_slack_slow_ns | 249.3397 |
| flow.period_ns | 500 | flow.setup_slack_fast_ns | 248.3602 |
| flow.derate_pct | 5 | flow.hold_slack_fast_ns | 249.4653 |

Run: `signoff sim signoff/cayda.toml flow --corner tt`, 2026-12-25, 61 s wall on 2 cores (and
`tclsh flow/flow.tcl`, 68 s, the same figures). The worst setup path is D to the latches at CLK
fall (clock to Q 1.13 ns at slow); the stock final report's one-RC worst setup slack is 247.02 ns.
Not covered: the flow's GDS went through no DRC deck and no LVS (the router's DRC and OpenROAD's
check_antennas give the figures; `make lvs` fails as installed); the sign-off command does not time
this configuration (kind models); recovery and removal are timed in the final report only, not in
the flow's repair; the 1 ns latch budget is assumed, not measured; the flow synthesises on its own,
so its netlist is not build/rtl/cayda_decoder.v, which the transistor benches simulate. No conb_1
cell came out, so the conb_1 padding of the closing notes was not needed.

Failures met:
F1. The stock flow buffered all 28 ports with sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell
   (against the design review, R11). Fix: the kit's delay cells in DONT_USE_CELLS; the ports get
   buf_1 (cells 987 -> 812 um2, setup slack at slow 246.86 -> 247.01 ns).
F2. The stock final report extracts once, with the platform's rules, for both corners, and OpenSTA
   leaves recovery and removal off, so RST_N's constraint timed nothing. Fix: flow/corners.tcl
   extracts again with the kit's max and min RC rules, one corner each, turns recovery and removal
   on and writes 6_corners.rpt (RST_N's recovery at slow: 249.89 ns of slack). write_sdc does not
   carry the SDC's analysis type into later stages, so the report prints it and flow/flow.tcl fails
   unless it is on_chip_variation (it is, OpenSTA's default).
F3. flow/flow.tcl read an SDC line as a Tcl list: a derate on [get_cells {input9}] threw "list
   element in braces" instead of its own message (tests/flow.test, flow-6.3). Fix: words split at
   white space.
F4. The bench's message tag, a ?: of two string literals, came out padded to the longer one in
   Icarus. Fix: an if.
