# The ramp's cost and the flipped decoder bit (helper RAMP)

Issue 5, Part A, items 1 and 2; the design review's N1, N2 and D2. Files: tcl/ramp_levels.tcl (the
study's comparison, and the rerun of a written deck under other options), mk/ramp.mk (`make
ramp-study`), tests/ramp_levels.test with tests/cases/ramp_levels/, tcl/gen_stimulus.tcl (lead-in
and edges) and what it generates, benches/ramp.sp, benches/tone.sp, the [spice] options and the
benches' minutes in signoff/cayda.toml.

Every figure here is schematic: the netlists of this branch's base (df6a610) with the kit's
models, junction areas and estimated wire loads; nothing is drawn or extracted. Runs are ngspice
45, one thread each, at most five of mine at once on the shared 8-core machine, 2026-12-25. A
"full" run is the whole 256-code ramp deck that `signoff sim signoff/cayda.toml ramp --corner C
--samples 2` wrote (mismatch sample 1 is `.option seed=1`), rerun by ngspice with only its .option
line, its stimulus block or its .tran line changed, the way `tclsh tcl/ramp_levels.tcl rerun`
does it. A "cut" is the same deck with a 24-code stimulus (codes 120 to 143, lead-in 2 us, 28 clock
periods), made for the study only. Iterations, accepted and rejected time points and CPU seconds
are ngspice's `rusage all` counts for the transient; CPU seconds were taken with up to ten other
ngspice runs on the machine and are a guide, not a budget.

## Outcome

| | first cut | chosen |
|---|---|---|
| [spice] options | reltol=1e-4 method=gear klu | reltol=1e-3 trtol=20 chgtol=1e-15 method=gear klu |
| lead-in (tcl/gen_stimulus.tcl) | 10 us | 2 us |
| 10-90 edge of every bench source | 1 ns | 0.2 ns |
| ramp at tt, sample 1: transient iterations | 248,187 | 117,299 |
| accepted / rejected time points | 44,916 / 13,921 | 23,434 / 4,693 |
| transient CPU seconds | 1930 | 680 |
| largest change of any of the 256 levels | (reference) | 0.0004 LSB |

The budget (<= 60,000 iterations a ramp run at tt, aim 40,000) is missed by about 2x: 117,299 at
tt, sample 1. What it would take is in the section Where the iterations go. Every setting that
came under 90,000 gave a wrong level in at least one of the runs tried, at tt or ss_cold (the
section Settings that failed); chgtol 3e-15 (94,655) was right in the two runs tried and is the
next candidate (R4). The flipped bit (N2) is numerical; the section The flipped bit (N2) has the
evidence. CPU seconds for the chosen row are from the study's rerun (680 s); the same deck in
signoff's run took 590 s.

## The tolerance study

Reference at tt: the first cut's own run, `signoff sim ... ramp --corner tt --samples 2` on the
base, sample 1 (A1). At ss_cold the first cut's deck flips a bit (B1, below), so the reference
there is the same deck with finer steps around that one edge (B2). Level difference: the largest
|change| of any of the 256 levels of I(OUTP) - I(OUTN) against the reference, in LSB (250 nA);
`tclsh tcl/ramp_levels.tcl compare REF RUN...` prints it (also for I(OUTP) + I(OUTN)). Full runs,
mismatch sample 1; TMAX is the .tran's fourth field.

| run | corner | options | edge | lead-in | TMAX | iterations | accepted | rejected | CPU s | dnl_lsb | inl_lsb | largest level change (LSB) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A1 | tt | reltol=1e-4 method=gear klu | 1 ns | 10 us | 50 ns | 248187 | 44916 | 13921 | 1930 | 0.1178 | 0.2536 | 0.0000 (code 0) | first cut (reference at tt) |
| A2 | tt | reltol=1e-3 trtol=20 method=gear klu | 1 ns | 10 us | 50 ns | 128432 | 17074 | 2501 | 1003 | 4.0191 | 4.1100 | 4.0520 (code 55) | wrong: latch 17 master fell at code 55 (-4 LSB) |
| A3 | tt | reltol=1e-3 trtol=20 method=trap klu | 1 ns | 10 us | 50 ns | 74342 | 13908 | 370 | 585 | 0.1182 | 0.2535 | 0.0012 (code 253) | levels right; trap |
| A4 | tt | reltol=2e-3 trtol=40 method=trap klu | 1 ns | 10 us | 250 ns | 65742 | 11807 | 25 | 542 | 0.1178 | 0.2554 | 0.0064 (code 255) | levels right |
| A5 | tt | reltol=2e-3 trtol=40 method=trap klu | 1 ns | 2 us | 250 ns | 63030 | 11270 | 23 | 525 | 0.1178 | 0.2554 | 0.0064 (code 255) | levels right; = A4 with a 2 us lead-in |
| A6 | tt | reltol=1e-3 trtol=40 method=trap klu | 1 ns | 2 us | 250 ns | 65082 | 11724 | 262 | 532 | 0.1191 | 0.2517 | 0.0020 (code 255) | levels right |
| A7 | tt | reltol=1e-3 trtol=20 method=gear klu | 1 ns | 2 us | 250 ns | 124072 | 15524 | 2391 | 691 | 0.1179 | 0.2532 | 0.0007 (code 0) | levels right |
| A8 | tt | reltol=1e-3 trtol=20 chgtol=1e-15 method=trap klu | 1 ns | 2 us | 250 ns | 86385 | 14941 | 1493 | 492 | 0.1177 | 0.2538 | 0.0021 (code 255) | levels right |
| A9 | tt | reltol=1e-3 trtol=20 chgtol=1e-15 method=trap klu | 1 ns | 2 us | 50 ns | 86157 | 15742 | 1515 | 490 | 0.1171 | 0.2530 | 0.0024 (code 255) | levels right |
| A10 | tt | reltol=1e-3 trtol=40 method=gear klu | 0.2 ns | 2 us | 50 ns | 72756 | 15471 | 448 | 378 | 0.1183 | 0.2538 | 0.0004 (code 1) | levels right (flips at ss_cold: B12) |
| A11 | tt | reltol=2e-3 trtol=40 method=gear klu | 0.2 ns | 2 us | 50 ns | 69760 | 14704 | 414 | 351 | 0.1186 | 0.2536 | 0.0006 (code 88) | levels right (flips at ss_cold: B13) |
| A12 | tt | reltol=1e-3 trtol=20 method=gear klu | 0.2 ns | 2 us | 50 ns | 85702 | 16913 | 1593 | 456 | 15.9444 | 16.1371 | 16.1027 (code 88) | wrong: 16 LSB at code 88 (sample 3 of the same run: the N = 2 cell wrong at 26 codes) |
| A13 | tt | reltol=1e-3 trtol=20 chgtol=3e-15 method=gear klu | 0.2 ns | 2 us | 50 ns | 94655 | 19363 | 2273 | 578 | 0.1180 | 0.2539 | 0.0006 (code 1) | levels right (samples 1 and 3) |
| A14 | tt | reltol=1e-3 trtol=20 chgtol=1e-15 method=gear klu | 0.2 ns | 2 us | 50 ns | 117299 | 23434 | 4693 | 680 | 0.1180 | 0.2534 | 0.0004 (code 0) | chosen; levels right |
| B1 | ss_cold | reltol=1e-4 method=gear klu | 1 ns | 10 us | 50 ns | 253712 | 44977 | 15320 | 1998 | 16.0237 | 16.0187 | 16.1515 (code 212) | wrong: D14 flip at code 212 (N2), the first cut |
| B2 | ss_cold | reltol=1e-4 method=gear klu | 1 ns | 10 us | 50 ns | 254956 | 45490 | 15306 | 1929 | 0.1153 | 0.2523 | 0.0000 (code 0) | B1 with < 20 ps steps at that one edge (reference at ss_cold) |
| B3 | ss_cold | reltol=2e-3 trtol=40 method=trap klu | 1 ns | 2 us | 250 ns | 64510 | 11544 | 333 | 546 | 8.0565 | 7.9826 | 8.0551 (code 64) | wrong: D18 missed its data at 5 codes |
| B4 | ss_cold | reltol=2e-3 trtol=40 method=trap klu | 1 ns | 2 us | 50 ns | 66846 | 12216 | 334 | 476 | 8.0221 | 7.9795 | 8.0562 (code 96) | wrong: D18, 6 codes |
| B5 | ss_cold | reltol=1e-3 trtol=20 method=trap klu | 1 ns | 2 us | 250 ns | 75157 | 13430 | 889 | 551 | 8.0570 | 7.9992 | 8.0579 (code 54) | wrong: D18, 24 codes |
| B6 | ss_cold | reltol=1e-3 trtol=40 method=trap klu | 1 ns | 2 us | 250 ns | 66785 | 11944 | 340 | 514 | 8.0568 | 7.9816 | 8.0557 (code 64) | wrong: D18, 5 codes |
| B7 | ss_cold | reltol=1e-3 trtol=20 chgtol=1e-15 method=trap klu | 1 ns | 2 us | 250 ns | 86705 | 16879 | 1501 | 486 | 0.1111 | 0.2515 | 0.0117 (code 247) | bits right; a level 0.012 LSB off (trap) |
| B8 | ss_cold | reltol=1e-3 trtol=20 chgtol=1e-16 method=trap klu | 1 ns | 2 us | 250 ns | 107803 | 21369 | 3492 | 622 | 0.1179 | 0.2390 | 0.0245 (code 253) | bits right; 0.024 LSB off (trap) |
| B9 | ss_cold | reltol=1e-3 trtol=20 chgtol=1e-15 method=trap klu | 1 ns | 2 us | 50 ns | 88750 | 17635 | 1488 | 485 | 0.1164 | 0.2523 | 0.0107 (code 5) | bits right; 0.011 LSB off (trap) |
| B10 | ss_cold | reltol=1e-3 trtol=20 method=gear klu | 1 ns | 2 us | 250 ns | 85998 | 14148 | 1111 | 508 | 0.1153 | 0.2520 | 0.0006 (code 0) | levels right |
| B11 | ss_cold | reltol=1e-3 trtol=20 chgtol=1e-15 method=gear klu | 1 ns | 2 us | 250 ns | 127096 | 21219 | 5421 | 714 | 0.1153 | 0.2520 | 0.0005 (code 0) | levels right |
| B12 | ss_cold | reltol=1e-3 trtol=40 method=gear klu | 0.2 ns | 2 us | 50 ns | 75049 | 15840 | 525 | 396 | 16.9971 | 16.9971 | 16.1051 (code 0) | wrong: 16 LSB at code 0 |
| B13 | ss_cold | reltol=2e-3 trtol=40 method=gear klu | 0.2 ns | 2 us | 50 ns | 74569 | 15039 | 321 | 382 | 15.9986 | 16.0152 | 16.1504 (code 208) | wrong: 16 LSB at code 208 |
| B14 | ss_cold | reltol=1e-3 trtol=20 method=gear klu | 0.2 ns | 2 us | 50 ns | 81344 | 17000 | 1202 | 440 | 0.1153 | 0.2519 | 0.0007 (code 0) | levels right |
| B15 | ss_cold | reltol=1e-3 trtol=20 chgtol=1e-15 method=gear klu | 0.2 ns | 2 us | 50 ns | 116945 | 23504 | 4077 | 711 | 0.1153 | 0.2519 | 0.0006 (code 0) | chosen; levels right |

`make ramp-study` repeats the chosen row against the first cut's options, lead-in and edges: the
ramp at tt by signoff, then sample 1's deck rerun with reltol=1e-4 method=gear klu, a 10 us
lead-in and 1 ns edges (a stimulus that tcl/ramp_levels.tcl remakes equal to the first cut's, as
checked against the base's deck), then the comparison; it fails above 0.01 LSB. Run once on
this branch (2026-12-25, 2 then 1 ngspice runs, 33 minutes wall): the reference reproduced A1
exactly (248,187 iterations, 44,916 / 13,921 points, dnl 0.1178, inl 0.2536) in 1067 CPU s on a
quieter machine than A1's 1930 s, and the chosen run is A14 again (117,299 iterations, 515 CPU
s): largest level change 0.00042 LSB at code 0, of I(OUTP) + I(OUTN) 0.00013 LSB. The same deck's
CPU time thus varied by 1.8x with the machine's load; the counts did not.

## Where the iterations and the rejected time points go

Cuts at tt, sample 1 (24 codes, 28 periods). "hold": every code 128, so only the clock moves;
"reset held": the codes move but RST_N stays low, so the decoder's gates switch and its register,
the latches and the array do not; "ramp": the cut as it is.

| settings | hold: iterations / rejected | reset held: iterations / rejected | ramp: iterations / accepted / rejected |
|---|---|---|---|
| first cut: reltol=1e-4 method=gear, 1 ns edges, TMAX 50 ns | 14,053 / 787 | 19,683 / 1,163 | 24,595 / 4,562 / 1,382 |
| reltol=1e-3 trtol=20 method=trap, 1 ns edges, TMAX 50 ns | 4,874 / 58 | not run | 7,393 / 1,458 / 38 |
| chosen: reltol=1e-3 trtol=20 chgtol=1e-15 method=gear, 0.2 ns edges, TMAX 50 ns | 7,921 / 318 | 10,263 / 405 | 12,730 / 2,605 / 513 |

- The clock alone costs most: with nothing changing, the clock buffer, the 19 kit flops' clock
  inverters and the 20 latches' clock stages take 57 % of the ramp cut's iterations and 57 % of its
  rejected points under the first cut's settings (14,053 of 24,595; 787 of 1,382). The decoder's
  gates at each code edge add a quarter of the rejected points, and the register, latches and
  array together the last sixth.
- Under the first cut's settings the rejected points (24 % of all) sit in the first nanosecond
  after each bench edge: the step doubles, the truncation-error test then fails on the kit cells'
  inner nodes, and the step is cut (in the hold cut, steps of 2 to 120 ps for about a
  nanosecond after each clock edge). That is the options' doing, not a node of the IP: loosening
  reltol (1e-4 to 1e-3) and raising trtol removed most of them (2,391 rejected at reltol 1e-3,
  1 ns edges, against 13,921).
- Under the chosen settings 17 % of the time points are still rejected (4,693 of 28,127 at tt,
  sample 1). They are the truncation-error test holding the small inner nodes, which chgtol
  1e-15 asks it to do, and they follow the same edges: the clock alone 62 % of them (hold cut: 318
  of 513), the decoder's gates 17 %, the register, latches and array 21 %. Those are kept: the
  settings that rejected fewer points gave wrong bits.
- What is left is the cost of resolving the kit cells at each clock edge: without junction areas
  their inner nodes switch in tens of picoseconds, and a step that does not resolve them gives a
  wrong answer (sections The flipped bit and Settings that failed). Under the chosen settings the
  clock alone costs 283 iterations a period (hold cut: 7,921 in 28 periods, 62 % of the ramp
  cut), so the ramp's 262 periods cost about 74,000 iterations before any code moves, more than
  the budget of 60,000. The budget needs the clock's cost to fall, and that is the circuit's: the
  kit cells with their junction capacitance (slower, better-conditioned inner nodes), or fewer
  cells clocked every edge (the register's 19 flops and the 20 latches switch their clock stages
  at every edge whether their data move or not). That is the lead's to decide; this branch
  changes no circuit.
- The 1 ns bench edges: ngspice crosses a linear edge in three or four steps of up to a third of
  its length (at a breakpoint the step is cut to a tenth of the gap to the next one, then
  doubles), so the clock buffer switched inside 0.25 to 0.5 ns steps. With 0.2 ns edges the same
  gear settings took 30 % fewer iterations (cut, TMAX 250 ns: 9,027 against 12,975); under the
  chosen settings the first nanosecond after a clock edge is taken in steps of 11 to 100 ps
  (tt, sample 1, the fall at 5.5 us). 0.1 and 0.5 ns edges gave 9,301 and 9,422
  (0.2 ns: 9,152; TMAX 50 ns). Levels moved by <= 0.0011 LSB against the first cut's cut. Every
  bench source (CLK, RST_N, CODE) has the one edge of tcl/gen_stimulus.tcl; 0.2 ns behind 1 kOhm
  is still a real edge (the clock buffer's input is a few fF).
- TMAX 250 ns against 50 ns saved 1 to 4 % (cut: trap 7,135 against 7,393; gear 9,027 against
  9,152) and is not taken. KLU is kept. vntol 1e-5, abstol 1e-10 and 1e-9 changed nothing (cut:
  7,372 to 7,499 against 7,393), nor did itl4 5 (8,883 both, trap with chgtol). xmu 0.4 cost 33 %
  more (9,841). Moving CODE's edges onto the clock's fall saved nothing (7,524).

## Lead-in

The transient starts from the operating point with the latches' .ic, so every node, VBP among
them, starts at its DC value; the lead-in only has to let the clock run with RST_N low before the
first code. In the first cut's run (A1) VBP moved by less than 0.1 uV over the whole 10 us
lead-in (0.5849040 V at 0, 1, ..., 10 us), about 0.0002 LSB at 1.8 LSB/mV. The first code change
(128 to 0) kicks VBP by 18 uV, which decays with its 1 us time constant; that is the same with any
lead-in. Shortening it to 2 us (four clock periods with RST_N low, the reset released a quarter
period before a clock rise, as before) moved no level by more than 0.00017 LSB (A5 against A4:
same options, 10 us and 2 us) and left vbp_drift_mv the same (0.00034 mV both). The step and
the tone share the generator, so their lead-in is 2 us too (step: 9 us of simulated time instead
of 17).

## The flipped bit (N2)

Decision: numerical. The deck: the ramp at ss_cold, mismatch sample 1, the first cut's settings,
as `signoff sim signoff/cayda.toml ramp --corner ss_cold --samples 2` wrote it on the base, rerun
alone with ngspice saving the flop X_48_'s pins and inner nodes (B1). It repeats CI's figures:
dnl_lsb 16.0237, inl_lsb 16.0187 (CI: 16.02), bit D14 high for the one period of code 212.

What showed it:
- The flop's D (nd_next_14_, 0 V), its RESET_B (1.62 V) and its clock did not move: CLKB stayed
  at 1.620 V and the flop's own clock inverters (a_27_47# at 0 V, a_193_47# at 1.62 V) did not
  switch. In the single time step from 116.49979 to 116.50008 us (0.29 ns), while the bench CLK
  node fell from 1.09 to 0.70 V inside its edge, the master's stored node a_543_47# went from
  1.620 to 0.257 V and its inverter a_761_289# from 0 to 1.225 V, with the master's input gate
  off; the transparent slave passed it on and Q rose within 0.3 ns. At the next CLKB fall the
  master followed D again (back to 1.62 V), the slave held the 1 through the low phase, and the
  rise after it restored Q = 0: one period of code 212 with cell 14 on.
- Nothing physical links the flop to the moving node: its pins did not move and its supplies
  and wells are the bench's ideal VDD and VSS. The flipped state is the other solution of a
  bistable latch whose held node has only gate capacitance (the kit's cell SPICE has no junction
  areas), which Newton reached in a step that also held the clock buffer's switching.
- Finer steps at that edge remove it: the same deck with one more bench PWL source, on its own
  1 kOhm resistor and connected to nothing else, whose corners every 20 ps from 116.4990 to
  116.5015 us hold the step under 20 ps there (and change nothing before), gives no flip, dnl_lsb 0.1153, inl_lsb 0.2523 (B2); every other level is
  within 0.005 LSB of B1's.
- The same kind of event came back in other runs, at other codes, corners and samples, with
  looser settings: the D18 flop missing its new D at a clock rise at ss_cold under trapezoidal
  integration (B3 to B6; in a short rerun of B5 with the flop's nodes saved, its master flipped in
  a 0.39 ns step that held the flop's own clock inverters' switching, with D steady for 245 ns),
  latch 17's master falling as the clock began to rise, its input gate off and D high (A2, code
  55, a short rerun with the latch's nodes saved), and the N = 2 cell wrong at 26 codes (A12's
  sample 3, read from the levels only). Where nodes were saved, the inputs did not call for the
  change; each goes away with steps that resolve the kit cells (the chosen settings on the same
  decks: A14, B15 and tt sample 3 of the 15 runs).

The chosen settings give it in none of the 15 ramp runs (section The 15 runs). The fix is the
options' and the bench's (chgtol 1e-15, 0.2 ns edges), not the circuit's.

## The 15 runs at the chosen settings

Three `signoff sim signoff/cayda.toml ramp --corner C` runs (5 mismatch samples each, 5 at once),
on this branch's options, lead-in and edges, 2026-12-25, schematic. No run shows a flipped or
missed bit: every largest DNL (<= 0.214 LSB) is of the size the units' mismatch gives, and at tt
samples 1 and 2 and at ss_cold sample 1 every level is within 0.0006 LSB of the first cut's (of
B2 at ss_cold).

| corner | sample | dnl_lsb | inl_lsb | iterations | accepted | rejected | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.118 | 0.253 | 117,299 | 23,434 | 4,693 | 590 | 600 |
| tt | 2 | 0.142 | 0.170 | 123,183 | 24,164 | 5,049 | 619 | 626 |
| tt | 3 | 0.214 | 0.173 | 121,414 | 23,944 | 5,420 | 654 | 662 |
| tt | 4 | 0.102 | 0.184 | 118,019 | 23,684 | 4,555 | 589 | 597 |
| tt | 5 | 0.151 | 0.325 | 118,849 | 23,760 | 4,474 | 628 | 637 |
| ss_cold | 1 | 0.115 | 0.252 | 116,945 | 23,504 | 4,077 | 646 | 654 |
| ss_cold | 2 | 0.140 | 0.172 | 118,847 | 23,795 | 3,912 | 660 | 668 |
| ss_cold | 3 | 0.210 | 0.174 | 123,578 | 23,846 | 4,558 | 674 | 681 |
| ss_cold | 4 | 0.099 | 0.174 | 121,544 | 23,971 | 3,795 | 655 | 663 |
| ss_cold | 5 | 0.146 | 0.323 | 120,515 | 24,139 | 4,227 | 638 | 645 |
| ff_hot | 1 | 0.112 | 0.239 | 125,074 | 24,622 | 5,111 | 647 | 654 |
| ff_hot | 2 | 0.134 | 0.160 | 123,525 | 24,268 | 5,009 | 626 | 634 |
| ff_hot | 3 | 0.203 | 0.162 | 122,322 | 23,650 | 5,112 | 649 | 657 |
| ff_hot | 4 | 0.096 | 0.176 | 125,424 | 24,364 | 5,542 | 629 | 638 |
| ff_hot | 5 | 0.144 | 0.307 | 122,958 | 23,529 | 5,034 | 576 | 585 |

Worst of the five: dnl 0.214 / 0.210 / 0.203 LSB and inl 0.325 / 0.323 / 0.307 LSB at tt /
ss_cold / ff_hot. The first cut's CI run gave dnl 0.214 / 16.02 (samples 2 to 5: 0.210) / 0.202
and inl 0.325 / 16.02 (0.323) / 0.306. The rows dnl and inl are met at every
corner and sample on the schematic under these settings; signoff/pending still holds
them for the lead to remove (this branch may not touch that file).

## Other benches at tt, first cut against chosen

`signoff sim signoff/cayda.toml step tone zout --corner tt` on this branch, and the same on the
base (df6a610) in a scratch worktree under build/ (first cut: reltol=1e-4, 10 us lead-in, 1 ns
edges). Step is post-processed by this branch's tcl/post.tcl, whose settle_ns still reads the
load current (the step helper is moving it to the load voltage); no mismatch.

| figure | first cut | chosen | moved |
|---|---|---|---|
| zout zdiff_mohm | 5.2544 | 5.2544 | 0 |
| tone power_uw | 66.130 | 66.064 | -0.066 uW (-0.1 %) |
| tone error_lsb | 0.03115 | 0.03061 | -0.0005 LSB |
| tone ifs_ua, vbp_drift_mv | 32.187, 0.00204 | 32.187, 0.00205 | 0 |
| step ifs_ua | 32.184 | 32.184 | 0 |
| step settle_ns (load current) | 70.64 | 61.75 | -8.9 ns (-13 %) |
| step sum_min_pct | -19.16 | +1.86 | +21 points |
| step vbp_drift_mv | 0.00044 | 0.00043 | 0 |
| tone: iterations, CPU s, wall s | 71,753, 362, 370 | 33,487, 157, 166 | |
| step: iterations, CPU s, wall s | 17,103, 95, 104 | 5,423, 25, 34 | |

The step's two transient figures do not stay put: they read sub-nanosecond currents, and the step
deck rerun with one change at a time (first cut's stimulus) shows that the tolerance moves them,
not the stimulus: settle_ns 71.73 (reltol 1e-5), 70.64 (1e-4), 70.79 (1e-4, chgtol 1e-15), 65.44
(1e-3, trtol 7, chgtol 1e-15), 64.93 (5e-4, trtol 20, chgtol 1e-15), 61.17 ns (the chosen
options); the new stimulus under the first cut's options gives 70.29 ns. So the current-based
settle converges near 71 to 72 ns and the chosen options read it 10 ns early; sum_min_pct moves
from -17.7 (reltol 1e-5) to -2.4 (chosen options, first cut's stimulus). The locked settle row now
reads the load voltage, which is smooth; whether that figure stays put under these options is for
the step helper's bench to show (not run here: this branch's step deck saves no load voltage).
If it moves, the step deck can state its own tighter .option line (the step is cheap: 17,103
iterations at reltol 1e-4); benches/step.sp is not this branch's file.

## Minutes

signoff/cayda.toml, from the runs above: ramp 30 (runs took 585 to 682 s, five at once; about
2.6 times the longest, for CI's eight at once beside other benches), step 5 (34 s at tt), tone 10
(166 s at tt). Step and tone at ss_cold and ff_hot were not run under the new settings; under the
first cut's the step took about the same at each corner (design notes, I1).

CI's ramps under these settings: 15 runs of 585 to 682 CPU s, about 160 core-minutes, against
482 for the first cut's 15 runs at its 1930 s (A1). That alone is most of D2's 200 core-minutes for
all of CI; the table of every CI bench's core-minutes with the array extracted is the lead's.

## Settings that failed (design failures of the study, with cause and fix)

Each from the runs in the study table; all schematic.

R1. The lead's tolerances alone (reltol 1e-3, trtol 20, gear) gave a wrong level at tt, sample 1
    (A2: -4 LSB at code 55): latch 17's master node fell from 1.8 to 0.4 V as the clock began to
    rise, with its input gate off and its D high (a 38.6 us rerun with the latch's nodes saved),
    so the cell went off one period early. The same options with 0.2 ns edges missed bits in 2 of
    5 samples at tt (A12: 16 LSB at code 88; sample 3: the N = 2 cell wrong by 2 LSB at 26 codes,
    read from its levels). Cause: steps that do not resolve the latches' and kit flops' inner
    nodes, whose charge (under 2 fC) is below the default chgtol (1e-14 C), so the
    truncation-error test does not hold them. Fix: chgtol 1e-15 (A14, B15, the 15 runs).
R2. Trapezoidal integration, the cheapest (A3: 74,342 iterations, levels right at tt), missed the
    D18 flop's data at ss_cold at 5 to 24 codes under four settings (B3 to B6): the flop's
    master flipped in a 0.39 ns step that held its own clock inverters' switching (a 26.6 us rerun
    of B5's settings with the flop's nodes saved), and its inner nodes rang point to point (+-0.05
    V on a_193_47#). With chgtol 1e-15 or 1e-16 the bits were right but sampled levels were off by
    0.011 to 0.024 LSB at ss_cold (B7 to B9) and I(OUTP) + I(OUTN) by up to 0.03 LSB on the cut
    with 0.2 ns edges: trapezoidal ringing in the nearly empty output's current (the errors
    alternate with code parity near codes 0 and 255). Fix: gear.
R3. trtol 40 or reltol 2e-3 under gear with 0.2 ns edges (A10, A11: 70,000 to 73,000 iterations,
    right at tt) flipped a unary cell at ss_cold (B12, B13: 16 LSB at codes 0 and 208); reltol
    2e-3 with trtol 40 and chgtol 1e-15 missed a 1 LSB bit on the tt cut (1 ns edges, TMAX 250 ns,
    10,075 iterations). Fix: reltol 1e-3, trtol 20.
R4. chgtol 3e-15 (A13: 94,655 iterations) was right in the two runs tried (tt samples 1 and 3,
    both wrong without chgtol); not chosen, for want of runs: the failing default is only 3.3
    times looser. It is the next thing to try if the ramp must cost less (20 % fewer iterations).
R5. A clock with no breakpoints (a behavioural source, tanh of a sine, to spare the breakpoints'
    restarts; cut, trap) was stepped over: ngspice took 10 to 50 ns steps across the clock's
    edges and the levels came out wrong by up to 34 LSB. Not kept; the bench clock stays a PULSE.
R6. Counting iterations by windows of the period with `stop when` and `resume` changed the run it
    counted (each resume restarted from small steps). Replaced by the cut variants above.
R7. tcl/ramp_levels.tcl first took every run's frame from benches/ramp.frame, so once the lead-in
    changed it judged the first cut's runs (10 us) at the wrong times and reported 129 LSB. Fix:
    the period and the lead-in come from each deck's own stimulus line (tests levels-1.5, 2.4).

## Open

- The budget is missed: 117,299 iterations at tt, sample 1 (117,000 to 125,000 over the 15
  runs), against <= 60,000 (aim 40,000); by 2x. The clock alone costs about 74,000 under settings
  that resolve the kit cells (section Where the iterations go). The issue's Done-when asks the
  review table to say by how much it is missed (R10, N1, D2 stay open): that is the lead's file.
- chgtol 3e-15 (R4) would save 20 %, if many more runs show it safe.
- The step's current-based figures move under these options (section Other benches); the new
  voltage-based settle must be checked under them by the step bench.
- Not run under the new settings: step and tone at ss_cold and ff_hot, zout at ss_cold and ff_hot,
  and the design benches op, cell_y22 and latch (latch has its own 1 ns edges; its crossing and
  skew figures are for those edges, while the whole-IP benches now have 0.2 ns). The op bench has
  no transient; cell_y22 and zout are .ac, where reltol and chgtol matter little.

For the lead (files this branch may not touch):
- signoff/pending: the dnl and inl rows can go (met in all 15 runs, schematic).
- doc/design-notes.md: I9 is settled (numerical; this note, section The flipped bit) and the
  section Simulation time and the Open list need these figures; the architecture's Simulation and
  CI still says reltol 1e-3 with trtol 20 is enough, which this study contradicts (R1), and its
  "lead-in of at least 10 us" (R7) is now 2 us, justified here.
- benches/step.sp says "1 ns edges" and "10 us lead-in"; its stimulus is now 0.2 ns and 2 us.
  The review table's R7 row said 10 us. README's results and Simulation-time figures are the first
  cut's.
