# spectrum.tcl -- SFDR of the continuous differential load voltage over a coherent record.
#
#   tclsh tcl/spectrum.tcl ?-dir DIR? ?-wave NAME? ?-bins N? ?-csv PATH? ?-against PATH? ?-cost? FRAMEFILE
#
# Reads DIR/NAME (DIR is $SIGNOFF_DIR unless given, NAME wave.dat): wrdata's layout, a line of
# names, then rows; columns time and either vd or v(outp) and v(outn). The wave is piecewise
# linear between its rows, on uneven time points. FRAMEFILE is a frame of tcl/gen_stimulus.tcl
# with the record's keys: codes first .. first+samples-1 reach the switches from the CLK fall at
# t0 = lead + (first+1)*period, for samples periods; the tone has cycles cycles.
#
# Method. The exact mean of the piecewise-linear wave over each of N uniform bins of [t0, t0 +
# samples*period] (N a power of two, a multiple of samples: bins start on clock falls), a real FFT
# (tcllib math::fourier), each bin k divided by the bins' sinc droop sin(pi k/N) / (pi k/N). Bin k
# is k cycles in the record, so bin cycles is the fundamental and bin samples/2 is 1 MHz at
# 2 MS/s. The stimulus plays the record's last codes before it and its first code after it, so the
# window holds one period of the tone played forever and needs no taper. Content above N/2 bins
# folds in only through the box's sidelobes, at most pi k/N of a component's own size (1/65 at
# 1 MHz with 2^15 bins); a glitch that comes at the same place in every period loses only the
# droop correction's 0.004 dB there.
#
# Figures, "name = number":
#   sfdr_dbc          the fundamental over the largest other bin from 1 to samples/2 (DC left out)
#   spur_bin          that bin;  spur_dbc its level;  spur_harmonic the lowest harmonic of the
#                     sampled tone that folds into it
#   fund_mv           the fundamental's peak amplitude (mV)
#   wrap_mv           the largest difference between the means over 32 bins of the record's first
#                     period and of the period after its end (the same code after the same code):
#                     what the record's start-up and boundary leave (the wave must reach t1 + period)
#   sfdr_sampled_dbc, sampled_spur_bin, fund_sampled_mv: the same of the wave read at the frame's
#                     judged instants (lead + (j+2)*period - guard), as a settled-sample bench sees it
#   diff_dbc, diff_bin with -against: the largest bin of this wave's spectrum less the other
#                     wave's, the other aligned to this one's fundamental in gain and delay
#   with -cost, from DIR/run.log (the deck's rusage all): tran_iterations, tran_accepted,
#                     tran_rejected, analysis_cpu_s
# Also writes PATH (DIR/spectrum.csv unless given): bin, frequency, level in dBc of the continuous
# spectrum, bins 1 .. samples/2.
# On any defect of the data: no figure, one line "error: ..." on stderr, exit 1.

package require math::fourier
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval spectrum {
    variable bins 32768           ;# 2^15: 32 bins a period of 500 ns
}

# ---- reading ----------------------------------------------------------------------------------

proc spectrum::read_frame {path} {
    set frame [post::read_frame $path]
    foreach key {first samples cycles} {
        if {![dict exists $frame $key]} { error "$path: no '$key' in the frame (not a record's frame)" }
    }
    foreach key {first samples cycles} {
        if {![string is digit -strict [dict get $frame $key]]} { error "$path: $key '[dict get $frame $key]' is not a count" }
    }
    dict with frame {
        if {$samples < 4 || ($samples & ($samples - 1)) != 0} { error "$path: samples $samples is not a power of two >= 4" }
        if {$cycles < 1 || $cycles >= $samples / 2} { error "$path: cycles $cycles is not in 1 .. samples/2 - 1" }
        if {$first + $samples > [llength $codes]} {
            error "$path: the record (codes $first .. [expr {$first + $samples - 1}]) runs past the [llength $codes] codes"
        }
    }
    return $frame
}

