# flow/corners.tcl: ORFS's POST_FINAL_REPORT_TCL. After the stock final report (one extraction
# for both corners), each corner is timed on its own extraction: slow with the kit's max RC rules,
# fast with its min RC rules, and the registers' recovery and removal checks on (OpenSTA leaves them
# off). Writes $REPORTS_DIR/6_corners.rpt, which flow/flow.tcl reads.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
sta::set_recovery_removal_checks_enabled 1    ;# RST_N's release is timed (flow/cayda_decoder.sdc)
define_process_corner -ext_model_index 0 X
foreach {corner rules} [list slow $::env(CAYDA_RCX_MAX) fast $::env(CAYDA_RCX_MIN)] {
  extract_parasitics -ext_model_file $rules
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}
set f [open $rpt w]
puts $f "== analysis"
puts $f "analysis type [sta::operating_condition_analysis_type]"
puts $f "== clocks"
close $f
report_clock_properties >> $rpt
foreach corner {slow fast} {
  set f [open $rpt a]
  puts $f "== corner $corner"
  foreach {check flag} {setup -max hold -min} {
    puts $f "worst $check slack $corner [format %.4f [sta::worst_slack -corner $corner $flag]]"
  }
  close $f
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} >> $rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} >> $rpt
}
