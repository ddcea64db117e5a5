# ramp_levels.test -- tests of tcl/ramp_levels.tcl on the small cases in tests/cases/ramp_levels/
# and on 256-code waves written each run: ideal, one level moved, and a shorter lead-in.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::lv_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases ramp_levels]
    variable tclsh [info nameofexecutable]
    variable unit  125e-9
}
source [file join $::lv_test::root tcl ramp_levels.tcl]

# A run folder: wave.dat of the ideal ramp with level CODE of I(OUTP) moved by DELTA amperes,
# the committed log, and the committed deck head with its lead-in set to LEAD.
proc ::lv_test::rundir {name {code 0} {delta 0.0} {lead 10e-6} {log run.log} {deck run.sp}} {
    variable cases; variable unit
    set dir [makeDirectory $name]
    set period 500e-9
    set f [open [file join $dir wave.dat] w]
    puts $f " time i(vmp) i(vmn) v(xdut.vbp)"
    puts $f " 0 [expr {128 * $unit}] [expr {128 * $unit}] 0.6"
    for {set j 0} {$j < 256} {incr j} {
        set ip [expr {$j * $unit + ($j == $code ? $delta : 0.0)}]
        set in [expr {(256 - $j) * $unit}]
        foreach t [list [expr {$lead + ($j + 1) * $period + 1e-9}] [expr {$lead + ($j + 2) * $period - 1e-9}]] {
            puts $f " [format %.9e $t] [format %.9e $ip] [format %.9e $in] 0.6"
        }
    }
    close $f
    file copy -force [file join $cases $log] [file join $dir run.log]
    set f [open [file join $cases $deck]]
    set text [string map [list tlead=10e-6 tlead=$lead] [read $f]]
    close $f
    set f [open [file join $dir run.sp] w]
    puts -nonewline $f $text
    close $f
    return $dir
}

# Runs the script; returns {exitcode stdout+stderr}.
proc ::lv_test::run {args} {
    variable root; variable tclsh
    set code [catch {exec $tclsh [file join $root tcl ramp_levels.tcl] {*}$args 2>@1} out]
    return [list $code $out]
}

# The max_dlevel_lsb and at_code of the table's row for folder DIR.
proc ::lv_test::diff_of {out dir} {
    foreach line [split $out \n] {
        set cells [lmap c [split $line |] {string trim $c}]
        if {[lindex $cells 1] eq $dir} { return [list [lindex $cells 11] [lindex $cells 12]] }
    }
    return {}
}

test levels-1.1 {ngspice's counts are read from the rusage lines} -body {
    levels::cost [file join $::lv_test::cases run.log]
} -result {iterations 41000 points 12000 accepted 10000 rejected 2000 cpu_s 600.25}

test levels-1.2 {a log without a count is an error, not a zero} -body {
    levels::cost [file join $::lv_test::cases run_norejected.log]
} -returnCodes error -match glob -result {*no 'Rejected timepoints = ...' line*}

test levels-1.3 {the settings are the deck's .option line without the seed} -body {
    levels::settings [file join $::lv_test::cases run.sp]
} -result {reltol=1e-3 trtol=20 method=gear klu}

test levels-1.4 {a deck without an .option line is an error} -body {
    levels::settings [file join $::lv_test::cases run_nooption.sp]
} -returnCodes error -match glob -result {*no '.option seed=...' line*}

test levels-1.5 {the period and the lead-in are read from the deck's stimulus line} -body {
    levels::timing [file join $::lv_test::cases run.sp]
} -result {500e-9 10e-6}

test levels-1.6 {a deck without its stimulus line is an error} -body {
    levels::timing [file join $::lv_test::cases run_nooption.sp]
} -returnCodes error -match glob -result {*no '.param rsrc=... tper=... tlead=...' stimulus line}

test levels-2.1 {the same run compares to zero and passes} -setup {
    set a [::lv_test::rundir ref]
    set b [::lv_test::rundir same]
} -body {
    lassign [::lv_test::run compare $a $b] code out
    list $code [::lv_test::diff_of $out $b]
} -cleanup { removeDirectory ref; removeDirectory same } -result {0 {0.00000 0}}

test levels-2.2 {one level moved by 0.02 LSB (5 nA) fails, and its code is named} -setup {
    set a [::lv_test::rundir ref]
    set b [::lv_test::rundir moved 212 5e-9]
} -body {
    lassign [::lv_test::run compare $a $b] code out
    list $code [::lv_test::diff_of $out $b] [string match "*error: levels moved by more than 0.01 LSB in: $b*" $out]
} -cleanup { removeDirectory ref; removeDirectory moved } -result {1 {0.02000 212} 1}

test levels-2.3 {one level moved by 0.005 LSB passes} -setup {
    set a [::lv_test::rundir ref]
    set b [::lv_test::rundir small 17 1.25e-9]
} -body {
    lassign [::lv_test::run compare $a $b] code out
    list $code [::lv_test::diff_of $out $b]
} -cleanup { removeDirectory ref; removeDirectory small } -result {0 {0.00500 17}}

test levels-2.4 {a run with a shorter lead-in is compared code by code} -setup {
    set a [::lv_test::rundir ref]
    set b [::lv_test::rundir short 0 0.0 2e-6]
} -body {
    lassign [::lv_test::run compare $a $b] code out
    list $code [::lv_test::diff_of $out $b]
} -cleanup { removeDirectory ref; removeDirectory short } -result {0 {0.00000 0}}

test levels-2.5 {a run folder without its wave fails with a message} -setup {
    set a [::lv_test::rundir ref]
    set b [makeDirectory empty]
} -body {
    ::lv_test::run compare $a $b
} -cleanup { removeDirectory ref; removeDirectory empty } -match glob -result {1 {error: cannot read the wave file*}}

test levels-3.1 {the stimulus is remade with another lead-in and edge between the deck's own lines} -body {
    set deck [list {* deck} {.option seed=1 reltol=1e-4} {.param rsrc=1000 tper=500e-9 tlead=10e-6 tstop=1.390000e-04} \
        {VCLK CLK_src 0 PULSE(...)} {.ic v(xdut.xl0.m)={vdd}} {.end}]
    set lines [levels::restimulate $deck 2e-6 1e-9]
    set k [lsearch -glob $lines {VCLK *}]
    set edge [expr {[lindex [lindex $lines $k+3] 1] - [lindex [lindex $lines $k+2] 1]}]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines end-1] [expr {abs($edge - 1.25e-9) < 1e-15}] \
        $stim::lead $stim::edge
} -result [list {.option seed=1 reltol=1e-4} {.param rsrc=1000 tper=500e-9 tlead=2e-6 tstop=1.310000e-04} {.ic v(xdut.xl0.m)={vdd}} 1 $stim::lead $stim::edge]

test levels-3.2 {a deck without the stimulus block is an error} -body {
    levels::restimulate [list {* deck} {.end}] 2e-6 1e-9
} -returnCodes error -result {cannot find the ramp stimulus block in the deck}

cleanupTests
