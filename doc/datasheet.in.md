# CAYDA datasheet

CAYDA is an 8-bit segmented current-steering DAC IP on SKY130 for the transmit baseband of a
low-power radio. 256 PMOS unit sources of 125 nA steer 32 uA full scale, differentially, into a
mixer input of 12.5 kOhm || 1 pF per side, at 2 MS/s, from 1.62 to 1.98 V over 0 to 85 C, from a
1 uA reference. Each steering cell puts an output cascode above its switch pair and is sized by its
full output admittance Y22.

Every figure below names the run that made it and is marked by its source (section Sources of the
figures). Nothing in this datasheet is measured on silicon.

## Pins

The pins of the whole IP, spice/cayda_top.spice (subcircuit cayda_top), in its port order.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V: bias, array, latch drivers, decoder, clock gate |
| VSS | ground | 0 V; the p-substrate taps of the array |
| CLK | input | 2 MS/s sample clock, 500 ns period, CMOS levels. Its rise takes the code into the decoder's register, its fall switches the array |
| RST_N | input | active-low asynchronous reset: the decoder's register goes to mid-scale, code 128 (zero differential current) |
| PD | input | power-down, high = down, asynchronous, CMOS in the VDD domain: every unit source off at its gate, the register and latch drivers hold their state with their clock gated off (section Modes) |
| TWOS | input | static format select: low, CODE is offset binary (0 .. 255, mid-scale 128); high, two's complement (-128 .. 127, 0x7F full scale, 0x80 zero scale), CODE7 inverted before the decode |
| CODE0 .. CODE7 | input | the sample, CODE7 the MSB, in the format TWOS selects; it changes at a CLK fall (section Frame and latency) |
| IREF | input (current) | the 1 uA reference, sunk out of the pin by the user's reference; the pin sits at 0.37 to 0.86 V (section The reference pin) |
| OUTP | output (current) | I(OUTP) = k x 125 nA for code k, into the next stage |
| OUTN | output (current) | I(OUTN) = (256 - k) x 125 nA; I(OUTP) + I(OUTN) = I_FS = 32 uA at every code |
| WOC | bias | the output cascodes' own n-well; a chip ties it to VDD in metal (the benches tie it to VDD through the substrate estimate) |

## Block diagram

```
                 CODE[7:0] (changes at CLK fall)   TWOS     RST_N
                     |                               |        |
CLK --+--> sky130_fd_sc_hd__dlclkp_4 --CLKB--+-------|--------|-----------------+
      |     GATE = not PD (kit inv_1)        |       |        |                 |
      |                      cayda_decoder (rtl/cayda_decoder.sv, Yosys): CODE7 |
      |                      xor TWOS, 15 thermometer lines + 4 LSBs, one       |
      |                      19-bit register at CLK rise, reset to code 128     |
      |                                      | D[18:0]                          |
      |                                      v                                  v
      |                      20 x cayda_latch (D19 tied low): master-slave, switch at CLK fall,
      |                      GP/GN cross low, so both switches conduct at the crossing
      |                                      | GP[19:0], GN[19:0]
IREF --> cayda_bias --VBP, VBO, VBK--> cayda_array: 256 x cayda_src (pfet_01v8, W 0.5 L 12 um)
PD ----> (8-unit reference under      -> 20 x cayda_steer (lvt switch pair, lvt output cascode,
          a replica cell; PD: VBP,        keep-alives, cascode n-well on WOC) -> OUTP, OUTN
          VBK to VDD, VBO to VSS)                |
                                    OUTP, OUTN --> mixer input (benches: cayda_load,
                                                  res_high_po 12.5 kOhm || cap_mim_m3_1 1 pF)
```
The four MSBs steer 15 unary cells of 16 units; the four LSBs steer binary cells of 8, 4, 2 and 1
units; one more unit always flows to OUTN. The array (cayda_array) is drawn in Magic
(layout/cayda_array.tcl), common-centroid, with dummies and substrate taps beside every cell; the
bias, latches and loads are xschem schematics, the clock gate the kit's sky130_fd_sc_hd__dlclkp_4
behind a kit inverter, and the decoder a sky130_fd_sc_hd gate netlist synthesised by Yosys.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.62 to 1.98 V (typical 1.8 V) |
| temperature | 0 to 85 C (typical 27 C) |
| sample rate | 2 MS/s (CLK period 500 ns) |
| reference | IREF = 1 uA; one unit = IREF / 8 = 125 nA |
| full scale | I_FS = I(OUTP) + I(OUTN) = 32 uA, untrimmed |
| one LSB | one code step: 125 nA in I(OUTP) or I(OUTN) alone, 250 nA in I(OUTP) - I(OUTN) |
| load, per side | 12.5 kOhm (res_high_po) to VSS in parallel with 1 pF (cap_mim_m3_1): the mixer input; each output at most 0.5 V (budget at ss_cold with I_FS + 8%) |

