# POST_CTS_TCL: the stock CTS step repairs against the SDC as it stood before the tree; here the
# SDC is read again with the clock propagated, then both corners are repaired and legalised.
set ::clock_tree_built 1
read_sdc $::env(CAYDA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
