# The continuous-time spectrum on transistors

The CAYDA architecture, section Fitter and model: the model's SFDR is taken from settled samples, so it
cannot see the code-dependent charge that each switching edge puts into the loads. This is the
recorded run outside CI that looks at the continuous load voltage instead. Files: benches/sfdr_tr.sp
(the deck), tcl/gen_stimulus.tcl (mode sfdr) with benches/stim_sfdr.inc and benches/sfdr.frame
(through mk/stimulus.mk), tcl/spectrum.tcl (the post) with tests/spectrum.test and
tests/cases/spectrum/ (written by its gen_cases.tcl), benches/model_cont_tb.sv (the model's
continuous wave), tcl/sfdr_transistor.tcl (the driver), mk/sfdr.mk (`make sfdr-transistor`,
`make sfdr-model`, `make sfdr-study`, `make sfdr-plots`), one [[bench]] entry sfdr_tr in
signoff/cayda.toml, tests/gen_stimulus.test (stim-1.1 and stim-1.8 to 1.10), doc/cayda_sfdr_transistor.png
and doc/cayda_sfdr_model.png.

## Results

Run 2026-12-25 at commit 8b7d65f, tt, no mismatch, one ngspice on one core: `make sfdr-transistor`
(the transistor run 23:08 to 00:00, the model bench and the record to 00:03), then `make
sfdr-plots`. The record is build/sfdr_transistor/sfdr_record.txt; every folder below is relative
to the project.

| | transistors | model |
|---|---|---|
| mark | transistors: the array extracted (Magic); bias, latches and loads schematic; decoder and clock buffer the kit's cell SPICE | model: model/cayda_dac.sv with the model bench's parameters at tt |
| run | `signoff sim signoff/cayda.toml sfdr_tr --corner tt --samples 0 -j 1 --out build/sfdr_transistor/tr`; run folder build/sfdr_transistor/tr/spec/sfdr_tr/tt | `signoff sim signoff/cayda.toml model --corner tt --samples 0 -j 1 --out build/sfdr_transistor/model`, then benches/model_cont_tb.sv into build/sfdr_transistor/model_cont |
| SFDR of V(OUTP) - V(OUTN), continuous, to 1 MHz | 65.19 dBc | 65.21 dBc |
| largest spur | bin 85 (166.0 kHz), -65.19 dBc | bin 85, -65.21 dBc |
| fundamental | 357.53 mV peak | 357.65 mV peak |
| the same wave at the judged instants | 64.23 dBc, bin 399 (779.3 kHz) | 64.23 dBc, bin 399 |
| wrap_mv | 0.27 | 0.0000 |
| transient iterations | 553,373 (107,805 accepted and 22,253 rejected time points) | none (3 s of Icarus; the model bench about 3 minutes) |
| CPU | 51.6 minutes of analysis | |

The first run (20:00 to 20:49, the same deck with the bench clock still a PULSE, before I14 of the
design notes) gave 65.20 dBc in bin 85, wrap_mv 0.91 and 545,652 iterations; with the PULSE,
ngspice stepped across some clock edges in one step, which the PWL clock stops.

The transistors' spectrum less the model's (`-against`, the model aligned to the transistors'
fundamental in gain, 0.9997, and in delay): largest in bin 255 (the 5th harmonic), -81.94 dBc (-81.68 in the first run).

Both sides simulated the same blocks: every analog subcircuit in the two runs' cells.spice is the
same text.

Checks on the first run's wave: the same wave with 2^14, 2^16 and 2^17 bins gives 65.2007,
65.2005 and 65.2005 dBc against 65.2006 (aliasing through the box is below 0.001 dB). wrap_mv, 0.91 mV, lies
in the first four bins of the period, on the 93 -> 128 edge (as if that edge landed about 0.1 ns
apart at the two ends, likely the simulator's own time steps), and 0.02 to 0.07 mV after; as a
one-off error inside one period it moves no bin by more than 2 x its area / T_rec, -122 dBc of
the fundamental.

## The second cut

`make sfdr-transistor`, 2026-12-26, 03:26 to 04:36, on the steering cell's second cut (the design
of commit cabdf93: keep-alives, cascodes N x 0.8 / 1.4, the bench reference mirror), the array
extracted, tt, no mismatch, one thread, beside a full sign-off run for most of its time:

