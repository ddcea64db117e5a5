# Analog core: bias, unit source, steering cell, load

Blocks: xschem/cayda_src, cayda_steer, cayda_bias, cayda_load (.sch and .sym). Benches:
benches/op.sp (the headroom budget, the review's R1), benches/cell_y22.sp (one cell's Y22, the
review's R6), benches/rsub_est.spice (the substrate estimate). Build rules: mk/analog.mk.
Every figure here is from the schematic (xschem netlists, kit models, junction areas and estimated
wire loads), run by `signoff sim signoff/cayda.toml BENCH --corner C --schematic` unless it says
otherwise. Nothing here is extracted.

## Devices and sizes

| device | where | size | why |
|---|---|---|---|
| unit source M1 | cayda_src | pfet_01v8 W 0.5 L 12 um (6 um2), body = S | 125 nA at \|Vov\| 0.28 V, \|Vdsat\| 0.26 V (tt): strong inversion; sigma(I)/I 1.25 to 1.59 % (below) |
| switches MSP, MSN | cayda_steer | pfet_01v8_lvt W N x 0.42 L 0.35 um, body = S | least width per unit and least lvt length; gate at 0 V is deep triode: drop 1.5 to 2.4 mV at 2 uA (N = 16), limit 0.05 V |
| cascodes MCP, MCN | cayda_steer | pfet_01v8_lvt W N x 0.5 L 0.5 um, body = W (WOC) | moderate inversion, \|Vgs\| 0.52 / 0.67 / 0.32 V (tt / ss_cold / ff_hot), so VBO stays high; L above the least for gm ro |
| CWS, CWP, CWN | cayda_steer | N x 1 fF on S, 1 fF on each drain, to ground | estimated wire loads (S: ~10 um of metal a unit across the common-centroid quadrants; drain: ~10 um of metal1), until drawn |
| XR1..XR8 | cayda_bias | 8 separate cayda_src, gates VBP | the reference, 1 uA = IREF; separate so each draws its own mismatch and a fault can drop one |
| XRS | cayda_bias | cayda_steer N = 8, GP = VSS, GN = VDD, W = VDD | replica of a steering cell at the array's current density; diode at its drain (IREF = VBP) so the reference units copy the array units' \|Vds\| (0.513 V against 0.498 V at ss_cold) |
| RD | cayda_bias | res_generic_m1 W 0.5 L 5 um (~1 Ohm) | the diode strap, kept as a kit metal resistor so that IREF and VBP stay two pins |
| XB1..XB8 | cayda_bias | 8 separate cayda_src at VBP | a 1 uA copy of IREF for the VBO generator |
| MN1, MN2 | cayda_bias | nfet_01v8 W 1 L 4 um | 1:1 mirror sinking XB's 1 uA out of VBO; MN2 margin 0.28 V at ss_cold |
| MV | cayda_bias | pfet_01v8_lvt W 0.42 L 4 um, diode from VDD | VBO = VDD - \|Vgs(MV)\|: a long, narrow lvt device at large overdrive, so \|Vgs(MV)\| - \|Vgs(cascode)\| = the units' \|Vds\| |
| CWP, CWO | cayda_bias | 20 fF each on VBP, VBO | estimated wire load, ~200 um of metal2 to the array |
| R1 | cayda_load | res_high_po W 1.41 L 53.1 um (37.7 squares), b to VSS | 12.51 kOhm tt, 13.95 kOhm ss_cold, 11.10 kOhm ff_hot |
| C1 | cayda_load | cap_mim_m3_1 22.2 x 22.2 um | 1.00 pF tt (0.89 ff_hot, 1.13 ss_cold) |

Unit matching, how it was found: a private deck of 48 separate pfet_01v8 devices of the unit's size
and junctions at one gate voltage, `signoff sim ... --samples 4` at tt: sigma(I)/I over the 48,
per seed, 1.25 to 1.59 % for W 0.5 L 12 um; 1.95 to 2.48 % (3 seeds) for W 0.5 L 7.5 um. Model
(the kit's mismatch), schematic.

Headroom: the CAYDA design notes, section Headroom.

## Output admittance of one N = 16 cell (the review's R6), cell_y22 bench, 500 kHz, schematic

Run: `signoff sim signoff/cayda.toml cell_y22 --corner C --schematic`. Through the Rsub ESTIMATE.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| y22_re_ns | 1.271 | 1.781 | 0.863 |
| gds_ns (Re Y22 less the Rsub term) | 1.271 | 1.781 | 0.863 |
| y22_im_ff (Im Y22 / w) | 5.79 | 6.20 | 5.46 |
| cgd_ff (into the VBO source) | 0.238 | 0.224 | 0.270 |
| cjdb_ff (into the Rsub estimate) | 2.89 | 3.16 | 2.64 |
| rsub_kohm (the estimate, one cell) | 0.427 | 0.427 | 0.427 |
| rsub_term_ns | 3.5e-5 | 4.2e-5 | 2.9e-5 |
| d_sub (w Rsub Cjdb) | 3.9e-6 | 4.2e-6 | 3.5e-6 |
| iw_re_ns (Re of the well current, measured) | -0.0084 | -0.0083 | -0.0099 |
| cother_ff (Im Y22/w - Cgd - Cjdb) | 2.65 | 2.81 | 2.55 |

cother_ff is what no probe names: the 1 fF drain wire-load estimate (to ground) plus, by
estimate, the source node's capacitance seen through the cascode, about C(S) x gds/gm of the
cascode (the cascode's output admittance is 1/(gm ro Z(S)), and Z(S) falls with frequency). A
device print at tt shows the cascode's intrinsic cgd, cdd, csd all below 1e-18 F in saturation and
its drain junction capbd 2.72 fF, so this part is not a junction or an overlap. The sweep itself
(10 kHz to 100 MHz, 10 a decade) is written to cell_y22.dat in the run's folder: f, re, im of
i(vad), i(vavb), i(vaw) per volt.

## Substrate estimate (benches/rsub_est.spice)

The all-ground network of the reference "RFCMOS substrate current and Rsub network": three
branches (drain, channel, source regions) each from WOC to the VDD taps, 1.28 kOhm / NCELL each
(n-well 1.7 kOhm/sq, the kit's rnw; ~3 um to a 6 um tap stripe on each side of each cell); NCELL
= 20 by default (whole array: 21 Ohm), 1 in cell_y22 (427 Ohm). The well-to-substrate capacitance
is left out (its plate is VSS, not a pin). Every number in it is an estimate.

## Fault check (the review's R9)

The bias with XR8 removed (a private copy of the bias netlist, op bench, schematic): ifs_ua 36.77
tt, 36.68 ss_cold, 36.87 ff_hot (+14.2 %), over the 34.56 limit at every corner; margins stay.

## Open

- VBP settling: tau ~1.4 us is an estimate. The whole-IP benches print VBP's drift over their
  last period (the review's R7): 0.0002 to 0.0006 mV in the ramp's 5 samples at tt, at most
  0.0034 mV in the tone (2026-12-24, schematic), so VBP has settled within the 10 us lead-in.
- The output-cascode well WOC's capacitance to the substrate is not in rsub_est.
- cell_y22's Im Y22 holds 2.6 fF that is neither Cgd nor Cjdb; a fitter that checks
  Y22 = Gds + ... + jw(Cgd + Cjdb/(1+D^2)) with a real Gds will miss it unless it allows for it.
- Schematic only; no layout, no extraction.

Design failures met in this block: the CAYDA design notes, section Design failures.
