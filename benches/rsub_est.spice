* rsub_est -- ESTIMATE of the substrate (n-well) resistance under CAYDA's output cascodes, WOC to
* its taps at VDD. It models the well, not a designed part: extraction gives capacitance only, so
* benches add this by hand, and every figure that passes through it is an estimate and says so.
*
* Form (estimate): the "all ground" Rsub network of the reference "RFCMOS substrate current and
* Rsub network" (section "Substrate Resistance (Rsub) Network"): each body region of the device
* reaches the tap (its "ground"; for this PMOS n-well, the VDD taps) through its own resistor,
* rather than through the shared middle node of the "T" network. Three regions: under the drain
* junction (Rdb), under the channel (Rbb), under the source junction (Rsb). The kit's own body
* network inside each device (rbodymod = 1, rbdb = rbsb = rbpb = 50 Ohm) stays as the kit has it.
* A cell brings its cascodes' bodies out on one pin (W), so the three branches meet at WOC here
* and act in parallel; they stay three resistors so a drawn layout can give each its own distance.
*
* Values (estimate, not extracted), from the drawn tap spacing and the n-well sheet resistance:
*   n-well sheet resistance rnw = 1.7 kOhm/sq (the kit's parameter rnw, 1.70e3, in its ngspice
*     parameters montecarlo.spice; Magic's extraction rules give 0.95, 0.55 to 1.35 kOhm/sq, so
*     this errs high);
*   drawn distances (layout/cayda_array.tcl; the layout notes, section Floorplan): WOC is one
*     n-well stripe along the steering row, 262.9 um long and 5.25 um tall, with one n-tap stripe
*     along its top edge, contacted over its whole length; every cascode lies under it with its
*     gates perpendicular to the row, so its source, channel and drain regions lie side by side,
*     each as deep as the finger is wide. An N = 16 cascode (two fingers of 4.0 um) runs from
*     0.48 um below the tap's edge down to 4.48 um: the mean path from each of its regions to the
*     tap is 0.48 + 4.0 / 2 = 2.48 um (smaller cells share the same bottom edge and lie deeper);
*   one N = 16 cell's share of the well along the row is 262.9 um / 20 = 13.1 um; each region takes
*     one third of it, 4.38 um, and reaches the one stripe above it:
*     R(region) = rnw x 2.48 um / 4.38 um = 0.96 kOhm; the three in parallel 0.32 kOhm
*     (the first estimate, before the array was drawn, assumed a 3 um path to taps on both sides of
*     a 6 um cell: 1.28 kOhm a region).
*   NCELL cells share the well and their taps: each branch divides by NCELL. The default, 20, is the
*     whole array's WOC (benches of the whole IP); cell_y22 sets NCELL = 1 for one cell alone.
* Left out (estimate): the taps' own contact and metal resistance (a few Ohm). The n-well to
* p-substrate capacitance of WOC is no longer left out: the extracted array carries it (Magic's
* 0.12 fF/um2 over 1380 um2 and the edges: 0.18 pF from WOC to VSS, signoff extract); at 500 kHz
* it shunts nothing beside a 16 Ohm path.
.subckt rsub_est WOC VDD NCELL=20
* estimate: drain-junction region to the taps
Rdb WOC VDD {0.96k/NCELL}
* estimate: channel region to the taps
Rbb WOC VDD {0.96k/NCELL}
* estimate: source-junction region to the taps
Rsb WOC VDD {0.96k/NCELL}
.ends rsub_est