The corners at which every figure is simulated (the specification's locked limits):

@CORNERS@

## The reference pin

IREF is the bias's own diode node, VBP: the user's reference sinks 1 uA out of it at whatever
voltage the bias sets there. Every bench sinks it through a 1:1 mirror of two kit nfet_01v8 (W 8
L 8 um) fed by an ideal 1 uA, with 50 fF of estimated wire on the pin, so every figure in this
datasheet carries a real reference's compliance.

| corner | IREF pin voltage | the bench mirror's output margin, Vds - Vdsat | current it sinks there |
|---|---|---|---|
| tt | 0.588 V | 0.494 V | 0.999 uA |
| ss_cold | 0.367 V | 0.281 V | 0.985 uA |
| ff_hot | 0.856 V | 0.745 V | 1.012 uA |

Run: `signoff sim signoff/cayda.toml op --corner C --schematic --out build/i12/op5_C` for C = tt,
ss_cold, ff_hot (2026-12-26, the design of commit cabdf93; schematic, no mismatch, code 255).

A user's reference must sink 1 uA with its output anywhere from 0.30 to 0.95 V: the pin's 0.37 to
0.86 V over the corners, with about 0.07 V to spare below and 0.09 V above. A single NMOS mirror
output with Vdsat up to about 0.2 V fits; a cascoded sink, with two saturation voltages in series,
does not fit under 0.37 V. I_FS is 32 times IREF, so whatever the reference's current does over
that range adds to I_FS's error: the bench mirror's output conductance, about 5 % per volt, gives
-1.5 % at ss_cold and +1.3 % at ff_hot.

## Frame and latency

CODE changes at CLK fall n - 1; the decoder's register takes it at the next CLK rise, half a
period (250 ns) later; the latch drivers switch the array at CLK fall n, half a period after that;
the output is judged just before CLK fall n + 1. The latency from the CLK fall at which a code is
presented to the edge that switches the array is one period (500 ns), and the output then has one
period to settle before it is judged. CODE is held for half a period on each side of the register's
edge, and the latches take the register's output half a period after it changes, so there is no
race at either edge. At the switching edge GP and GN of each cell cross low, so both switches of a
cell conduct at the crossing and the cell's source node is never left open.

## Modes

| mode | PD | TWOS | IREF (the system's) | CLK | what the IP does |
|---|---|---|---|---|---|
| active, offset binary | 0 | 0 | 1 uA | 2 MS/s | the specification: CODE 0 .. 255, mid-scale 128 |
| active, two's complement | 0 | 1 | 1 uA | 2 MS/s | CODE -128 .. 127: 0x80 zero scale, 0x00 mid-scale, 0x7F full scale; CODE7 inverted before the decode, no analog block changes |
| power-down | 1 | either | off (0 A), or left on | running or stopped | VBP and VBK pulled to VDD in the bias, so every unit source and keep-alive is off at its gate, and VBO taken to VSS with its diode opened, so the cascodes conduct and the wake starts at once; the outputs fall to 0 V through the loads' pole; the clock to the register and latch drivers gated off by the kit clock gate (sky130_fd_sc_hd__dlclkp_4, GATE = not PD), so they hold the code and draw no clock power |

PD is asynchronous: the clock gate's latch opens only while CLK is low, so a PD edge at any time
lets a whole clock pulse through or none. After PD falls the first output is the held code. RST_N
in power-down resets the register at once; the latch drivers keep the held code until a clock fall
passes the gate, and after the wake the register takes CODE at the first rise unless RST_N is
still low. The wake is the bias's own: VBP is charged down from VDD by the 1 uA reference through
the unit gates (about 4 us before any unit conducts), then settles without overshoot; the
reference must be back when PD falls. With the reference left on in power-down its 1 uA flows
from VDD through the pull-up. Entering power-down, the charge of the cells' source nodes flows
through the cascodes into the outputs: at code 255 OUTP rises to 0.62 / 0.57 / 0.66 V (tt /
ss_cold / ff_hot) for about 40 ns before it falls to 0 V, over the 0.5 V of the mixer input's
headroom for that time (the same runs).

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| I(VDD) in power-down, the reference off, CLK running (pd.pd_ua) | 0.0159 uA | 0.0136 uA | 0.0975 uA | <= 0.5 uA (the project's row pd_ua) | extracted |
| wake to within 0.5 LSB of full scale, no overshoot (pd.wake_us) | 12.85 us | 12.41 us | 13.02 us | <= 25 us (the project's row wake_us) | extracted |
| I(VDD) in power-down, the reference left on (pd.pd_iref_on_ua) | 1.109 uA | 1.225 uA | 1.183 uA | printed | extracted |
| gated clock's largest voltage with PD high, CLK running (latch.pd_gclk_v) | 0.4 mV | 0.2 mV | 0.7 mV | no pulse | schematic |
| clock gate and inverter, PD high, CLK running (latch.pd_clk_uw) | 0.061 uW | 0.040 uW | 0.129 uW | printed | schematic |

Runs: the pd bench in CI on a clean clone of e84a4d2, 2026-12-26 (build/signoff/cayda/spec/pd/C of
that clone; no mismatch); the latch bench `signoff sim signoff/cayda.toml latch --corner C --schematic
--out build/i13/latch2_C`, 2026-12-26, the design of commit e84a4d2. The pd bench runs at code 255
in two's complement (CODE 0x7F, TWOS high), so the gate netlist's TWOS path is simulated there;
every other bench runs offset binary. The plot of a power-down cycle is under Plots.

## Sources of the figures

Each figure is marked by what was simulated to make it:

- **extracted**: the whole IP on transistors in ngspice with the drawn array (cayda_array)
  extracted by Magic, capacitance only, and every other block schematic (bias, latch drivers,
  clock gate, the decoder's gate netlist on the kit's cell SPICE, loads). For array_zout: the
  drawn array alone, extracted, with the bias and load schematic. The substrate resistance on WOC
  is an estimate from tap spacing (extraction gives capacitance only).
- **schematic**: the xschem and SPICE netlists with the kit's models, junction areas and estimated
  wire loads, the array included.
- **model**: the real-number SystemVerilog model (model/cayda_dac.sv) in Icarus, with parameters
  from block simulations at the same corner and mismatch sample (the extracted array with the
  bias, each cell's fitted Y22, the array, bias and loads stepped). model.error_lsb compares the
  model with the whole IP on transistors (extracted) over codes 0, 4, ..., 252.
- **RTL**: the decoder's SystemVerilog RTL and the model in Icarus.
- **flow (routed)**: the decoder through the kit's stock OpenROAD flow on sky130hd, routed, read
  from the flow's own reports (timed at the kit's slow and fast Liberty with a 5% derate).

Mismatch: rows with samples run fixed-seed mismatch samples at each corner.
"CORNER sN" below is mismatch sample N at that corner; a corner alone is the run without mismatch.

## Specification and figures

Every row of the specification, its limit, and the least, typical and greatest figure over the
corners and samples the run gave, each with where it was found. Typical is the tt figure of the
run without mismatch, or the median of the tt samples where the row has samples; the cell says
which. "over" is where the row is judged (the specification's corners and samples), with any place
the run did not measure; "source" is the mark (section Sources of the figures); "run" names the run
in the list under the table. The figures are printed as the run wrote them; this table does not
judge them (the sign-off command does). A stretch row is printed and gates nothing.

@SPECIFICATION@

What each row measures (the specification's locked rows):

@ROWS@

## Recorded runs beyond the sign-off

Runs outside CI, each with its command and date; none is judged by the sign-off. Folders are
relative to the project.

### Continuous-time spectrum, transistors against the model

The model's SFDR is read at settled samples, so it cannot see the charge each switching edge puts
into the loads. `make sfdr-transistor` simulates the whole IP over a coherent -1 dBFS tone of 1024
samples, 51 cycles (99.6 kHz), at tt with no mismatch on one thread, and takes the spectrum of the
continuous V(OUTP) - V(OUTN) to 1 MHz (tcl/spectrum.tcl: exact means over 2^15 bins, droop
corrected); the model runs over the same record. The transistor run is `signoff sim
signoff/cayda.toml sfdr_tr --corner tt --samples 0 -j 1 --out build/sfdr_transistor/tr`, the
model's parameters `signoff sim signoff/cayda.toml model --corner tt --samples 0 --out
build/sfdr_transistor/model`, then benches/model_cont_tb.sv; record
build/sfdr_transistor/sfdr_record.txt. Both cuts, the array extracted (first cut: the run of
2026-12-25, 23:08 to 00:03, at commit 8b7d65f, clock a PWL; second cut: 2026-12-26, 03:26 to
04:32, the design of commit cabdf93, beside another sign-off run for most of its time):

| | first cut, transistors | first cut, model | second cut, transistors | second cut, model |
|---|---|---|---|---|
| SFDR, continuous, to 1 MHz | 65.19 dBc | 65.21 dBc | 65.20 dBc | 65.21 dBc |
| largest spur | bin 85 (166 kHz) | bin 85 | bin 85 (166 kHz) | bin 85 |
| the same wave at the judged instants | 64.23 dBc (bin 399) | 64.23 dBc (bin 399) | 64.23 dBc (bin 399) | 64.23 dBc (bin 399) |
| transistors less model, largest | -81.9 dBc (H5) | | -83.7 dBc (H5) | |
| cost | 553,373 transient iterations, 51.6 CPU minutes | about 3 minutes | 555,849 transient iterations, 65.9 CPU minutes (shared machine) | about 3 minutes |

Both cuts are set by the tone's own 8-bit quantisation. The transistors' spectrum less the model's
(gain and delay matched) is largest at the 5th harmonic: the edges' charge, -81.9 dBc in the first
cut and -83.7 dBc in the second, about 18 dB under the largest spur. One run a cut, tt, no
mismatch; no other corner or seed was run. (An earlier first-cut run with the PULSE clock, before
I14 of the design notes, gave 65.20 dBc, the same spur.) The plots are the second cut's.

![continuous spectrum, transistors](cayda_sfdr_transistor.png)

![continuous spectrum, model](cayda_sfdr_model.png)

### Static SFDR over 30 mismatch samples (model)

The sfdr row runs five seeds a corner. On the steering cell's first cut (the design of 19e0d7f),
`signoff sim signoff/cayda.toml model --corner tt --samples 30` (2026-12-25; model, parameters
from the extracted array at each seed) gave 60.00 to 67.40 dBc, median 65.31; 3 of 30 below 62
dBc, 9 below 64, none below the stretch's 58. It has not been run on the current design.

### Corner crossings

`make crossings` on the steering cell's first cut (the design of 19e0d7f; 2026-12-25): each
block's shortest bench once at six crossings (ss 0 C 1.98 V and ff 85 C 1.62 V, res and cap at
their corner's end; ss 0 C 1.62 V with res and cap low; ff 85 C 1.98 V with res and cap high; sf
and fs at 1.8 V, 27 C), no mismatch. Every row and budget held. Worse than at any of that cut's
sign-off corners: settle 129.1 ns (ff, 85 C, 1.98 V, res and cap high; extracted), the output at
code 255 0.476 V (the same crossing; schematic; 0.514 V if I_FS were also 8 % high, over the
0.50 V budget) and the output cascode's margin 0.582 V (ff, 85 C, 1.62 V; schematic). zout at
least 5.93 MOhm, I_FS 32.14 to 32.30 uA. The crossings have not been run on the current design.

### Model against transistors

From CI (the run named R1 above: its build/signoff/cayda/spec/model and spec/ramp folders; `make
draw-check`). The model's per-cell currents are the transistors' own mismatch draw at each seed:
every cell within 0.0019 LSB of its step in the ramp's settled levels (sample 1 at each corner),
and the model's SFDR within 0.11 dB of the ramp's levels played the same tone at all 15 seeds
(sfdr_static_dbc; extracted). The sfdr row in the table above is therefore the transistors' static
SFDR at those seeds to within 0.11 dB. Each side of the model moves with its own pole from the
cells' conductance and capacitance; in every model run of R1 the bench held
the model's own impedance at 500 kHz and code 128 within 10 % of the array's in its own block
simulation. The model's error against the transistors over 64 codes is the model_match row in the
table above, and the IP's impedance on transistors the zout row.

## Plots

### The drawn array

![cayda_array, drawn](cayda_array.png)

The drawn array, from the GDS that layout/cayda_array.tcl draws (`make layout-png`, by
layout/cayda_array_png.py): 273.5 x 70.3 um, the 16 x 16 unit sources in a ring of dummies above
the row of 20 steering cells. Layout, not a simulation.

@PLOTS@
