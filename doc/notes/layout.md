# The drawn array: cayda_array in Magic (helper LAYOUT)

Files: layout/cayda_array.tcl (the layout script), mk/layout.mk (`make layout`, `make layout-png`),
layout/cayda_array_png.py (doc/cayda_array.png), signoff/cayda_array.toml (the drawn array's
sign-off configuration, kind analog, with its planted fault), the [library] part of
signoff/cayda.toml (cayda_array the drawn leaf), benches/rsub_est.spice (revalued),
tests/faults/layout_unit_to_neighbour.patch, tests/layout.test.

`make layout` runs the script in Magic (sky130A's .magicrc) and writes build/layout/cayda_array.gds
and .mag (built, never committed); `make netlists`, and so `make` and `make test`, build it too.
The script reads spice/cayda_cc_table.txt through tcl/gen_array.tcl's own reader, the same table
and the same checks as the schematic assembly, and paints every layer itself: diffusion, poly
(Magic's pfet and pfetlvt types where poly crosses diffusion; Magic adds the implants, LVTN among
them, when it writes GDS), contacts, li, metal 1 to 3. No router, no generator cells, no schematic
writer: every track is a rectangle placed by a rule below. Any error, a bad table's included,
ends Magic with exit status 1 and leaves no GDS.

Figure: doc/cayda_array.png, the GDS of the committed script in the kit's KLayout colours
(`make layout-png`, run 2026-12-25), layout.

## Floorplan

The block is 273.5 x 70.3 um (signoff's figure cayda_array.area_um2 = 19,238 um2), x from -3.0 to
270.5, y from -47.2 to 23.1:

```
 y  23.1  VSS rail (m2) --------------------------------------------------------------+
    22.0  VDD rail (m1)                                                                |
          18 x 18 unit grid: 16 x 16 units of the table in a ring of dummies,          |
          column pitch 15.0 um (x 0 .. 270), row pitch 1.2 um (y 0 .. 20.9);           |
          VBP line (m3) through the gap between grid rows 8 and 9                      | VSS
    -1.1  VDD rail (m1)                                                                | spine
  -2.0 .. -24.8  channel: 20 source buses s0 .. s19 (m3), pitch 1.2                    | (m2)
 -33.2    20 switch pairs, each in its own n-well (S), bottom edges aligned            |
 -35.0    p-tap stripe (VSS)                                                           |
 -35.3 .. -40.6  WOC n-well: n-tap stripe along the top, 40 output cascodes           |
 -41.2    VBO bus (m1);  -42.7 p-tap stripe (VSS)                                     |
 -43.5    OUTP bus (m3);  -46.5 OUTN bus (m3);  -47.2 GP, GN pins (m2) --------------+
```

Unit source (cayda_src, pfet_01v8 W 0.5 L 12 um). Its 12 um channel runs along x, so that each
column of the grid shares one vertical poly band (the gate) crossed by 18 diffusion strips, and the
drain tracks run only down a column 21 um tall. In a column, from its left edge (um):

| x | what | why |
|---|---|---|
| 0 .. 0.41 | n-tap stripe, contacted along its length; li strap and the column's VDD rail (m1) on it | n-tap in every well; 0.41 = contact 0.17 + 0.12 each side (licon.7) |
| 0.68 .. 13.26 | diffusion strips, 0.5 tall, one a row | 0.27 from the n-tap (diff/tap.3) |
| 0.74 .. 0.91 | source contact, strapped in li to the n-tap stripe | source = body = VDD |
| 0.97 .. 12.97 | poly band: the gate, L = 12 | contacts 0.06 from it (licon.11: 0.055) |
| 13.03 .. 13.20 | drain contact; li over the band to a metal-1 contact at 12.70 .. 12.87 | |
| 7.5 .. 12.3 | drain tracks (m2), x = 12.3 - 0.4 k for the column's k-th cell (index order) | pitch 0.4: a 0.26 via pad beside a 0.14 track leaves 0.2 |
| -0.18 .. 13.44 | the column's n-well (VDD) | 0.18 round diffusion and tap (diff/tap.8, .10) |
| 13.57 .. 14.69 | p-tap stripe (VSS) in the 1.38 um gap between wells | 0.13 from each well (diff/tap.11); wells 1.38 apart (nwell.2a: 1.27) |

Rows: grid row g (0 at the top, farthest from the steering row) has its diffusion at
y = (17 - g) x 1.2 .. + 0.5; the 0.7 gap between rows holds a poly contact 0.265 from the diffusion
on each side (licon.9: 0.235). Table row r, column c is grid row r + 1, column c + 1 (the table's
row 0 is farthest from the steering row, as the table says). Every unit therefore has an n-tap
beside its source (0.27) and a p-tap beside its drain (0.31), and no diffusion is farther than
12.9 um from an n-tap (LU.3: 15).

Dummies (the ring: grid rows 0 and 17, columns 0 and 17; 68 units): the same strips, with source,
drain, gate and body on VDD. In the active columns the band covers grid rows 1 .. 16 only; each
dummy row has its own poly piece, 0.44 from the band, contacted to the VDD rail above or below the
array; the dummy columns' bands are contacted to the top rail. A dummy's drain goes in metal 1 to
the next column's VDD rail (a rail at x = 270 serves column 17). LVS drops them as shorted devices.

VBP: each active band has one poly contact in the gap between grid rows 8 and 9 (the array's
middle), stacked li - m1 - m2 - m3 at x = 1.5 .. 2.9 of the column, on one m3 line across the
array to the VBP pin. The bands carry no DC current, so one contact a band is enough.

Steering cells: cell i (N = 16 for 0 .. 14; 1, 2, 4, 8 for 15 .. 18; 1 for 19) lies at x = xs(i):

- switch pair MSP/MSN, pfet_01v8_lvt W = N x 0.42, L 0.35, one finger each: one strip
  CP | GP | S | GN | CN (x = xs -0.79 .. +0.79), gates vertical, N x 0.42 tall; its own n-well
  (xs +-0.97) with an n-tap stripe 0.27 above the strip, strapped in li to the S contact, so body =
  S; gate contacts below the strip, each on metal 1 and a via to its m2 line down to its pin; CP
  and CN leave in li to metal-1 lines at xs -+1.2 that go down to the cascodes' source bars.
- output cascodes MCP (xs - 1.9) and MCN (xs + 1.9), pfet_01v8_lvt W = N x 0.5, L 0.5: two fingers
  of W/2 round one shared drain for N >= 2 (half the drain junction of one finger), one finger for
  N = 1; the gate bar under the drain, contacted on the cell's outer side to the VBO bus; the
  sources joined by an li bar above the diffusion, where CP/CN land; the drain's li runs down across
  the gate bar to metal 1, via, and a metal-2 drop to its output bus (MCN's crosses OUTP).
- all cascodes in one WOC n-well along the row (262.9 x 5.25 um) with one n-tap stripe along its
  top, contacted over its whole length, 0.48 um above the tallest cascode.
- p-tap stripes (VSS) along the row under the switch pairs (between their wells and WOC, which
  are 1.95 apart) and under the cascodes, both tied to the VSS spine.

Positions xs(i): nominally 6.75 + 13.5 i (the array's width shared by 20), but a cell's source
drop must keep 0.65 um clear of every column's drain tracks (zones x = X + 12.3 - 0.4 (n - 1) - 0.65
.. X + 12.95 for a column at X with n tracks), and cells stay at least 7.5 um apart (the cascode
pair with its gate contacts spans +-3.4, poly spacing 0.21); a cell that falls in a zone moves to
its right edge. As drawn: 6.75 20.25 33.75 47.25 60.75 74.25 88.0 103.0 118.0 133.0 141.75 155.25
168.75 182.25 195.75 209.25 223.0 238.0 253.0 263.25 (tests/layout.test checks 20 cells, left to
right, 7.5 apart).

## Routing plan

| layer | runs | what |
|---|---|---|
| li | local | contacts; each column's VDD comb (the n-tap stripe and every source); drains to their metal-1 contact; p-tap stripes; the steering cells' straps (S to its n-tap, CP/CN out, source bars, drains across the gate bar, gate contacts) |
| m1 | vertical and short | a VDD rail on each column's n-tap stripe, joined by VDD rails along the array's top and bottom; each unit's drain stub, left over the band to its cell's track; dummy drains right to the next VDD rail; source drops from the buses down to the switch pairs' n-taps; CP/CN lines; the VBO bus; cascode drain pads; the WOC stub to its pin |
| m2 | vertical | drain tracks: one a cell a column, from the cell's topmost unit in that column down to its bus; the VSS rail along the top and the VSS spine down the left edge; GP/GN lines to the pins at the bottom edge; cascode drain drops to the output buses |
| m3 | horizontal | the VBP line; the 20 source buses s0 .. s19 (0.4 wide at a pitch of 1.2, unary cells' buses first, so their many tracks are short; each spans only its own tracks and drop); OUTP and OUTN (0.4 wide, 3.0 apart) |

Every metal-2 track of cell i ends on s_i's bus with a via; from there one stack (via2, a metal-2
pad, via1) takes the bus to cell i's metal-1 drop. A metal-1 drop crosses the other buses (m3) and
tracks (m2) on other layers; drops and tracks never share a layer where they meet, which is what
the placement zones above secure at the one metal-2 pad of each drop.

Ports, in the schematic's order (VDD VSS VBP VBO GP0..GP19 GN0..GN19 OUTP OUTN WOC), are labelled
on metal at the left edge (VDD m1, VSS m2, VBP m3, VBO m1, OUTP/OUTN m3, WOC m1) and at the bottom
edge (GP, GN m2, under each cell). The inner nets s0 .. s19 are labelled (not ports) on their
buses, so the extracted netlist keeps those names.

## Checks

Runs on 2026-12-25 on the committed script, from the clone's root:

| run | result |
|---|---|
| `signoff run signoff/cayda_array.toml --only drc,lvs,pex -v` | drc: no violation (the kit's KLayout deck sky130A_mr.drc with feol, beol and offgrid, and Magic's full rules); lvs: 336 devices and 47 ports match (256 units, 40 switches, 40 cascodes; the 68 dummies dropped); pex: 2,429 fF of wiring, no resistors (parasitics "c") |
| `signoff run signoff/cayda_array.toml --only faults -v` | the planted fault is caught by lvs (below) |
| `signoff extract signoff/cayda_array.toml` | build/extracted/cayda_array.spice: 440 devices (the dummies included), 919 capacitors |
| `tclsh tests/layout.test` | 9 of 9 pass: the five bad tables of tests/cases/array/ refused with their own message, exit 1, no GDS; the committed table drawn, 47 ports on metal in the schematic's order, s0 .. s19 on metal 3 and not ports, 20 cells 7.5 apart |
| `signoff sim signoff/cayda.toml zout --corner tt` | zdiff_mohm = 6.1212 with the array extracted (the zout bench of the whole IP; 5.25 on the schematic with estimated wires) |

Not run here: array_zout (its deck, benches/array_zout.sp, is another helper's; no stand-in was
needed for drc, lvs and pex), the whole-IP rows at other corners, antenna rules (signoff runs none)
and density (cayda_array is not a finished tile).

What LVS can and cannot see here: netgen merges parallel devices, so each cell's 16 (8, 4, 2, 1)
unit sources compare as one device of W = 16 x 0.5 um, and each two-finger cascode as one. A unit
moved from one cell to another changes two widths by 1/16 (6%, over the 1% of the match), which
LVS refuses; two units exchanged between two cells, one each way, keep every width and would pass.
That exchange moves the common centroid, not the netlist: the table's own test
(tests/gen_array.test) and the script's reading of that table are what guard it.

## Design failures met

- L1. First Magic DRC of the drawn array (the script's first draft, before the first commit,
  checked with Magic's full rules on the GDS read back): 3,824 errors, all of two rules: "Metal2
  overlap of Via1 < 0.03 um in one direction" (2,048 boxes, at every unit's via onto its track)
  and "Metal2 overlap of via2 < 0.045 um in one direction" (1,778 boxes, where tracks end on their
  buses). Cause: Magic draws a via as
  a 0.26 (0.28) square that carries its own metal, but the directional rule wants metal past a
  whole pair of the via's edges, and a 0.14 track covers only part of an edge. Fix: a metal-2 pad
  0.26 x 0.32 at every via1 on a track and 0.28 x 0.38 at every via2; the 320 errors left were the
  same rule at the cascode drains' via2 on their 0.14 drops, fixed the same way. Then zero in
  Magic's full rules and in the kit's KLayout deck.
- L2. First extraction (signoff extract): neighbouring source buses, 0.3 apart (the least m3
  spacing) and side by side over the array's width, coupled 36 fF (s0 to s1; s7 39.8 fF to s8 and
  33.7 to s6), and the output buses, 0.4 apart along the row, coupled 26.8 fF, which counts twice
  in |Zdiff|. Cause: both pairs run in parallel over 250 to 270 um. Fix: bus pitch 1.2 (0.8 apart),
  output buses 3.0 apart: s0 to s1 26.1 fF, OUTP to OUTN 8.3 fF; OUTP's whole wiring 61.1 -> 46.0
  fF, OUTN's 61.6 -> 49.8 fF. Cost: the block grew from 58.5 to 70.3 um tall (16,009 to 19,238
  um2).
- L3. A Tcl error in the script left Magic's exit status 0 (Magic prints "Error parsing" and goes
  on). Fix: the drawing runs under one catch that exits 1; the make rule also fails when no GDS was
  written (the script deletes the old one first).

## Extracted capacitances

build/extracted/cayda_array.spice (`signoff extract signoff/cayda_array.toml`, 2026-12-25),
capacitors summed by net (a capacitor between two named nets counts on both):

| net | extracted wiring | largest parts |
|---|---|---|
| OUTP | 45.99 fF | VSS 18.01, OUTN 8.30, VBO 7.79, WOC 3.53, each CP 0.32 |
| OUTN | 49.76 fF | VSS 24.95, OUTP 8.30, VBO 5.87, WOC 0.90 |
| VBP | 407.6 fF | VDD 285.9 (the bands' poly over field between rows), VSS 18.1, the s nodes 0.5 to 9 each |
| VBO | 67.5 fF | VSS 28.0, WOC 13.0, OUTP 7.8, OUTN 5.9 |
| WOC | 225.2 fF | VSS 181.0 (the well to the substrate: Magic's 0.12 fF/um2 over 1380 um2, and its edges) |

Devices on each output (from the extracted netlist's ad and pd): 38 cascode fingers of W = 128 um
in all, drain junctions 18.12 um2 and 140.4 um of perimeter, of which 128 um is gate edge (the
schematic gave ad = N x 0.5 x 0.29: 37.1 um2 and 268 um).

The S nodes against the first cut's estimates (the array notes, section Wire-load estimates in the
generated netlist: the generator's Cws and cayda_steer's CWS of N x 1 fF; both gone with D4),
wiring only; each S node also carries its units' drain junctions (16 x 0.145 um2) and its switch
well (about 2 fF to VSS, included above):

| S | N | estimate (Cws + CWS) | extracted | S | N | estimate | extracted |
|---|---|---|---|---|---|---|---|
| s0 | 16 | 136.1 | 71.2 | s10 | 16 | 118.0 | 99.7 |
| s1 | 16 | 139.0 | 80.7 | s11 | 16 | 130.0 | 103.5 |
| s2 | 16 | 131.0 | 82.0 | s12 | 16 | 132.0 | 107.8 |
| s3 | 16 | 133.0 | 87.2 | s13 | 16 | 126.0 | 111.3 |
| s4 | 16 | 139.0 | 88.9 | s14 | 16 | 111.8 | 88.8 |
| s5 | 16 | 127.8 | 83.6 | s15 | 1 | 12.4 | 21.0 |
| s6 | 16 | 135.0 | 95.5 | s16 | 2 | 21.4 | 28.7 |
| s7 | 16 | 125.0 | 92.0 | s17 | 4 | 43.8 | 55.8 |
| s8 | 16 | 148.0 | 111.0 | s18 | 8 | 80.0 | 76.6 |
| s9 | 16 | 122.0 | 96.7 | s19 | 1 | 12.8 | 21.6 |

(fF). The unary cells' S nodes are 12 to 48% below the estimate (the tracks run down 21 um
columns, not 160 um ones); the small binary cells' are above it, because every bus spans the array
from its leftmost track to its drop and the drops from the channel to the switches are 8 to 23 um
of metal 1. Half of a unary S node's wiring (35 to 67%; s7: 33.0 fF to s8 and 25.4 to s6 of its
92.0) is coupling to the two neighbouring buses, which run side by side with it over the array's
width.

## Hand check: output capacitance against zout

zout (whole IP, array extracted, tt) gives |Zdiff| = 6.121 MOhm at 500 kHz, so with
|Zdiff| ~ 2 / (w C) the capacitance of each side is C = 2 / (2 pi 500 kHz x 6.121 MOhm) = 104 fF.

By hand, per side: wiring 46.0 (OUTP) or 49.8 (OUTN) fF, in which the 8.3 fF between the outputs
counts twice for the differential impedance: 54.3 and 58.1 fF. Devices, with the kit's
pfet_01v8_lvt parameters at tt (tt.pm3: cjs 0.765 fF/um2, cjsws 0.0915 and cjswgs 0.239 fF/um,
cgdo 0.02 fF/um) at the 1.6 V from the outputs (0.20 V, held) to WOC (1.8 V): area 18.12 um2 x
0.765 x (1 + 1.6/0.659)^-0.336 = 9.2 fF; sidewall off the gate 12.4 um x 0.0915 x 0.74 = 0.8 fF;
gate edge 128 um x 0.239 x (1 + 1.6/1.434)^-0.927 = 15.3 fF; gate-drain overlap 128 um x 0.02 =
2.6 fF; 27.9 fF in all. Sum 82 to 86 fF against the 104 fF that zout implies: about 20% is not in
this hand sum (the cascodes' own channel charge, on and off, and what the conducting ones pass
through from their source nodes; not separated here). Both sides stay under the budget of 0.15 pF
extracted (wiring 46 and 50 fF; 104 fF with the devices, from zout), and the conductance is far
below w C (Re Y22 about 1.3 nS a unary cell, against w C = 330 nS).

## Substrate estimate, revalued

benches/rsub_est.spice keeps its form (three branches WOC to VDD, each divided by NCELL) and stays
an estimate, now from the drawn distances: one n-tap stripe along the top of the WOC well, 0.48
um above the N = 16 cascodes, whose source, channel and drain regions reach 4.0 um down (mean path
2.48 um); a cell's share of the well 262.9 / 20 = 13.1 um, a third of it a region:
1.7 kOhm/sq x 2.48 / 4.38 = 0.96 kOhm a branch (was 1.28), 0.32 kOhm for one cell (was 0.43). The
cell_y22 bench at tt now prints rsub_kohm = 0.32 (d_sub 2.9e-6); zout at tt did not move (6.1212).

## The planted layout fault

tests/faults/layout_unit_to_neighbour.patch (its first lines say it is a deliberate test bug)
wires the unit at table row 9, column 7, one of unary cell 0's, to cell 1's track, so its drain
lands on s1: 15 units on s0, 17 on s1. signoff/cayda_array.toml's [[fault]] applies it to a copy,
rebuilds with `make layout` and expects lvs to fail.

- `signoff run signoff/cayda_array.toml --only faults -v` (2026-12-25): caught by lvs: "Xu7/XM1 is
  pfet_01v8 W=8 L=12 in the schematic and W=8.5 L=12 in the layout; Xu14/XM1 is pfet_01v8 W=8
  L=12 in the schematic and W=7.5 L=12 in the layout".
- By hand on a copy (/tmp, the patch applied with patch -p1, `make layout`, `signoff run
  signoff/cayda_array.toml --only lvs`): lvs FAIL with the same two lines.
- The clean layout: lvs pass (336 devices, 47 ports), above.

## Open

- array_zout is not run here: its deck is another helper's.
- The whole-IP rows dnl, inl, settle and the rest, now on the extracted array, are the other
  helpers' and the lead's runs; only zout at tt was run here.
- signoff/pending still lists array_layout and fault_layout (not this helper's file): both are
  built now.
- Neighbouring S buses couple 25 to 36 fF (above): capacitance to a quiet node while one cell
  switches alone, but it passes part of that cell's S-node dip to its two neighbours as a glitch
  of no net charge. A shield line between buses would end it for more capacitance on every S node
  (and a taller channel); not done, and not measured by any bench here.
- The S buses span the array from the leftmost track to the drop; a steering row ordered by where
  each cell's units lie could shorten the small binary cells' buses, which are now above the first
  cut's estimate (s15, s19: 21 fF against 12).