# Returns {t y}: the times and V(OUTP) - V(OUTN) (or vd), checked.
proc spectrum::read_wave {path} {
    if {![file readable $path]} { error "cannot read the wave file '$path'" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set i 0
    while {$i < [llength $lines] && [string trim [lindex $lines $i]] eq ""} { incr i }
    if {$i >= [llength $lines]} { error "$path: empty wave file" }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines $i]]]
    foreach n $names {
        if {[string is double -strict $n]} { error "$path: no line of names (set wr_vecnames before wrdata)" }
    }
    set kt [lsearch -exact $names time]
    set kd [lsearch -exact $names vd]
    set kp [lsearch -exact $names v(outp)]
    set kn [lsearch -exact $names v(outn)]
    if {$kt < 0} { error "$path: no column 'time' (columns: $names)" }
    if {$kd < 0 && ($kp < 0 || $kn < 0)} { error "$path: no column 'vd', nor 'v(outp)' and 'v(outn)' (columns: $names)" }
    set ncol [llength $names]
    set t {}
    set y {}
    set prev -Inf
    set lineno $i
    foreach line [lrange $lines [expr {$i + 1}] end] {
        incr lineno
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] == 0} continue
        if {[llength $vals] != $ncol} {
            error "$path line [expr {$lineno + 1}]: [llength $vals] values, expected $ncol (short or garbled row)"
        }
        foreach v $vals {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} {
                error "$path line [expr {$lineno + 1}]: '$v' is not a finite number"
            }
        }
        set tv [lindex $vals $kt]
        if {$tv <= $prev} { error "$path line [expr {$lineno + 1}]: time does not increase ($prev then $tv)" }
        set prev $tv
        lappend t [expr {double($tv)}]
        if {$kd >= 0} {
            lappend y [expr {double([lindex $vals $kd])}]
        } else {
            lappend y [expr {double([lindex $vals $kp]) - double([lindex $vals $kn])}]
        }
    }
    if {[llength $t] < 2} { error "$path: fewer than two rows of data" }
    return [list $t $y]
}

# ---- the spectrum -----------------------------------------------------------------------------

# Exact means of the piecewise-linear wave (t, y) over n equal bins of [t0, t1].
proc spectrum::bin_means {t y t0 t1 n} {
    set ta [lindex $t 0]
    set tz [lindex $t end]
    if {$ta > $t0 || $tz < $t1} {
        error [format "the wave covers %.9g to %.9g s; the record needs %.9g to %.9g s" $ta $tz $t0 $t1]
    }
    set w [expr {($t1 - $t0) / double($n)}]
    # first segment that reaches past t0
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $t0} { set lo $mid } else { set hi $mid }
    }
    set means {}
    set b 0
    set bstart $t0
    set bend [expr {$t0 + $w}]
    set acc 0.0
    set last [expr {[llength $t] - 1}]
    for {set i $lo} {$i < $last && $b < $n} {incr i} {
        set xa [lindex $t $i]
        set xb [lindex $t [expr {$i + 1}]]
        set ya [expr {double([lindex $y $i])}]
        set slope [expr {([lindex $y [expr {$i + 1}]] - $ya) / ($xb - $xa)}]
        # the part of this segment inside the record
        set u [expr {max($xa, $t0)}]
        while {$b < $n} {
            set v [expr {min($xb, $bend)}]
            if {$v > $u} {
                set acc [expr {$acc + ($v - $u) * ($ya + $slope * (0.5 * ($u + $v) - $xa))}]
            }
            if {$xb < $bend} break
            lappend means [expr {$acc / ($bend - $bstart)}]
            set acc 0.0
            incr b
            set u $bend
            set bstart $bend
            # edges from the start, not by adding widths; the last one is t1 itself
            set bend [expr {$b + 1 == $n ? $t1 : $t0 + ($b + 1) * ($t1 - $t0) / double($n)}]
        }
    }
    if {[llength $means] != $n} { error "the record's bins came out [llength $means], not $n" }
    return $means
}

