# flow.tcl -- cayda_decoder through the stock OpenROAD flow at $FLOW_HOME, routed, and its figures.
#   tclsh flow/flow.tcl                  run the flow afresh in $SIGNOFF_DIR/flow, else build/flow
#                                        (2 cores), then read it
#   tclsh flow/flow.tcl -read DIR        only read the files in DIR
#   source flow/flow.tcl                 defines flow::figures, runs nothing
# Figures, as "name = number":
#   drc_violations       last DRT-0199 count of the route log, equal to 5_route_drc.rpt's entries
#   antenna_violations   nets of the last check_antennas (ANT-0002)
#   period_ns            clock period in 6_corners.rpt, equal to 6_final.sdc's
#   derate_pct           least early or late derate in 6_final.sdc; a type left underated counts 0
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#                        worst max (setup, recovery) and min (hold, removal) slack in 6_corners.rpt
# Every input of the routed netlist (6_final.v) but clk must be timed at both corners, setup and
# hold, in 6_corners.rpt's inputs section; its slacks are printed as notes, not figures.
# A missing file or section, a garbled line, an untimed corner or input is an error: exit 1.

namespace eval flow {}

proc flow::slurp {path} {
    if {![file isfile $path]} { error "missing report: $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Lines holding KEY must each match RE (one capture); returns the captures in order.
proc flow::grab {text key re what} {
    set found {}
    foreach line [split $text \n] {
        if {[string first $key $line] < 0} continue
        if {![regexp -- $re $line -> value]} { error "garbled line in $what: $line" }
        lappend found $value
    }
    return $found
}

proc flow::drc {route_log drc_rpt} {
    set log [slurp $route_log]
    if {[string first {[INFO DRT-0198] Complete detail routing.} $log] < 0} {
        error "$route_log: detailed routing did not complete (no DRT-0198)"
    }
    set counts [grab $log {DRT-0199} {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $route_log]
    if {![llength $counts]} { error "$route_log: no DRT-0199 violation count" }
    set listed [llength [grab [slurp $drc_rpt] {violation type} {^\s*violation type: (\S.*)$} $drc_rpt]]
    set n [lindex $counts end]
    if {$n != $listed} { error "$route_log says $n DRC violations, $drc_rpt lists $listed" }
    return $n
}

proc flow::antenna {route_log ant_rpt} {
    set log [slurp $route_log]
    set at [string first {[INFO DRT-0198] Complete detail routing.} $log]
    if {$at < 0} { error "$route_log: detailed routing did not complete (no DRT-0198)" }
    set nets [grab [string range $log $at end] {ANT-0002} \
                  {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $route_log]
    if {![llength $nets]} { error "$route_log: no check_antennas count (ANT-0002) after detailed routing" }
    slurp $ant_rpt                            ;# must exist, empty when clean
    return [lindex $nets end]
}

# Sections of 6_corners.rpt: "== NAME" lines; returns a dict NAME -> text.
proc flow::sections {text} {
    set out {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^== (.+)$} $line -> name]} { dict set out $name {}; continue }
        if {$name ne {}} { dict append out $name $line\n }
    }
    return $out
}

proc flow::section {secs name path} {
    if {![dict exists $secs $name]} { error "$path: no section '== $name'" }
    return [dict get $secs $name]
}

proc flow::number {value what} {
    if {![string is double -strict $value] || abs($value) >= 1e29} {
        error "$what: '$value' is not a timed figure"
    }
    return $value
}

proc flow::corners {corners_rpt} {
    set secs [sections [slurp $corners_rpt]]
    set type [grab [section $secs analysis $corners_rpt] {analysis type} {^analysis type (\S+)$} $corners_rpt]
    if {$type ne "on_chip_variation"} { error "$corners_rpt: analysis type '$type', not on_chip_variation" }
    set periods [grab [section $secs clocks $corners_rpt] clk {^clk\s+(\S+)\s+\S+\s+\S+$} $corners_rpt]
    if {[llength $periods] != 1} { error "$corners_rpt: [llength $periods] lines for clock clk, not one" }
    dict set out period [number [lindex $periods 0] "$corners_rpt period"]
    foreach corner {slow fast} {
        set text [section $secs "corner $corner" $corners_rpt]
        foreach check {setup hold} {
            set v [grab $text "worst $check slack" "^worst $check slack $corner (\\S+)\$" $corners_rpt]
            if {[llength $v] != 1} { error "$corners_rpt: [llength $v] worst $check slack lines at $corner, not one" }
            dict set out ${check}_$corner [number [lindex $v 0] "$corners_rpt $check slack at $corner"]
        }
    }
    return $out
}

# The routed netlist's input ports, bit by bit (code[7:0] -> code[0] .. code[7]), clk left out.
proc flow::inputs {final_v} {
    set v [slurp $final_v]
    set ports {}
    foreach {- msb lsb name} [regexp -all -line -inline {^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;} $v] {
        if {$name eq "clk"} continue
        if {$msb eq ""} { lappend ports $name; continue }
        for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} { lappend ports "$name\[$i\]" }
    }
    if {![llength $ports]} { error "$final_v: no input port but clk" }
    return $ports
}

