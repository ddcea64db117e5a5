# ci_cost.tcl -- the simulation cost of a sign-off run, bench by bench, from ngspice's own counts.
#
#   tclsh tcl/ci_cost.tcl DIR ?DIR ...?
#
# Walks each DIR (a `signoff run` log folder such as build/signoff/cayda) for every log that
# ngspice wrote: a run.log beside its deck run.sp, and a command bench's NAME.log beside its deck
# NAME.sp (the model bench writes several decks into one run folder; each is one ngspice run). The
# sign-off command's own run.log of a planted fault's run has no deck beside it and is passed over,
# its ngspice runs being in folders below it. It reads the lines that `rusage all` prints at the end of each deck:
#   Transient iterations = N      (0 for a deck with no transient)
#   Total analysis time (seconds) = S     (CPU seconds of the analyses)
#   Total elapsed time (seconds) = S      (the run's wall time, from ngspice's start)
# and prints one row for each bench folder (the run folder's parent: spec/ramp, faults/.../step):
# runs, transient iterations (least and most), CPU minutes and wall minutes summed over its runs;
# then the totals. A core-minute here is one ngspice run on one core for one minute of its CPU time
# (each run is one thread); the wall sum is the same runs' time on the clock, which counts the
# waiting of an overloaded machine too.
#
# A run.log without any of the three lines (a run that crashed, timed out or was cut short), or a
# DIR with no run.log at all, is an error: exit 1 with one "error: ..." line per fault on stderr and
# no totals, because a missing count is not a zero.

namespace eval ci_cost {}
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Every ngspice log (NAME.log with its deck NAME.sp beside it) under dir, sorted.
proc ci_cost::find_logs {dir} {
    set out {}
    foreach deck [glob -nocomplain -directory $dir -types f *.sp] {
        set log [file rootname $deck].log
        if {[file isfile $log]} { lappend out $log }
    }
    foreach d [glob -nocomplain -directory $dir -types d *] {
        lappend out {*}[find_logs $d]
    }
    return [lsort $out]
}

# The three counts of one run.log, as a dict, read by tcl/post.tcl's rusage reader (an error
# names the file and the missing or unreadable line).
proc ci_cost::read_log {file} {
    post::rusage_counts $file {
        iterations {Transient iterations}          1
        cpu_s      {Total analysis time (seconds)} 0
        wall_s     {Total elapsed time (seconds)}  0
    }
}

# Rows {bench runs it_min it_max cpu_s wall_s} for every bench folder under the given dirs.
proc ci_cost::table {dirs} {
    set rows [dict create]
    set errors {}
    foreach dir $dirs {
        set logs [find_logs $dir]
        if {[llength $logs] == 0} {
            lappend errors "$dir: no ngspice log (NAME.log with its deck NAME.sp beside it) found"
            continue
        }
        foreach f $logs {
            if {[catch {read_log $f} c]} {
                lappend errors $c
                continue
            }
            # bench folder = the run folder's parent, relative to dir, with dir's own name first
            set rel [file split [string range [file dirname [file dirname $f]] [string length $dir] end]]
            set bench [join [concat [file tail $dir] [lrange $rel 1 end]] /]
            if {![dict exists $rows $bench]} {
                dict set rows $bench [list 0 {} {} 0.0 0.0]
            }
            lassign [dict get $rows $bench] n lo hi cpu wall
            set it [dict get $c iterations]
            if {$lo eq "" || $it < $lo} { set lo $it }
            if {$hi eq "" || $it > $hi} { set hi $it }
            dict set rows $bench [list [incr n] $lo $hi \
                [expr {$cpu + [dict get $c cpu_s]}] [expr {$wall + [dict get $c wall_s]}]]
        }
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $rows
}

proc ci_cost::main {argv} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tcl/ci_cost.tcl DIR ?DIR ...?"
        return 2
    }
    if {[catch {table $argv} rows]} {
        foreach line [split $rows \n] { puts stderr "error: $line" }
        return 1
    }
    puts "| bench folder | runs | transient iterations a run | CPU core-minutes | wall minutes |"
    puts "|---|---|---|---|---|"
    set tn 0; set tc 0.0; set tw 0.0
    dict for {bench r} $rows {
        lassign $r n lo hi cpu wall
        set its [expr {$lo == $hi ? $lo : "$lo to $hi"}]
        puts [format "| %s | %d | %s | %.1f | %.1f |" $bench $n $its [expr {$cpu / 60.0}] [expr {$wall / 60.0}]]
        incr tn $n
        set tc [expr {$tc + $cpu}]
        set tw [expr {$tw + $wall}]
    }
    puts [format "| all | %d | | %.1f | %.1f |" $tn [expr {$tc / 60.0}] [expr {$tw / 60.0}]]
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "ci_cost.tcl"} {
    exit [ci_cost::main $argv]
}