# Bins 0 .. kmax of the bin means x as {re im} peak amplitudes, each divided by the bins' sinc droop.
proc spectrum::coefficients {x kmax} {
    set n [llength $x]
    set data {}
    foreach v $x { lappend data [list $v 0.0] }
    set spec [math::fourier::dft $data]
    set pi [expr {acos(-1)}]
    set out {}
    for {set k 0} {$k <= $kmax} {incr k} {
        lassign [lindex $spec $k] re im
        set g [expr {($k == 0 ? 1.0 : 2.0) / $n}]
        if {$k > 0} {
            set z [expr {$pi * $k / $n}]
            set g [expr {$g * $z / sin($z)}]
        }
        lappend out [list [expr {$g * $re}] [expr {$g * $im}]]
    }
    return $out
}

proc spectrum::amplitudes {c} {
    return [lmap z $c { expr {hypot([lindex $z 0], [lindex $z 1])} }]
}

# The largest bin (1 .. end, k left out) of spectrum a less spectrum b, b first scaled and delayed
# so that its bin k equals a's (a gain and one delay, the phase growing with the bin): {dbc bin},
# relative to a's bin k.
proc spectrum::difference {a b k} {
    lassign [lindex $a $k] ar ai
    lassign [lindex $b $k] br bi
    set ma [expr {hypot($ar, $ai)}]
    set mb [expr {hypot($br, $bi)}]
    if {$ma <= 0 || $mb <= 0} { error "no fundamental in bin $k to align the two waves by" }
    set g [expr {$ma / $mb}]
    set phi [expr {atan2($ai, $ar) - atan2($bi, $br)}]
    set worst 0.0
    set wbin 0
    for {set j 1} {$j < [llength $a]} {incr j} {
        if {$j == $k} continue
        lassign [lindex $a $j] xr xi
        lassign [lindex $b $j] yr yi
        set p [expr {$phi * $j / double($k)}]
        set dr [expr {$xr - $g * ($yr * cos($p) - $yi * sin($p))}]
        set di [expr {$xi - $g * ($yr * sin($p) + $yi * cos($p))}]
        set m [expr {hypot($dr, $di)}]
        if {$m > $worst} { set worst $m; set wbin $j }
    }
    if {$worst <= 0} { error "the two waves do not differ outside bin $k" }
    return [list [expr {20.0 * log10($worst / $ma)}] $wbin]
}

# The lowest harmonic h >= 2 of a tone in bin k of an m-sample record that folds into bin b.
proc spectrum::harmonic {k m b} {
    for {set h 2} {$h < $m} {incr h} {
        set f [expr {($h * $k) % $m}]
        if {$f > $m / 2} { set f [expr {$m - $f}] }
        if {$f == $b} { return $h }
    }
    return 0
}

# The judged instants of the record's codes: lead + (j+2)*period - guard, j = first .. first+samples-1.
proc spectrum::instants {frame} {
    dict with frame {}
    set out {}
    for {set j $first} {$j < $first + $samples} {incr j} {
        lappend out [expr {$lead + ($j + 2) * $period - $guard}]
    }
    return $out
}

