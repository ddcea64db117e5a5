# post_pd.tcl -- figures of the power-down bench from DIR/wave.dat and DIR/run.log.
#   tclsh tcl/post_pd.tcl ?-dir DIR?          DIR defaults to $SIGNOFF_DIR
# Times come from the wave itself: PD's 50 % crossings and the bench reference's supply current.
# Figures, "name = number":
#   pd_ua          mean I(VDD) over the last us before PD starts to fall (95 %), the reference off
#   pd_drift_pct   how much I(VDD) moves a microsecond: the means of the last two us and of the two
#                  before differ by twice this, in % of pd_ua (must be under 1 %)
#   pd_iref_on_ua  mean I(VDD) over the last us before the reference goes off, PD high
#   wake_us        PD's fall to the last exit of V(OUTP) - V(OUTN) from the band of 0.5 LSB
#                  around its level before PD rose; LSB = that level / 127 (code 255)
#   level_v        that level: mean over the 300 ns before PD rises, less the last 50 ns
#   tran_iterations, tran_accepted, tran_rejected, analysis_cpu_s
# Any defect of the data prints no figure: "error: ..." and exit 1.

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval pd {
    variable band_lsb 0.5         ;# wake band
    variable level_code 127       ;# LSBs from zero to the level at code 255
    variable drift_max 0.01       ;# settled: under 1 % a microsecond
    variable win 1e-6             ;# averaging window
    variable hold 1e-6            ;# least time in the band after the wake before the run ends
}

# Time-weighted mean of y over [ta, tb] (trapezoids, interpolated ends).
proc pd::mean {t y ta tb} {
    if {$ta < [lindex $t 0] || $tb > [lindex $t end] || $tb <= $ta} {
        error "window [format %.6g $ta] .. [format %.6g $tb] s is outside the run"
    }
    set sum 0.0
    set tp $ta
    set yp [post::at $t $y $ta]
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti <= $ta} continue
        if {$ti >= $tb} break
        set yi [lindex $y $i]
        set sum [expr {$sum + 0.5 * ($yi + $yp) * ($ti - $tp)}]
        set tp $ti
        set yp $yi
    }
    set yb [post::at $t $y $tb]
    set sum [expr {$sum + 0.5 * ($yb + $yp) * ($tb - $tp)}]
    return [expr {$sum / ($tb - $ta)}]
}

# First time after t0 at which y crosses level in the given direction (rise or fall), interpolated;
# "" if none.
proc pd::crossing {t y level dir t0} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 <= $t0} continue
        set a [lindex $y [expr {$i - 1}]]
        set b [lindex $y $i]
        if {($dir eq "rise" && $a < $level && $b >= $level) || ($dir eq "fall" && $a > $level && $b <= $level)} {
            set ta [lindex $t [expr {$i - 1}]]
            return [expr {$ta + ($level - $a) / ($b - $a) * ($t1 - $ta)}]
        }
    }
    return ""
}

# Last time after t0 at which |y - final| leaves band (interpolated to the band's edge); t0 when
# y is inside from t0 on.
proc pd::last_exit {t y final band t0} {
    set n [llength $t]
    set last $t0
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 <= $t0} continue
        set e1 [expr {abs([lindex $y $i] - $final)}]
        if {$e1 > $band} {
            set last $t1
            continue
        }
        set e0 [expr {abs([lindex $y [expr {$i - 1}]] - $final)}]
        if {$e0 > $band} {
            set ta [lindex $t [expr {$i - 1}]]
            set last [expr {$ta + ($e0 - $band) / ($e0 - $e1) * ($t1 - $ta)}]
        }
    }
    return $last
}