| | transistors | model |
|---|---|---|
| SFDR of V(OUTP) - V(OUTN), continuous, to 1 MHz | 65.20 dBc | 65.21 dBc |
| largest spur | bin 85 (harmonic 343), -65.20 dBc | bin 85, -65.21 dBc |
| settled-sample SFDR of the same wave | 64.23 dBc (bin 399) | 64.23 dBc (bin 399) |
| fundamental | 351.84 mV | 351.86 mV |
| transistors less model, largest | bin 255 (H5), -83.68 dBc | |
| cost | 555,849 transient iterations, 108,029 accepted and 22,995 rejected time points, 65.9 CPU minutes | |

Against the first cut (section Results): the same spur and the same SFDR within 0.01 dB; the
edges' charge (the difference spectrum's largest line) 1.8 dB lower. The fundamental is 1.6 %
smaller (351.84 against 357.53 mV): the first cut's ideal reference also sank its 100 MOhm's few
nA, and the replica's keep-alives take about 1 % of the reference units' current. The CPU minutes are
not comparable with the first cut's 51.6: the machine was shared. The first cut's folders were
kept aside as build/sfdr_transistor_cut1 on this machine (not committed).

## The record

One period of a coherent -1 dBFS tone: 1024 samples, 51 cycles, 99.6 kHz at 2 MS/s
(stim::tone_codes 1024 51 -1.0, codes 14 to 242). The stimulus (stim::sfdr_record) plays, after
the usual 2 us lead-in with RST_N low, the tone's last 16 codes (the pre-roll), the 1024 codes, and
the tone's first code once more: 1041 codes, 1047 clock periods, 523.5 us. benches/sfdr.frame is
the usual frame with three more keys: first 16, samples 1024, cycles 51. Code j reaches the switches
at the CLK fall lead + (j+1) period, so the record is the window from t0 = lead + 17 periods =
10.5 us to t1 = t0 + 1024 periods = 522.5 us.

- Start-up: the transient starts from the operating point with the latches' .ic at code 128 (as
  every whole-IP bench). The pre-roll's 8 us are about 8 time constants of VBP (about 1 us), and
  the record's first edge comes from the tone's own last code, as in a tone played forever.
- The record's boundary: the window holds exactly 1024 periods, and the codes before t0 and after
  t1 are the ones a tone played forever would have there, so the window is one period of a
  periodic wave and needs no taper. Whatever the start-up left is measured: wrap_mv is the largest
  difference between the record's first period and the period after t1 (the same code after the
  same code; only the CODE pins differ, which hold still after t1), as means over 32 bins of a
  period. A window that starts or ends at another phase of the clock gives the same magnitudes
  for a periodic wave; a window one period short does not (the tests hold both).
- Aliasing: the post never samples the wave. It takes the exact mean of the piecewise-linear wave
  over each of N = 2^15 uniform bins (15.6 ns, 32 a clock period, the first starting on a clock
  fall), FFTs the means (tcllib math::fourier) and divides bin k by the box's droop
  sin(pi k/N) / (pi k/N) (0.0035 dB at 1 MHz). Content at frequency (mN +- k)/T_rec folds into bin
  k only through the box's sidelobes, and the error in bin k is at most pi k/N (1/65 at 1 MHz) of
  the folding content's size; a glitch that comes at the same place in every clock period (they
  all come just after a clock fall, on a bin edge) keeps only the droop correction's 0.0035 dB
  error. The load's own pole (about 14 ns) and the hold's 1/f take the edges' content down by
  about 40 dB at 32 MHz before the box does. The check on the run itself is in the section
  Results: the same wave with 2^16 bins.

SFDR (tcl/spectrum.tcl): the fundamental, bin 51, over the largest other bin from 1 to 512 (1 MHz),
DC left out. The post also prints the spur's level, the lowest harmonic of the sampled tone that
folds into that bin, the fundamental's amplitude, wrap_mv, and the same SFDR of the wave read only
at the frame's judged instants (lead + (j+2) periods - 5 ns), which is what a settled-sample bench
such as the model bench sees.

