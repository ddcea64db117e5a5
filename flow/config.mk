# cayda_decoder through the stock OpenROAD flow (ORFS, sky130hd): its DESIGN_CONFIG.
CAYDA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CAYDA_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cayda_decoder
export DESIGN_NICKNAME = cayda_decoder
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAYDA_ROOT)/rtl/cayda_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAYDA_ROOT)/flow/cayda_decoder.sdc
# SDC_FILE is unset after synthesis: the post-CTS hook reads the SDC under this name.
export CAYDA_SDC          = $(SDC_FILE)

# two corners repaired and timed together (the stock flow repairs one)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CAYDA_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CAYDA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 43 cells of ~20 um2: a 60 x 60 um core is about a quarter full and takes two met4 and two met5
# straps at the platform's 27 um pitch
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.40

# post-CTS repair against the SDC read again (flow/post_cts.tcl), not the stock step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAYDA_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
# slack at each corner on its own extraction: max RC slow, min RC fast
export POST_FINAL_REPORT_TCL  = $(CAYDA_ROOT)/flow/corners.tcl
export CAYDA_RCX_MAX = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export CAYDA_RCX_MIN = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# no delay cells: without this the flow buffers every port with clkdlybuf4s15_1
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

export NUM_CORES = 2
