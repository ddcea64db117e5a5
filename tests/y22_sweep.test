# y22_sweep.test -- tests of tcl/y22_sweep.tcl on the hand-written logs of tests/cases/y22_sweep/.

package require tcltest
namespace import -force ::tcltest::*

namespace eval ::ysw_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases y22_sweep]
    variable tclsh [info nameofexecutable]
}

# Runs the script; returns {exitcode stdout stderr}.
proc ::ysw_test::run {args} {
    variable root; variable tclsh; variable cases
    set cmd [list $tclsh [file join $root tcl y22_sweep.tcl]]
    foreach a $args {
        lappend cmd [expr {[string match *.log $a] ? [file join $cases $a] : $a}]
    }
    file mkdir [file join $root build]
    set code [catch {exec {*}$cmd 2> [file join $root build y22_sweep.err]} out]
    set f [open [file join $root build y22_sweep.err]]
    set err [string trim [read $f]]
    close $f
    if {$code} { set out "" }
    if {$code && [lindex $::errorCode 0] eq "CHILDSTATUS"} { set code [lindex $::errorCode 2] }
    return [list $code $out $err]
}

# |dif| by hand, w = 2 pi 500 kHz: wc 0.5 sqrt(1.37^2 + (w 1.6 fF)^2) = 5.21 nS at ss_cold (tt
# 4.81, ff_hot 4.45); wc 0.8 sqrt(0.45^2 + (w 1.7 fF)^2) = 5.36 nS at ff_hot (tt 4.15, ss 4.50).
test ysw-1.1 {the table at lk 2: tt's on, off and dif, the worst corner's |dif|, ss_cold's margins} -body {
    lassign [::ysw_test::run tt.log ss_cold.log ff_hot.log] code out err
    list $code [lrange [split $out \n] 2 end] $err
} -result {0 {{| 0.5 | 1.4 | 15.8 | 1.000, 5.50 | 0.030, 4.00 | 0.970, 1.50 | 5.21 | 0.122 | 0.635 |} {| 0.8 | 1.4 | 15.8 | 0.800, 7.00 | 0.050, 5.70 | 0.750, 1.30 | 5.36 | 0.147 | 0.626 |}} {}}

test ysw-1.2 {-lk 1 gives that keep-alive's point alone} -body {
    lassign [::ysw_test::run -lk 1 tt.log ss_cold.log ff_hot.log] code out err
    list $code [lrange [split $out \n] 2 end]
} -result {0 {{| 0.8 | 1.4 | 29.0 | 0.800, 7.00 | 0.040, 5.70 | 0.760, 1.30 | 5.36 | 0.147 | 0.626 |}}}

test ysw-1.3 {the header names the columns} -body {
    lassign [::ysw_test::run tt.log ss_cold.log ff_hot.log] code out err
    string match "| wc | lc | I_k tt (nA) |*| unit margin ss_cold (V) | cascode margin ss_cold (V) |" [lindex [split $out \n] 0]
} -result 1

test ysw-2.1 {a sweep line that does not parse: exit 1, the line named} -body {
    lassign [::ysw_test::run garbled.log ss_cold.log ff_hot.log] code out err
    list $code $out [string match "error: *garbled.log: sweep line not understood: sweep | wc 0.8 | lc 1.4 | lk 2 | ik_na 15.8x*" $err]
} -result {1 {} 1}

test ysw-2.2 {a point missing at a corner: exit 1} -body {
    lassign [::ysw_test::run tt.log missing.log ff_hot.log] code out err
    list $code $out $err
} -result {1 {} {error: no point wc 0.8 lc 1.4 lk 2 at ss_cold}}

test ysw-2.3 {a log with no sweep line: exit 1} -body {
    lassign [::ysw_test::run empty.log ss_cold.log ff_hot.log] code out err
    list $code [string match "error: *empty.log: no sweep line" $err]
} -result {1 1}

test ysw-2.4 {two logs: usage, exit 2} -body {
    lassign [::ysw_test::run tt.log ss_cold.log] code out err
    list $code [string match "usage: *" $err]
} -result {2 1}

cleanupTests
