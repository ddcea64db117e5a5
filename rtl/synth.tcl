# Synthesis of cayda_decoder on sky130_fd_sc_hd, typical Liberty (tt, 25 C, 1.80 V).
# Run from the project's root by mk/decoder.mk:  TMPDIR=/tmp yosys -q -c rtl/synth.tcl
# Writes build/rtl/cayda_decoder.v (gate netlist, built, not committed) and
# build/rtl/cayda_decoder.stat (cell counts); tcl/gates2spice.tcl turns the netlist into SPICE.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

read_liberty -lib $lib                  ;# the kit cells as black boxes with their pin directions
read_slang rtl/cayda_decoder.sv
hierarchy -check -top cayda_decoder
synth -top cayda_decoder -flatten
dfflibmap -liberty $lib                 ;# async reset -> dfrtp, async set -> dfstp
abc -liberty $lib
opt_clean -purge
# Constants, if any survive, come from a kit tie cell, never from a bare net.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o $out/cayda_decoder.stat stat -liberty $lib
write_verilog -noattr -noexpr $out/cayda_decoder.v
