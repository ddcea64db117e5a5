* rsub_est -- ESTIMATE of the n-well resistance under the output cascodes, WOC to its VDD taps.
* Extraction gives capacitance only, so benches add this by hand; figures through it are estimates.
* Form: the "all ground" Rsub network (each body region straight to the tap): under the drain
* junction (Rdb), the channel (Rbb) and the source junction (Rsb). The three meet at WOC because a
* cell brings its cascode bodies out on one pin; they stay three so a layout can value each.
* The kit's own body network (rbodymod = 1, 50 Ohm) stays inside each device.
* Values, from the drawn tap spacing:
*   rnw = 1.7 kOhm/sq (the kit's ngspice parameter; Magic's rules give 0.55 to 1.35, so this errs high)
*   WOC: one well stripe 262.9 x 5.25 um with one n-tap stripe along its top edge, contacted along
*   its length; an N = 16 cascode runs from 0.48 to 4.48 um below the tap: mean path 2.48 um
*   one cell's share of the row 13.1 um, a third of it a region: R = 1.7k x 2.48 / 4.38 = 0.96 kOhm
*   NCELL cells share the well: each branch / NCELL (20: the array; 1: one cell alone)
* Left out: the taps' contact and metal resistance (a few Ohm). WOC's well capacitance is in the
* extracted array.
.subckt rsub_est WOC VDD NCELL=20
* estimate: drain-junction region to the taps
Rdb WOC VDD {0.96k/NCELL}
* estimate: channel region to the taps
Rbb WOC VDD {0.96k/NCELL}
* estimate: source-junction region to the taps
Rsb WOC VDD {0.96k/NCELL}
.ends rsub_est
