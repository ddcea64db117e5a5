# model.test -- tests of the model bench and the model, on tests/cases/model/ (its README) and on
# waves made here from formulas.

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

test model-1.1 {post::sfdr: a coherent tone in bin 205 with one spur 60 dB down at its third harmonic} -body {
    set pi [expr {acos(-1)}]
    set x {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend x [expr {sin(2 * $pi * 205 * $n / 4096.0) + 1e-3 * sin(2 * $pi * 615 * $n / 4096.0) + 0.5}]
    }
    lassign [post::sfdr $x 205] dbc bin
    list [format %.3f $dbc] $bin
} -result {60.000 615}

test model-1.1a {post::sfdr: a spur above maxbin is left out} -body {
    set pi [expr {acos(-1)}]
    set x {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend x [expr {sin(2 * $pi * 51 * $n / 1024.0) + 1e-2 * sin(2 * $pi * 300 * $n / 1024.0) + 1e-4 * cos(2 * $pi * 153 * $n / 1024.0)}]
    }
    lassign [post::sfdr $x 51 256] dbc bin
    lassign [post::sfdr $x 51] dball binall
    list [format %.3f $dbc] $bin [format %.3f $dball] $binall
} -result {80.000 153 40.000 300}

test model-1.1b {post::sfdr: a fundamental bin outside the spectrum is an error} -body {
    post::sfdr {0 1 0 -1 0 1 0 -1} 5
} -returnCodes error -result {sfdr: bin 5 and maxbin 4 do not fit 8 samples}

# Levels bowed by a (k - 128)^2: the tone's second harmonic dominates; its level from two
# single-bin sums over the played samples, not the FFT.
test model-1.1c {the ramp's static SFDR: the sfdr tone through 256 bowed levels} -body {
    set lsb 250e-9
    set a [expr {$lsb * 4e-4}]
    set frame [dict create period 500e-9 lead 2e-6 guard 5e-9 codes [stim::ramp_codes]]
    set t {}; set ip {}; set in {}
    for {set j 0} {$j < 256} {incr j} {
        set d [expr {$lsb * ($j - 128) + $a * ($j - 128) ** 2}]
        foreach tt [list [expr {2e-6 + ($j + 1) * 500e-9 + 1e-9}] [expr {2e-6 + ($j + 2) * 500e-9 - 1e-9}]] {
            lappend t $tt; lappend ip [expr {16e-6 + $d / 2}]; lappend in [expr {16e-6 - $d / 2}]
        }
    }
    set wave [dict create names {time i(vmp) i(vmn)} cols [list $t $ip $in] rows [llength $t] path synthetic]
    set r [post::ramp $frame $wave]
    set pi [expr {acos(-1)}]
    lassign [post::sfdr_tone] codes k
    foreach b [list $k [expr {2 * $k}]] {
        set re 0.0; set im 0.0; set n 0
        foreach c $codes {
            set v [expr {$lsb * ($c - 128) + $a * ($c - 128) ** 2}]
            set re [expr {$re + $v * cos(2 * $pi * $b * $n / 4096.0)}]
            set im [expr {$im - $v * sin(2 * $pi * $b * $n / 4096.0)}]
            incr n
        }
        set m($b) [expr {hypot($re, $im)}]
    }
    set want [expr {20 * log10($m($k) / $m([expr {2 * $k}]))}]
    list [expr {abs([dict get $r sfdr_static_dbc] - $want) < 1e-6}] [dict get $r sfdr_static_spur_bin] [expr {$want > 30 && $want < 50}]
} -result {1 410 1}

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

