# flow/post_cts.tcl: ORFS's POST_CTS_TCL (flow/config.mk sets SKIP_CTS_REPAIR_TIMING = 1).
# The stock CTS step would repair against the SDC as it stood before the tree. Here the SDC is
# read again with the tree built and the clock propagated, then timing is repaired at both
# corners and the cells legalised again.
set ::clock_tree_built 1
read_sdc $::env(CAYDA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
