# cayda_decoder.sdc: the decoder's frame, in ns and pF. CODE changes at CLK fall, the register
# takes it at CLK rise, the latches take D at the next fall: half a period each side of each edge.
current_design cayda_decoder

set period 500.0                               ;# 2 MS/s
create_clock -name clk -period $period [get_ports clk]

# on-chip variation, 5 % early and late, cells and nets
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# drivers and loads as at the top: the clock gate's dlclkp_4 on CLK, a small buffer outside the IP
# on CODE, TWOS and RST_N, each D into one latch input (~5 fF) with 5 fF of wire
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_4 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] twos rst_n}]
set_load 0.010 [get_ports {d[*]}]

# CODE changes at CLK fall, 250 ns after the rise. TWOS is static in use; timed as CODE is, so
# that its path is checked rather than false
set_input_delay 250.0 -clock clk [get_ports {code[*] twos}]
# RST_N is released at a CLK fall too: this delay sets the recovery and removal checks
set_input_delay 250.0 -clock clk [get_ports rst_n]

# D taken at the next fall; 1 ns each side for the latch's master and the clock path to it
set_output_delay  1.0 -clock clk -clock_fall -max [get_ports {d[*]}]
set_output_delay -1.0 -clock clk -clock_fall -min [get_ports {d[*]}]
