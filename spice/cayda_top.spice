* cayda_top -- the whole CAYDA IP: decoder, clock gate, 20 latches, bias and array.
* WOC, the output cascodes' n-well, is a pin so that benches reach it through the substrate
* estimate; a chip ties it to VDD in metal.
.include ../build/rtl/cayda_decoder.spice
.include cayda_array.spice

.subckt cayda_top VDD VSS CLK RST_N PD TWOS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IREF OUTP OUTN WOC
* bias and array first: mismatch draws follow instance order, and the model bench
* instantiates them first too, so a seed gives both the same sample
* bias: wide-swing cascode mirror slaved to IREF (no loop, no start-up)
Xbias VDD VSS IREF PD VBP VBO VBK cayda_bias
* array: 256 separate unit sources, 20 steering cells, common-centroid table spice/cayda_cc_table.txt
Xarr VDD VSS VBP VBO VBK GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 OUTP OUTN WOC cayda_array
* decoder: 4 MSBs to 15 thermometer lines, 4 LSBs straight, 19-bit register at CLK rise, RST_N -> 128;
* TWOS inverts CODE7 before the decode
Xdec VDD VSS CLKB RST_N TWOS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 cayda_decoder
* clock: the kit clock gate, GATE = not PD, drives the register's 19 flip-flop clocks and 20 latch
* clocks (about 20 x 8 fF + wire) with sub-ns edges; its latch opens only while CLK is low, so PD
* at any time gives a whole clock edge or none
Xpdi PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
Xckb CLK PDB VSS VSS VDD VDD CLKB sky130_fd_sc_hd__dlclkp_4
Cw_pdb PDB VSS 2f  $ estimated wire load: ~20 um of metal1
Cw_clkb CLKB VSS 40f  $ estimated wire load: clock spine across 20 latches and the decoder, ~400 um of metal1/2 at 0.1 fF/um
* latches: D = 1 steers the cell to OUTP
Xl0 VDD VSS CLKB D0 GP0 GN0 cayda_latch
Xl1 VDD VSS CLKB D1 GP1 GN1 cayda_latch
Xl2 VDD VSS CLKB D2 GP2 GN2 cayda_latch
Xl3 VDD VSS CLKB D3 GP3 GN3 cayda_latch
Xl4 VDD VSS CLKB D4 GP4 GN4 cayda_latch
Xl5 VDD VSS CLKB D5 GP5 GN5 cayda_latch
Xl6 VDD VSS CLKB D6 GP6 GN6 cayda_latch
Xl7 VDD VSS CLKB D7 GP7 GN7 cayda_latch
Xl8 VDD VSS CLKB D8 GP8 GN8 cayda_latch
Xl9 VDD VSS CLKB D9 GP9 GN9 cayda_latch
Xl10 VDD VSS CLKB D10 GP10 GN10 cayda_latch
Xl11 VDD VSS CLKB D11 GP11 GN11 cayda_latch
Xl12 VDD VSS CLKB D12 GP12 GN12 cayda_latch
Xl13 VDD VSS CLKB D13 GP13 GN13 cayda_latch
Xl14 VDD VSS CLKB D14 GP14 GN14 cayda_latch
Xl15 VDD VSS CLKB D15 GP15 GN15 cayda_latch
Xl16 VDD VSS CLKB D16 GP16 GN16 cayda_latch
Xl17 VDD VSS CLKB D17 GP17 GN17 cayda_latch
Xl18 VDD VSS CLKB D18 GP18 GN18 cayda_latch
Xl19 VDD VSS CLKB VSS GP19 GN19 cayda_latch  $ static: cell 19 always to OUTN, loaded and clocked like the others
.ends cayda_top
