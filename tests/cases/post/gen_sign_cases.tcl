# gen_sign_cases.tcl -- writes the sign cases of tests/post.test into tests/cases/post/.
#
#   tclsh tests/cases/post/gen_sign_cases.tcl ?DIR?
#   source it: gen_sign::known NAME gives each case's figures, from the added errors
#
# In each case the worst of a worst-of figure lies on the side that a lost abs or a swapped sign
# would miss. The wave.dat files are in wrdata's layout (first line the names), so this header and
# the test post-sign-cases-fresh (which writes them afresh and compares) stand for a first-line
# note; the frame files and run logs say so in their first line. Each run.log holds the rusage
# lines post reads (17133 iterations, 3667 accepted, 1013 rejected, 134.396 s).
#
#   ramp256.frame      codes 0..255 in order, 0.5 us a code after a 10 us lead-in, 5 ns guard
#   ramp_under         ideal levels but for code 100 on, 0.4 LSB low, and code 200 on, 0.15 LSB
#                      back up: DNL -0.3994 at code 100 (+0.1511 at 200), INL -0.3023 at code
#                      100 (+0.0972 at 99), endpoint LSB; the positive side alone reads 0.1511 and
#                      0.0972
#   tone4_under        tone4.frame's codes 0 64 192 255: code 64 0.5 LSB low, code 192 0.25 LSB
#                      high: error_lsb 0.5 (0.25 on the high side alone); VBP rising as tone4_ok
#   tone4_vbp_fall     ideal levels, VBP falling 12.5 uV a period: vbp_drift_mv +0.0125
#   step6_undershoot   step6.frame (0 0 255 255 0 0), each load voltage a 10 ns delay and a 17 ns
#                      pole as step6_clean; after the down step V(OUTP) dips by a 2 LSB triangle
#                      (6.25 mV) from 300 to 304 ns, below its final value, outside the band from
#                      300.5 to 303.5 ns: settle_down_ns = settle_ns = 303.5, settle_up_ns
#                      = 10 + 17 ln 510 = 115.985; the S nodes rise by 20 mV at each edge but
#                      cell 7, which falls by 12 mV at the up edge: s_dip_mv = 12
# Error signs: an error in LSB of I(OUTP) - I(OUTN) (250 nA at 32 uA full scale) is split half on
# each side, so I(OUTP) + I(OUTN) stays 32 uA.

namespace eval gen_sign {
    variable dir   [file dirname [file normalize [info script]]]
    variable lsb   125e-9      ;# one code step in one output
    variable rload 12.5e3
    variable delay 10e-9
    variable tau   17e-9
    variable note  "written by tests/cases/post/gen_sign_cases.tcl"
    # ramp_under's errors (LSB of Idiff) from each code on
    variable ramp_steps {100 -0.4 200 0.15}
    # tone4_under's errors (LSB of Idiff) by code
    variable tone_errs {64 -0.5 192 0.25}
}

# ---- the figures each case must give ---------------------------------------------------------

# The error of code k in LSB of Idiff.
proc gen_sign::ramp_err {k} {
    variable ramp_steps
    set e 0.0
    foreach {from d} $ramp_steps { if {$k >= $from} { set e [expr {$e + $d}] } }
    return $e
}

proc gen_sign::known {name} {
    variable tone_errs
    switch -- $name {
        ramp_under {
            # endpoint LSB: the line through codes 0 and 255
            set g [expr {1.0 + ([ramp_err 255] - [ramp_err 0]) / 255.0}]
            set dnl 0.0; set inl 0.0; set dnl_pos 0.0; set inl_pos 0.0
            for {set k 1} {$k < 256} {incr k} {
                set s [expr {(1.0 + [ramp_err $k] - [ramp_err [expr {$k - 1}]]) / $g - 1.0}]
                set l [expr {($k + [ramp_err $k] - [ramp_err 0]) / $g - $k}]
                set dnl [expr {max($dnl, abs($s))}]; set dnl_pos [expr {max($dnl_pos, $s)}]
                set inl [expr {max($inl, abs($l))}]; set inl_pos [expr {max($inl_pos, $l)}]
            }
            return [dict create dnl_lsb $dnl inl_lsb $inl dnl_pos $dnl_pos inl_pos $inl_pos ifs_ua 32.0]
        }
        tone4_under {
            set worst 0.0; set pos 0.0
            foreach {c e} $tone_errs {
                set worst [expr {max($worst, abs($e))}]
                set pos [expr {max($pos, $e)}]
            }
            return [dict create error_lsb $worst error_pos $pos ifs_ua 32.0 vbp_drift_mv 0.0125]
        }
        tone4_vbp_fall {
            return [dict create error_lsb 0.0 ifs_ua 32.0 vbp_drift_mv 0.0125]
        }
        step6_undershoot {
            set st [expr {10.0 + 17.0 * log(510.0)}]
            return [dict create settle_ns 303.5 settle_up_ns $st settle_down_ns 303.5 ifs_ua 32.0 s_dip_mv 12.0]
        }
    }
    error "no case '$name'"
}