# Every figure of one wave and frame; writes csv (if not "") with the continuous spectrum; with
# against (a second wave's path), the difference of the two.
proc spectrum::analyse {wavepath frame nbins {csv ""} {against ""}} {
    dict with frame {}
    if {$nbins < $samples || ($nbins & ($nbins - 1)) != 0} {
        error "bins $nbins is not a power of two >= the record's $samples samples"
    }
    lassign [read_wave $wavepath] t y
    set t0 [expr {$lead + ($first + 1) * $period}]
    set t1 [expr {$t0 + $samples * $period}]
    set half [expr {$samples / 2}]
    set coef [coefficients [bin_means $t $y $t0 $t1 $nbins] $half]
    set amp [amplitudes $coef]
    lassign [post::sfdr_of $amp $cycles] dbc sbin fund spur
    set res [list sfdr_dbc $dbc spur_bin $sbin spur_dbc [expr {-$dbc}] \
        spur_harmonic [harmonic $cycles $samples $sbin] fund_mv [expr {$fund * 1e3}]]
    # one period at each end of the record
    if {[lindex $t end] < $t1 + $period} {
        error [format "the wave ends at %.9g s, before one period past the record (%.9g s)" [lindex $t end] [expr {$t1 + $period}]]
    }
    set wrap 0.0
    foreach a [bin_means $t $y $t0 [expr {$t0 + $period}] 32] b [bin_means $t $y $t1 [expr {$t1 + $period}] 32] {
        set wrap [expr {max($wrap, abs($b - $a))}]
    }
    lappend res wrap_mv [expr {$wrap * 1e3}]
    # the settled-sample view of the same wave
    set xs [lmap x [instants $frame] { post::at $t $y $x }]
    lassign [post::sfdr_of [post::amplitudes $xs $half] $cycles] sdbc ssbin sfund
    lappend res sfdr_sampled_dbc $sdbc sampled_spur_bin $ssbin fund_sampled_mv [expr {$sfund * 1e3}]
    if {$csv ne ""} {
        set rows [list "bin,freq_hz,dbc"]
        for {set k 1} {$k <= $half} {incr k} {
            set a [lindex $amp $k]
            set db [expr {$a > 0 ? 20.0 * log10($a / $fund) : -400.0}]
            lappend rows [format "%d,%.6g,%.3f" $k [expr {$k / ($samples * $period)}] $db]
        }
        set f [open $csv w]
        puts $f [join $rows \n]
        close $f
    }
    # against a second wave of the same record
    if {$against ne ""} {
        lassign [read_wave $against] tb yb
        lassign [difference $coef [coefficients [bin_means $tb $yb $t0 $t1 $nbins] $half] $cycles] ddbc dbin
        lappend res diff_dbc $ddbc diff_bin $dbin
    }
    return $res
}

proc spectrum::main {argv} {
    variable bins
    set dir ""
    set wave wave.dat
    set nbins $bins
    set withcost 0
    set csv ""
    set against ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv opt]
        switch -- $opt {
            -dir   { set argv [lassign $argv dir] }
            -wave  { set argv [lassign $argv wave] }
            -bins  { set argv [lassign $argv nbins] }
            -csv   { set argv [lassign $argv csv] }
            -against { set argv [lassign $argv against] }
            -cost  { set withcost 1 }
            default { error "unknown option $opt" }
        }
    }
    if {[llength $argv] != 1} { error "usage: tclsh tcl/spectrum.tcl ?-dir DIR? ?-wave NAME? ?-bins N? ?-csv PATH? ?-against PATH? ?-cost? FRAMEFILE" }
    if {![string is digit -strict $nbins]} { error "bins '$nbins' is not a count" }
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no -dir and no SIGNOFF_DIR" }
        set dir $::env(SIGNOFF_DIR)
    }
    if {$csv eq ""} { set csv [file join $dir spectrum.csv] }
    set frame [read_frame [lindex $argv 0]]
    set counts [expr {$withcost ? [post::rusage [file join $dir run.log]] : {}}]
    return [concat [analyse [file join $dir $wave] $frame $nbins $csv $against] $counts]
}

if {[info exists argv0] && [file tail $argv0] eq "spectrum.tcl"} {
    if {[catch {spectrum::main $argv} res]} {
        puts stderr "error: [lindex [split $res \n] 0]"
        exit 1
    }
    foreach {k v} $res {
        if {[string is wide -strict $v]} { puts [format "%s = %d" $k $v] } else { puts [format "%s = %.6g" $k $v] }
    }
}
