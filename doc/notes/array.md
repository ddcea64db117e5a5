# Array assembly and the benches' post-processing (helper C)

Files: spice/cayda_cc_table.txt (the common-centroid table), tcl/gen_array.tcl (its generator),
spice/cayda_array.spice (generated, committed), mk/array.mk (`make spice/cayda_array.spice`,
`make check-array`), tcl/post.tcl (ramp, step, tone figures), tests/gen_array.test,
tests/post.test, tests/cases/array/ (bad tables), tests/cases/post/ (a four-code frame and its
wave files).

## The common-centroid table

16 x 16 units, row 0 farthest from the steering row; unit k = row*16 + col is Xu<k>. In pitches
from the centre a unit is at (x, y) = (col - 7.5, 7.5 - row).

- Every unit outside the centre 2 x 2 lies on a 90-degree rotation orbit, (row, col) ->
  (15 - col, row), and each orbit belongs to one cell: each cell has one unit of an orbit in each
  quadrant. Unary cells (0..14) take 4 orbits (16 units, 4 per quadrant), cell 18 two, cell 17 one.
- Over an orbit x, y, xy and every odd term sum to zero and x^2, y^2 both sum to 2 r^2: every
  linear gradient and the xy term cancel exactly, whatever the pitch's aspect ratio; a quadratic
  gradient leaves only each cell's sum of r^2, which the choice of orbits balances.
- The centre 2 x 2: cell 16 on one diagonal (point symmetric, centroid exact); 15 (code bit 0)
  and 19 (the always-on unit) on the other, half a pitch off in x and y. A single unit cannot do
  better; 19's error is only an offset of OUTN.
- Which orbits each cell takes: a local search (a throwaway script, not kept) that minimised the
  largest INL and DNL over all 256 codes under the r^2 gradient with the decoder's order (unary
  cell i on for code[7:4] > i), then the x^4 + y^4 and x^2 y^2 terms, then the spread of each
  cell's units inside a quadrant. The test checks the result, not the search.

Figures (model of the table alone, `tclsh tests/gen_array.test`, which prints them): gradients are
1% of the unit current at the outermost unit (linear: x or y = 7.5 pitches; quadratic: the corner);
errors in LSB = one unit current, against the endpoint reference (mean unit of cells 0..18).

| gradient | max cell error | max INL | max DNL | max unary cumulative |
|---|---|---|---|---|
| linear x | 0.00067 | 0.00066 | 0.00067 | 0.00063 |
| linear y | 0.00067 | 0.00066 | 0.00067 | 0.00063 |
| quadratic r^2 | 0.0075 | 0.0117 | 0.0155 | 0.0005 |
| quadratic xy | 0.00009 | 0.00009 | 0.00013 | 0.00004 |

Centroids: exactly (0, 0) for cells 0..14 and 16..18; (-0.5, +0.5) for 15, (+0.5, -0.5) for 19.
The linear residue is entirely the centre singles' half pitch (15 shifts the reference mean too).
The quadratic floor is the centre binaries: cells 15 and 16 sit at r^2 = 0.5 against a mean of
42.7 pitch^2 (-0.0037 and -0.0075 LSB); the search gave cells 17 and 18 opposite errors, and the
unary cells' cumulative error alternates in sign (within 0.0005 LSB). For comparison a clustered
placement (cells in index order, row by row) gives 0.68 LSB INL under the linear y gradient.

## Wire loads (first cut; gone since the array is drawn)

The first cut's generated netlist carried plain capacitors marked "estimated wire load" for the
undrawn wires (s<i> 11 to 132 fF, OUTP and OUTN 11.6 fF, VBP 170 fF, VBO 11.6 fF, on a 6 x 10 um
pitch that the drawing did not keep). Since issue 5 the array is drawn (layout/cayda_array.tcl) and
extracted, so tcl/gen_array.tcl writes no estimate and no other ideal element
(tests/gen_array.test, net-no-ideal); the extracted wiring is in the CAYDA design notes, section
The drawn array. The undrawn levels keep their estimates: beside the replica in cayda_bias and in
the bench decks.

## Post-processing (tcl/post.tcl)

`tclsh tcl/post.tcl ?-dir DIR? MODE FRAMEFILE`, MODE ramp | step | tone, reading DIR/wave.dat
(DIR = $SIGNOFF_DIR by default) by column name: time, i(vmp) (or vmp#branch) = I(OUTP), i(vmn) =
I(OUTN), v(xdut.vbp) optional. Frame of the review's R3 from the frame file; samples at
t_s(j) = lead + (j+2) period - guard, linear between rows.

- ramp: dnl_lsb, inl_lsb (endpoint LSB), ifs_ua; codes must be 0..255 in order.
- step: since issue 5 settle_ns reads the differential load voltage V(OUTP) - V(OUTN) as the lock
  says (the bench notes have the whole rule: from the clock edge that updates the switches until it
  stays within 0.5 LSB of its own settled full-scale swing over 255; a step that never settles is
  an error), with settle_up_ns, settle_down_ns, ifs_ua and s_dip_mv; sum_min_pct is gone (the
  design review, N4).
- tone: error_lsb over every listed code, ifs_ua.
- all modes: vbp_drift_mv when the VBP column is present.
- Fails with exit 1, one "error: ..." line on stderr and no figure on: missing wave or frame
  file, missing column, non-numeric or short row, NaN or Inf, times not strictly increasing, a
  sample beyond the last row (run ended early), an empty code list, a non-positive I_FS.
- A figure below 1e-9 in its unit prints as 0 (rounding noise of ideal data).

Runs: `tclsh tests/post.test` (40 tests pass, 2026-12-25; 20 in the first cut); in the first cut a private `signoff sim` of a pipeline deck (PWL
currents, no IP) at tt ran post through the sign-off command and got its figures; a synthetic
300,000-row ramp file takes 3.3 s.

## Open

- post.tcl treats two rows at the same time as an error (times not increasing); ngspice wrote no
  such rows in the runs seen, the 15 ramps of CI with the array extracted among them.

Design failures met in this block: the CAYDA design notes, section Design failures.
