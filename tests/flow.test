# flow.test -- tests of flow/flow.tcl's reading of the flow's reports, on the cases in
# tests/cases/flow/ (its README), each laid over a copy of good/. The flow itself is not run here.
package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::flow_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases flow]
    variable work  [file join $root build tests flow]
    variable tclsh [info nameofexecutable]
}
source [file join $::flow_test::root flow flow.tcl]

# good/ with CASE's files over it (and the files in DROP removed), in a folder of its own.
proc ::flow_test::lay {case {drop {}}} {
    variable cases; variable work
    set dir [file join $work $case]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory [file join $cases good] *] { file copy $f $dir }
    if {$case ne "good" && [file isdirectory [file join $cases $case]]} {
        foreach f [glob -directory [file join $cases $case] *] { file copy -force $f $dir }
    }
    foreach f $drop { file delete [file join $dir $f] }
    return $dir
}
proc ::flow_test::figures {case {drop {}}} {
    set dir [lay $case $drop]
    flow::figures $dir $dir $dir
}
# Runs the script on a laid case as the sign-off command would; returns {exitcode output}.
proc ::flow_test::script {case {drop {}}} {
    variable root; variable tclsh
    set dir [lay $case $drop]
    set code [catch {exec $tclsh [file join $root flow flow.tcl] -read $dir 2>@1} out]
    return [list $code $out]
}

test flow-1.1 {good: every figure} -body {
    ::flow_test::figures good
} -result {drc_violations 0 antenna_violations 0 period_ns 500.00 derate_pct 5.00 setup_slack_slow_ns 247.0021 hold_slack_slow_ns 249.1839 setup_slack_fast_ns 248.3597 hold_slack_fast_ns 249.4697}

test flow-1.2 {good: the script prints name = number lines and exits 0} -body {
    lassign [::flow_test::script good] code out
    list $code [regexp -line {^drc_violations = 0$} $out] [regexp -line {^hold_slack_fast_ns = 249.4697$} $out] \
        [llength [regexp -all -line -inline {^\w+ = \S+$} $out]]
} -result {0 1 1 8}

test flow-2.1 {a missing section: no fast corner in the corners report} -body {
    ::flow_test::figures missing_section
} -returnCodes error -match glob -result {*6_corners.rpt: no section '== corner fast'}

test flow-2.2 {a missing section exits 1 from the script} -body {
    lassign [::flow_test::script missing_section] code out
    list $code [string match "error: *no section '== corner fast'*" $out]
} -result {1 1}

test flow-2.3 {a missing report: no antenna report} -body {
    ::flow_test::figures good drt_antennas.log
} -returnCodes error -match glob -result {missing report: *drt_antennas.log}

test flow-2.4 {a missing report exits 1 from the script} -body {
    lindex [::flow_test::script good 6_final.sdc] 0
} -result 1

test flow-3.1 {a garbled line: the route log's violation count} -body {
    ::flow_test::figures garbled_drc
} -returnCodes error -match glob -result {garbled line in *5_2_route.log: *Number of violations = many.}

test flow-3.2 {a garbled line: a slack with a unit after it} -body {
    ::flow_test::figures garbled_slack
} -returnCodes error -match glob -result {garbled line in *6_corners.rpt: worst hold slack slow 249.3397 ns}

test flow-3.3 {a garbled line exits 1 from the script} -body {
    lindex [::flow_test::script garbled_drc] 0
} -result 1

test flow-4.1 {DRC: the listed violations are counted} -body {
    dict get [::flow_test::figures drc_listed] drc_violations
} -result 2

test flow-4.2 {DRC: a log count the report does not list is an error} -body {
    ::flow_test::figures drc_mismatch
} -returnCodes error -match glob -result {*says 2 DRC violations, *5_route_drc.rpt lists 0}

test flow-4.3 {DRC: a route that did not complete is an error} -body {
    ::flow_test::figures unrouted
} -returnCodes error -match glob -result {*detailed routing did not complete*}

test flow-4.4 {antenna: a violating net is counted} -body {
    dict get [::flow_test::figures antenna_violation] antenna_violations
} -result 1

test flow-5.1 {timing: OpenSTA's figure for no path is not a slack} -body {
    ::flow_test::figures untimed
} -returnCodes error -match glob -result {*setup slack at fast: '1000000000000000019884624838656.0000' is not a timed figure}

test flow-5.2 {timing: an analysis other than on-chip variation is an error} -body {
    ::flow_test::figures not_ocv
} -returnCodes error -match glob -result {*analysis type 'single', not on_chip_variation}

test flow-5.3 {timing: the SDC's period must be the report's} -body {
    ::flow_test::figures period_differs
} -returnCodes error -match glob -result {*period 400.0000 differs from *}

test flow-6.1 {derate: nets left underated give 0} -body {
    dict get [::flow_test::figures derate_cells_only] derate_pct
} -result 0.00

test flow-6.2 {derate: the least of early and late} -body {
    dict get [::flow_test::figures derate_small] derate_pct
} -result 3.00

test flow-6.3 {derate: an instance derate is not read silently} -body {
    ::flow_test::figures derate_instance
} -returnCodes error -match glob -result {garbled or unparsed derate in *: set_timing_derate -cell_delay -early 0.9000 \[get_cells {input9}\]}

# ---- every input timed, TWOS among them

test flow-7.1 {inputs: the routed netlist's inputs bit by bit, clk left out} -body {
    flow::inputs [file join [::flow_test::lay good] 6_final.v]
} -result {rst_n twos {code[0]} {code[1]} {code[2]} {code[3]} {code[4]} {code[5]} {code[6]} {code[7]}}

test flow-7.2 {inputs: TWOS's slacks at both corners, setup and hold} -body {
    set dir [::flow_test::lay good]
    set s [flow::input_slacks [file join $dir 6_corners.rpt] [flow::inputs [file join $dir 6_final.v]]]
    list [dict size $s] [dict get $s twos]
} -result {10 {setup,slow 248.4957 hold,slow 250.2951 setup,fast 249.5520 hold,fast 250.0625}}

test flow-7.3 {inputs: an input with no timed path is an error} -body {
    ::flow_test::figures input_untimed
} -returnCodes error -match glob -result {*6_corners.rpt: input twos has no timed setup path at slow}

test flow-7.4 {inputs: a netlist input the report leaves out is an error} -body {
    ::flow_test::figures input_missing
} -returnCodes error -match glob -result {*6_corners.rpt: input twos: no setup slack at slow}

test flow-7.5 {inputs: a missing routed netlist is an error} -body {
    ::flow_test::figures good 6_final.v
} -returnCodes error -match glob -result {missing report: *6_final.v}

test flow-7.6 {inputs: the script prints TWOS's slacks as a note and exits 1 on an untimed input} -body {
    lassign [::flow_test::script good] code out
    lassign [::flow_test::script input_untimed] code2 out2
    list $code [regexp -line {^note: input twos slack \(ns\): setup slow 248.4957, hold slow 250.2951, setup fast 249.5520, hold fast 250.0625$} $out] \
        $code2 [string match "error: *input twos has no timed setup path at slow*" $out2]
} -result {0 1 1 1}

cleanupTests
