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
    foreach name {latch_ic.inc latch_ic_255.inc stim_ramp.inc stim_step.inc stim_tone.inc stim_sfdr.inc ramp.frame step.frame tone.frame sfdr.frame} {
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

test stim-1.6 {the clock's falls land on lead + n*period, every edge with both corners} -body {
    set text [stim::include_text ramp {0}]
    set tstop [expr {$stim::lead + 3 * $stim::period}]
    regexp {VCLK CLK_src 0 PWL\(\n(.*?)\n\+ \)} $text -> body
    set pts [regsub -all {\+ } $body {}]
    set pts [string map [list "{vdd}" 1 \n " "] $pts]
    # after the start, four corners a period: fall start, fall end, rise start, rise end
    set corners [lrange $pts 2 end]
    set ok 1
    set n 0
    foreach {t0 v0 t1 v1 t2 v2 t3 v3} $corners {
        incr n
        set mid [expr {($t0 + $t1) / 2}]
        if {abs($mid - $n * $stim::period) > 1e-15 || $v0 != 1 || $v1 != 0 || $v2 != 0 || $v3 != 1
            || abs($t1 - $t0 - $stim::edge / 0.8) > 1e-15 || abs($t3 - $t2 - $stim::edge / 0.8) > 1e-15
            || abs($t2 - $t0 - $stim::period / 2) > 1e-15} { set ok 0 }
    }
    list $ok [lrange $pts 0 1] [expr {$n * $stim::period >= $tstop}] [expr {($n - 1) * $stim::period < $tstop}]
} -result {1 {0 1} 1 1}

test stim-1.7 {latch states at the reset code 128: unary 0..7 to OUTP, all else to OUTN} -body {
    set text [stim::latch_ic_text]
    set ons {}
    foreach {- i} [regexp -all -inline {\.ic v\(xdut\.xl(\d+)\.m\)=\{vdd\}} $text] { lappend ons $i }
    set ons
} -result {0 1 2 3 4 5 6 7}

test stim-1.7b {latch states at code 255: every unary and binary latch to OUTP, latch 19 to OUTN} -body {
    set text [stim::latch_ic_text 255]
    set ons {}
    foreach {- i} [regexp -all -inline {\.ic v\(xdut\.xl(\d+)\.m\)=\{vdd\}} $text] { lappend ons $i }
    list $ons [string match "* latch_ic_255.inc -- generated*" $text]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} 1}

test stim-1.8 {the sfdr record: 16 codes of pre-roll (the tone's last), 1024 codes of 51 cycles at -1 dBFS, its first again} -body {
    set r [stim::sfdr_record]
    set c [dict get $r codes]
    set tone [lrange $c 16 1039]
    list [llength $c] [dict get $r first] [dict get $r samples] [dict get $r cycles] \
        [expr {$tone eq [stim::tone_codes 1024 51 -1.0]}] [expr {[lrange $c 0 15] eq [lrange $tone end-15 end]}] \
        [expr {[lindex $c end] == [lindex $tone 0]}] [tcl::mathfunc::max {*}$tone] [tcl::mathfunc::min {*}$tone]
} -result {1041 16 1024 51 1 1 1 242 14}

test stim-1.9 {the sfdr tone is coherent: 51 whole cycles in the record, bin 51 of a plain DFT holds it} -body {
    set pi [expr {acos(-1)}]
    set tone [stim::tone_codes 1024 51 -1.0]
    foreach k {50 51 52} {
        set re 0.0; set im 0.0; set j 0
        foreach x $tone {
            set re [expr {$re + ($x - 128) * cos(2 * $pi * $k * $j / 1024)}]
            set im [expr {$im - ($x - 128) * sin(2 * $pi * $k * $j / 1024)}]
            incr j
        }
        lappend a [expr {2 * hypot($re, $im) / 1024}]
    }
    list [expr {abs([lindex $a 1] - 128 * pow(10, -1 / 20.0)) < 0.1}] [expr {[lindex $a 0] < 0.1 && [lindex $a 2] < 0.1}]
} -result {1 1}

test stim-1.10 {the sfdr frame names the record: first 16, samples 1024, cycles 51, beside the standard keys} -body {
    set fr {}
    foreach line [split [stim::sfdr_frame_text] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set fr {*}$line
    }
    list [dict get $fr period] [dict get $fr lead] [dict get $fr first] [dict get $fr samples] [dict get $fr cycles] [llength [dict get $fr codes]]
} -result {500e-9 2e-6 16 1024 51 1041}

cleanupTests
