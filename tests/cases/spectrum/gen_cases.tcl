# gen_cases.tcl -- writes the cases of tests/spectrum.test into tests/cases/spectrum/.
#
#   tclsh tests/cases/spectrum/gen_cases.tcl ?DIR?
#
# Every file under tests/cases/spectrum/ but this script is written here and committed with it. A
# wave file cannot say so in its first line, which must be wrdata's line of names, so this header
# and the test spectrum-cases-fresh (which writes them afresh into build/ and compares) stand for
# that note.
#
# The record, rec16.frame: 16 samples of a 3-cycle tone at 2 MS/s after a 2 us lead-in and a
# pre-roll of 2 codes, so t0 = 3.5 us and t1 = 11.5 us; bin k is k x 125 kHz, bin 8 is 1 MHz. Each
# wave runs from 3 to 12 us on uneven time points about 10 ns apart (a fixed seed), A = 0.3 V of
# differential tone on 0.2 V of common mode:
#   tone      the tone alone (wrdata's columns time v(outp) v(outn)), with a good run.log
#   spur      the tone and a spur in bin 8 at -40 dBc
#   spur1     the tone and a spur in bin 1 at -45 dBc (columns time vd, as the model's bench)
#   spurd     spur's wave 20 ns later and 0.9 times as large (columns time vd): against spur, a
#             gain and a delay only
#   glitch    the tone and a 1 ns triangle 2 ns after every clock fall, of area a_j = G (1 +
#             cos(2 pi 5 j / 16)) in period j of the record, G = A 10^(-50/20) T: a spur in bin 5
#             of peak G / T, -50 dBc; the judged instants never see a glitch (columns time vd)
#   stairs    the tone as a DAC's staircase: level A sin(2 pi 3 j / 16) from 1 ns after the clock
#             fall that starts period j of the record (a 0.2 ns edge) to the next: the continuous
#             fundamental is A sin(3 pi / 16) / (3 pi / 16) = 282.95 mV, the judged levels A
#   drift     the tone on a drift of 1 mV/us: the record's two ends differ by 8 mV (wrap_mv)
#   short     the tone, ending one period before t1
#   late      the tone, starting a period after t0
#   noafter   the tone, ending half a period after t1 (wrap_mv needs the period after the record)
#   garbled, shortrow, nan, decreasing, nocolumn: a few rows of the tone with a garbled value, a
#             row of two values, a NaN, a time that goes back, and no v(outn) column
#   badlog    the tone's first rows and a run.log whose transient iterations cannot be read
#   norecord.frame  a frame with no record keys;  pastcodes.frame  a record past its codes

namespace eval gen {
    variable period 500e-9
    variable lead   2e-6
    variable first  2
    variable m      16
    variable k      3
    variable amp    0.3
    variable cm     0.2
}

proc gen::t0 {} { variable lead; variable first; variable period; return [expr {$lead + ($first + 1) * $period}] }
proc gen::trec {} { variable m; variable period; return [expr {$m * $period}] }

# The tone and its spurs at t: {bin level_dbc} pairs.
proc gen::value {t spurs} {
    variable k; variable amp
    set pi [expr {acos(-1)}]
    set x [expr {$amp * sin(2 * $pi * $k * ($t - [t0]) / [trec])}]
    foreach {b db} $spurs {
        set x [expr {$x + $amp * pow(10, $db / 20.0) * sin(2 * $pi * $b * ($t - [t0]) / [trec] + 0.7)}]
    }
    return $x
}

# Uneven times from a to b, about h apart.
proc gen::times {a b h} {
    expr {srand(11)}
    set out {}
    set t $a
    while {$t < $b} {
        lappend out $t
        set t [expr {$t + $h * (0.5 + rand())}]
    }
    lappend out $b
    return $out
}

# The glitch of period j (relative to the record's first): {start width area}.
proc gen::glitch {j} {
    variable period; variable amp; variable m
    set pi [expr {acos(-1)}]
    set g [expr {$amp * pow(10, -50 / 20.0) * $period}]
    set jj [expr {($j % $m + $m) % $m}]
    return [list [expr {[t0] + $j * $period + 2e-9}] 1e-9 [expr {$g * (1 + cos(2 * $pi * 5 * $jj / $m))}]]
}

# Glitch voltage at t (a triangle of the given area).
proc gen::gvalue {t} {
    variable period
    set j [expr {int(floor(($t - [t0]) / $period))}]
    lassign [glitch $j] ts w a
    set u [expr {($t - $ts) / $w}]
    if {$u <= 0 || $u >= 1} { return 0.0 }
    set peak [expr {2 * $a / $w}]
    return [expr {$peak * (1 - abs(2 * $u - 1))}]
}

proc gen::glitch_times {a b} {
    variable period
    set out [times $a $b 10e-9]
    for {set j -1} {[t0] + $j * $period < $b} {incr j} {
        lassign [glitch $j] ts w
        foreach f {0 0.25 0.5 0.75 1} { lappend out [expr {$ts + $f * $w}] }
    }
    return [lsort -real -unique $out]
}

