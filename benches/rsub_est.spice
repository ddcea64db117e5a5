* rsub_est -- ESTIMATE of the n-well resistance under the output cascodes, WOC to its VDD taps.
* Extraction gives capacitance only, so benches add this by hand; figures through it are estimates.
* Form: the "all ground" Rsub network (each body region straight to the tap): under the drain
* junction (Rdb), the channel (Rbb) and the source junction (Rsb), then the tap's contacts and
* metal-1 strap to the WOC pin (Rtap), which the cells share. The three meet at WOC because a cell
* brings its cascode bodies out on one pin; they stay three so a layout can value each.
* The kit's own body network (rbodymod = 1, 50 Ohm) stays inside each device.
* Kit values, typical (libs.tech/ngspice/r+c/res_typical__cap_typical.spice; res_high in brackets):
*   rnw 1.7 kOhm/sq (2.02), rcn 182 Ohm a licon on n-tap (296), rcl1 9.3 Ohm an mcon (18.6),
*   rm1 0.125 Ohm/sq (0.139). Magic's rules give nwell 0.55 to 1.35 kOhm/sq, so rnw errs high.
* Values from the drawing at wc 0.8, lc 1.4 (the steering cell's template when valued):
*   WOC: one well stripe 278.75 um long with one n-tap stripe along its top edge; an N = 16 cascode
*   (two fingers of 8 wc / 2) runs from 1.29 to 1.29 + 8 wc um below the tap: mean path 4.49 um;
*   one cell's share of the row 13.94 um, a third of it a region: 1.7k x 4.49 / 4.65 = 1.64 kOhm.
*   Tap: licon and mcon along its whole length at the rules' pitch (0.34, 0.36), broken only where
*   CP and CN cross: 740 and 702, 37 and 35 a cell: 182 / 37 + 9.3 / 35 = 5.2 Ohm a cell.
*   Strap: metal 1 0.58 wide, 0.2155 Ohm/um, from the pin (4.7 um left of the well) along the row.
*   NCELL cells spread evenly over a row of length L draw through it as one cell at
*   4.7 + L (1/3 + 1/(6 NCELL^2)) um: 97.7 um for 20 (21.1 Ohm), 144.1 um for one (31.1 Ohm).
*   Other sizes: the mean path is 1.29 + 4 wc; the row is 278.75 um at lc 1.4, 263.0 at lc 0.5.
*   NCELL cells share the well: each branch / NCELL (20: the array; 1: one cell alone).
* WOC's well capacitance is in the extracted array.
.subckt rsub_est WOC VDD NCELL=20
* estimate: drain-junction region to the tap
Rdb WOC TAP {1.64k/NCELL}
* estimate: channel region to the tap
Rbb WOC TAP {1.64k/NCELL}
* estimate: source-junction region to the tap
Rsb WOC TAP {1.64k/NCELL}
* estimate: the tap's contacts, and its strap to the pin
Rtap TAP VDD {5.2/NCELL + 0.2155*(4.7 + 278.75*(1/3 + 1/(6*NCELL*NCELL)))}
.ends rsub_est
