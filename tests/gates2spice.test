# gates2spice.test -- tests of tcl/gates2spice.tcl on the hand-written cases in tests/cases/gates2spice/.
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set conv  [file join $root tcl gates2spice.tcl]
set cases [file join $root tests cases gates2spice]
set lib   [file join $cases cells.spice]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gates2spice_test_[pid]]
file mkdir $tmp

# Runs the converter; returns {exit-code stdout+stderr}.
proc g2s {args} {
    set rc [catch {exec tclsh $::conv {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

test gates2spice-1.1 {good netlist: the expected subcircuit, byte for byte} -body {
    lassign [g2s -lib $lib [file join $cases good.v] [file join $tmp good.spice]] rc out
    list $rc $out [string equal [slurp [file join $tmp good.spice]] [slurp [file join $cases good.spice]]]
} -result {0 {tiny: 4 cells, 12 transistors} 1}

test gates2spice-1.2 {ports: VDD VSS, then the module's, buses from bit 0, upper case} -body {
    regexp -line {^\.subckt .*$} [slurp [file join $tmp good.spice]] line
    set line
} -result {.subckt tiny VDD VSS CLK RST_N A0 A1 Y Q0 Q1}

test gates2spice-1.3 {kit port order and rails: VGND VNB to VSS, VPB VPWR to VDD} -body {
    regexp -line {^X_1_ .*$} [slurp [file join $tmp good.spice]] line
    set line
} -result {X_1_ A0 A1 VSS VSS VDD VDD n_0_ sky130_fd_sc_hd__nand2_1}

test gates2spice-1.4 {an unconnected output pin gets its own node} -body {
    regexp -line {^X_3_ .*$} [slurp [file join $tmp good.spice]] line
    lindex $line end-1
} -result {nnc__3__Q_N}

test gates2spice-1.5 {budgets: over the transistor or cell budget is an error, and no output} -body {
    file delete -force [file join $tmp over.spice]
    lassign [g2s -lib $lib -maxfets 11 [file join $cases good.v] [file join $tmp over.spice]] rc1 out1
    lassign [g2s -lib $lib -maxcells 3 [file join $cases good.v] [file join $tmp over.spice]] rc2 out2
    list $rc1 $out1 $rc2 $out2 [file exists [file join $tmp over.spice]]
} -result {1 {gates2spice: error: tiny has 12 transistors, over the budget of 11} 1 {gates2spice: error: tiny has 4 cells, over the budget of 3} 0}

test gates2spice-2.1 {garbled netlist: a clear message, non-zero exit, no output} -body {
    lassign [g2s -lib $lib [file join $cases garbled.v] [file join $tmp garbled.spice]] rc out
    list $rc [string match "gates2spice: error: garbled netlist:*" $out] [file exists [file join $tmp garbled.spice]]
} -result {1 1 0}

test gates2spice-2.2 {missing netlist} -body {
    g2s -lib $lib [file join $cases no_such.v] [file join $tmp x.spice]
} -match glob -result {1 {gates2spice: error: gate netlist '*no_such.v' does not exist}}

test gates2spice-2.3 {a cell the library does not hold} -body {
    g2s -lib $lib [file join $cases unknown_cell.v] [file join $tmp x.spice]
} -match glob -result {1 {gates2spice: error: cell 'sky130_fd_sc_hd__xor2_1' (instance _1_) is not in the cell library *}}

test gates2spice-2.4 {a library path of a kit that is not here} -body {
    g2s -lib /opt/pdk/nokit/libs.ref/nokit.spice [file join $cases good.v] [file join $tmp x.spice]
} -result {1 {gates2spice: error: cell library '/opt/pdk/nokit/libs.ref/nokit.spice' does not exist}}

test gates2spice-2.5 {a constant on a pin, with no tie cell} -body {
    g2s -lib $lib [file join $cases constant.v] [file join $tmp x.spice]
} -result {1 {gates2spice: error: constant 1'b1 in a connection: tie it with a kit cell (hilomap)}}

test gates2spice-2.6 {an input pin left unconnected} -body {
    g2s -lib $lib [file join $cases open_input.v] [file join $tmp x.spice]
} -result {1 {gates2spice: error: input pin B of sky130_fd_sc_hd__nand2_1 (instance _1_) is not connected}}

test gates2spice-2.7 {an empty file} -body {
    set f [open [file join $tmp empty.v] w]; close $f
    g2s -lib $lib [file join $tmp empty.v] [file join $tmp x.spice]
} -match glob -result {1 {gates2spice: error: gate netlist '*empty.v' is empty}}

test gates2spice-2.8 {wrong arguments} -body {
    lindex [g2s [file join $cases good.v]] 0
} -result 1

file delete -force $tmp
cleanupTests
