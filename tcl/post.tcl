# post.tcl -- figures of the transient benches (ramp, step, tone) from DIR/wave.dat and DIR/run.log.
#   tclsh tcl/post.tcl ?-dir DIR? MODE FRAMEFILE       DIR defaults to $SIGNOFF_DIR
# Columns are found by name. CLK falls at t_f(n) = lead + n*period; code j goes on CODE at t_f(j),
# reaches the switches at t_f(j+1) and is judged at t_s(j) = t_f(j+2) - guard. One LSB is one code
# step. Figures, "name = number":
#   ramp: dnl_lsb inl_lsb (endpoint) ifs_ua; sfdr_static_dbc, sfdr_static_spur_bin (the model
#         bench's tone through the 256 settled levels)
#   step: settle_ns, settle_up_ns, settle_down_ns, tail_lsb, ifs_ua; s_dip_mv for design only
#   tone: error_lsb ifs_ua
#   all:  vbp_drift_mv (when VBP is saved), tran_iterations, tran_accepted, tran_rejected,
#         analysis_cpu_s
# A figure under 1e-9 prints as 0 (rounding noise). Any defect of the data, or a missing count,
# prints no figure: "error: ..." and exit 1.

package require math::fourier
source [file join [file dirname [file normalize [info script]]] gen_stimulus.tcl]

namespace eval post {
    variable settle_lsb 0.5       ;# settle band, in LSBs of the step's own settled swing
    variable tail_ns 490          ;# tail window start after a full-scale step's edge
    variable ncells 20            ;# steering cells, each with its S node s<i>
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
    lassign [sfdr [lmap c [lindex [sfdr_tone] 0] {lindex $d $c}] [lindex [sfdr_tone] 1]] sdb sbin
    return [list dnl_lsb $dnl inl_lsb $inl ifs_ua [expr {[dict get $s ifs] * 1e6}] \
        sfdr_static_dbc $sdb sfdr_static_spur_bin $sbin]
}

# The sfdr row's tone: -1 dBFS, 205 cycles in 4096 samples. Returns {codes bin}.
proc post::sfdr_tone {} {
    return [list [stim::tone_codes 4096 205 -1.0] 205]
}

