# ci_cost.tcl -- the simulation cost of a sign-off run, bench by bench, from ngspice's rusage counts.
#   tclsh tcl/ci_cost.tcl DIR ?DIR ...?      DIR: a `signoff run` folder, e.g. build/signoff/cayda
# Every NAME.log with its deck NAME.sp beside it is one ngspice run (a fault's own run.log has no
# deck and is passed over). Prints a Markdown row a bench folder, then the totals: runs, transient
# iterations a run, CPU core-minutes (analysis time, one thread a run) and wall minutes.
# A log without its counts, or a DIR without logs, is an error: exit 1, no totals.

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

# The three counts of one log, as a dict.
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
            # bench folder: the run folder's parent, under dir's own name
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
