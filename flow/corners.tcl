# POST_FINAL_REPORT_TCL: each corner timed on its own extraction (slow on max RC, fast on min RC),
# recovery and removal checks on, into $REPORTS_DIR/6_corners.rpt.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
sta::set_recovery_removal_checks_enabled 1    ;# OpenSTA leaves them off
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
# each data input on its own: its worst path at each corner, or "none" when nothing times it
set f [open $rpt a]
puts $f "== inputs"
foreach port [lsort [lmap p [all_inputs -no_clocks] {get_full_name $p}]] {
  foreach corner {slow fast} {
    foreach {check flag} {setup max hold min} {
      set worst none
      foreach pe [find_timing_paths -from [get_ports $port] -corner $corner -path_delay $flag \
                      -group_path_count 1000 -endpoint_path_count 1] {
        set s [get_property $pe slack]
        if {$worst eq "none" || $s < $worst} { set worst $s }
      }
      if {$worst ne "none"} { set worst [format %.4f $worst] }
      puts $f "input $port $check slack $corner $worst"
    }
  }
}
close $f
