# y22_sweep.tcl -- the cascode sizing table from cell_y22's sweep lines at each corner.
#   tclsh tcl/y22_sweep.tcl [-lk LK] TT_LOG SS_COLD_LOG FF_HOT_LOG
# |dif| is the code-dependent admittance at 500 kHz, sqrt(Re^2 + (w Im)^2), in nS.

namespace eval y22sweep {}

# One log's sweep points: a dict keyed {wc lc lk} of dicts ik on_re on_im off_re off_im dif_re
# dif_im unit_m casc_m. Any sweep line that does not parse is an error.
proc y22sweep::read_log {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set pts [dict create]
    set n 0
    set num {([-+0-9.eE]+)}
    set re "^sweep \\| wc $num \\| lc $num \\| lk $num \\| ik_na $num \\| on $num $num \\| off $num $num \\| dif $num $num \\| unit_m $num \\| casc_m $num\\s*$"
    foreach line [split $text \n] {
        if {![string match "sweep |*" $line]} continue
        if {![regexp $re $line -> wc lc lk ik onr oni offr offi difr difi um cm]} {
            error "$path: sweep line not understood: $line"
        }
        foreach v [list $ik $onr $oni $offr $offi $difr $difi $um $cm] {
            if {![string is double -strict $v]} { error "$path: not a number '$v' in: $line" }
        }
        dict set pts [list $wc $lc $lk] [dict create ik $ik on_re $onr on_im $oni off_re $offr \
            off_im $offi dif_re $difr dif_im $difi unit_m $um casc_m $cm]
        incr n
    }
    if {$n == 0} { error "$path: no sweep line" }
    return $pts
}

proc y22sweep::mag {re_ns im_ff} {
    set w [expr {2 * acos(-1) * 5e5}]
    return [expr {hypot($re_ns, $w * $im_ff * 1e-6)}]
}

# Markdown rows for keep-alive length lk: every (wc, lc) with tt's on, off and dif, the worst
# |dif| over the corners, and ss_cold's margins.
proc y22sweep::table {tt ss ff lk} {
    set out {}
    lappend out "| wc | lc | I_k tt (nA) | on tt (nS, fF) | off tt (nS, fF) | dif tt (nS, fF) | worst \\|dif\\| (nS) | unit margin ss_cold (V) | cascode margin ss_cold (V) |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach key [lsort -command y22sweep::order [dict keys $tt]] {
        lassign $key wc lc k
        if {$k != $lk} continue
        foreach d [list $ss $ff] name {ss_cold ff_hot} {
            if {![dict exists $d $key]} { error "no point wc $wc lc $lc lk $lk at $name" }
        }
        set p [dict get $tt $key]
        set s [dict get $ss $key]
        set worst 0.0
        foreach d [list $p $s [dict get $ff $key]] {
            set m [mag [dict get $d dif_re] [dict get $d dif_im]]
            if {$m > $worst} { set worst $m }
        }
        lappend out [format "| %s | %s | %.1f | %.3f, %.2f | %.3f, %.2f | %.3f, %.2f | %.2f | %.3f | %.3f |" \
            $wc $lc [dict get $p ik] [dict get $p on_re] [dict get $p on_im] \
            [dict get $p off_re] [dict get $p off_im] [dict get $p dif_re] [dict get $p dif_im] \
            $worst [dict get $s unit_m] [dict get $s casc_m]]
    }
    return [join $out \n]
}

proc y22sweep::order {a b} {
    foreach i {1 0 2} {
        set x [lindex $a $i]
        set y [lindex $b $i]
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "y22_sweep.tcl"} {
    set lk 2
    if {[lindex $argv 0] eq "-lk"} { set lk [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/y22_sweep.tcl \[-lk LK\] TT_LOG SS_COLD_LOG FF_HOT_LOG"
        exit 2
    }
    if {[catch {
        lassign [lmap p $argv {y22sweep::read_log $p}] tt ss ff
        puts [y22sweep::table $tt $ss $ff $lk]
    } msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
