# Test case of tests/flow.test (written by hand: the good case's 6_final.sdc with one change, listed in README).
###############################################################################
# Created by write_sdc
###############################################################################
current_design cayda_decoder
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 250.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {d[0]}]
set_load -pin_load 0.0100 [get_ports {d[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -early 0.9000 [get_cells {input9}]