# Peak amplitudes of bins 0 .. kmax of the samples x, mean removed.
proc post::amplitudes {x kmax} {
    set n [llength $x]
    set mean [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set spec [math::fourier::dft [lmap v $x {list [expr {$v - $mean}] 0.0}]]
    set amp {}
    for {set b 0} {$b <= $kmax} {incr b} {
        lassign [lindex $spec $b] re im
        lappend amp [expr {($b == 0 ? 1.0 : 2.0) * hypot($re, $im) / $n}]
    }
    return $amp
}

# SFDR of amplitudes amp (bins 0 ..) with the fundamental in bin k: the fundamental over the
# largest other bin from 1 on. Returns {dbc spur_bin fund spur}.
proc post::sfdr_of {amp k} {
    set fund [lindex $amp $k]
    set spur 0.0
    set sbin 0
    for {set b 1} {$b < [llength $amp]} {incr b} {
        if {$b == $k} continue
        set m [lindex $amp $b]
        if {$m > $spur} { set spur $m; set sbin $b }
    }
    if {$fund <= 0 || $spur <= 0} { error "no fundamental or no spur in the spectrum" }
    return [list [expr {20.0 * log10($fund / $spur)}] $sbin $fund $spur]
}

# SFDR of samples x holding a coherent tone in bin k, spurs from bin 1 to maxbin (default n/2).
# Returns {dbc spur_bin}.
proc post::sfdr {x k {maxbin {}}} {
    set n [llength $x]
    if {$maxbin eq ""} { set maxbin [expr {$n / 2}] }
    if {$n < 4 || $k < 1 || $k > $maxbin || $maxbin > $n / 2} {
        error "sfdr: bin $k and maxbin $maxbin do not fit $n samples"
    }
    if {[catch {sfdr_of [amplitudes $x $maxbin] $k} r]} { error "sfdr: $r" }
    return [lrange $r 0 1]
}

# Time after the edge te of the last moment, up to tend, at which |y - final| exceeds band (the
# crossing back into the band interpolated between rows); 0 if y never leaves the band after te.
proc post::settle_time {t y te tend final band} {
    set last -1
    set i0 [expr {[bracket $t $te] + 1}]
    set n [llength $t]
    for {set i $i0} {$i < $n && [lindex $t $i] <= $tend} {incr i} {
        if {abs([lindex $y $i] - $final) > $band} { set last $i }
    }
    if {$last < 0} { return 0.0 }
    set ta [lindex $t $last]
    if {$last + 1 >= $n} { return [expr {$ta - $te}] }
    set tb [lindex $t [expr {$last + 1}]]
    set ea [expr {abs([lindex $y $last] - $final)}]
    set eb [expr {abs([lindex $y [expr {$last + 1}]] - $final)}]
    if {$ea == $eb} { return [expr {$ta - $te}] }
    set tc [expr {$ta + ($tb - $ta) * ($ea - $band) / ($ea - $eb)}]
    return [expr {$tc - $te}]
}

# Largest fall of y below y0 over the rows from ta to tb (0 if y never falls below y0).
proc post::dip {t y y0 ta tb} {
    set d 0.0
    set n [llength $t]
    for {set i [expr {[bracket $t $ta] + 1}]} {$i < $n && [lindex $t $i] <= $tb} {incr i} {
        set f [expr {$y0 - [lindex $y $i]}]
        if {$f > $d} { set d $f }
    }
    return $d
}

# Largest |y - final| over the rows from ta to tb, ta itself interpolated.
proc post::tail {t y final ta tb} {
    set e [expr {abs([at $t $y $ta] - $final)}]
    set n [llength $t]
    for {set i [expr {[bracket $t $ta] + 1}]} {$i < $n && [lindex $t $i] <= $tb} {incr i} {
        set f [expr {abs([lindex $y $i] - $final)}]
        if {$f > $e} { set e $f }
    }
    return $e
}

# settle_ns: for each full-scale step (0 -> 255 or 255 -> 0 between consecutive codes), from the
#   edge that moves the switches, t_f(j+1), until Vd = V(OUTP) - V(OUTN) stays within 0.5 LSB of its
#   final value, Vd at t_s(jl) of the last entry holding the new code; one LSB is the step's own
#   settled swing (from t_s(j-1)) over 255, and a swing the wrong way is an error. The worst step,
#   and the worst of each direction. A step still outside the band in the second half of its
#   interval does not settle: an error, never a figure. A late glitch in the first half counts to
#   its end.
# tail_lsb: the largest |Vd - final| in LSB from tail_ns after each full-scale step's edge to the
#   last judged sample before the next code change: what a floating cascode leaves behind.
# ifs_ua: the mean of I(OUTP) + I(OUTN) over every judged sample.
# s_dip_mv, for design only: the largest fall of any cell's S node below its value at t_s(j-1),
#   from t_f(j+1) to t_s(j), at every code change. The deck must save all 20 S nodes.
proc post::step {frame wave} {
    variable settle_lsb
    variable tail_ns
    variable ncells
    set codes [dict get $frame codes]
    set nfs 0
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        if {($a == 0 && $b == 255) || ($a == 255 && $b == 0)} { incr nfs }
    }
    if {$nfs == 0} { error "no full-scale step (0 -> 255 or 255 -> 0) in the code list" }
    set s [samples $frame $wave]
    set t [dict get $s t]
    set ifs [dict get $s ifs]
    set vp [column $wave {v(outp) outp}]
    set vn [column $wave {v(outn) outn}]
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set snodes {}
    for {set i 0} {$i < $ncells} {incr i} {
        if {[find_column $wave [list v(xdut.xarr.s$i) xdut.xarr.s$i]] < 0} {
            error "[dict get $wave path]: no column 'v(xdut.xarr.s$i)': the step deck must save the S node of every cell (s0 .. s[expr {$ncells - 1}])"
        }
        lappend snodes [column $wave [list v(xdut.xarr.s$i) xdut.xarr.s$i]]
    }
    set n [llength $codes]
    set worst [dict create up {} down {}]
    set notes {}
    set sdip 0.0
    set sdip_at {}
    set tailmax 0.0
    for {set j 1} {$j < $n} {incr j} {
        set a [lindex $codes [expr {$j - 1}]]
        set b [lindex $codes $j]
        if {$a == $b} continue
        set te [t_fall $frame [expr {$j + 1}]]
        set tpre [t_sample $frame [expr {$j - 1}]]
        # the S-node dip through this edge
        set i 0
        foreach y $snodes {
            set d [dip $t $y [at $t $y $tpre] $te [t_sample $frame $j]]
            if {$d > $sdip} { set sdip $d; set sdip_at "cell $i at the edge $a -> $b, [format %.6g [expr {$te * 1e6}]] us" }
            incr i
        }
        if {!(($a == 0 && $b == 255) || ($a == 255 && $b == 0))} continue
        set jl $j
        while {$jl + 1 < $n && [lindex $codes [expr {$jl + 1}]] == $b} { incr jl }
        set tend [t_sample $frame $jl]
        set final [at $t $vd $tend]
        set swing [expr {$final - [at $t $vd $tpre]}]
        set dir [expr {$b == 255 ? "up" : "down"}]
        set what "the full-scale step $a -> $b at [format %.6g [expr {$te * 1e6}]] us"
        if {($dir eq "up" && $swing <= 0) || ($dir eq "down" && $swing >= 0)} {
            error "$what: V(OUTP) - V(OUTN) moves by [format %.4g [expr {$swing * 1e3}]] mV, not the way the step goes: check the load voltages' columns"
        }
        set band [expr {$settle_lsb * abs($swing) / 255.0}]
        set st [settle_time $t $vd $te $tend $final $band]
        if {$st > ($tend - $te) / 2.0} {
            error "$what does not settle: V(OUTP) - V(OUTN) is still outside 0.5 LSB ([format %.4g [expr {$band * 1e3}]] mV) of its final value [format %.4g [expr {$st * 1e9}]] ns after the edge, in the second half of its judged interval of [format %.4g [expr {($tend - $te) * 1e9}]] ns"
        }
        if {[dict get $worst $dir] eq "" || $st > [dict get $worst $dir]} { dict set worst $dir $st }
        set ta [expr {$te + $tail_ns * 1e-9}]
        if {$ta >= $tend} {
            error "$what: the code is held [format %.4g [expr {($tend - $te) * 1e9}]] ns, not beyond the tail window's start at $tail_ns ns"
        }
        set tl [expr {[tail $t $vd $final $ta $tend] / (abs($swing) / 255.0)}]
        if {$tl > $tailmax} { set tailmax $tl }
        lappend notes "$what: settled [format %.2f [expr {$st * 1e9}]] ns after the edge, swing [format %.6g [expr {$swing * 1e3}]] mV, band +-[format %.4g [expr {$band * 1e3}]] mV, tail [format %.4f $tl] LSB from $tail_ns ns"
    }
    set settle 0.0
    set res {}
    foreach dir {up down} {
        set v [dict get $worst $dir]
        if {$v eq ""} continue
        if {$v > $settle} { set settle $v }
        lappend res settle_${dir}_ns [expr {$v * 1e9}]
    }
    set res [list settle_ns [expr {$settle * 1e9}] {*}$res tail_lsb $tailmax ifs_ua [expr {$ifs * 1e6}] \
        s_dip_mv [expr {$sdip * 1e3}]]
    lappend res note "settle_ns from the differential load voltage over $nfs full-scale step(s) only; other code changes are not judged for settling"
    foreach x $notes { lappend res note $x }
    if {$sdip_at ne ""} {
        lappend res note "s_dip_mv (design only, no row): the deepest S-node fall, $sdip_at"
    } else {
        lappend res note "s_dip_mv (design only, no row): no S node fell below its value before any edge"
    }
    return $res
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

# The counts named in SPEC ({name label integer ...}) from the `rusage all` lines "LABEL = VALUE"
# of the log at PATH, as a dict. The counts are totals over the run, so the last line of each is
# taken. A missing log or line, or a value that is not a count, is an error.
proc post::rusage_counts {path spec} {
    if {![file readable $path]} {
        error "cannot read the run's log '$path' (the deck's output, for its rusage counts)"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set res {}
    foreach {name label integer} $spec {
        set value {}
        foreach line [split $text \n] {
            set line [string trim $line]
            set k [string first = $line]
            if {$k < 0 || [string trim [string range $line 0 [expr {$k - 1}]]] ne $label} continue
            set value [string trim [string range $line [expr {$k + 1}] end]]
            if {$value eq ""} { set value "(nothing)" }
        }
        if {$value eq ""} {
            error "$path: no '$label = ...' line: the deck's rusage all did not run or its output is missing"
        }
        set ok [expr {$integer ? [string is digit -strict $value] : ([string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value] && $value >= 0)}]
        if {!$ok} { error "$path: '$label = $value' is not a count that can be read" }
        lappend res $name [expr {$integer ? wide($value) : double($value)}]
    }
    return $res
}

# The run's cost from its log. "Transient iterations", not "... for the last time point". A run
# with no transient iteration or accepted time point is an error: these benches are transients.
proc post::rusage {path} {
    set res [rusage_counts $path {
        tran_iterations {Transient iterations}          1
        tran_accepted   {Accepted timepoints}           1
        tran_rejected   {Rejected timepoints}           1
        analysis_cpu_s  {Total analysis time (seconds)} 0
    }]
    if {[dict get $res tran_iterations] == 0 || [dict get $res tran_accepted] == 0} {
        error "$path: [dict get $res tran_iterations] transient iterations and [dict get $res tran_accepted] accepted time points: no transient ran"
    }
    return $res
}

# Returns the output lines (figures and notes), or raises an error.
proc post::run {mode framefile dir} {
    if {$mode ni {ramp step tone}} { error "unknown mode '$mode' (ramp, step or tone)" }
    set frame [read_frame $framefile]
    set wave [read_wave [file join $dir wave.dat]]
    set res [$mode $frame $wave]
    set drift [vbp_drift $frame $wave]
    if {$drift ne ""} { lappend res vbp_drift_mv $drift }
    lappend res {*}[rusage [file join $dir run.log]]
    set lines {}
    set notes {}
    foreach {k v} $res {
        if {$k eq "note"} { lappend notes "note: $v"; continue }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} { error "figure $k is not a number ($v)" }
        # below 1e-9 of its unit a figure is rounding noise (ideal data): print 0, not 2.7e-14
        if {abs($v) < 1e-9} { set v 0 }
        # counts print whole (195000 iterations, not 1.95e+05)
        if {[string is wide -strict $v]} {
            lappend lines [format "%s = %d" $k $v]
        } else {
            lappend lines [format "%s = %.6g" $k $v]
        }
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
