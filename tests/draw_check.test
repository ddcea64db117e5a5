# draw_check.test -- tests of tcl/draw_check.tcl on run folders written here from known cells.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::dct {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cayda_draw_check_[pid]]
}
source [file join $::dct::root tcl draw_check.tcl]

# Differential step of cell i (A): its units x 250 nA, times (1 + mis_i).
proc ::dct::cell_a {i mis} {
    set u [expr {$i < 15 ? 16 : 1 << ($i - 15)}]
    return [expr {$u * 250e-9 * (1.0 + [lindex $mis $i])}]
}

# One sample's ramp and model folders. MIS: 19 relative errors of the cells; MODEL_MIS the
# model's (the same unless a case moves one); SFDR: {model ramp} figures.
proc ::dct::sample {dir corner n mis model_mis sfdr} {
    set rd [file join $dir spec ramp ${corner}_sample_$n]
    set md [file join $dir spec model ${corner}_sample_$n]
    file mkdir $rd $md
    set f [open [file join $rd wave.dat] w]
    puts $f "time i(vmp) i(vmn)"
    for {set k 0} {$k < 256} {incr k} {
        set d -16e-6
        for {set i 0} {$i < 19} {incr i} {
            set on [expr {$i < 15 ? ($k >> 4) > $i : ($k >> ($i - 15)) & 1}]
            if {$on} { set d [expr {$d + [cell_a $i $mis]}] }
        }
        foreach t [list [expr {2e-6 + ($k + 1) * 500e-9 + 1e-9}] [expr {2e-6 + ($k + 2) * 500e-9 - 1e-9}]] {
            puts $f [format "%.9e %.12e %.12e" $t [expr {16e-6 + $d / 2}] [expr {16e-6 - $d / 2}]]
        }
    }
    close $f
    set f [open [file join $md model_params.txt] w]
    puts $f "# test"
    for {set i 0} {$i < 19} {incr i} {
        set a [cell_a $i $model_mis]
        puts $f "dip_$i [expr {0.6 * $a}]\ndin_$i [expr {0.4 * $a}]"
    }
    close $f
    set f [open [file join $md command.log] w]
    puts $f "sfdr_dbc = [lindex $sfdr 0]\nsfdr_spur_bin = 410"
    close $f
    set f [open [file join $rd post.log] w]
    puts $f "dnl_lsb = 0.1\nsfdr_static_dbc = [lindex $sfdr 1]"
    close $f
}

proc ::dct::mis {{seed 1}} {
    expr {srand($seed)}
    return [lmap i [lrepeat 19 0] {expr {0.004 * (rand() - 0.5)}}]
}

proc ::dct::run {args} {
    set dir [file join $::dct::tmp run]
    file delete -force $dir
    set mis [mis]
    set moved $mis
    set sfdr {60.0 60.4}
    foreach {k v} $args {
        switch $k {
            cell { lset moved [lindex $v 0] [expr {[lindex $mis [lindex $v 0]] + [lindex $v 1]}] }
            sfdr { set sfdr $v }
        }
    }
    foreach c {tt ss_cold ff_hot} {
        foreach n {1 2 3 4 5} {
            sample $dir $c $n $mis [expr {$c eq "ss_cold" && $n == 1 ? $moved : $mis}] \
                [expr {$c eq "ff_hot" && $n == 3 ? $sfdr : {60.0 60.4}}]
        }
    }
    return $dir
}

test dc-1.1 {pairs: unary cells from code 15 up, binary cells from 128, none from code 0} -body {
    list [dc::pair 0] [dc::pair 14] [dc::pair 15] [dc::pair 18]
} -result {{15 31} {239 255} {128 129} {128 136}}

test dc-1.2 {equal draws: every cell and SFDR within its bound, both tables printed} -body {
    lassign [dc::main [::dct::run]] out fails
    list $fails [llength $out] [expr {[lsearch -glob $out "| 18 | 128 -> 136 | * / * / +0.0000 | *"] >= 0}] \
        [expr {[lsearch -glob $out "| ff_hot | 3 | 60.000 | 60.400 | -0.400 |"] >= 0}]
} -result {{} 43 1 1}

# 0.06 LSB on cell 3 (16 units): 0.06 / 16 of its current.
test dc-1.3 {one cell 0.06 LSB apart at ss_cold fails, naming it, either way} -body {
    lassign [dc::main [::dct::run cell [list 3 [expr {0.06 / 16}]]]] out fails
    lassign [dc::main [::dct::run cell [list 17 [expr {-0.06 / 4}]]]] out fails2
    list $fails $fails2
} -result {{{cell 3 at ss_cold sample 1: model and ramp differ by 0.0600 LSB (at most 0.05)}} {{cell 17 at ss_cold sample 1: model and ramp differ by -0.0600 LSB (at most 0.05)}}}

test dc-1.4 {0.04 LSB passes} -body {
    lassign [dc::main [::dct::run cell [list 16 [expr {0.04 / 2}]]]] out fails
    set fails
} -result {}

test dc-1.5 {model and ramp SFDR 1.2 dB apart fails; a negative difference counts too} -body {
    lassign [dc::main [::dct::run sfdr {61.2 60.0}]] out fails
    lassign [dc::main [::dct::run sfdr {58.8 60.0}]] out fails2
    list $fails $fails2
} -result {{{SFDR at ff_hot sample 3: model 61.200 against ramp 60.000 dBc (at most 1.0 dB apart)}} {{SFDR at ff_hot sample 3: model 58.800 against ramp 60.000 dBc (at most 1.0 dB apart)}}}

test dc-2.1 {a missing ramp post log is an error} -body {
    set dir [::dct::run]
    file delete [file join $dir spec ramp tt_sample_4 post.log]
    dc::main $dir
} -returnCodes error -match glob -result {cannot read '*tt_sample_4/post.log'}

test dc-2.2 {a figure printed twice, or not a number, is an error} -body {
    set dir [::dct::run]
    set f [open [file join $dir spec model tt_sample_2 command.log] a]
    puts $f "sfdr_dbc = 61"
    close $f
    set a [catch {dc::main $dir} e1]
    set dir [::dct::run]
    set f [open [file join $dir spec ramp ff_hot_sample_5 post.log] w]
    puts $f "sfdr_static_dbc = nan"
    close $f
    set b [catch {dc::main $dir} e2]
    list $a [string match {*command.log: 2 lines 'sfdr_dbc = ...', not one} $e1] $b [string match {*post.log: 'sfdr_static_dbc = nan' is not a number} $e2]
} -result {1 1 1 1}

test dc-2.3 {a parameter file without a cell's key is an error} -body {
    set dir [::dct::run]
    set p [file join $dir spec model ss_cold_sample_1 model_params.txt]
    set f [open $p r]; set text [read $f]; close $f
    set f [open $p w]; puts -nonewline $f [regsub -line {^din_7 .*\n} $text {}]; close $f
    dc::main $dir
} -returnCodes error -match glob -result {*ss_cold_sample_1/model_params.txt: no din_7}

file delete -force $::dct::tmp
cleanupTests
