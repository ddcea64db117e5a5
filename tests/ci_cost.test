# ci_cost.test -- tests of tcl/ci_cost.tcl on the cases in tests/cases/ci_cost/ (its README).

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::cc_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases ci_cost]
    variable tclsh [info nameofexecutable]
    variable script [file join $root tcl ci_cost.tcl]
}
source $::cc_test::script

# Run the script as CI's reader would: {exit-code stdout stderr}.
proc ::cc_test::run {args} {
    variable tclsh; variable script
    set code [catch {exec $tclsh $script {*}$args 2>@1} out opts]
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 2]
        # exec adds its own last line for a non-zero exit; the script's words are before it
        regsub {\nchild process exited abnormally$} $out {} out
        return [list $ec $out]
    }
    return [list 0 $out]
}

test cost-1.1 {two ramp runs and one .ac run: runs, iterations span, CPU and wall minutes} -body {
    set rows [ci_cost::table [list [file join $::cc_test::cases good]]]
    list [dict get $rows good/spec/ramp] [dict get $rows good/spec/zout]
} -result {{2 100000 120000 1140.0 1170.0} {1 0 0 6.0 12.0}}

test cost-1.2 {the printed table sums every run: 19.1 CPU core-minutes, 19.7 wall minutes} -body {
    lassign [::cc_test::run [file join $::cc_test::cases good]] code out
    list $code [lindex [split [string trim $out] \n] end]
} -result {0 {| all | 3 | | 19.1 | 19.7 |}}

test cost-1.3 {a command bench's folder: each NAME.log beside its deck NAME.sp is one run; command.log is passed over} -body {
    set rows [ci_cost::table [list [file join $::cc_test::cases command]]]
    dict get $rows command/spec/model
} -result {2 0 4400 60.0 60.0}

test cost-2.1 {a run cut short (no elapsed-time line) is an error, not a zero} -body {
    ::cc_test::run [file join $::cc_test::cases cut]
} -match glob -result {1 {error: *cut/spec/step/tt/run.log: no 'Total elapsed time (seconds) = ...' line*}}

test cost-2.2 {a garbled count (nan) is an error} -body {
    ::cc_test::run [file join $::cc_test::cases garbled]
} -match glob -result {1 {error: *garbled/spec/step/tt/run.log: 'Transient iterations = nan' is not a count that can be read}}

test cost-2.3 {a folder with no run.log is an error} -body {
    ::cc_test::run [makeDirectory empty_signoff_dir]
} -match glob -result {1 {error: *empty_signoff_dir: no ngspice log (NAME.log with its deck NAME.sp beside it) found}}

test cost-2.6 {a run.log with no deck beside it (the sign-off command's own log) is passed over} -body {
    lsort [dict keys [ci_cost::table [list [file join $::cc_test::cases good]]]]
} -result {good/spec/ramp good/spec/zout}

test cost-2.4 {one bad folder among good ones: no totals are printed} -body {
    lassign [::cc_test::run [file join $::cc_test::cases good] [file join $::cc_test::cases cut]] code out
    list $code [string match "*| all |*" $out]
} -result {1 0}

test cost-2.5 {no argument: usage and exit 2} -body {
    ::cc_test::run
} -match glob -result {2 {usage: *}}

cleanupTests
