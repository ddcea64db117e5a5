# The step bench on the load voltage, the S-node dip, the latch's R2 bound, the array's bench and the power-down bench

Files: benches/step.sp, tcl/post.tcl (step mode, and the run's counts in every mode),
tests/post.test with tests/cases/post/ (step6.frame and the step6_* cases, the tone4 run logs,
gen_step_cases.tcl that writes them), the measurement part of benches/latch.sp, benches/zout.sp,
benches/array_zout.sp (new). Figures here are schematic (xschem netlists, the kit's models,
junction areas; the array as spice/cayda_array.spice at commit 63179ca, which holds no wire
estimate since D4, so its S nodes carry only device junctions), run on 2026-12-25 as
`signoff sim signoff/cayda.toml BENCH --corner C` (latch with --schematic), unless they say
otherwise. Nothing here is extracted and nothing is from a model.

## Settling on the load (the design review's N3)

benches/step.sp saves v(outp), v(outn) (the pins; the 0 V ammeters sit between the pins and the
loads, so these are the load voltages), i(vmp), i(vmn), VBP and the 20 S nodes
v(xdut.xarr.s0) .. s19. tcl/post.tcl's step mode judges the locked row:

- each full-scale step (0 -> 255 or 255 -> 0 in the code list; no other code change is judged),
  from the clock edge that updates the switches, t_f(j+1), until Vd = V(OUTP) - V(OUTN) stays
  within 0.5 LSB of its final value; the worse step is settle_ns, the worse of each direction
  settle_up_ns and settle_down_ns;
- final value: Vd at the frame's judged sample just before the next switching edge, t_s(jl);
  settled swing: that value less Vd at the judged sample before the step; one LSB is the swing
  over 255, each step in LSBs of its own swing;
- tail_lsb (the project's own row step_tail, <= 0.01 LSB): the largest |Vd - final| in LSB from
  490 ns after each full-scale step's edge to that judged sample, the worst step's; what a cascode
  left floating after the edge leaves in the output;
- a step that never settles is an error, not a figure: if Vd is still outside the band in the
  second half of its judged interval there is no settled final value to judge against, so post
  exits 1 naming the step ("does not settle"); it can never read as met. A late glitch in the first
  half counts to its end;
- ifs_ua stays from the currents; sum_min_pct is gone from post.tcl, the deck, the configuration's
  goals and the pending list (N4).

Tests (tests/post.test, all passing): step6_clean, a 10 ns delay and a 17 ns pole on each load
voltage: settle 10 + 17 ln 510 = 115.985 ns both ways, within 0.05 ns (the current settles 11 ns
after the edge, which a test also holds apart); step6_glitch, a 2 LSB triangle 300 to 304 ns after
the up edge: settle_ns 303.5 ns; step6_never, the up step's pole at 400 ns: exit 1, "the full-scale
step 0 -> 255 at 2.5 us does not settle"; NaN, garbled, missing v(outn), missing S node and
truncated step waves each exit 1 with one error line. The case waves are in wrdata's own layout
(first line the names), so the generator's header and the test post-cases-fresh, which writes them
afresh and compares, stand for a first-line note.

| figure (step) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| settle_ns | 91.75 | 112.37 | 75.63 | <= 250 |
| settle_up_ns / settle_down_ns | 91.75 / 91.37 | 112.37 / 112.02 | 75.37 / 75.63 | |
| settled swing of Vd (mV) | 801.85 | 892.04 | 713.81 | |
| ifs_ua | 32.184 | 32.105 | 32.275 | 29.44 to 34.56 |
| s_dip_mv (design only) | 455.0 (cell 11, 0 -> 255) | 358.8 (cell 8, 0 -> 255) | 558.4 (cell 11, 0 -> 255) | no row |
| vbp_drift_mv | 0.00045 | 0.00075 | 0.00031 | |
| tran_iterations | 17,133 | 17,317 | 18,171 | |
| accepted / rejected time points | 3,667 / 1,013 | 3,626 / 1,079 | 3,620 / 1,033 | |
| analysis_cpu_s | 124.8 | 146.0 | 123.5 | |

The architecture's estimate at ss_cold, the load-set floor ln 510 x R (1 pF + C_out) = 97 ns plus
about 10 ns of latch and switch delay, is about 105 ns; the step gives 112.4 ns.

These step figures are schematic and were taken with the deck's TMAX of 50 ns, which reads the
settling crossing early (the CAYDA design notes, I11). The step deck now has TMAX 1 ns; with the
array extracted CI gives settle_ns 101.1 / 122.0 / 85.3 ns and s_dip_mv 326 / 260 / 393 mV (tt /
ss_cold / ff_hot; the design notes, section The whole IP with the array extracted). The second cut
of the steering cell (CI on a clean clone of cabdf93) gives settle_ns 104.3 / 124.1 / 91.9 ns and
tail_lsb 0.0066 / 0.0094 / 0.0053 LSB, against 0.0505 LSB at tt for the first cut.

## The S-node dip (N4; R2 seen from the cell)

s_dip_mv: the largest fall of any cell's v(xdut.xarr.s<i>) below its value at the judged sample just
before the edge (5 ns before it), over the rows from the switching edge to the next judged sample,
at every code change of the frame (the step's two full-scale edges), over all 20 cells. A missing
S column fails the post. Per edge (mV; unary cells 0..14, binary 15..18; cell 19 never switches):

| corner | 0 -> 255 deepest (cell) | 255 -> 0 deepest (cell) | binary cells' deepest |
|---|---|---|---|
| tt | 455.0 (11) | 444.6 (7) | 427.2 |
| ss_cold | 358.8 (8) | 350.0 (1) | 336.8 |
| ff_hot | 558.4 (11) | 548.0 (7) | 523.9 |

What the wave shows (tt, cell 11, up edge): S holds 1.263 V, falls from 0.85 ns after the edge to
0.808 V at 1.23 ns and is back by 3 ns; I(OUTP) + I(OUTN) stays under a tenth of full scale from
1.06 to 1.96 ns (least -0.33 uA at tt, -0.22 at ss_cold, -1.74 at ff_hot), so for about a nanosecond the units' current
goes into the cells' own nodes, not the loads. The latch bench shows the gates crossing low, so
this is not both switches off; it is I4's charge sharing: the switch turning on joins S to its
cascode's source, which floated low while that side was off. The S nodes now carry no wire
estimate (D4 took about 0.1 pF off each unary S), which likely deepens the dip; the extracted
array brings its real S capacitance. The dip is printed for design; no row judges it. The
settle row is met regardless, since the load filters the nanosecond.

## The latch bench's crossing against V(S) - |Vt,sw| - 0.1 V (R2)

benches/latch.sp (measurement part only) now saves the four switches' @m...[vth] (latch A's
N = 16 cell, latch B's N = 1 cell) and V(S) of both cells, and prints vth_sw_v, r2_bound_v,
r2_margin_v and the margin of each crossing. |Vt,sw| is BSIM4's vth of the switch at the crossing
instant, the larger of the cell's two; V(S) is the cell's steady value 10 ns before the edge.
ngspice gives vth in the device's own sense (positive for a PMOS that needs Vsg > vth), so it is
taken signed: at ff_hot the N = 1 switch's is -0.012 to -0.025 V. Cross-check (a scratch deck,
not committed): Vsg at 100 nA per 0.42 um of width, L 0.35 um, Vds -0.05 V: 0.387 / 0.540 / 0.182 V
for W 6.72 um and 0.330 / 0.513 / 0.089 V for W 0.42 um (tt / ss_cold / ff_hot), 0.04 to 0.10 V above
the BSIM4 vth; every margin below is larger than that difference.

| corner | crossing_v (worst of 4) | V(S) N = 16 / N = 1 | vth_sw_v | r2_bound_v (least) | r2_margin_v (least) | least margin at |
|---|---|---|---|---|---|---|
| tt | 0.090 | 1.257 / 1.220 | 0.348 | 0.809 | 0.719 | latch A, rising edge |
| ss_cold | 0.055 | 1.115 / 1.100 | 0.514 | 0.501 | 0.446 | latch A, rising edge |
| ff_hot | 0.138 | 1.367 / 1.309 | 0.118 | 1.149 | 1.011 | latch A, rising edge |

Per crossing (margin, V): tt 0.719 / 0.719 / 0.802 / 0.803; ss_cold 0.446 / 0.446 / 0.525 / 0.524;
ff_hot 1.012 / 1.011 / 1.110 / 1.108 (A fall, A rise, B fall, B rise). Counts: 12,593 / 12,638 /
12,728 transient iterations, 122 / 120 / 124 s of analysis. Both switches conduct at every
crossing at every corner, with at least 0.45 V to spare beyond R2's 0.1 V.

The clock path (issue 13): the bench now clocks its latches and the decoder's flip-flops as the top
does, through the kit clock gate sky130_fd_sc_hd__dlclkp_4 with GATE = not PD from a kit inv_1,
PD through 1 kOhm (low in the measured window, and on the bias too), the top's 40 fF on the gated
clock and 2 fF on PDB; the decoder's TWOS is tied low through 1 kOhm. clk_uw is the gate's and
the inverter's power. New figures: gate_delay_ns (CLK pin 50 % fall to gated clock 50 % fall, the
3rd fall) and clkrise_ns; after the measured window, PD high for two periods with CLK running,
pd_clk_uw (the gate's and inverter's mean power over them) and pd_gclk_v (the largest gated-clock
voltage over the second: ~0, no pulse). The deck stops if PD did not rise or CLK stopped there.
Every earlier figure keeps its window; the stretch costs about 5,300 to 5,900 transient
iterations (16,290 against 10,607 at tt). At all three corners the gate keeps R2's margin and the
skew of the clock buffer within 0.001 V and 0.004 ns, and its delay within 0.031 ns; the figures
against the buffer, and the bench's checks mutated, are in the note The clock gate in the latch
bench.

## The array's own bench (Part C 2, the locked array_zout row)

benches/array_zout.sp: cayda_array alone in the new port order (VDD VSS VBP VBO GP0..GP19
GN0..GN19 OUTP OUTN WOC), gates held at code 128 through 1 kOhm (cells 0..7 to OUTP; 8..14,
15..18 and 19 to OUTN), VBP and VBO from cayda_bias on the bench reference, WOC through
benches/rsub_est.spice, VSS to ground, outputs held at their mid-scale voltages found from a lone
cayda_load as zout does, .ac at 500 kHz, zdiff_mohm. It checks at the pins that the operating
point is code 128 (|I(OUTP) - I(OUTN)| < 125 nA, each side 16 uA within 8 %) and fails otherwise;
a copy with cell 7 sent to OUTN (code 112) failed as it should. Run through a scratch
configuration under build/ (the array's schematic, no layout here):

| figure | tt | ss_cold | ff_hot | limit (array_zout) |
|---|---|---|---|---|
| zdiff_mohm | 11.21 | 10.26 | 12.18 | >= 1.0 |
| vout_p_v / vout_n_v | 0.2013 / 0.2013 | 0.2240 / 0.2240 | 0.1792 / 0.1792 | |
| ip_ua / in_ua | 16.098 / 16.094 | 16.055 / 16.056 | 16.138 / 16.139 | |

The whole IP's zout gives the same 11.21 / 10.26 / 12.18 MOhm on the same netlists (2026-12-25),
against 5.25 / 4.98 / 5.49 before D4 took the array's wire estimates out; the extracted array
brings its wiring back, so these are not the drawn array's figures.

zout.sp: its figure read only pins already (the ammeters Vap, Van, the held voltages); the
latches' .nodeset lines name nodes of undrawn latches only to guide the operating point. It now
checks at the pins that the point is code 128, as array_zout does, so a missed latch state fails
the run instead of giving another code's impedance.

## Where the run's counts come from (issue 5, A1)

The sign-off command runs each deck in its own folder, build/signoff/OUT/spec/BENCH/CORNER (with a
sample suffix for seeded rows), which is $SIGNOFF_DIR for the post; ngspice's output is run.log
there, beside wave.dat, and the post's own output goes to post.log. post.tcl reads the last
"Transient iterations", "Accepted timepoints", "Rejected timepoints" and "Total analysis time
(seconds)" lines of run.log (not "Transient iterations for the last time point") and prints
tran_iterations, tran_accepted, tran_rejected and analysis_cpu_s in every mode. A missing run.log,
a missing or unreadable line, or a run with no transient iteration is an error, never a zero
(tests post-rusage-*). Checked through signoff on the step at all three corners (table above) and
on the tone at tt (2026-12-25: power_uw 66.13, error_lsb 0.0313, ifs_ua 32.187, tran_iterations
71,946, 13,375 accepted and 4,063 rejected time points, analysis_cpu_s 578.1). The ramp was not run
here (its deck is another helper's, and a run takes over half an hour); its post path is tested only
on the synthetic ramps of tests/post.test.

## The bench reference (the design review's V8)

IREF is the bias's diode node VBP, 0.37 V at ss_cold, so a reference must sink 1 uA out of it
with little voltage across it. Every deck now takes IREF from benches/iref_mirror.inc, subcircuit
iref_mirror (IREF VDD VSS), in place of the ideal 1 uA with 100 MOhm || 1 pF: an ideal 1 uA from
VDD into a diode-connected sky130_fd_pr__nfet_01v8, a second one alike whose drain is the pin
(1:1, W 8 L 8 um each, separate instances, junction areas given), and 50 fF of estimated wire
(~500 um of metal 2) on the pin. Decks: ramp, step, zout, tone, op, latch, sfdr_tr, array_zout and
the four decks of tcl/model_bench.tcl (cells, cellI, step, ramp64); cell_y22 is the lead's. tone
feeds the mirror from its own source, so its 1 uA feed stays out of power_uw (the IP's 1 uA
through IREF stays in). op prints iref_ua, iref_v and margin_mirror_v (Vds - Vdsat of the output
nfet, read with --schematic); its guard against a failed operating point is now 5 % of 1 uA, as
the mirror itself moves 1.5 %.

Sizing, the mirror alone (build/iref/mirror_dc_C.sp and, for the candidates, sweep_C.sp;
`ngspice -b`, 2026-12-26, the kit's models at the corner, no mismatch; schematic). Every W/L from
4/4 to 8/16 um stays within 0.96 to 1.03 uA from 0.2 to 1.0 V; a longer L barely lowers the
output conductance (6.4 %/V at 4/4, 4.0 %/V at 8/16, tt). W/L 1 keeps Vdsat near 0.1 V and gm/Id
near 17 /V; 64 um2 keeps the 1:1 error about 1 % (sigma of the kit's Vt mismatch, 0.42 mV a device).

| current sunk (uA), pin at | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.30 V | 0.984 | 0.981 | 0.987 |
| 0.37 V | 0.988 | 0.985 | 0.991 |
| 0.59 V | 0.999 | 0.998 | 1.001 |
| 0.85 V | 1.012 | 1.011 | 1.012 |
| 1.00 V | 1.019 | 1.019 | 1.018 |
| slope, 0.3 to 1.0 V (%/V) | 5.06 | 5.45 | 4.42 |
| output Vdsat at 0.37 V (V) | 0.094 | 0.086 | 0.110 |

In the benches (2026-12-26; `signoff sim signoff/cayda.toml BENCH --corner C --out
build/iref/...`, op and latch with --schematic). The live tree was mid-change (the keep-alive's
VBK port), so these ran on exports of the commits named, with this change's decks; the ideal
column is the same commit's own decks. op at commit da3cb34 (the keep-alive cut) is in folders
op2_C; everything else is at 9f9286e, before it.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| op iref_v (the pin, VBP), mirror / ideal | 0.5867 / 0.5856 | 0.3656 / 0.3627 | 0.8542 / 0.8548 | op_C, op0_C (schematic) |
| op iref_ua | 0.9991 | 0.9851 | 1.0124 | op_C |
| op margin_mirror_v | 0.493 | 0.280 | 0.744 | op_C |
| op ifs_ua (code 255), mirror / ideal | 31.968 / 32.184 | 31.513 / 32.107 | 32.397 / 32.275 | op_C, op0_C |
| op at da3cb34: iref_v, iref_ua, margin_mirror_v | 0.5912, 0.9993, 0.498 | 0.3699, 0.9853, 0.284 | 0.8592, 1.0126, 0.749 | op2_C |
| step ifs_ua, mirror / ideal | 31.993 / 32.210 | | | step_tt, step0_tt (extracted) |
| step settle_ns, mirror / ideal | 101.22 / 101.13 | | | step_tt, step0_tt (extracted) |
| zout zdiff_mohm | 6.124 | | | zout_tt (extracted) |
| tone power_uw, error_lsb, ifs_ua | 65.84, 0.0451, 31.998 | | | tone_tt (extracted) |
| latch crossing_v, r2_margin_v | 0.0904, 0.7196 | | | latch_tt (schematic) |
| array_zout zdiff_mohm (signoff/cayda_array.toml) | 6.124 | | | array_zout_tt (extracted) |

The ideal reference was not 1 uA: its 100 MOhm sank another 3.6 to 8.5 nA at the pin, so its I_FS
read 0.4 to 0.9 % high. The mirror's I_FS follows its current: -0.7 % at tt, -1.8 % at ss_cold,
+0.4 % at ff_hot against the ideal's. Costs are unchanged: step 22,528 transient iterations, tone
34,923, the ramp 119,060 to 121,690 (tt, two samples).

### Where the mirror stands in a deck: first

Mismatch draws follow the order in which the flattened deck instantiates devices. The model's
block decks (cells, step) instantiate the bias and the array and no latch or decoder; the whole-IP
decks have the decoder, clock buffer and latches after them. A mirror placed after the IP takes
its draws at a different place in the two, so at the same seed the model and the transistors get
two different mirrors, and every cell current differs by the two mirrors' 1:1 errors. Placed
first, the mirror takes the same draws in both, and so does everything after it.

Seen on the devices (build/iref/drawx, scratch decks: the whole IP and a block deck as the model's
cells deck, seeds 1 to 5, the kit's per-device Vt shift delvto): with the mirror after the IP
(after Xdut / after Xarr, or last of all) every IP device keeps its ideal-reference draw, but the
mirror's output-less-diode shift differs between the two decks by 0.05 to 1.3 mV, up to about
2 % of every cell's current; with the mirror first, every device's draw is the same in both decks
at every seed (and every IP device's draw moves, against the ideal-reference decks).

Seen in the draw check (tcl/draw_check.tcl's cell table and SFDR comparison at tt only, samples 1
and 2; `signoff sim signoff/cayda.toml ramp model --corner tt --samples 2 -j 1`, 2026-12-26, at
9f9286e; extracted; folders draw_last and draw_first):

| mirror | sample 1, worst cell (LSB) | sample 2, worst cell (LSB) | SFDR model - ramp (dB) | ifs_ua, ramp / model |
|---|---|---|---|---|
| last of all | -0.1403 (every unary cell about -0.14) | +0.0454 | -0.005, +0.000 | 32.317..32.449 / 32.036..32.535 |
| first (committed) | +0.0023 | +0.0025 | -0.057, -0.015 | 32.104..32.149 / 32.105..32.150 |

The check's limit is 0.05 LSB a cell. model_match (unseeded, no mismatch) is 0.0879 LSB either
way. Placed right after Xdut and Xarr instead, the device table gives 0.09 % between the two
mirrors at seed 1 (about 0.015 LSB, which the check at sample 1 would pass) and 1.7 % at seed 3:
the check reads sample 1 only, so it would not have caught it; not run through the draw check.
With the mirror first, sample 1 is another sample than before (tt sample 1: sfdr_static_dbc 60.74
dBc, against 67.35 with the mirror last).

Mutations of the mirror on a copy (build/iref/mut; op at ss_cold, schematic): output W 16 (2:1),
caught by op's guard (1.986 uA); output gate on its own drain, caught (0.175 uA); output L 0.5 um,
caught (2.754 uA); the feed 1.04 uA, missed (1.024 uA passes the 5 % guard, and I_FS moves 4 %,
within the ifs row's 8 %): nothing judges the reference's current to better than the guard and
that row. The mirror last of all, caught by the draw check at sample 1 (table above).

## The power-down bench (pd)

benches/pd.sp, post tcl/post_pd.tcl, tests/post_pd.test; rows pd_ua and wake_us in
signoff/cayda.toml (the project's own, at every corner, extracted array). One cycle of the whole
IP at code 255 in two's complement (TWOS high, CODE 0x7F), so the decoder's new path runs once:

| from | to | what |
|---|---|---|
| 0 | 0.6 us | the operating point with the latches' .ic at code 255 (benches/latch_ic_255.inc, tcl/gen_stimulus.tcl); CLK low at 0, its first rise at 250 ns loads the register |
| 0.6 us | 2.6 us | PD high, the reference still on: pd_iref_on_ua, the mean of the last us |
| 2.6 us | 22.6 us | the reference off (0 A, its mirror's gate held at VSS by its enable): pd_ua, the mean of the last us before PD starts to fall, once it moves under 1 % a us |
| 22.6 us | 48.6 us | PD low, the reference back: wake_us, to the last exit from 0.5 LSB of the level before power-down |

CLK runs at 2 MS/s from 250 ns to 2 us after PD's fall and is then held low: with the code held
its edges move no settled level, and each period costs about 280 iterations. TMAX 100 ns (250 ns
moved wake_us by 0.11 us at tt). The drift is judged as a slope over the last four microseconds:
the clock gate's edge charge, integrated from the accepted time points, moved single microseconds
by 2 to 3 % at random. The bench reference (benches/iref_mirror.inc) takes toff and ton; off, a kit
nfet on its enable holds the mirror's gate at VSS, as a reference with an enable does (a gate left
to drift off copies a 1/t current into IREF).

Runs (`signoff sim signoff/cayda.toml pd --corner C --out build/i13/pd9_C`, 2026-12-26, extracted
array, the bias as committed with issue 13; CPU with the machine busy):

| corner | pd_ua (uA) | pd_drift_pct | pd_iref_on_ua | wake_us | level_v (V) | iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.0159 | 0.14 | 1.109 | 12.85 | 0.3933 | 9,066 | 96.0 |
| ss_cold | 0.0136 | 0.17 | 1.225 | 12.41 | 0.4328 | 9,328 | 87.9 |
| ff_hot | 0.0975 | 0.02 | 1.183 | 13.02 | 0.3534 | 10,187 | 94.8 |

The output comes back without overshoot (its largest value after PD falls is the level itself at
each corner). The fault (tests/faults/clock_gate_tied_high.patch on a scratch copy of the same tree
outside the project, same command): pd_ua 0.961 / 0.812 / 1.271 uA at tt / ss_cold / ff_hot, over the 0.5
limit at each; 13,459 / 13,691 / 15,347 iterations. CI's cost of the six runs is in the design
notes, section Simulation time.

## Failures met, with cause and fix

- E1. The first step run at tt (2026-12-25) ended "can't read settle_band". Cause: the sign-off
  command reads tcl/post.tcl when the post starts, and the file was half edited. Fix: the run was
  repeated on the finished post.
- E2. A second `signoff sim` of the latch bench refused to start ("another run is using
  build/signoff/cayda.sim.latch"). Cause: both used the default folder. Fix: --out per run.
- E3. The first R2 bound took |vth|; at ff_hot the N = 1 switch's vth is negative at the crossing
  bias, so abs() made the bound about 0.05 V too low. Fix: vth signed, as ngspice gives it in the
  device's own sense (checked against a constant-current threshold, section above).
- E4. The first code-128 check in zout and array_zout accepted any side current from 8 to 24 uA,
  so codes 64 to 192 would have passed; and one edit left a stray `quit 1` after the `if`, which
  stopped array_zout every time. Fix: |I(OUTP) - I(OUTN)| < 125 nA and 16 uA +-8 % a side; the
  stray lines removed; the check shown to fail on code 112.
- E5. The case generator stopped on `format` with a NaN: Tcl's `string is double` accepts "nan"
  (as C2 in the design notes). Fix: NaN cells are written as text.
- E6. tests/all.tcl failed post-step-clean though post.test alone passed. Cause: all.tcl runs every
  file in one interpreter and another file leaves a global array `e`; the test set `e`. Fix: the
  test reads the expected value from its namespace variable.
- E7. The bench reference placed after the IP (as first planned, so that the IP's devices keep
  their draws) gave the model and the transistors two different mirrors at the same seed: the
  draw check's cells at tt sample 1 differed by 0.14 LSB. Fix: the mirror is the first instance
  of every deck, the model's included (section The bench reference).
- E8. `signoff sim ... --samples 1` is refused ("--samples 0, or 2 or more"). Fix: --samples 2.

## Open

- array_zout has run only on the array's schematic through a scratch configuration; the drawn,
  extracted array and signoff/cayda_array.toml are the layout helper's. The deck needs cayda_bias and
  cayda_load from the configuration's library (their xschem netlists comment out the .subckt line,
  so a deck cannot include them itself): signoff/cayda_array.toml must list them (schematic only).
- The latch bench's @m...[vth] names hold only with --schematic; its cells instantiate cayda_steer
  and cayda_src, which leave the library list once the array is drawn.
- The S-node dip of 0.36 to 0.56 V is a design finding for the steering cell (I4), not judged.
- The bench reference: sfdr_tr and cell_y22 were not run with it, nor any whole-IP bench at
  ss_cold or ff_hot, nor the draw check at all 15 seeds; the whole-IP figures above are at
  9f9286e, before the keep-alive.
