# logic_bench.test -- tests of tcl/logic_bench.tcl: its figure reader, the script on the small
# benches in tests/cases/logic/, and the real bench, which must print failures = 0 and
# reset_unknowns = 0.
package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::logic_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases logic]
    variable tclsh [info nameofexecutable]
}
source [file join $::logic_test::root tcl logic_bench.tcl]

# Runs the script as the sign-off command does (from the root, no SIGNOFF_DIR); returns
# {exitcode output}.
proc ::logic_test::run {args} {
    variable root; variable tclsh
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set here [pwd]
    cd $root
    set code [catch {exec $tclsh [file join $root tcl logic_bench.tcl] {*}$args 2>@1} out]
    cd $here
    array set ::env $saved
    return [list $code $out]
}
proc ::logic_test::case {name} { file join $::logic_test::cases $name }

test logic-1.1 {figures: both figures read} -body {
    logic_bench::figures "checks = 10\nfailures = 2\nreset_unknowns = 0\n"
} -result {failures 2 reset_unknowns 0}

test logic-1.2 {figures: a missing reset_unknowns is an error} -body {
    logic_bench::figures "failures = 0\n"
} -returnCodes error -result {the bench printed no reset_unknowns}

test logic-1.3 {figures: a missing failures is an error} -body {
    logic_bench::figures "reset_unknowns = 0\n"
} -returnCodes error -result {the bench printed no failures}

test logic-1.4 {figures: a garbled value is an error, not a zero} -body {
    logic_bench::figures "failures = 3x\nreset_unknowns = 0\n"
} -returnCodes error -result {garbled figure line: failures = 3x}

test logic-1.5 {figures: a figure printed twice is an error} -body {
    logic_bench::figures "failures = 0\nreset_unknowns = 0\nfailures = 1\n"
} -returnCodes error -result {figure failures printed twice}

test logic-1.6 {figures: a negative count is garbled} -body {
    logic_bench::figures "failures = -1\nreset_unknowns = 0\n"
} -returnCodes error -result {garbled figure line: failures = -1}

test logic-2.1 {script: a bench that prints no reset_unknowns exits 1} -body {
    lassign [::logic_test::run -bench [::logic_test::case no_reset_figure.sv] \
                 -model [::logic_test::case no_model.sv]] code out
    list $code [string match "*error: the bench printed no reset_unknowns*" $out]
} -result {1 1}

test logic-2.2 {script: $fatal in the bench exits 1 although both figures were printed} -body {
    lassign [::logic_test::run -bench [::logic_test::case fatal.sv] \
                 -model [::logic_test::case no_model.sv]] code out
    list $code [string match "*error: vvp failed*" $out]
} -result {1 1}

test logic-2.3 {script: a bench that does not compile exits 1} -body {
    lassign [::logic_test::run -bench [::logic_test::case syntax_error.sv] \
                 -model [::logic_test::case no_model.sv]] code out
    list $code [string match "*error: iverilog failed*" $out]
} -result {1 1}

test logic-2.4 {script: a missing model file exits 1} -body {
    lassign [::logic_test::run -bench [::logic_test::case good.sv] \
                 -model [::logic_test::case nothing_here.sv]] code out
    list $code [string match "*error: missing file: *nothing_here.sv*" $out]
} -result {1 1}

test logic-2.5 {script: a good bench exits 0 and its figures are printed as they are} -body {
    lassign [::logic_test::run -bench [::logic_test::case good.sv] \
                 -model [::logic_test::case no_model.sv]] code out
    list $code [regexp -line {^failures = 3$} $out] [regexp -line {^reset_unknowns = 0$} $out]
} -result {0 1 1}

test logic-3.1 {the real bench: the clean decoder and model, no mismatch and no unknown} -body {
    lassign [::logic_test::run] code out
    list $code [regexp -line {^failures = 0$} $out] [regexp -line {^reset_unknowns = 0$} $out]
} -result {0 1 1}

cleanupTests
