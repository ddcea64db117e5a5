# all.tcl -- runs every tcltest file tests/*.test in one process and fails if any test failed or
# was skipped, if none ran, or if any file did not run to its end.
#   tclsh tests/all.tcl
# A file runs to its end when the cleanupTests on its last line runs, once. tcltest counts a file
# that errors while it loads, returns or exits early as if it had not existed; here each such file
# is named and fails the suite, as does a file that runs no test.
package require tcltest 2
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

# the suite's own state, apart from the globals that test files set
namespace eval ::all {
    variable failed 0
    variable total 0
    variable skipped 0
    variable reached [dict create]   ;# file -> {{line tests} ...}, one a cleanupTests call
    variable counted 0
    variable exits {}
    variable globals {}
}

# In one process tcltest's counts run on from file to file, so the last file's are the totals.
proc ::tcltest::cleanupTestsHook {} {
    set script [file normalize [info script]]
    if {[file extension $script] ne ".test"} return
    variable numTests
    set ::all::failed $numTests(Failed)
    set ::all::total $numTests(Total)
    set ::all::skipped $numTests(Skipped)
    # the line in the file that called cleanupTests: the innermost frame in that file
    set line ?
    for {set l [info frame]} {$l > 0} {incr l -1} {
        set fr [info frame $l]
        if {[dict get $fr type] eq "source" && [dict exists $fr file]
                && [file normalize [dict get $fr file]] eq $script} {
            set line [dict get $fr line]
            break
        }
    }
    dict lappend ::all::reached $script [list $line [expr {$numTests(Total) - $::all::counted}]]
    set ::all::counted $numTests(Total)
    # a global that a file's tests set stays for the next file (a scalar e there broke an array
    # e): each file's globals go with it
    foreach v [info globals] {
        if {$v ni $::all::globals} { unset -nocomplain ::$v }
    }
}

# The last command of a file: {line text}, comments and blank lines left out.
proc ::all::last_command {path} {
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    for {set i [expr {[llength $lines] - 1}]} {$i >= 0} {incr i -1} {
        set t [string trim [lindex $lines $i]]
        if {$t ne "" && [string index $t 0] ne "#"} { return [list [expr {$i + 1}] $t] }
    }
    return {0 {}}
}

# What keeps a file from counting as run to its end, or {}.
proc ::all::judge {path} {
    variable reached
    variable exits
    lassign [last_command $path] lastline lastcmd
    if {$lastcmd ni {cleanupTests tcltest::cleanupTests ::tcltest::cleanupTests}} {
        return "its last command is not cleanupTests (line $lastline: $lastcmd)"
    }
    set why {}
    if {$path in $exits} { lappend why "called exit" }
    if {![dict exists $reached $path]} {
        lappend why "did not run to its end (it errored while it loaded, or returned or exited before its cleanupTests on line $lastline)"
    } elseif {[llength [dict get $reached $path]] != 1} {
        set calls [dict get $reached $path]
        lappend why "called cleanupTests [llength $calls] times (lines [join [lmap c $calls {lindex $c 0}] {, }])"
    } else {
        lassign [lindex [dict get $reached $path] 0] line n
        if {$line ne $lastline} {
            lappend why "did not run to its end (cleanupTests ran from line $line, not from its last line $lastline)"
        } elseif {$n == 0} {
            lappend why "ran no test"
        }
    }
    return [join $why "; "]
}

# exit inside a test file would end the suite with its code: it errors instead
rename ::exit ::all::exit_real
proc ::exit {{code 0}} {
    lappend ::all::exits [file normalize [info script]]
    return -code error "exit $code called while the suite runs"
}
# the files as runAllTests finds them, before any runs (a file written meanwhile is not judged)
set ::all::files [lsort [::tcltest::GetMatchingFiles]]
set ::all::globals [concat [info globals] errorInfo errorCode]
set ::all::run_failed [runAllTests]
rename ::exit {}
rename ::all::exit_real ::exit

set ::all::bad {}
foreach file $::all::files {
    set why [::all::judge [file normalize $file]]
    if {$why ne ""} { lappend ::all::bad "[file tail $file]: $why" }
}
if {$::all::run_failed && $::all::bad eq "" && $::all::failed + $::all::skipped == 0} {
    lappend ::all::bad "tcltest reported a test file error or a failed test that the counts do not show"
}
# A skipped test is a check that did not run: it fails the suite.
namespace eval ::all {
    puts "tcltest: [expr {$total - $failed - $skipped}] passed, [expr {$failed + $skipped}] failed;\
        [expr {[llength $files] - [llength $bad]}] of [llength $files] files ran to their end"
    foreach b $bad { puts stderr "error: $b" }
    if {$total == 0} { puts stderr "error: no test ran"; exit 1 }
    exit [expr {$failed + $skipped > 0 || [llength $bad] > 0}]
}
