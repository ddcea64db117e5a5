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
* Values (estimate, not extracted), from tap spacing and the n-well sheet resistance:
*   n-well sheet resistance rnw = 1.7 kOhm/sq (the kit's parameter rnw, 1.70e3, in its ngspice
*     parameters montecarlo.spice);
*   one N = 16 cell: its cascode pair in a well ~6 um tall, an n-tap stripe 6 um long on each side
*     of the cell (the architecture, section Layout: taps beside every cell); lateral path from a
*     region to the taps ~3 um; each region takes one third of the well's width:
*     R(region) = rnw x 3 um / (6 um / 3) / 2 taps = 1.28 kOhm; the three in parallel 0.43 kOhm.
*   NCELL cells share the well and their taps: each branch divides by NCELL. The default, 20, is the
*     whole array's WOC (benches of the whole IP); cell_y22 sets NCELL = 1 for one cell alone.
* Left out (estimate): the n-well to p-substrate capacitance of WOC (its other plate is VSS, not a
* pin here; ~0.1 fF/um2 over ~1200 um2, 0.1 pF to an AC ground, which shunts nothing at 500 kHz
* beside a 0.4 kOhm path), the taps' own contact and metal resistance (a few Ohm).
.subckt rsub_est WOC VDD NCELL=20
* estimate: drain-junction region to the taps
Rdb WOC VDD {1.28k/NCELL}
* estimate: channel region to the taps
Rbb WOC VDD {1.28k/NCELL}
* estimate: source-junction region to the taps
Rsb WOC VDD {1.28k/NCELL}
.ends rsub_est
