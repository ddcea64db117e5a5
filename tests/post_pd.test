# post_pd.test -- tests of tcl/post_pd.tcl on power-down cycles written into build/tests/post_pd/,
# with known figures: PD rises at 0.6 us, the reference goes off at 2.6 us, PD falls at 8.1 us.

package require tcltest
namespace import -force ::tcltest::*

namespace eval ::pdt {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable work  [file join $root build tests post_pd]
    variable tclsh [info nameofexecutable]
    variable log   [file join $root tests cases post step6_clean run.log]
    variable L     0.4          ;# V, the level at code 255
    variable tup   0.6e-6
    variable troff 2.6e-6
    variable tdn   8.1e-6
    variable tend  34.1e-6
}

# Default shape of a case; a case overrides any key.
proc ::pdt::shape {} {
    return [dict create level $::pdt::L ipd 30e-9 ion 1.08e-6 iact 36e-6 spike 0.5e-6 \
        dead 4e-6 tau 1.5e-6 over 0 glitch {} decay 0 drift 0 tdn $::pdt::tdn troff $::pdt::troff \
        refoff 1 swap 0 drop {} edgekick 0]
}

# The columns at time t for shape s: i(vip) v(outp) v(outn) v(pd) i(vsref). PD and the reference
# take half their swing on the row of their edge, so each crossing falls on a row; I(VDD) follows
# 100 ns later, as the bias does.
proc ::pdt::row {s t} {
    dict with s {}
    set tup $::pdt::tup
    set d 100e-9
    set eps 1e-12
    # PD and the reference's supply current
    if {abs($t - $tup) < $eps || abs($t - $tdn) < $eps} {
        set vpd 0.9
    } else {
        set vpd [expr {$t > $tup && $t < $tdn ? 1.8 : 0.0}]
    }
    if {!$refoff} {
        set iref -1e-6
    } elseif {abs($t - $troff) < $eps} {
        set iref -0.5e-6
    } else {
        set iref [expr {$t > $troff && $t < $tdn ? 0.0 : -1e-6}]
    }
    # I(VDD); spikes every 250 ns stand for the clock gate's input
    set spk [expr {abs(fmod($t + $eps, 250e-9)) < 2 * $eps ? $spike : 0.0}]
    if {$t < $tup + $d || $t >= $tdn + $d} {
        set i $iact
    } elseif {!$refoff || $t < $troff + $d} {
        set i [expr {$ion + $spk}]
    } else {
        set x [expr {$t - $troff}]
        set i [expr {$ipd + $decay * 1e-6 / ($x + 0.2e-6) * 30e-9 + $drift * $ipd * ($x * 1e6) + $spk}]
    }
    # the PD edge's own current (the inverters), on the row of its edge
    if {abs($t - $tdn) < $eps} { set i [expr {$i + $edgekick}] }
    # the differential output
    if {$t < $tup} {
        set vd $level
    } elseif {$t < $tdn} {
        set vd 0.0
    } else {
        set x [expr {$t - $tdn - $dead}]
        if {$x <= 0} {
            set vd 0.0
        } elseif {$over == 0} {
            set vd [expr {$level * (1.0 - exp(-$x / $tau))}]
        } else {
            # approach from above: a fast rise, then an overshoot decaying with tau
            set vd [expr {$level * (1.0 + $over * exp(-$x / $tau)) - $level * exp(-4.0 * $x / $tau)}]
        }
        if {[llength $glitch] == 2} {
            lassign $glitch tg dv
            if {abs($t - $tg) < 0.1e-6} { set vd [expr {$vd + $dv}] }
        }
    }
    set vp [expr {0.2 + $vd / 2}]
    set vn [expr {0.2 - $vd / 2}]
    if {$swap} { lassign [list $vn $vp] vp vn }
    return [list $i $vp $vn $vpd $iref]
}