## The deck

benches/sfdr_tr.sp is benches/tone.sp with the record's stimulus: the whole IP (decoder gate
netlist on the kit's cells, clock buffer, 20 latches, bias, the array), the loads behind 0 V
ammeters, the bench reference and the substrate estimate, the configuration's [spice] options
(gear, reltol 1e-3, trtol 20, chgtol 1e-15, KLU), one thread; it saves only v(outp) and v(outn)
(every time point, numdgt 10) and prints `rusage all`. signoff/cayda.toml simulates the array
extracted (the run's cells.spice says "extracted by Magic"); bias, latches, loads and clock wiring
are schematic, the decoder and clock buffer the kit's cell SPICE.

TMAX is 50 ns, as in the ramp and the tone. The post integrates the wave linearly between time
points, so TMAX could matter where the wave bends. The comparison (`make sfdr-study`: the same deck
over a 128-sample, 7-cycle record, 109.4 kHz, pre-roll 16, in a scratch configuration that includes
signoff/cayda.toml, TMAX set by `--at tmax=`; 2026-12-25, build/sfdr_transistor/study/, one
ngspice at a time):

| TMAX | sfdr_dbc (bin) | settled-sample sfdr_dbc | transient iterations | analysis CPU s |
|---|---|---|---|---|
| 50 ns | 57.737 (5) | 57.688 | 76,745 | 397 |
| 10 ns | 57.689 (5) | 57.688 | 89,333 | 492 |
| 2 ns | 57.626 (5) | 57.688 | 147,901 | 856 |

50 ns against 2 ns: 0.11 dB, under the 0.5 dB asked, for half the iterations. The settled-sample
figure does not move at all: TMAX acts only between the judged instants.

## Cost

545,652 transient iterations for 1047 clock periods, 521 a period (the ramp: about 460); the
brief's estimate was four ramps, about 480,000. 48.7 CPU minutes of analysis at a load average of
1 to 2; the bench's minutes are 180. The post reads the 5.8 MB wave and computes both spectra in
about 5 s.

## The model over the same record

benches/model_cont_tb.sv drives model/cayda_dac.sv through the same frame with the same 1041 codes
and writes V(OUTP) - V(OUTN) every nanosecond (half a nanosecond off the model's own 1 ns updates);
tcl/spectrum.tcl reads it with the same frame and bins. Its CLK falls at lead + n periods as the
transistor stimulus does (tests spectrum-5.1 to 5.3 hold the instants and the nominal model's
continuous fundamental: the codes' own amplitude less the hold's sinc and the load's pole, within
0.01 dB). The parameter file is the model bench's at tt without mismatch (`signoff sim
signoff/cayda.toml model --corner tt --samples 0 -j 1 --out build/sfdr_transistor/model`, about 3
minutes), so `make sfdr-model` reruns the model bench, the model and the record: the model's side
alone, for a changed model.

## What the comparison shows

- At tt without mismatch both SFDRs are the record's own quantization. The model with its nominal
  numbers (PARAMS "": an ideal 8-bit DAC into 12.5 kOhm || 1 pF) over the same record gives 65.21
  dBc in bin 85 too (build/sfdr_transistor/nominal, the same day). Bin 85 is no harmonic of the
  circuit (the lowest one that folds there is the 343rd): it is a spur of the codes. The five
  largest spurs are the same bins on both sides (85, 249, 131, 399, 393), within 0.05 dB.
- The charge that the edges put into the loads is there, 16 dB under that: the transistors less
  the model is largest at -81.7 dBc (bin 255, the 5th harmonic). Harmonics, transistors against
  model: H2 -88.5 against -131.5 dBc, H3 -81.6 against -95.7, H4 -94.8 against -129.8. Between
  spurs the transistors' spectrum lies at about -110 to -125 dBc, the model's at -125 to -140
  (doc/cayda_sfdr_transistor.png, doc/cayda_sfdr_model.png).
- Continuous against settled is the same on both sides: the hold's sinc lowers the fundamental
  by 0.04 dB (357.5 against 359.1 mV) and bin 399 by 2.3 dB, so the largest spur moves from
  bin 399 (settled, 64.23 dBc) to bin 85 (continuous, 65.20 dBc). That belongs to any held
  output, not to this circuit.
- So at tt without mismatch the model's settled-sample view is not optimistic against the
  continuous load voltage, and the model's dynamics (one pole a side, one delay) carry what sets
  the SFDR. With mismatch, static errors set the SFDR of the ramp's settled levels at 59 to 68
  dBc (the CAYDA design review, section Review of the built IP, V1); the dynamic terms found here
  are 14 dB or more under that. Not run with mismatch or at the other corners.

## Tests

`tclsh tests/spectrum.test` (39 tests, 9 s) and `tclsh tests/gen_stimulus.test` (10), from
the project's root; both pass (2026-12-25). The cases (tests/cases/spectrum/, 16 samples of a 3-cycle
tone, bins of 125 kHz, bin 8 = 1 MHz):

| test | case | known | post gives |
|---|---|---|---|
| 2.1 | the tone alone, uneven points about 10 ns apart | 300 mV, nothing else | 299.983 mV, SFDR 112 dB |
| 2.2, 2.3 | a spur in bin 8 (1 MHz) at -40 dBc; with 2^15 and with 64 bins (0.19 dB of droop between bins 3 and 8) | 40 dB | 40.003 and 40.003 |
| 2.4, 2.7 | a spur in bin 1 at -45 dBc (a vd column) | 45 dB, continuous and settled | 44.998, 45.000 |
| 2.5, 2.6 | a 1 ns triangle 2 ns after every clock fall, areas G (1 + cos(2 pi 5 j/16)): a spur of G/T in bin 5 | 50 dB; the judged instants see none | 49.998 (256 bins: 49.992); settled 99 dB |
| 2.10, 2.11 | the tone as a DAC staircase (0.2 ns edges) | 300 sin(3 pi/16)/(3 pi/16) = 282.950 mV continuous, 300 mV settled | 282.950; 64 bins 284.90 (images folding in, 0.06 dB) |
| 2.12 | staircase, tone, tone on 1 mV/us of drift | wrap_mv 0, the points' own, 8 mV | 1.5e-11, 0.020, 8.020 |
| 2.13 | -against the tone: spur, spur1, glitch | -40 dBc bin 8, -45 bin 1, -50 bin 5 | each, to 0.1 dB |
| 2.14 | -against spur's wave 0.9 times as large and 20 ns later | nothing after gain and delay | -130.7 dBc |
| 2.8, 2.9 | the csv; -cost | rows, counts | as written |
| 3.1 to 3.15 | no wave; a garbled value; a short row; NaN; time going back; no v(outn); a wave ending a period before t1; starting a period after t0; ending half a period after t1; an unreadable count; no run.log; a frame with no record; a record past its codes; bins not a power of two or fewer than the samples; -against itself or a missing wave | exit 1, one error line, no figure | each |
| 4.1 to 4.6 | exact bin means of a hand wave; 2^15 bins; harmonic folding; the product's frame (periodic at both ends); a wave ending exactly at t1; the judged instants | | |
| 5.1 to 5.3 | the nominal model over a 16-sample record through model_cont_tb | instants, switching at lead + (j+1) periods, fundamental | |

Mutations, each on a copy of the tree with one text replaced (a Python loop over copies in /tmp,
not a project file; the copy without a mutation passes every test):

| mutation (tcl/spectrum.tcl) | caught by |
|---|---|
| droop correction off | 2.3 |
| droop taken at bin k+1 | 2.3 |
| fundamental read from bin cycles+1 | 2.1 to 2.6, 2.8, 2.10, 2.11, 5.3 |
| spur search stops one bin short (misses 1 MHz) | 2.2, 2.3 (now post::sfdr_of, in tests/mutate.tcl) |
| spur search starts at bin 2 | 2.4, 2.7 (now post::sfdr_of, in tests/mutate.tcl) |
| record one period short | 2.1 to 2.14 (most), 3.7, 3.14, 5.3 |
| record starts one period early | 3.7, 3.14 (only by the error's text: a periodic wave's magnitudes do not see where the window starts) |
| bin mean from the left end of each piece | 2.3, 2.6, 2.12, 4.1 |
| bins as point values, not means | 2.3, 2.6, 2.10, 2.11, 4.1, 4.5 |
| last bin edge by adding widths | 4.5 and most of 2.x |
| amplitude's factor 2 dropped | 2.1, 2.3, 2.10, 2.11, 5.3 |
| spur level's sign | 2.2 |
| vd as v(outp) + v(outn) | 2.1, 2.2, 2.3, 2.8, 2.12 to 2.14 |
| NaN accepted | 3.4 |
| time order not checked | 3.5 |
| coverage check off | 3.7, 3.8 |
| counts not checked (-cost) | 2.9, 3.9 |
| judged instants without the guard; a period late | 4.6 |
| wrap_mv left at 0; first period against itself | 2.12 |
| wrap_mv's coverage check off | 3.14 |
| difference: the fundamental's phase on every bin; the delay the wrong way; no gain | 2.14 |
| difference: the fundamental's bin compared too | survived: an equivalent mutant (after alignment that bin's difference is exactly 0) |

| mutation (tcl/gen_stimulus.tcl, benches not regenerated) | caught by |
|---|---|
| pre-roll from the tone's head | stim-1.1, 1.8; spectrum-5.2, 5.3 |
| no closing code | stim-1.1, 1.8, 1.10; spectrum-5.1 to 5.3 |
| pre-roll one short; 52 cycles | stim-1.1, 1.8, 1.10 |
| first off by one in the frame | stim-1.1, 1.10 |
| 0 dBFS | stim-1.1, 1.8; spectrum-5.2 |
| sfdr left out of the files written | stim-1.1 |

| mutation (benches/model_cont_tb.sv) | caught by |
|---|---|
| CLK falling half a period off (falls at (n + 1/2) periods) | 5.2 |
| CODE a period late | 5.2 |
| vd as v_outp + v_outn; time written in ns | 5.1 to 5.3 |
| written from 0; written on the model's own 1 ns steps | 5.1 |

Three mutations survived the first version of the tests (the judged instants without the guard,
a period late, the last bin edge by adding widths); tests 4.5 and 4.6 were added for them, and
the post was changed with them: 4.1 found the bin means wrong for integer input (an integer
division; ngspice's numbers are never integers), 4.5 a last bin divided by the nominal width
rather than its own (1e-12 relative).

## Staying out of CI

`signoff help` (and its pages models, spec, project, checks, settings) does not say in words that
a [[bench]] no row names is left out of `signoff run`. Checked instead in the command's own source
(read, not changed): /opt/signoff/signoff/checks/spec.py, runs_of(), gathers the runs only from the
rows' figures, and the run's notes list the others as "not run, as no row uses them". No row of
signoff/cayda.limits.toml names sfdr_tr (its figures are flow.*, logic.*, model.*, ramp.*, step.*,
tone.*, zout.*), no [[fault]] names it, and the benches op, cell_y22 and latch stand the same way.
`signoff validate signoff/cayda.toml`: valid. `signoff run` was not run.

## Not done, and open

- Run once, at tt, without mismatch. The locked SFDR rows run five mismatch seeds at three
  corners; the continuous spectrum was not run with a seed or at ss_cold or ff_hot (about 50 CPU
  minutes each).
- The model side used model/cayda_dac.sv and tcl/model_bench.tcl as they stood in the working
  tree at 21:06 (the lead's changes in progress); `make sfdr-model` reruns it, and the record,
  after the model changes.
- benches/model_tb.sv at HEAD starts CLK high and falls it at (n + 1/2) periods, so its latches
  switch 250 ns after the transistors' and it judges 245 ns after the switch, not 495; the working
  tree already falls it at n periods. benches/model_cont_tb.sv falls it at n periods.
- The mutations above were run by a loop outside the project; tests/mutate.tcl (not mine) could
  take them into its table.
- `make sfdr-transistor` as one command (with its netlists step) was not run; its two steps were.
