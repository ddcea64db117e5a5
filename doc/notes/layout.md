# The drawn array: cayda_array in Magic (helper LAYOUT)

Files: layout/cayda_array.tcl (the layout script), mk/layout.mk (`make layout`, `make layout-png`),
layout/cayda_array_png.py (doc/cayda_array.png), signoff/cayda_array.toml (the drawn array's
sign-off configuration, kind analog, with its planted fault), the [library] part of
signoff/cayda.toml (cayda_array the drawn leaf), benches/rsub_est.spice (revalued),
tests/faults/layout_unit_to_neighbour.patch, tests/layout.test. The steering cell's second cut (the
keep-alives, VBK, the strapped taps) is in the section The steering cell's second cut, below.

`make layout` runs the script in Magic (sky130A's .magicrc) and writes build/layout/cayda_array.gds
and .mag (built, never committed); `make netlists`, and so `make` and `make test`, build it too.
The script reads spice/cayda_cc_table.txt through tcl/gen_array.tcl's own reader, the same table
and the same checks as the schematic assembly, and the cascode's width and length and the
keep-alive's length (wc, lc, lk) from the template line of xschem/cayda_steer.sym, the one place
the schematic takes them from too (the Makefile's layout rule depends on that file); it paints
every layer itself: diffusion, poly
(Magic's pfet and pfetlvt types where poly crosses diffusion; Magic adds the implants, LVTN among
them, when it writes GDS), contacts, li, metal 1 to 3. No router, no generator cells, no schematic
writer: every track is a rectangle placed by a rule below. Any error, a bad table's included,
ends Magic with exit status 1 and leaves no GDS.

Figure: doc/cayda_array.png, the GDS of the committed script in the kit's KLayout colours
(`make layout-png`, run 2026-12-26 at wc 0.8, lc 1.4, lk 2), layout.

## Floorplan

The steering row's height and the cells' spacing follow wc, lc and lk. At the template's values when
drawn (wc 0.8, lc 1.4, lk 2) the block is 283.85 x 73.51 um (signoff's figure cayda_array.area_um2
= 20,877 um2), x from -3.0 to 280.85, y from -50.41 to 23.1 (at wc = lc = 0.5 it would be 273.5 x
71.1; the first cut was 273.5 x 70.3, 19,238 um2):

```
 y  23.1  VSS rail (m2) --------------------------------------------------------------+
    22.0  VDD rail (m1)                                                                |
          18 x 18 unit grid: 16 x 16 units of the table in a ring of dummies,          |
          column pitch 15.0 um (x 0 .. 270), row pitch 1.2 um (y 0 .. 20.9);           |
          VBP line (m3) through the gap between grid rows 8 and 9                      | VSS
    -1.1  VDD rail (m1)                                                                | spine
  -2.0 .. -24.8  channel: 20 source buses s0 .. s19 (m3), pitch 1.2                    | (m2)
 -33.2    20 switch pairs, each in its own n-well (S), bottom edges aligned            |
 -35.0    p-tap stripe (VSS), strapped                                                 |
 -35.3 .. -43.8  WOC n-well: n-tap stripe along the top (-35.7), strapped to WOC;      |
          VBK line (m1) -36.15, VDD line (m1) -36.59; 40 output cascodes and 40        |
          keep-alives from -43.61 (the N = 16 cascodes 6.4 tall, 8 wc)                 |
 -44.4    VBO bus (m1);  -45.9 p-tap stripe (VSS), strapped                           |
 -46.7    OUTP bus (m3);  -49.7 OUTN bus (m3);  -50.4 GP, GN pins (m2) --------------+
```

Down from the switch pairs' diffusion (y0 = -33.2) the row's offsets are fixed to the p-tap
(y0 - 1.795), WOC's tap (y0 - 2.515), VBK (y0 - 2.95) and VDD (y0 - 3.39); the devices stand below
y0 - 3.64, as tall as the taller of the N = 16 cascode with its source bar (8 wc + 0.37) and a
keep-alive (0.79 + lk); everything under them hangs from their bottom edge YC0 as in the first cut.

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
| 13.57 .. 14.69 | p-tap stripe (VSS) in the 1.38 um gap between wells, contacted along its length; a metal-1 strap (x 13.93 .. 14.33) with mcon along it from the bottom VDD rail to the top one (y -0.46 .. 21.36), and a metal-2 jumper over the top rail to the VSS rail | 0.13 from each well (diff/tap.11); wells 1.38 apart (nwell.2a: 1.27) |

Rows: grid row g (0 at the top, farthest from the steering row) has its diffusion at
y = (17 - g) x 1.2 .. + 0.5; the 0.7 gap between rows holds a poly contact 0.265 from the diffusion
on each side (licon.9: 0.235). Table row r, column c is grid row r + 1, column c + 1 (the table's
row 0 is farthest from the steering row, as the table says). Every unit therefore has an n-tap
beside its source (0.27) and a p-tap beside its drain (0.31), and no diffusion is farther than
12.9 um from an n-tap (LU.3: 15).

Dummies (the ring: grid rows 0 and 17, columns 0 and 17; 68 units): the same strips, with source,
drain, gate and body on VDD. In the active columns the band covers grid rows 1 .. 16 only; each
dummy row has its own poly piece, 0.44 from the band, contacted to the VDD rail above or below the
array; the dummy columns' bands are contacted to the top rail. A dummy's drain goes back in metal 1
over the band to its own column's VDD rail, so that no metal 1 crosses the p-tap stripes (the first
cut took it right to the next column's rail, across the stripe, with a rail at x = 270 for column
17). LVS drops them as shorted devices.

VBP: each active band has one poly contact in the gap between grid rows 8 and 9 (the array's
middle), stacked li - m1 - m2 - m3 at x = 1.5 .. 2.9 of the column, on one m3 line across the
array to the VBP pin. The bands carry no DC current, so one contact a band is enough.

Steering cells: cell i (N = 16 for 0 .. 14; 1, 2, 4, 8 for 15 .. 18; 1 for 19) lies at x = xs(i):

- switch pair MSP/MSN, pfet_01v8_lvt W = N x 0.42, L 0.35, one finger each: one strip
  CP | GP | S | GN | CN (x = xs -0.79 .. +0.79), gates vertical, N x 0.42 tall; its own n-well
  (xs +-0.97) with an n-tap stripe 0.27 above the strip, strapped in li to the S contact, so body =
  S; gate contacts below the strip, each on metal 1 and a via to its m2 line down to its pin; CP
  and CN leave in li along the strip's foot to xs -+1.155 and go down in li alone to the cascodes'
  inner sources.
- output cascodes MCP (xs - 1.44 - lc) and MCN (xs + 1.44 + lc), pfet_01v8_lvt W = N x wc, L = lc:
  two fingers of W/2 round one shared drain where a finger stays at least 0.42 wide (the kit's
  least lvt width), else one; the gate bar under the drain, contacted on the cell's outer side to
  the VBO bus; the inner source's li column is where CP/CN arrive (x = xs -+ (1.07 .. 1.24)
  whatever lc), the outer source joins it by an li bar above the diffusion; the drain's li runs down
  across the gate bar to metal 1, via, and a metal-2 drop to its output bus (MCN's crosses OUTP).
- keep-alives MKP and MKN between the cascodes (the section The steering cell's second cut).
- all cascodes and keep-alives in one WOC n-well along the row, with one n-tap stripe along its
  top, contacted and strapped in metal 1 over its whole length.
- p-tap stripes (VSS) along the row under the switch pairs (between their wells and WOC, which
  are 1.95 apart) and under the cascodes, both contacted and strapped along their length and tied
  to the VSS spine.

Positions xs(i): nominally 6.75 + 13.5 i (the array's width shared by 20), but a cell's source
drop must keep 0.65 um clear of every column's drain tracks (zones x = X + 12.3 - 0.4 (n - 1) - 0.65
.. X + 12.95 for a column at X with n tracks), and cells stay at least 5.6 + 4 lc apart (the
cascode pair with its gate contacts spans +-(2.41 + 2 lc), poly spacing 0.21, 0.56 to spare); a
cell that falls in a zone moves to its right edge. As drawn at lc 1.4 (11.2 apart): 6.75 20.25
33.75 47.25 60.75 74.25 88.0 103.0 118.0 133.0 148.0 163.0 178.0 193.0 208.0 223.0 238.0 253.0
264.2 275.4; at lc 0.5 (7.6 apart) the first cut's 6.75 .. 133.0 141.75 155.25 168.75 182.25
195.75 209.25 223.0 238.0 253.0 263.25 (tests/layout.test checks 20 cells, left to right, 5.6 +
4 lc apart at the template's lc).

## Routing plan

| layer | runs | what |
|---|---|---|
| li | local | contacts; each column's VDD comb (the n-tap stripe and every source); drains to their metal-1 contact; p-tap stripes; the steering cells' straps (S to its n-tap, CP/CN from switch to cascode, source bars, drains across the gate bar, gate contacts, the keep-alives' sources up to VDD and gate up to VBK) |
| m1 | vertical and short; the row's lines | a VDD rail on each column's n-tap stripe, joined by VDD rails along the array's top and bottom; each unit's drain stub, left over the band to its cell's track; dummy drains left to their own column's VDD rail; the column p-tap straps; source drops from the buses down to the switch pairs' n-taps; along the row the p-tap straps, WOC's strap, VBK, VDD, the VBO bus; cascode drain pads |
| m2 | vertical | drain tracks: one a cell a column, from the cell's topmost unit in that column down to its bus; the VSS rail along the top and the VSS spine down the left edge; the column p-tap straps' jumpers to the VSS rail; GP/GN lines to the pins at the bottom edge; cascode drain drops to the output buses; the row's VDD line up the left edge (x 0.17 .. 0.43) to the array's bottom VDD rail |
| m3 | horizontal | the VBP line; the 20 source buses s0 .. s19 (0.4 wide at a pitch of 1.2, unary cells' buses first, so their many tracks are short; each spans only its own tracks and drop); OUTP and OUTN (0.4 wide, 3.0 apart) |

Every metal-2 track of cell i ends on s_i's bus with a via; from there one stack (via2, a metal-2
pad, via1) takes the bus to cell i's metal-1 drop. A metal-1 drop crosses the other buses (m3) and
tracks (m2) on other layers; drops and tracks never share a layer where they meet, which is what
the placement zones above secure at the one metal-2 pad of each drop.

Ports, in the schematic's order (VDD VSS VBP VBO VBK GP0..GP19 GN0..GN19 OUTP OUTN WOC, 48), are
labelled on metal at the left edge (VDD m1, VSS m2, VBP m3, VBO m1, VBK m1, OUTP/OUTN m3, WOC m1 on
its strap) and at the bottom edge (GP, GN m2, under each cell). The inner nets s0 .. s19 are labelled (not ports) on their
buses, so the extracted netlist keeps those names.

## Checks

First cut (the checks of the second cut are in The steering cell's second cut). Runs on 2026-12-25
on the script then committed, from the clone's root:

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

## Extracted capacitances (first cut)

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

## Hand check: output capacitance against zout (first cut)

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

## Substrate estimate, revalued (first cut)

Superseded by the second cut's (below), which adds the tap's contacts and strap. The first cut's
comment said the WOC tap was contacted along its length: its licons were, but the stripe's li
reached metal through one mcon at its left end. benches/rsub_est.spice kept its form (three branches WOC to VDD, each divided by NCELL) and stays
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
- Second cut: the patch no longer applied (its context held the dummy drain's old line) and was
  made again against the new script (same change, line offsets and that context line only).
  Caught by lvs in the whole run of 2026-12-26 (The steering cell's second cut, Checks) with the
  same two lines.

## The steering cell's second cut

cayda_steer now has the keep-alives MKP (drain CP) and MKN (drain CN), pfet_01v8 W 0.42, L = lk,
gate VBK, source VDD, body W (WOC), and its cascodes are W = N x wc, L = lc; the array gains the
pin VBK after VBO (48 ports). The script takes wc, lc and lk from the template line of
xschem/cayda_steer.sym (`template="name=x1 N=16 wc=0.8 lc=1.4 lk=2"` when drawn), refuses a template
without a positive wc, lc or lk, or one off the 0.005 um grid (exit 1, no GDS), and warns on its
summary line when a cascode finger is under 0.42 um or lc under 0.35 um. `make layout` redraws when
the symbol changes.

### Drawing

- Keep-alives: two vertical strips between the cascodes, x = xs -+ (0.32 .. 0.74) (0.42 wide, the
  schematic's W in every cell), 0.27 from the cascodes' inner sources. From the row's device bottom
  YC0: drain 0.5 long, gate lk, source 0.29 with its contact. One poly gate crosses both strips and
  is contacted between them (0.235 from each, licon.9 with psdm.5a; 0.195 failed Magic's rule);
  li from it up to the VBK line. Each source's li goes up to the VDD line. Each drain is joined to
  its cascode's inner source by a bridge of diffusion 0.27 x 0.2 at the strips' foot, so CP and CN
  get the keep-alive's drain junction and no wire for it. The cascodes moved out by 0.04 (centres
  xs -+ (1.44 + lc)) to leave room for the gate contact.
- CP and CN run in li alone, from the switch's drain along the strip's foot and down at x = xs -+
  (1.07 .. 1.24) to the cascode's inner source column, crossing under the p-tap strap, WOC's strap
  and the VBK and VDD lines (the first cut took them in metal 1 with an mcon at each end).
- VBK (m1, 0.3) runs along the row from its pin at the left edge; VDD (m1, 0.3) runs along the row
  from x = 0.1 and climbs in metal 2 at x = 0.17 .. 0.43 through the channel to the array's bottom
  VDD rail. Both lie over the WOC well above the devices, so neither crosses a cascode.
- Cascodes: as in the first cut, with every offset along x written from lc and the finger height
  N wc / 2; a cascode keeps two fingers only where a finger is at least 0.42 wide.

### Tap stripes and their straps

| stripe | drawn | first cut |
|---|---|---|
| WOC n-tap, along the well's top, 278.35 um | licon and mcon along its whole length at the rules' pitch (0.34 and 0.36; 740 and 702), broken 0.67 um (li 0.51) at each of the 40 places CP or CN crosses in li; metal-1 strap 0.58 wide, unbroken, from the WOC pin (x = -3.0) to its right end: 0.2155 Ohm/um, 61 Ohm end to end | licons along it, li 0.17 wide, one mcon at its left end: 12.2 Ohm/sq x 268 / 0.17 = 19 kOhm end to end |
| p-tap under the switch pairs, 283.75 um | the same, broken at the same 40 places (755 licons, 717 mcons); strap 0.29 wide, 122 Ohm end to end, tied to the VSS spine at the left | the same as WOC's: about 20 kOhm |
| p-tap under the cascodes, 283.75 um | unbroken (834 licons, 788 mcons); strap 0.29 wide | about 20 kOhm |
| the array's 19 p-tap stripes (one left of column 0, one right of each column), 23.7 um | licon along the stripe; metal-1 strap 0.4 wide with mcon along it between the bottom and top VDD rails (y -0.46 .. 21.36), and a metal-2 jumper over the top rail to the VSS rail; the dummies' drains no longer cross them | li 0.33 wide, one mcon at the top end: 0.87 kOhm end to end |
| the array's 18 column n-tap stripes | unchanged: licon and mcon along the length under the column's VDD rail (m1), already strapped | the same |

Counts from the GDS (licon 66/44, mcon 67/44 in each stripe's band, KLayout, build/layout12/).
Sheet and contact values: the kit's typical ngspice parameters
(sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice: rm1 0.125 Ohm/sq, rl1 12.2 Ohm/sq,
rcn 182 Ohm a licon on n+, rcl1 9.3 Ohm an mcon; Magic's extraction style gives the same m1, mcon
and 12.8 Ohm/sq for li, 185 Ohm for an n+ licon).

### Substrate estimate, revalued

benches/rsub_est.spice keeps its name, ports and NCELL and stays an estimate; the three region
branches now end on an inner node, and one more branch takes it to VDD through the tap's contacts
and strap. At the template's wc 0.8 and lc 1.4: the N = 16 cascodes run from 1.29 to 7.69 um under
the tap (mean path 1.29 + 4 wc = 4.49 um); a cell's share of the row 278.75 / 20 = 13.94 um, a
third of it a region: 1.7 kOhm/sq x 4.49 / 4.65 = 1.64 kOhm a branch. Contacts: 182 / 37 + 9.3 /
35 = 5.2 Ohm a cell. Strap: NCELL cells spread evenly over a row of length L (the strap starts 4.7
um left of the well) load it as one cell at 4.7 + L (1/3 + 1/(6 NCELL^2)) um: 21.1 Ohm for 20,
31.1 Ohm for one. WOC to VDD: 48.65 Ohm for the array (NCELL = 20; the first cut's estimate 16
Ohm, its drawn taps about 6 kOhm more through the li), 582.9 Ohm for one cell (320) (ngspice -b,
build/layout12/rsub/, 2026-12-26). The strap is now 43 % of the array's figure. The estimate moves
with wc (the mean path) and lc (the row's length); its comment says how.

### Checks

| run (2026-12-26, from the project's root) | result |
|---|---|
| `make layout`, `make layout-png` | cayda_array 283.85 x 73.51 um at wc 0.8, lc 1.4, lk 2; doc/cayda_array.png |
| `signoff run signoff/cayda_array.toml -v` (whole, 01:51 UTC, build/signoff/cayda_array/) | SIGNOFF PASS: drc no violation (KLayout deck and Magic's full rules); lvs 376 devices and 48 ports match (256 units, 40 switches, 40 cascodes, 40 keep-alives; 68 dummies dropped); pex 2,801.6 fF of wiring; array_zout 5.510 / 5.293 / 5.721 MOhm at tt / ss_cold / ff_hot (limit 1.0); the planted fault caught by lvs; area 20,877 um2 |
| `tclsh tests/layout.test` | 24 of 24 pass (below) |
| `tclsh tests/gen_array.test` | 21 of 21 pass (net-ports and net-steer updated for VBK and VDD) |
| build/layout12/tools/sweep.sh at 11 templates (a scratch copy of the symbol and of the steering cell's netlist each; Magic's full DRC, the kit's KLayout deck, and `signoff run` on a scratch configuration with --only drc,lvs) | clean and matching (376 devices, 48 ports) at wc/lc/lk 0.5/0.5/2, 1.0/1.0/2, 1.0/0.35/2, 0.8/1.4/2, 0.45/0.6/3, 0.65/0.75/2.5, 0.42/0.35/2, 0.42/1.0/3; at wc 0.3 and 0.35 LVS matches but Magic's DRC refuses the N = 1 cells' cascodes (cells 15 and 19: W = wc under the kit's 0.42, diff/tap.2, and at 0.3 also poly.1b), which the kit's models do not bin either |

tests/layout.test now also: refuses four bad templates (no lk, wc 0, lc a word, wc 0.333 off the
grid); the summary line names the template's sizes; cells 5.6 + 4 lc apart; Magic extracts 256
units, 68 dummies, 40 switches, cascodes of L = lc whose widths sum to 256 wc on each output with
gate VBO and body WOC, and 40 keep-alives of W 0.42, L = lk, gate VBK, body WOC, one side on VDD
and the other on a node holding a switch's drain and a cascode's source, at the committed template
and at wc 0.65, lc 0.75, lk 3; Magic's full DRC clean at the committed template and at 0.42/0.35/2,
1.0/1.0/2, 1.0/0.35/1, 0.42/1.0/3; the steering row's three stripes have metal 1 along their whole
length and licon and mcon broken only at 40 places of at most 0.7 um (none in the stripe under the
cascodes); the array's 19 p-tap stripes have metal 1, mcon and licon along their length and metal
2 to the VSS rail; the GDS depends on xschem/cayda_steer.sym in make's rules. 24 tests, 18 s.

Mutations (build/layout12/tools/mutate_layout.tcl, each on a copy through tests/mutate.tcl's
procedures; 2026-12-26), each caught by tests/layout.test unless said:

| mutation | caught by |
|---|---|
| keep-alive L = 2 lk | layout-devices-1, -2, two DRC tests |
| keep-alive drawn lvt | layout-devices-1, -2 |
| keep-alive gate taken to VBO | layout-devices-1, -2 |
| keep-alive's diffusion bridge to the cascode left out | layout-devices-1, -2 |
| keep-alive source's mcon to VDD left out | layout-devices-1, -2 |
| wc, lc or lk fixed at 0.5, 0.5, 2 after reading the template | devices-1/-2 and good-5 (wc); devices, good-4, good-5 (lc); devices-2 (lk) |
| the grid check left out | layout-bad-template-off_grid |
| cascodes always one finger | layout-drc-wide_long, -wide_short |
| cascode centres at xs -+ 1.94 whatever lc | devices-1, -2 and five DRC tests |
| VBK labelled as port 6 | layout-good-2 |
| a row stripe's mcon only at its left end | layout-taps-1 (and devices) |
| a row stripe's licon only at its left end | layout-taps-1, devices, DRC |
| a row stripe's strap 2 um long | layout-taps-1, devices, DRC |
| the breaks at CP and CN twice as long | layout-taps-1 |
| no breaks at CP and CN (contacts short them to the tap) | layout-devices-1, -2 |
| the stripe under the cascodes broken as if crossed | layout-taps-1 |
| the array's p-tap strap, its jumper, or its mcon left out | layout-taps-2 (and DRC for the first two) |
| cells 7.6 apart whatever lc | layout-good-4, devices-1, DRC |
| the GDS's dependence on the symbol taken out of mk/layout.mk | layout-make-1 |

23 tried, 23 caught (build/layout12/mutate_final.log). For tests/gen_array.test, which reads the
committed assembly (build/layout12/tools/mutate_genarray.tcl): VBK dropped from the generator's
ports, VBK dropped from or moved before VDD in the netlist's .subckt line, and VBK and VDD swapped
on one Xc line or in the generator: 5 tried, 5 caught (net-fresh, net-ports, net-steer).

The first run found that a test's coverage helper counted a shape beyond the checked span as
cover: with the array's strap mcon removed, layout-taps-2 still passed. The helper was mended and
that mutation is now caught.

### Extracted capacitances

Capacitors of the extracted netlist summed by net, as above (build/layout12/tools/caps.py): the
second cut as signed off (wc 0.8, lc 1.4; build/signoff/cayda_array/netlists/cayda_array.spice,
the whole run above); the second cut drawn at wc = lc = 0.5 to set the drawing apart from the
sizes (scratch configuration, `signoff run build/layout12/sweep/a/sweep.toml --only lvs,pex`); the
first cut extracted again the same way from the committed script before this change
(build/layout12/old/old.toml). Wiring only, in fF; device junctions are not in it. The sums are in
build/layout12/caps.txt, the first cut's and the signed-off netlists in build/layout12/netlists/.

| net | first cut | second cut, wc = lc = 0.5 | second cut, wc 0.8, lc 1.4 |
|---|---|---|---|
| CP, CN of a unary cell (N = 16) | 2.36 to 2.38 | 2.50 to 2.52 | 3.27 to 3.29 |
| CP, CN of cells 15 .. 18 (N = 1, 2, 4, 8) | 1.03, 1.30, 1.44, 1.73 | 1.08, 1.37, 1.53, 1.84 | 1.33, 1.85, 2.03, 2.42 |
| CP, CN of cell 19 (N = 1) | 1.02 | 1.07 | 1.33 |
| s0 .. s14 | 71.2 to 111.3 | +0.24 to +0.43 on each | the same as at 0.5, s14 +0.65 |
| s15 .. s19 | 21.0, 28.7, 55.8, 76.6, 21.6 | +0.03 to +0.25 | 23.0, 30.9, 58.0, 78.6, 23.0 |
| OUTP | 45.99 (VSS 18.0, OUTN 8.3, VBO 7.8, WOC 3.5) | 48.56 (VSS 20.8, OUTN 8.3, VBO 7.4, WOC 3.2, VBK 0.35) | 55.14 (VSS 21.4, VBO 14.0, OUTN 8.6, WOC 4.0) |
| OUTN | 49.76 | 50.84 | 56.11 (VSS 27.2, VBO 10.5, OUTP 8.6) |
| VBO | 67.5 | 68.8 | 108.9 |
| VBK | | 94.3 (WOC 46.9) | 103.5 (WOC 49.7) |
| WOC | 225.2 | 339.0 (VSS 238.5, VBK 46.9, VDD 11.2) | 455.6 (VSS 332.5, VBK 49.7, VDD 13.0) |

CP and CN: the keep-alive adds no wire; the li route is 0.14 fF over the first cut's metal-1 line
at the same sizes, as it is 0.81 um longer (the row's two new lines) and crosses them; a unary
cell's CP at 2.52 fF is VSS 0.66, s0 0.37, WOC 0.35, OUTP 0.32, VBO 0.27, GP 0.19. At wc 0.8 and
lc 1.4 the taller cascode's own source column makes it 3.28 fF. No estimate of CP's wiring was
written before (the schematic carries only the junctions). S nodes: within 0.4 fF of the first cut
at the same sizes, so the first cut's comparison with the generator's estimates stands (unary
cells 12 to 48 % under it, the small binary cells over it); at lc 1.4 cells 10 to 19 move right
(11.2 apart) and the binary buses grow by 2 fF. Outputs: +2.6 and +1.1 fF at the same sizes (the
longer row's bus and the VBK line), 55.1 and 56.1 fF at wc 0.8, lc 1.4 (VBO's coupling doubles
with the longer gate bars); both under the 0.15 pF budget.

Hand check at tt, as for the first cut: array_zout 5.510 MOhm gives C = 2 / (w |Zdiff|) = 115.5 fF
a side (104.0 in the first cut). By hand: wiring 55.1 (OUTP) with the 8.6 fF to OUTN counted twice,
63.7 fF; the cascodes' drains (38 fingers, W 204.8 um, drain junction 28.99 um2, 217.8 um of
perimeter, from the extracted netlist; the kit's tt.pm3 parameters as before) area 14.7, sidewall
0.9, gate edge 24.4, overlap 4.1: 44.1 fF; 107.8 fF in all, 7 % under what array_zout implies.

array_zout against the first cut (CI, 2026-12-25): 5.510 / 5.293 / 5.721 MOhm at tt / ss_cold /
ff_hot against 6.123 / 5.871 / 6.335, 10 % lower at each corner. This run differs from CI's in
more than the drawing: the cascode is wc 0.8, lc 1.4 (60 % more drain junction and gate edge on
each output), and the bias and the bench are the lead's new ones (VBK); no run here sets the
drawing's own share apart (at the same sizes the outputs' wiring grew by 2.6 and 1.1 fF, about
2 % of a side's capacitance).

## Open

- The whole-IP rows (dnl, inl, settle, step and the rest) on the second cut are the lead's runs;
  here only signoff/cayda_array.toml ran (array_zout at three corners).
- rsub_est is valued at wc 0.8, lc 1.4; another choice moves it (its comment says how).
- Under wc 0.42 the N = 1 cells' cascodes are under the kit's least lvt width: DRC refuses them
  and the models have no bin; the script draws them and warns.
- The README's block size (273.5 x 70.3 um) and drawn-array description are the lead's file: the
  block is now 283.85 x 73.51 um at wc 0.8, lc 1.4.
- signoff/pending still lists array_layout and fault_layout (not this helper's file): both are
  built now.
- Neighbouring S buses couple 25 to 36 fF (above): capacitance to a quiet node while one cell
  switches alone, but it passes part of that cell's S-node dip to its two neighbours as a glitch
  of no net charge. A shield line between buses would end it for more capacitance on every S node
  (and a taller channel); not done, and not measured by any bench here.
- The S buses span the array from the leftmost track to the drop; a steering row ordered by where
  each cell's units lie could shorten the small binary cells' buses, which are now above the first
  cut's estimate (s15, s19: 21 fF against 12).