# Writes DIR/wave.dat (10 ns rows) and DIR/run.log; returns DIR.
proc ::pdt::wave {name s} {
    variable work; variable log
    set dir [file join $work $name]
    file mkdir $dir
    set names {time i(vip) v(outp) v(outn) v(pd) i(vsref)}
    set keep [lmap n $names {expr {$n ni [dict get $s drop]}}]
    set f [open [file join $dir wave.dat] w]
    puts $f [join [lmap n $names k $keep {if {$k} {set n} else continue}] "  "]
    set n [expr {round($::pdt::tend / 10e-9)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * 10e-9}]
        set vals [list $t {*}[row $s $t]]
        puts $f [join [lmap v $vals kk $keep {if {$kk} {format %.12e $v} else continue}] "  "]
    }
    close $f
    file copy -force $log [file join $dir run.log]
    return $dir
}

# Runs the script as the sign-off command does; returns {exitcode stdout stderr}.
proc ::pdt::run {dir} {
    variable root; variable tclsh; variable work
    set ofile [file join $work stdout.txt]
    set efile [file join $work stderr.txt]
    set code [catch {exec $tclsh [file join $root tcl post_pd.tcl] -dir $dir >$ofile 2>$efile}]
    set f [open $ofile]; set out [read $f]; close $f
    set f [open $efile]; set err [read $f]; close $f
    return [list $code [string trim $out] [string trim $err]]
}

proc ::pdt::fig {out name} {
    foreach line [split $out \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> v]} { return $v }
    }
    return {}
}

proc ::pdt::nofigure {out} {
    foreach line [split $out \n] {
        if {[string match "* = *" $line]} { return 0 }
    }
    return 1
}

proc ::pdt::near {a b tol} { expr {$a ne "" && abs($a - $b) <= $tol} }

set ::pdt::nominal [::pdt::wave nominal [::pdt::shape]]

test post-pd-wake {nominal cycle: wake_us = dead + tau ln(254) = 12.306 us, within 10 ns} -body {
    lassign [::pdt::run $::pdt::nominal] code out err
    list $code [::pdt::near [::pdt::fig $out wake_us] [expr {4.0 + 1.5 * log(254.0)}] 0.01] $err
} -result {0 1 {}}

test post-pd-current {nominal cycle: pd_ua 0.03 + the spikes' 0.02, pd_iref_on_ua 1.08 + 0.02, drift 0} -body {
    lassign [::pdt::run $::pdt::nominal] code out err
    list $code [::pdt::near [::pdt::fig $out pd_ua] 0.05 1e-6] \
        [::pdt::near [::pdt::fig $out pd_iref_on_ua] 1.10 1e-6] \
        [::pdt::near [::pdt::fig $out pd_drift_pct] 0 1e-6] \
        [::pdt::near [::pdt::fig $out level_v] 0.4 1e-9] [::pdt::fig $out tran_iterations]
} -result {0 1 1 1 1 17133}