# The inputs section of 6_corners.rpt: "input PORT setup|hold slack slow|fast VALUE"; every port
# of PORTS needs all four, each a timed figure. Returns a dict PORT -> {check,corner slack ...}.
proc flow::input_slacks {corners_rpt ports} {
    set text [section [sections [slurp $corners_rpt]] inputs $corners_rpt]
    set out {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^input (\S+) (setup|hold) slack (slow|fast) (\S+)$} $line -> port check corner value]} {
            error "garbled line in $corners_rpt: $line"
        }
        if {$value eq "none"} { error "$corners_rpt: input $port has no timed $check path at $corner" }
        if {[dict exists $out $port $check,$corner]} { error "$corners_rpt: input $port $check at $corner printed twice" }
        dict set out $port $check,$corner [number $value "$corners_rpt $check slack of input $port at $corner"]
    }
    foreach port $ports {
        foreach key {setup,slow hold,slow setup,fast hold,fast} {
            if {![dict exists $out $port] || ![dict exists [dict get $out $port] $key]} {
                error "$corners_rpt: input $port: no [string map {, { slack at }} $key]"
            }
        }
    }
    return $out
}

# The derates as write_sdc states them: "set_timing_derate ?-cell_delay? ?-net_delay? ?-data?
# ?-clock? -early|-late VALUE ?objects?"; later lines override earlier ones.
proc flow::derate {final_sdc} {
    set sdc [slurp $final_sdc]
    set clocks [grab $sdc create_clock {^create_clock .*-period (\S+) } $final_sdc]
    if {[llength $clocks] != 1} { error "$final_sdc: [llength $clocks] create_clock lines, not one" }
    set d {}
    foreach line [split $sdc \n] {
        if {![string match {set_timing_derate *} $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set types {}; set paths {}; set when {}; set value {}
        foreach w $words {
            switch -- $w {
                -cell_delay { lappend types cell }
                -net_delay  { lappend types net }
                -data       { lappend paths data }
                -clock      { lappend paths clock }
                -early - -late { set when [string range $w 1 end] }
                default {
                    if {$value eq {} && [string is double -strict $w]} { set value $w } else {
                        error "garbled or unparsed derate in $final_sdc: $line"
                    }
                }
            }
        }
        if {$when eq {} || $value eq {}} { error "garbled derate in $final_sdc: $line" }
        if {![llength $types]} { set types {cell net} }
        if {![llength $paths]} { set paths {clock data} }
        foreach t $types { foreach p $paths { dict set d $t,$p,$when $value } }
    }
    set least {}
    foreach t {cell net} { foreach p {clock data} { foreach when {early late} {
        set v [expr {[dict exists $d $t,$p,$when] ? [dict get $d $t,$p,$when] : 1.0}]
        set pct [expr {$when eq "early" ? (1.0 - $v) * 100 : ($v - 1.0) * 100}]
        if {$least eq {} || $pct < $least} { set least $pct }
    } } }
    return [list [number [lindex $clocks 0] "$final_sdc period"] $least]
}

# Every figure from a finished flow: LOGS, REPORTS, RESULTS are the flow's three folders.
proc flow::figures {logs reports results} {
    set route_log   [file join $logs 5_2_route.log]
    set drc_rpt     [file join $reports 5_route_drc.rpt]
    set ant_rpt     [file join $reports drt_antennas.log]
    set corners_rpt [file join $reports 6_corners.rpt]
    set final_sdc   [file join $results 6_final.sdc]
    set final_v     [file join $results 6_final.v]
    set c [corners $corners_rpt]
    input_slacks $corners_rpt [inputs $final_v]
    lassign [derate $final_sdc] sdc_period pct
    if {abs($sdc_period - [dict get $c period]) > 1e-6} {
        error "$final_sdc period $sdc_period differs from $corners_rpt's [dict get $c period]"
    }
    return [list drc_violations [drc $route_log $drc_rpt] antenna_violations [antenna $route_log $ant_rpt] \
        period_ns [dict get $c period] derate_pct [format %.2f $pct] \
        setup_slack_slow_ns [dict get $c setup_slow] hold_slack_slow_ns [dict get $c hold_slow] \
        setup_slack_fast_ns [dict get $c setup_fast] hold_slack_fast_ns [dict get $c hold_fast]]
}

proc flow::run {root} {
    foreach var {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($var)]} { error "\$$var is not set" }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) flow]
                    : [file join $root build flow]}]
    set sub [file join sky130hd cayda_decoder base]
    foreach dir {logs objects reports results} { file delete -force [file join $work $dir $sub] }
    file mkdir $work
    set log [file join $work make.log]
    puts "flow: make -C $::env(FLOW_HOME) in $work (log make.log there)"
    set t0 [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$work NUM_CORES=2 >& $log} message]} {
        catch {puts [exec tail -n 30 $log]}
        error "the flow failed: $message"
    }
    puts "flow: finished in [expr {[clock seconds] - $t0}] s"
    foreach name {6_final.odb 6_final.gds} {
        if {![file isfile [file join $work results $sub $name]]} { error "the flow wrote no $name" }
    }
    return [list [file join $work logs $sub] [file join $work reports $sub] [file join $work results $sub]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        switch -- [llength $argv],[lindex $argv 0] {
            0, { set dirs [flow::run $root] }
            2,-read { set d [lindex $argv 1]; set dirs [list $d $d $d] }
            default { error "usage: tclsh flow/flow.tcl ?-read DIR?" }
        }
        set figs [flow::figures {*}$dirs]
        set ins [flow::input_slacks [file join [lindex $dirs 1] 6_corners.rpt] \
                     [flow::inputs [file join [lindex $dirs 2] 6_final.v]]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    dict for {port s} $ins {
        puts "note: input $port slack (ns): setup slow [dict get $s setup,slow], hold slow [dict get $s hold,slow],\
              setup fast [dict get $s setup,fast], hold fast [dict get $s hold,fast]"
    }
    dict for {name value} $figs { puts "$name = $value" }
}
