# all.tcl -- runs every tcltest file tests/*.test and fails if any test failed or none ran.
#   tclsh tests/all.tcl
package require tcltest 2
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
# runAllTests does not set the exit code: count failures from the summary ourselves.
set ::failed 0
set ::total 0
set ::skipped 0
# In one process tcltest's counts run on from file to file, so the last file's are the totals.
proc ::tcltest::cleanupTestsHook {} {
    if {[file extension [info script]] ne ".test"} return
    variable numTests
    set ::failed $numTests(Failed)
    set ::total $numTests(Total)
    set ::skipped $numTests(Skipped)
}
runAllTests
# A skipped test is a check that did not run: it fails the suite.
puts "tcltest: [expr {$::total - $::failed - $::skipped}] passed, [expr {$::failed + $::skipped}] failed"
if {$::total == 0} { puts stderr "error: no test ran"; exit 1 }
exit [expr {$::failed + $::skipped > 0}]