test post-pd-edge {10 uA on PD's edge row stays out of pd_ua: the window ends where PD starts to fall (within 3 nA, the edge row's interpolation)} -body {
    set d [::pdt::wave edgekick [dict merge [::pdt::shape] {edgekick 10e-6}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::near [::pdt::fig $out pd_ua] 0.05 0.003]
} -result {0 1}

test post-pd-drift-ok {I(VDD) rising 0.5 % a microsecond: settled, pd_ua the last microsecond's mean} -body {
    set d [::pdt::wave drift05 [dict merge [::pdt::shape] {drift 0.005}]]
    lassign [::pdt::run $d] code out err
    # 30 nA x (1 + 0.005 x (x/us)), x from the reference's edge, plus 20 nA of spikes; power-down
    # ends at PD's 95 % point, 9 ns before the row of its edge: x = 5.491 us
    set pd [expr {0.030 * (1 + 0.005 * 4.991) + 0.020}]
    list $code [::pdt::near [::pdt::fig $out pd_ua] $pd 1e-7] \
        [::pdt::near [::pdt::fig $out pd_drift_pct] [expr {100 * 0.030 * 0.005 / $pd}] 1e-4]
} -result {0 1 1}

test post-pd-drift-3 {I(VDD) rising 3 % of its leakage a microsecond (1.7 % of the whole): not settled, no figure} -body {
    set d [::pdt::wave drift3 [dict merge [::pdt::shape] {drift 0.03}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*not settled*" $err]
} -result {1 1 1}

test post-pd-decay {I(VDD) falling as 1/t (a diode drifting off): not settled, no figure} -body {
    set d [::pdt::wave decay [dict merge [::pdt::shape] {decay 1}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*not settled*" $err]
} -result {1 1 1}

test post-pd-glitch {a 1 LSB excursion 14 us after the fall, 200 ns long: wake_us its end, 14.1 us} -body {
    set d [::pdt::wave glitch [dict merge [::pdt::shape] [list glitch [list [expr {$::pdt::tdn + 14e-6}] [expr {$::pdt::L / 127.0}]]]]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::near [::pdt::fig $out wake_us] 14.1 0.011]
} -result {0 1}

test post-pd-small-glitch {a 0.4 LSB excursion at the same place stays inside the band: wake_us as nominal} -body {
    set d [::pdt::wave glitch04 [dict merge [::pdt::shape] [list glitch [list [expr {$::pdt::tdn + 14e-6}] [expr {0.4 * $::pdt::L / 127.0}]]]]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::near [::pdt::fig $out wake_us] [expr {4.0 + 1.5 * log(254.0)}] 0.01]
} -result {0 1}

test post-pd-overshoot {an approach from above (overshoot 10 %, decaying with tau): wake_us where it comes down into the band} -body {
    set d [::pdt::wave over [dict merge [::pdt::shape] {over 0.1}]]
    lassign [::pdt::run $d] code out err
    # level (1 + 0.1 e^(-x/tau)) - level e^(-4x/tau): above the band until 0.1 e^(-x/tau) = 0.5/127
    set x [expr {1.5 * log(0.1 * 254.0)}]
    list $code [::pdt::near [::pdt::fig $out wake_us] [expr {4.0 + $x}] 0.02]
} -result {0 1}

test post-pd-late {a wake too slow for the run (tau 4 us): no wake_us, the error says so} -body {
    set d [::pdt::wave late [dict merge [::pdt::shape] {tau 4e-6}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*not back within 0.5 LSB*" $err]
} -result {1 1 1}

test post-pd-swapped {outputs swapped (the level negative): exit 1, no figure} -body {
    set d [::pdt::wave swapped [dict merge [::pdt::shape] {swap 1}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*not a positive full scale*" $err]
} -result {1 1 1}

test post-pd-refon {the reference never goes off: exit 1, no figure} -body {
    set d [::pdt::wave refon [dict merge [::pdt::shape] {refoff 0}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*does not go off*" $err]
} -result {1 1 1}

test post-pd-short-off {the reference off for 3.5 us only (4 needed): exit 1, no figure} -body {
    set d [::pdt::wave shortoff [dict merge [::pdt::shape] [list troff [expr {$::pdt::tdn - 3.5e-6}]]]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*with the reference off*" $err]
} -result {1 1 1}

test post-pd-nocol {no PD column: exit 1, no figure, the column named} -body {
    set d [::pdt::wave nopd [dict merge [::pdt::shape] {drop v(pd)}]]
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out] [string match "*no column 'v(pd)'*" $err]
} -result {1 1 1}

test post-pd-nolog {no run.log: exit 1, no figure} -body {
    set d [file join $::pdt::work nolog]
    file delete -force $d
    file mkdir $d
    file copy -force [file join $::pdt::nominal wave.dat] $d
    lassign [::pdt::run $d] code out err
    list $code [::pdt::nofigure $out]
} -result {1 1}

cleanupTests
