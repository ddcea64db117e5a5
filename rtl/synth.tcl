# Synthesis of cayda_decoder on sky130_fd_sc_hd, typical Liberty.
#   TMPDIR=/tmp yosys -q -c rtl/synth.tcl     (from the project's root)
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

read_liberty -lib $lib                  ;# kit cells as black boxes
read_slang rtl/cayda_decoder.sv
hierarchy -check -top cayda_decoder
synth -top cayda_decoder -flatten
dfflibmap -liberty $lib                 ;# async reset -> dfrtp, async set -> dfstp
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*   ;# low-power isolation cells: not for this flow
opt_clean -purge
# constants from a kit tie cell, never a bare net
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o $out/cayda_decoder.stat stat -liberty $lib
write_verilog -noattr -noexpr $out/cayda_decoder.v
