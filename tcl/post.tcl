# post.tcl -- post-processing of CAYDA's transient benches (ramp, step, tone).
#
#   tclsh tcl/post.tcl ?-dir DIR? MODE FRAMEFILE
#
# Run by the sign-off command after each transient run, from the project's root. It reads
# DIR/wave.dat (DIR is $SIGNOFF_DIR unless -dir is given), written by ngspice's wrdata with
# wr_singlescale and wr_vecnames: a line of names, then rows of numbers. Columns are found by
# name: time, i(vmp) = I(OUTP) and i(vmn) = I(OUTN) (the currents into the loads, through the
# bench's 0 V ammeters), and v(xdut.vbp) = VBP if present. FRAMEFILE holds the frame as Tcl dict
# lines (period, lead, guard, codes), written by tcl/gen_stimulus.tcl.
#
# Frame (the design review's R3): CLK falls at t_f(n) = lead + n*period; code j is put on CODE
# at t_f(j), the latches switch at t_f(j+1), and it is judged at t_s(j) = lead + (j+2)*period
# - guard, linearly interpolated between rows. Nothing before lead is judged.
#
# Figures, one a line as "name = number" (currents from the ammeters; one LSB is one code step,
# 250 nA of I(OUTP) - I(OUTN) at 32 uA full scale):
#   ramp: dnl_lsb inl_lsb ifs_ua (codes 0..255 in order, endpoint LSB)
#   step: settle_ns ifs_ua sum_min_pct (full-scale steps 0 -> 255 and 255 -> 0 only)
#   tone: error_lsb ifs_ua
#   every mode: vbp_drift_mv, when the wave holds VBP
# A figure below 1e-9 (in its unit) is printed as 0: it is rounding noise of ideal data.
# On any defect of the data it prints no figure, writes one line "error: ..." on stderr and
# exits 1: a figure is never taken from partial data.

namespace eval post {
    variable settle_band 125e-9   ;# A, 0.5 LSB of I(OUTP) - I(OUTN): the lock's settle band
}

# ---- reading ----------------------------------------------------------------------------------

proc post::read_frame {path} {
    if {![file readable $path]} { error "cannot read the frame file '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set frame {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[catch {llength $t} n] || $n != 2} {
            error "$path: not a 'key value' line: $t"
        }
        dict set frame {*}$t
    }
    foreach key {period lead guard codes} {
        if {![dict exists $frame $key]} { error "$path: no '$key' in the frame" }
    }
    foreach key {period lead guard} {
        set v [dict get $frame $key]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || $v < 0} {
            error "$path: $key '$v' is not a number >= 0"
        }
    }
    if {[dict get $frame period] <= 0} { error "$path: period must be > 0" }
    if {[dict get $frame guard] >= [dict get $frame period]} { error "$path: guard must be shorter than the period" }
    set codes [dict get $frame codes]
    if {[llength $codes] == 0} { error "$path: the code list is empty" }
    foreach c $codes {
        if {![string is digit -strict $c] || $c > 255} { error "$path: '$c' is not a code 0..255" }
    }
    return $frame
}

# Returns a dict: names (lower case) and one list per column, keyed by column index.
proc post::read_wave {path} {
    if {![file readable $path]} { error "cannot read the wave file '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    # header: the first line that is not blank
    set i 0
    while {$i < [llength $lines] && [string trim [lindex $lines $i]] eq ""} { incr i }
    if {$i >= [llength $lines]} { error "$path: empty wave file" }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines $i]]]
    set ncol [llength $names]
    foreach n $names {
        if {[string is double -strict $n]} {
            error "$path: no header line of names (set wr_vecnames before wrdata)"
        }
    }
    set cols {}
    for {set c 0} {$c < $ncol} {incr c} { lappend cols {} }
    set rows 0
    set lineno $i
    foreach line [lrange $lines [expr {$i + 1}] end] {
        incr lineno
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] == 0} continue
        if {[llength $vals] != $ncol} {
            error "$path line [expr {$lineno + 1}]: [llength $vals] values, expected $ncol (short or garbled row)"
        }
        set c 0
        foreach v $vals {
            if {[string match -nocase *nan* $v]} {
                error "$path line [expr {$lineno + 1}]: NaN in column '[lindex $names $c]'"
            }
            if {[string match -nocase *inf* $v]} {
                error "$path line [expr {$lineno + 1}]: infinite value in column '[lindex $names $c]'"
            }
            if {![string is double -strict $v]} {
                error "$path line [expr {$lineno + 1}]: '$v' is not a number"
            }
            lset cols $c end+1 [expr {double($v)}]
            incr c
        }
        incr rows
    }
    if {$rows < 2} { error "$path: fewer than two rows of data" }
    return [dict create names $names cols $cols rows $rows path $path]
}

# Index of the first column whose name is one of the given spellings, or -1.
proc post::find_column {wave spellings} {
    set names [dict get $wave names]
    foreach s $spellings {
        set k [lsearch -exact $names [string tolower $s]]
        if {$k >= 0} { return $k }
    }
    return -1
}

