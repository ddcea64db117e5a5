# gen_stimulus.test -- the stimulus generator: committed files equal fresh ones, frame and codes.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl gen_stimulus.tcl]

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

test stim-1.1 {committed stimulus and frames equal a fresh generation} -setup {
    set dir [makeDirectory stim_fresh]
} -body {
    stim::write $dir
    set diffs {}
    foreach name {latch_ic.inc stim_ramp.inc stim_step.inc stim_tone.inc ramp.frame step.frame tone.frame} {
        if {[slurp [file join $dir $name]] ne [slurp [file join $root benches $name]]} { lappend diffs $name }
    }
    set diffs
} -cleanup { removeDirectory stim_fresh } -result {}

test stim-1.2 {the ramp is every code once, in order} -body {
    expr {[stim::ramp_codes] eq [lsort -integer [stim::ramp_codes]] && [llength [stim::ramp_codes]] == 256}
} -result 1

test stim-1.3 {the step has full-scale steps both ways, each held four periods} -body {
    stim::step_codes
} -result {0 0 0 0 255 255 255 255 0 0 0 0}

test stim-1.4 {the tone is -1 dBFS: its peak is 128 +- 114 and it stays inside 0..255} -body {
    set c [stim::tone_codes]
    list [llength $c] [tcl::mathfunc::max {*}$c] [tcl::mathfunc::min {*}$c]
} -result {64 242 14}

test stim-1.5 {a code bit's PWL moves only after a CLK fall (review R3 frame)} -body {
    set text [stim::include_text step {0 255}]
    # bit 0: 128 -> 0 (stays 0) -> 255: one move, 5 ns after the fall at lead + 1 period
    regexp {VCODE0 CODE0_src 0 PWL\(\n\+ 0 0\n\+ (\S+) 0\n} $text -> t
    format %.4e [expr {$t - $stim::lead}]
} -result 5.0500e-07

test stim-1.6 {the clock's falls land on lead + n*period} -body {
    set text [stim::include_text ramp {0}]
    regexp {PULSE\(\{vdd\} 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)} $text -> td tr tf pw per
    # mid-point of the n-th fall: td + tr/2 + (n-1)*per; the lead-in is a whole number of periods,
    # so the fall numbered lead / period lands on the lead
    set n [expr {int(round($stim::lead / $stim::period))}]
    expr {abs($td + $tr / 2 + ($n - 1) * $per - $stim::lead) < 1e-15}
} -result 1

test stim-1.7 {latch states at the reset code 128: unary 0..7 to OUTP, all else to OUTN} -body {
    set text [stim::latch_ic_text]
    set ons {}
    foreach {- i} [regexp -all -inline {\.ic v\(xdut\.xl(\d+)\.m\)=\{vdd\}} $text] { lappend ons $i }
    set ons
} -result {0 1 2 3 4 5 6 7}

cleanupTests