# ---- writing --------------------------------------------------------------------------------

proc gen_sign::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

# wrdata's layout at numdgt 10: names padded to 17, each value "% .10e ".
proc gen_sign::wave {path names rows} {
    set t ""
    foreach n $names { append t [format " %-17s" $n] }
    append t \n
    foreach r $rows {
        foreach v $r { append t [format "% .10e " $v] }
        append t \n
    }
    write $path $t
}

proc gen_sign::runlog {path} {
    variable note
    write $path [string cat \
        "Note: this file was $note\n" \
        "Total elapsed time (seconds) = 3.141 \n\n" \
        "Total iterations = 17190\n" \
        "Transient iterations = 17133\n" \
        "Transient timepoints = 4680\n" \
        "Accepted timepoints = 3667\n" \
        "Rejected timepoints = 1013\n" \
        "Total analysis time (seconds) = 134.396\n" \
        "Transient iterations for the last time point = 3\n"]
}

proc gen_sign::frame {path period lead guard codes what} {
    variable note
    write $path "# [file tail $path] -- $note; $what\nperiod $period\nlead $lead\nguard $guard\ncodes {$codes}\n"
}

# {ip in} of code c with an error of e LSB of Idiff, half on each side.
proc gen_sign::levels {c e} {
    variable lsb
    set d [expr {$e * 2 * $lsb}]
    list [expr {$c * $lsb + $d / 2.0}] [expr {(256 - $c) * $lsb - $d / 2.0}]
}

# Rows of a clocked case: code j on the latches from t_f(j+1) + 1 ns; before the first switch
# the first code. Returns {t code-index} pairs: each fall, 1 ns after it, and the lead-in.
proc gen_sign::clock_rows {period lead n} {
    set rows [list [list 0.0 -1] [list [expr {$lead / 2}] -1]]
    for {set k 0} {$k <= $n + 1} {incr k} {
        set tf [expr {$lead + $k * $period}]
        lappend rows [list $tf [expr {$k - 2}]]
        lappend rows [list [expr {$tf + 1e-9}] [expr {$k - 1}]]
    }
    return $rows
}

proc gen_sign::ramp {out} {
    set codes {}
    for {set k 0} {$k < 256} {incr k} { lappend codes $k }
    frame [file join $out ramp256.frame] 5e-07 1e-05 5e-09 $codes "the ramp's frame for the sign cases"
    set rows {}
    foreach r [clock_rows 5e-07 1e-05 256] {
        lassign $r t j
        set c [expr {$j < 0 ? 0 : ($j > 255 ? 255 : $j)}]
        lappend rows [list $t {*}[levels $c [ramp_err $c]]]
    }
    wave [file join $out ramp_under wave.dat] {time i(vmp) i(vmn)} $rows
    runlog [file join $out ramp_under run.log]
}

proc gen_sign::tone {out} {
    variable tone_errs
    set codes {0 64 192 255}
    foreach {case fall} {tone4_under 0 tone4_vbp_fall 1} {
        set rows {}
        foreach r [clock_rows 5e-07 1e-06 4] {
            lassign $r t j
            if {$j < 0} {
                set lv [levels 128 0.0]
            } else {
                set c [lindex $codes [expr {min($j, 3)}]]
                set e 0.0
                if {$case eq "tone4_under" && [dict exists $tone_errs $c]} { set e [dict get $tone_errs $c] }
                set lv [levels $c $e]
            }
            # VBP moves 25 uV a microsecond: 12.5 uV a period
            set vbp [expr {$fall ? 0.9 - 25.0 * $t : 0.9 + 25.0 * $t}]
            lappend rows [list $t {*}$lv $vbp]
        }
        wave [file join $out $case wave.dat] {time i(vmp) i(vmn) v(xdut.vbp)} $rows
        runlog [file join $out $case run.log]
    }
}