# The cycle's times and levels, a dict: t idd vd path; tup and tdn, PD's 50 % crossings; tend,
# where PD starts to fall; troff, where the reference goes off; level and lsb; texit, the wake's
# last exit from the band. The figures and the datasheet's plot both stand on these.
proc pd::marks {wave} {
    variable band_lsb
    variable level_code
    variable win
    set t [post::times $wave]
    set idd [post::column $wave {i(vip)}]
    set vp [post::column $wave {v(outp)}]
    set vn [post::column $wave {v(outn)}]
    set vpd [post::column $wave {v(pd)}]
    set iref [lmap v [post::column $wave {i(vsref)}] {expr {abs($v)}}]
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set path [dict get $wave path]

    # PD's edges: 50 % of its highest voltage
    set half [expr {0.5 * [tcl::mathfunc::max {*}$vpd]}]
    if {$half <= 0} { error "$path: PD never rises" }
    set tup [crossing $t $vpd $half rise [lindex $t 0]]
    if {$tup eq ""} { error "$path: PD never rises" }
    set tdn [crossing $t $vpd $half fall $tup]
    if {$tdn eq ""} { error "$path: PD never falls after it rises" }
    # power-down ends where PD starts to fall: its edge's first half already moves I(VDD)
    set tend [crossing $t $vpd [expr {1.9 * $half}] fall $tup]
    # the reference: off where its supply current falls below half its value before PD
    set ion [mean $t $iref [expr {$tup - 0.5 * $win}] $tup]
    if {$ion <= 0} { error "$path: the bench reference carries no current before power-down" }
    set troff [crossing $t $iref [expr {0.5 * $ion}] fall $tup]
    if {$troff eq "" || $troff > $tdn} { error "$path: the reference does not go off during power-down" }
    if {$troff - $tup < $win} { error "$path: less than [expr {$win * 1e6}] us of power-down with the reference on" }
    if {$tend - $troff < 4 * $win} { error "$path: less than [expr {4 * $win * 1e6}] us of power-down with the reference off" }

    set level [mean $t $vd [expr {$tup - 0.35e-6}] [expr {$tup - 0.05e-6}]]
    if {$level <= 0} { error "$path: V(OUTP) - V(OUTN) is [format %.4g $level] V before power-down, not a positive full scale" }
    set lsb [expr {$level / $level_code}]
    set texit [last_exit $t $vd $level [expr {$band_lsb * $lsb}] $tdn]
    return [dict create t $t idd $idd vd $vd path $path tup $tup tdn $tdn tend $tend troff $troff \
        level $level lsb $lsb texit $texit]
}

# The figures from a cycle's marks.
proc pd::measure {m} {
    variable band_lsb
    variable drift_max
    variable win
    variable hold
    dict with m {}
    set pd [mean $t $idd [expr {$tend - $win}] $tend]
    if {$pd <= 0} { error "$path: I(VDD) in power-down is [format %.4g $pd] A, not a supply current" }
    # the slope over four microseconds: a clock edge's charge, integrated from its time points, is
    # only good to a few %, so one microsecond against the next would judge that noise
    set m1 [mean $t $idd [expr {$tend - 2 * $win}] $tend]
    set m0 [mean $t $idd [expr {$tend - 4 * $win}] [expr {$tend - 2 * $win}]]
    set drift [expr {abs($m1 - $m0) / 2.0 / $pd}]
    if {$drift >= $drift_max} {
        error "$path: I(VDD) in power-down moves [format %.3g [expr {$drift * 100}]] % over its last microsecond (under [expr {$drift_max * 100}] % needed): not settled, no pd_ua"
    }
    set pdon [mean $t $idd [expr {$troff - $win}] $troff]

    if {[lindex $t end] - $texit < $hold} {
        error "$path: the output is not back within $band_lsb LSB for [expr {$hold * 1e6}] us before the run ends (last exit at [format %.4g [expr {($texit - $tdn) * 1e6}]] us after PD's fall): no wake_us"
    }
    return [list pd_ua [expr {$pd * 1e6}] pd_drift_pct [expr {$drift * 100}] \
        pd_iref_on_ua [expr {$pdon * 1e6}] wake_us [expr {($texit - $tdn) * 1e6}] level_v $level]
}

proc pd::figures {wave} {
    return [measure [marks $wave]]
}

proc pd::run {dir} {
    set wave [post::read_wave [file join $dir wave.dat]]
    set res [figures $wave]
    lappend res {*}[post::rusage [file join $dir run.log]]
    set lines {}
    foreach {k v} $res {
        if {[string is wide -strict $v]} {
            lappend lines [format "%s = %d" $k $v]
        } else {
            lappend lines [format "%s = %.6g" $k $v]
        }
    }
    return $lines
}

proc pd::main {argv} {
    set dir {}
    if {[info exists ::env(SIGNOFF_DIR)]} { set dir $::env(SIGNOFF_DIR) }
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-dir"} {
        set dir [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        error "usage: tclsh tcl/post_pd.tcl ?-dir DIR?"
    }
    if {$dir eq ""} { error "no run folder: set SIGNOFF_DIR or give -dir DIR" }
    return [run $dir]
}

if {[info exists argv0] && [file tail $argv0] eq "post_pd.tcl"} {
    if {[catch {pd::main $argv} out]} {
        puts stderr "error: [lindex [split $out \n] 0]"
        exit 1
    }
    puts [join $out \n]
}
