# cayda_decoder.sdc: the CAYDA frame (the CAYDA architecture, Numbers everything follows; the
# design review, R3) as constraints on the decoder. Units: ns and pF (the kit's Liberty).
# CODE changes at CLK fall, the register takes it at CLK rise, the latch drivers take D at the
# next CLK fall: each port has half a period on either side of the edge that reads it.
current_design cayda_decoder

set period 500.0                               ;# 2 MS/s
create_clock -name clk -period $period [get_ports clk]

# On-chip variation, 5 % early and late, on cells and nets, data and clock paths alike.
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Drivers and loads as the top level has them: the clock from the kit's clkbuf_4 (which also
# drives the 20 latches), CODE and RST_N from a small kit buffer outside the IP, and each D into
# one latch driver's input (its transmission gate and inverter, about 5 fF) with 5 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] rst_n}]
set_load 0.010 [get_ports {d[*]}]

# CODE changes at CLK fall: 250 ns after the rise that precedes it, early and late alike.
set_input_delay 250.0 -clock clk [get_ports {code[*]}]
# RST_N is released at a CLK fall too, as CODE moves (asserting it is asynchronous and needs no
# timing): the same delay gives the registers' recovery and removal checks at the rise.
set_input_delay 250.0 -clock clk [get_ports rst_n]

# D is taken by the latch drivers at the next CLK fall; 1 ns before and after it is kept for the
# latch's master (it closes at the fall) and for the clock's path to the latches.
set_output_delay  1.0 -clock clk -clock_fall -max [get_ports {d[*]}]
set_output_delay -1.0 -clock clk -clock_fall -min [get_ports {d[*]}]