proc post::column {wave spellings {required 1}} {
    set k [find_column $wave $spellings]
    if {$k < 0} {
        if {$required} {
            error "[dict get $wave path]: no column '[lindex $spellings 0]' (columns: [dict get $wave names])"
        }
        return {}
    }
    return [lindex [dict get $wave cols] $k]
}

# Checks that times rise strictly; returns the time list.
proc post::times {wave} {
    set t [column $wave {time}]
    set prev [lindex $t 0]
    set n 0
    foreach v [lrange $t 1 end] {
        incr n
        if {$v <= $prev} {
            error "[dict get $wave path]: time does not increase at row [expr {$n + 1}] ($prev then $v)"
        }
        set prev $v
    }
    return $t
}

# Index i with t(i) <= x < t(i+1) (binary search); x must lie inside [t0, tend].
proc post::bracket {t x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# Value of column y at time x, linear between rows. Errors outside the data (partial run).
proc post::at {t y x} {
    set t0 [lindex $t 0]
    set tend [lindex $t end]
    if {$x > $tend} {
        error "sample time [format %.6g $x] s lies beyond the last row ([format %.6g $tend] s): the run ended early"
    }
    if {$x < $t0} { error "sample time [format %.6g $x] s lies before the first row" }
    set i [bracket $t $x]
    set ta [lindex $t $i]
    if {$i + 1 >= [llength $t]} { return [lindex $y $i] }
    set tb [lindex $t [expr {$i + 1}]]
    set ya [lindex $y $i]
    set yb [lindex $y [expr {$i + 1}]]
    return [expr {$ya + ($yb - $ya) * ($x - $ta) / ($tb - $ta)}]
}

# ---- the frame ---------------------------------------------------------------------------------

proc post::t_fall {frame n} {
    return [expr {[dict get $frame lead] + $n * [dict get $frame period]}]
}

proc post::t_sample {frame j} {
    return [expr {[dict get $frame lead] + ($j + 2) * [dict get $frame period] - [dict get $frame guard]}]
}

# ---- the figures ------------------------------------------------------------------------------

# Common data: returns a dict with t, ip, in, idiff and isum at every judged sample, and ifs.
proc post::samples {frame wave} {
    set t [times $wave]
    set ip [column $wave {i(vmp) vmp#branch}]
    set in [column $wave {i(vmn) vmn#branch}]
    set codes [dict get $frame codes]
    set sd {}
    set ss {}
    set tsl {}
    for {set j 0} {$j < [llength $codes]} {incr j} {
        set ts [t_sample $frame $j]
        set a [at $t $ip $ts]
        set b [at $t $in $ts]
        lappend tsl $ts
        lappend sd [expr {$a - $b}]
        lappend ss [expr {$a + $b}]
    }
    set ifs [expr {[tcl::mathop::+ {*}$ss] / [llength $ss]}]
    if {$ifs <= 0} {
        error "mean I(OUTP) + I(OUTN) is [format %.4g $ifs] A, not positive: check the ammeters' orientation"
    }
    return [dict create t $t ip $ip in $in ts $tsl idiff $sd isum $ss ifs $ifs]
}

proc post::ramp {frame wave} {
    set codes [dict get $frame codes]
    set want {}
    for {set k 0} {$k < 256} {incr k} { lappend want $k }
    if {$codes ne $want} { error "ramp needs the codes 0..255 in order" }
    set s [samples $frame $wave]
    set d [dict get $s idiff]
    set d0 [lindex $d 0]
    set lsb [expr {([lindex $d 255] - $d0) / 255.0}]
    if {$lsb <= 0} { error "the ramp does not rise: (Idiff(255) - Idiff(0)) / 255 = [format %.4g $lsb] A" }
    set dnl 0.0
    set inl 0.0
    for {set k 1} {$k < 256} {incr k} {
        set step [expr {([lindex $d $k] - [lindex $d [expr {$k - 1}]]) / $lsb - 1.0}]
        set lin  [expr {([lindex $d $k] - $d0) / $lsb - $k}]
        if {abs($step) > $dnl} { set dnl [expr {abs($step)}] }
        if {abs($lin) > $inl} { set inl [expr {abs($lin)}] }
    }
    return [list dnl_lsb $dnl inl_lsb $inl ifs_ua [expr {[dict get $s ifs] * 1e6}]]
}

# Settle time (s) after the edge te towards final over the rows up to tend: the last time at
# which |Idiff - final| exceeds the band (the crossing interpolated between rows), minus te.
proc post::settle_time {t ip in te tend final band} {
    set last -1
    set i0 [expr {[bracket $t $te] + 1}]
    set n [llength $t]
    for {set i $i0} {$i < $n && [lindex $t $i] <= $tend} {incr i} {
        set e [expr {abs([lindex $ip $i] - [lindex $in $i] - $final)}]
        if {$e > $band} { set last $i }
    }
    if {$last < 0} { return 0.0 }
    set ta [lindex $t $last]
    if {$last + 1 >= $n} { return [expr {$ta - $te}] }
    set tb [lindex $t [expr {$last + 1}]]
    set ea [expr {abs([lindex $ip $last] - [lindex $in $last] - $final)}]
    set eb [expr {abs([lindex $ip [expr {$last + 1}]] - [lindex $in [expr {$last + 1}]] - $final)}]
    if {$ea == $eb} { return [expr {$ta - $te}] }
    set tc [expr {$ta + ($tb - $ta) * ($ea - $band) / ($ea - $eb)}]
    return [expr {$tc - $te}]
}

proc post::step {frame wave} {
    variable settle_band
    set codes [dict get $frame codes]
    set s [samples $frame $wave]
    set t [dict get $s t]
    set ip [dict get $s ip]
    set in [dict get $s in]
    set ifs [dict get $s ifs]
    set n [llength $codes]
    set settle 0.0
    set nedge 0
    set first {}
    for {set j 1} {$j < $n} {incr j} {
        set a [lindex $codes [expr {$j - 1}]]
        set b [lindex $codes $j]
        if {$a == $b} continue
        if {!(($a == 0 && $b == 255) || ($a == 255 && $b == 0))} continue
        set te [t_fall $frame [expr {$j + 1}]]
        set jl $j
        while {$jl + 1 < $n && [lindex $codes [expr {$jl + 1}]] == $b} { incr jl }
        set tend [t_sample $frame $jl]
        set final [lindex [dict get $s idiff] $jl]
        set st [settle_time $t $ip $in $te $tend $final $settle_band]
        if {$st > $settle} { set settle $st }
        if {$first eq ""} { set first $te }
        incr nedge
    }
    if {$nedge == 0} { error "no full-scale step (0 -> 255 or 255 -> 0) in the code list" }
    set least {}
    set i0 [bracket $t $first]
    for {set i $i0} {$i < [llength $t]} {incr i} {
        set v [expr {[lindex $ip $i] + [lindex $in $i]}]
        if {$least eq "" || $v < $least} { set least $v }
    }
    return [list settle_ns [expr {$settle * 1e9}] ifs_ua [expr {$ifs * 1e6}] \
        sum_min_pct [expr {100.0 * $least / $ifs}] \
        note "settle_ns from $nedge full-scale step(s) only; other code changes are not judged for settling"]
}

proc post::tone {frame wave} {
    set codes [dict get $frame codes]
    set s [samples $frame $wave]
    set ifs [dict get $s ifs]
    set err 0.0
    foreach c $codes d [dict get $s idiff] {
        set e [expr {abs($d - (2.0 * $c - 256.0) * $ifs / 256.0) / ($ifs / 128.0)}]
        if {$e > $err} { set err $e }
    }
    return [list error_lsb $err ifs_ua [expr {$ifs * 1e6}] \
        note "error_lsb judges every listed code ([llength $codes]) against (2k - 256) I_FS / 256"]
}

# VBP drift over the last judged period, in mV, or {} without a VBP column.
proc post::vbp_drift {frame wave} {
    set v [column $wave {v(xdut.vbp) xdut.vbp} 0]
    if {$v eq ""} { return {} }
    set t [times $wave]
    set ts [t_sample $frame [expr {[llength [dict get $frame codes]] - 1}]]
    set a [at $t $v $ts]
    set b [at $t $v [expr {$ts - [dict get $frame period]}]]
    return [expr {abs($a - $b) * 1e3}]
}

# Returns the output lines (figures and notes), or raises an error.
proc post::run {mode framefile dir} {
    if {$mode ni {ramp step tone}} { error "unknown mode '$mode' (ramp, step or tone)" }
    set frame [read_frame $framefile]
    set wave [read_wave [file join $dir wave.dat]]
    set res [$mode $frame $wave]
    set drift [vbp_drift $frame $wave]
    if {$drift ne ""} { lappend res vbp_drift_mv $drift }
    set lines {}
    set notes {}
    foreach {k v} $res {
        if {$k eq "note"} { lappend notes "note: $v"; continue }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} { error "figure $k is not a number ($v)" }
        # below 1e-9 of its unit a figure is rounding noise (ideal data): print 0, not 2.7e-14
        if {abs($v) < 1e-9} { set v 0 }
        lappend lines [format "%s = %.6g" $k $v]
    }
    return [concat $notes $lines]
}

proc post::main {argv} {
    set dir {}
    if {[info exists ::env(SIGNOFF_DIR)]} { set dir $::env(SIGNOFF_DIR) }
    set args {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-dir"} {
            incr i
            if {$i >= [llength $argv]} { error "-dir needs a folder" }
            set dir [lindex $argv $i]
        } else {
            lappend args $a
        }
    }
    if {[llength $args] != 2} { error "usage: tclsh tcl/post.tcl ?-dir DIR? MODE FRAMEFILE" }
    if {$dir eq ""} { error "no run folder: set SIGNOFF_DIR or give -dir DIR" }
    return [run {*}$args $dir]
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl"} {
    if {[catch {post::main $argv} out]} {
        puts stderr "error: [lindex [split $out \n] 0]"
        exit 1
    }
    puts [join $out \n]
}