# The staircase: {times values}, level j from t0 + j T + 1 ns, 0.2 ns edges.
proc gen::stairs {a b} {
    variable period; variable m; variable k; variable amp
    set pi [expr {acos(-1)}]
    set ts [list $a]
    set vs {}
    for {set j -2} {[t0] + $j * $period < $b} {incr j} {
        set te [expr {[t0] + $j * $period + 1e-9}]
        set lv [expr {$amp * sin(2 * $pi * $k * $j / $m)}]
        if {$te > $a} { lappend ts $te [expr {$te + 0.2e-9}]; lappend vs $prev $lv }
        set prev $lv
    }
    lappend ts $b
    # the level before the first edge inside, and the last level at the end
    set first [expr {$amp * sin(2 * $pi * $k * (int(floor(($a - [t0] - 1e-9) / $period))) / $m)}]
    set vs [concat [list $first] $vs [list $prev]]
    set lines [list "time vd"]
    foreach t $ts v $vs { lappend lines [format "%.12e %.12e" $t $v] }
    return $lines
}

proc gen::rows3 {ts spurs {drift 0.0}} {
    variable cm
    set lines [list " time             v(outp)          v(outn)"]
    foreach t $ts {
        set x [expr {[value $t $spurs] + $drift * ($t - [t0])}]
        lappend lines [format " %.10e  %.10e  %.10e" $t [expr {$cm + $x / 2}] [expr {$cm - $x / 2}]]
    }
    return $lines
}

proc gen::rows2 {ts spurs {glitches 0} {delay 0.0} {gain 1.0}} {
    set lines [list "time vd"]
    foreach t $ts {
        set x [expr {$gain * [value [expr {$t - $delay}] $spurs]}]
        if {$glitches} { set x [expr {$x + [gvalue $t]}] }
        lappend lines [format "%.12e %.12e" $t $x]
    }
    return $lines
}

proc gen::put {dir name lines} {
    file mkdir [file dirname [file join $dir $name]]
    set f [open [file join $dir $name] w]
    puts $f [join $lines \n]
    close $f
}

proc gen::frame_lines {ncodes keys} {
    variable period; variable lead
    set codes [lrepeat $ncodes 128]
    set l [list "# written by tests/cases/spectrum/gen_cases.tcl" "period $period" "lead $lead" "guard 5e-9" "codes {$codes}"]
    foreach {k v} $keys { lappend l "$k $v" }
    return $l
}

proc gen::log_lines {iters} {
    return [list "Note: written by tests/cases/spectrum/gen_cases.tcl" "Total elapsed time (seconds) = 3.5" \
        "Transient iterations = $iters" "Transient timepoints = 9000" "Accepted timepoints = 7000" \
        "Rejected timepoints = 2000" "Total analysis time (seconds) = 61.5" \
        "Transient iterations for the last time point = 2"]
}

proc gen::write {dir} {
    variable m; variable k; variable first; variable period
    put $dir rec16.frame [frame_lines [expr {$first + $m + 1}] [list first $first samples $m cycles $k]]
    put $dir norecord.frame [frame_lines 19 {}]
    put $dir pastcodes.frame [frame_lines 17 [list first $first samples $m cycles $k]]
    set a 3e-6
    set b 12e-6
    set ts [times $a $b 10e-9]
    put $dir tone/wave.dat [rows3 $ts {}]
    put $dir tone/run.log [log_lines 123456]
    put $dir spur/wave.dat [rows3 $ts {8 -40.0}]
    put $dir spur1/wave.dat [rows2 $ts {1 -45.0}]
    put $dir spurd/wave.dat [rows2 $ts {8 -40.0} 0 20e-9 0.9]
    put $dir glitch/wave.dat [rows2 [glitch_times $a $b] {} 1]
    put $dir stairs/wave.dat [stairs $a $b]
    put $dir drift/wave.dat [rows3 $ts {} 1e3]
    set t1 [expr {[t0] + [trec]}]
    put $dir short/wave.dat [rows3 [times $a [expr {$t1 - $period}] 100e-9] {}]
    put $dir noafter/wave.dat [rows3 [times $a [expr {$t1 + $period / 2}] 100e-9] {}]
    put $dir late/wave.dat [rows3 [times [expr {[t0] + $period}] $b 100e-9] {}]
    set few [rows3 [lrange $ts 0 5] {}]
    put $dir garbled/wave.dat [lreplace $few 3 3 [string map {e-01 x-01} [lindex $few 3]]]
    put $dir shortrow/wave.dat [lreplace $few 3 3 [join [lrange [lindex $few 3] 0 1] "  "]]
    put $dir nan/wave.dat [lreplace $few 4 4 " [lindex [lindex $few 4] 0]  nan  2.0000000000e-01"]
    put $dir decreasing/wave.dat [concat [lrange $few 0 3] [list [lindex $few 2]] [lrange $few 4 end]]
    put $dir nocolumn/wave.dat [lmap l $few {join [lrange $l 0 1] "  "}]
    put $dir badlog/wave.dat $few
    put $dir badlog/run.log [log_lines 12x456]
}

if {[info exists argv0] && [file tail $argv0] eq "gen_cases.tcl"} {
    gen::write [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
}
