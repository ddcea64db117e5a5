# model.test -- tcltest tests of the model bench (tcl/model_bench.tcl) and the real-number model
# (model/cayda_dac.sv, run in Icarus through benches/model_tb.sv).
#
# Committed inputs are in tests/cases/model/ (its README says what each holds); the synthetic
# waves (a tone with one known spur, an exponential step) are made here from their formulas.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::mt {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases model]
}
source [file join $::mt::root tcl model_bench.tcl]

proc ::mt::tmpdir {} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cayda_model_test_[pid]]
    file mkdir $d
    return $d
}

# ---- the spectrum and the step ----

test model-1.1 {SFDR of a coherent tone in bin 205 with one spur 60 dB down at its third harmonic} -body {
    set pi [expr {acos(-1)}]
    set x {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend x [expr {sin(2 * $pi * 205 * $n / 4096.0) + 1e-3 * sin(2 * $pi * 615 * $n / 4096.0) + 0.5}]
    }
    lassign [mb::sfdr $x 205] dbc bin
    list [format %.3f $dbc] $bin
} -result {60.000 615}

test model-1.2 {the step's time constant and delay from an exponential: 15 ns after 3 ns} -body {
    set t {}
    set v {}
    for {set k 0} {$k <= 6000} {incr k} {
        set tt [expr {$k * 0.1e-9}]
        lappend t $tt
        set a [expr {$tt - 50e-9 - 3e-9}]
        lappend v [expr {$a <= 0 ? -0.4 : -0.4 + 0.8 * (1 - exp(-$a / 15e-9))}]
    }
    lassign [mb::fit_step $t $v 50e-9 545e-9] tau del
    list [format %.2f [expr {$tau * 1e9}]] [format %.1f [expr {$del * 1e9}]]
} -result {15.00 3.0}

test model-1.3 {a step that does not settle in its window is an error, not a time constant} -body {
    set t {}
    set v {}
    for {set k 0} {$k <= 6000} {incr k} {
        set tt [expr {$k * 0.1e-9}]
        lappend t $tt
        lappend v [expr {$tt <= 50e-9 ? 0.0 : 0.8 * (1 - exp(-($tt - 50e-9) / 1e-6))}]
    }
    mb::fit_step $t $v 50e-9 545e-9
} -returnCodes error -match glob -result {step: the load voltage did not settle*}

# ---- the drawn cells and buses from the extraction ----

test model-2.1 {cell 0 as drawn: its own devices and capacitors, array nets mapped, other cells' nets to VSS} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::mt::cases array.spice]
} -body {
    split [mb::drawn_cell [mb::read_array] 0] \n
} -result {{X1 s0 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=12} {X2 s0 GP xc0_cp s0 sky130_fd_pr__pfet_01v8_lvt ad=1.008 pd=7.02 as=1.9488 ps=14.02 w=6.72 l=0.35} {X3 OUTP VBOC xc0_cp WC sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=0.5} {Cw1 OUTP xc0_cp 3e-16} {Cw2 s0 VSS 2e-14} {Cw6 VSS s0 1e-16}}

test model-2.2 {the buses: capacitors on OUTP and OUTN that reach no cell's own net; OUTP-OUTN counts for both} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::mt::cases array.spice]
} -body {
    set b [mb::bus_caps [mb::read_array]]
    list [format %.3g [dict get $b OUTP]] [format %.3g [dict get $b OUTN]]
} -result {4.1e-14 5.1e-14}

test model-2.3 {an extracted line that is neither a device nor a capacitor is an error} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::mt::cases array_bad.spice]
} -body {
    mb::read_array
} -returnCodes error -result {extracted array line not read: R7 s0 s1 10}

test model-2.4 {a netlist with no cayda_array is an error} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::mt::cases params_short.txt]
} -body {
    mb::read_array
} -returnCodes error -result {SIGNOFF_NETLIST holds no cayda_array}

# ---- the model in Icarus ----

test model-3.1 {nominal model: code k gives k x 125 nA into OUTP and (256 - k) x 125 nA into OUTN, one period late} -setup {
    set mb::dir [::mt::tmpdir]
} -body {
    set rows [mb::model_run t31 "" {0 1 127 128 255}]
    lmap c {0 1 127 128 255} r $rows {
        list $c [format %.4f [expr {[lindex $r 0] / 125e-9}]] [format %.4f [expr {[lindex $r 1] / 125e-9}]]
    }
} -cleanup {
    file delete -force $mb::dir
} -result {{0 0.0000 256.0000} {1 1.0000 255.0000} {127 127.0000 129.0000} {128 128.0000 128.0000} {255 255.0000 1.0000}}

test model-3.2 {a parameter file that leaves keys out stops the model with an error} -setup {
    set mb::dir [::mt::tmpdir]
} -body {
    mb::model_run t32 [file join $::mt::cases params_short.txt] {0 255}
} -cleanup {
    file delete -force $mb::dir
} -returnCodes error -match glob -result {the model's simulation failed: error: cayda_dac: *params_short.txt holds 10 values, not 130}

test model-3.3 {a value that is not a number stops the model with an error} -setup {
    set mb::dir [::mt::tmpdir]
} -body {
    mb::model_run t33 [file join $::mt::cases params_nan.txt] {0 255}
} -cleanup {
    file delete -force $mb::dir
} -returnCodes error -match glob -result {the model's simulation failed: error: cayda_dac: *params_nan.txt: unreadable line: cload nan*}

cleanupTests