# params_known.txt by hand: code 255's OUTP has 19 cells on (1 nS, 3 fF) and cell 19 off (0.5 nS,
# 2 fF); code 0's OUTN has all 20 on.
test model-1.4 {the pole of one side with every switchable cell on one side} -body {
    set p {}
    set f [open [file join $::mt::cases params_known.txt] r]
    foreach line [split [read $f] \n] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} { dict set p {*}$line }
    }
    close $f
    list [format %.4f [expr {[mb::pole $p p p] * 1e9}]] [format %.4f [expr {[mb::pole $p n n] * 1e9}]] \
        [format %.4f [expr {[mb::pole $p p n] * 1e9}]]
} -result {13.7342 13.7466 13.4983}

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
    set rows [dict get [mb::model_run t31 "" {0 1 127 128 255}] rows]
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
} -returnCodes error -match glob -result {the model's simulation failed: error: cayda_dac: *params_short.txt holds 9 values, not 129}

test model-3.3 {a value that is not a number stops the model with an error} -setup {
    set mb::dir [::mt::tmpdir]
} -body {
    mb::model_run t33 [file join $::mt::cases params_nan.txt] {0 255}
} -cleanup {
    file delete -force $mb::dir
} -returnCodes error -match glob -result {the model's simulation failed: error: cayda_dac: *params_nan.txt: unreadable line: cload nan*}

# By hand from params_known.txt. Code 128: OUTP has cells 0..7 on (1 nS, 3 fF) and 12 off
# (0.5 nS, 2 fF); OUTN 12 on and 8 off; 40 fF of bus each.
test model-3.4 {the model's own impedance at code 128 and 500 kHz, from the cells' conductance and capacitance} -setup {
    set mb::dir [::mt::tmpdir]
} -body {
    set w [expr {2 * acos(-1) * 500e3}]
    set zr 0.0; set zi 0.0
    foreach {g c} {14e-9 88e-15 16e-9 92e-15} {
        set b [expr {$w * $c}]
        set zr [expr {$zr + $g / ($g * $g + $b * $b)}]
        set zi [expr {$zi - $b / ($g * $g + $b * $b)}]
    }
    set want [expr {hypot($zr, $zi) / 1e6}]
    set z [dict get [mb::model_run t34 [file join $::mt::cases params_known.txt] {128}] zout_mohm]
    list [format %.4f $want] [expr {abs($z / $want - 1) < 1e-6}]
} -cleanup {
    file delete -force $mb::dir
} -result {7.0671 1}

# Code 0 -> 255, judged 20.5 ns after the CLK fall: 17 ns after the switches move (tdel 3 ns, the
# model's 1 ns grid). OUTP then has 19 cells on and cell 19 off; OUTN 19 off and cell 19 on.
test model-3.5 {each side moves with its own pole: R || (1 pF + its cells and bus), conductance included} -setup {
    set mb::dir [::mt::tmpdir]
} -body {
    set r 12500.0
    set want {}
    foreach side {p n} {
        if {$side eq "p"} {
            lassign {0.0 10e-9 80e-15 31.875e-6 19.5e-9 99e-15} i0 g0 c0 i1 g1 c1
        } else {
            lassign {32e-6 20e-9 100e-15 0.125e-6 10.5e-9 81e-15} i0 g0 c0 i1 g1 c1
        }
        set v0 [expr {($i0 + $g0 * 0.2) / (1 / $r + $g0)}]
        set v1 [expr {($i1 + $g1 * 0.2) / (1 / $r + $g1)}]
        set tau [expr {(1e-12 + $c1) / (1 / $r + $g1)}]
        set e [expr {exp(-17e-9 / $tau)}]
        set v [expr {$v1 + ($v0 - $v1) * $e}]
        lappend want $v [expr {$v / $r - 1e-12 * ($v0 - $v1) * $e / $tau}]
    }
    set row [lindex [dict get [mb::model_run t35 [file join $::mt::cases params_known.txt] {0 0 0 255 255} 479.5] rows] 3]
    lassign $row ip in vp vn
    lmap got [list $vp $ip $vn $in] w [list [lindex $want 0] [lindex $want 1] [lindex $want 2] [lindex $want 3]] {
        expr {abs($got - $w) < 1e-6 * abs($w) + 1e-12}
    }
} -cleanup {
    file delete -force $mb::dir
} -result {1 1 1 1}

# ---- power-down and wake ----

# tests/cases/model/pd_wake_tb.sv with PARAMS and T_WAKE (ns); returns its three figures.
proc ::mt::pd_run {params twake} {
    variable root; variable cases
    set d [tmpdir]
    set sim [file join $d pd_wake.vvp]
    try {
        exec iverilog -g2012 -o $sim -Ppd_wake_tb.PARAMS="$params" -Ppd_wake_tb.T_WAKE=$twake \
            [file join $root rtl cayda_decoder.sv] [file join $root model cayda_dac.sv] \
            [file join $cases pd_wake_tb.sv] 2>@1
        set out [exec vvp -n $sim 2>@1]
    } finally {
        file delete -force $d
    }
    set r {}
    foreach name {fall_p fall_n wake_us} {
        if {![regexp -line "^$name = (\\S+)\$" $out -> v] || ![string is double -strict $v]} {
            error "pd_wake_tb printed no $name: $out"
        }
        dict set r $name $v
    }
    return $r
}

# Nominal: 12.5 kOhm || 1 pF alone, 12.5 ns. The wake to 0.5 LSB is T_WAKE and the load's lag, about
# one pole (the 1 ns grid besides).
test model-4.1 {nominal: the sources off at PD's rise, each load through its 12.5 ns pole; the wake at 0.5 LSB is T_WAKE} -body {
    set r [::mt::pd_run "" 14500.0]
    set f [expr {exp(-20.0 / 12.5)}]
    list [expr {abs([dict get $r fall_p] / $f - 1) < 1e-6}] [expr {abs([dict get $r fall_n] / $f - 1) < 1e-6}] \
        [expr {abs([dict get $r wake_us] - 14.5) < 0.03}]
} -result {1 1 1}

# params_known.txt: code 255 puts 19 cells on OUTP and cell 19 on OUTN; each side falls through its
# own pole, worked by mb::pole from the same file.
test model-4.2 {with admittances: each side falls through its own pole, and the wake follows T_WAKE} -body {
    set p {}
    set f [open [file join $::mt::cases params_known.txt] r]
    foreach line [split [read $f] \n] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} { dict set p {*}$line }
    }
    close $f
    set tp [expr {[mb::pole $p p p] * 1e9}]
    set tn [expr {[mb::pole $p n p] * 1e9}]
    set r [::mt::pd_run [file join $::mt::cases params_known.txt] 5000.0]
    list [expr {abs([dict get $r fall_p] / exp(-20.0 / $tp) - 1) < 1e-6}] \
        [expr {abs([dict get $r fall_n] / exp(-20.0 / $tn) - 1) < 1e-6}] \
        [expr {abs($tp - $tn) > 0.1}] [expr {abs([dict get $r wake_us] - 5.0) < 0.03}]
} -result {1 1 1 1}

cleanupTests