# Triangle: 0 at t0, h at t0 + rise, 0 at t0 + rise + fall.
proc gen_sign::tri {t t0 rise fall h} {
    set x [expr {$t - $t0}]
    if {$x <= 0 || $x >= $rise + $fall} { return 0.0 }
    if {$x <= $rise} { return [expr {$h * $x / $rise}] }
    return [expr {$h * ($rise + $fall - $x) / $fall}]
}

proc gen_sign::step {out} {
    variable lsb; variable rload; variable delay; variable tau
    set period 5e-7; set lead 1e-6; set guard 5e-9
    set codes {0 0 255 255 0 0}
    set up [expr {$lead + 3 * $period}]
    set dn [expr {$lead + 5 * $period}]
    # rows: the frame's, and dense after each edge (ns): the S nodes, the crossing near 116 ns,
    # the dip near 300 ns
    set ts [list 0.0 [expr {$lead / 2}]]
    for {set k 0} {$k <= 7} {incr k} {
        set tf [expr {$lead + $k * $period}]
        lappend ts $tf
        if {$k < 7} { lappend ts [expr {$tf + 1e-9}] }
    }
    for {set j 0} {$j < 6} {incr j} { lappend ts [expr {$lead + ($j + 2) * $period - $guard}] }
    foreach te [list $up $dn] {
        set ns {1 2 3 4 5 6 7 8 10 11 12}
        for {set k 15} {$k <= 100} {incr k 5} { lappend ns $k }
        for {set k 101} {$k <= 130} {incr k} { lappend ns $k }
        for {set k 140} {$k <= 290} {incr k 10} { lappend ns $k }
        for {set k 291} {$k <= 310} {incr k} { lappend ns $k }
        for {set k 325} {$k <= 975} {incr k 25} { lappend ns $k }
        lappend ns 985 990
        foreach k $ns { lappend ts [expr {$te + $k * 1e-9}] }
    }
    set names {time i(vmp) i(vmn) v(outp) v(outn) v(xdut.vbp)}
    for {set i 0} {$i < 20} {incr i} { lappend names v(xdut.xarr.s$i) }
    set rows {}
    foreach t [lsort -real -unique $ts] {
        # the current steps 10 ns after each edge; the voltage follows it through the pole
        set ip 0.0; set in [expr {256 * $lsb}]
        set vp 0.0; set vn [expr {$rload * $in}]
        foreach {te c} [list $up 255 $dn 0] {
            set x [expr {$t - $te - $delay}]
            if {$x <= 0} continue
            set ip [expr {$c * $lsb}]
            set in [expr {(256 - $c) * $lsb}]
            set k [expr {1.0 - exp(-$x / $tau)}]
            set vp [expr {$vp + ($rload * $ip - $vp) * $k}]
            set vn [expr {$vn + ($rload * $in - $vn) * $k}]
        }
        set vp [expr {$vp - [tri $t [expr {$dn + 300e-9}] 2e-9 2e-9 6.25e-3]}]
        set r [list $t $ip $in $vp $vn 0.58]
        for {set i 0} {$i < 20} {incr i} {
            set s [expr {1.26 + $i * 1e-3}]
            foreach te [list $up $dn] {
                set h [expr {$i == 7 && $te == $up ? -12e-3 : 20e-3}]
                set s [expr {$s + [tri $t [expr {$te + 1e-9}] 2e-9 5e-9 $h]}]
            }
            lappend r $s
        }
        lappend rows $r
    }
    wave [file join $out step6_undershoot wave.dat] $names $rows
    runlog [file join $out step6_undershoot run.log]
}

proc gen_sign::main {out} {
    ramp $out
    tone $out
    step $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh tests/cases/post/gen_sign_cases.tcl ?DIR?"
        exit 2
    }
    gen_sign::main [expr {[llength $::argv] ? [lindex $::argv 0] : $gen_sign::dir}]
}
