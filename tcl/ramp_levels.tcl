# ramp_levels.tcl -- the ramp's tolerance study: the 256 settled levels of ramp runs against a
# reference run, with each run's cost.
#   tclsh tcl/ramp_levels.tcl compare REF RUN ?RUN ...?
#       Each a ramp run folder (wave.dat, run.log, run.sp). Prints a row a run: its .option line,
#       transient iterations, accepted and rejected time points, CPU seconds, dnl_lsb, inl_lsb,
#       vbp_drift_mv, and the largest difference of any level of I(OUTP) - I(OUTN) from REF's in
#       LSB, with its code, and of I(OUTP) + I(OUTN) (ringing that cancels in the difference).
#       Exits 1 if a RUN's largest level difference exceeds 0.01 LSB.
#   tclsh tcl/ramp_levels.tcl rerun DECKDIR OUTDIR OPTIONS ?LEAD EDGE?
#       Reruns a deck that signoff wrote with OPTIONS for its tolerances (the seed kept) and, if
#       given, a stimulus remade with another lead-in and 10-90 edge (seconds), as signoff runs it.
# Each run's period and lead-in come from its own stimulus line, so runs with different lead-ins
# are compared code by code. A level is I(OUTP) - I(OUTN) just before a CLK fall, as post judges it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl gen_stimulus.tcl]

namespace eval levels {
    variable lsb   250e-9   ;# A, one code step of I(OUTP) - I(OUTN)
    variable limit 0.01     ;# LSB, the study's bound on any level's difference
}

proc levels::slurp {path} {
    if {![file readable $path]} { error "cannot read '$path'" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# rusage counts of a run.log; a missing one is an error, never a zero
proc levels::cost {log} {
    post::rusage_counts $log {
        iterations {Transient iterations}    1
        points     {Transient timepoints}    1
        accepted   {Accepted timepoints}     1
        rejected   {Rejected timepoints}     1
        cpu_s      {Transient analysis time} 0
    }
}

# The deck's tolerance settings: its .option line without the seed.
proc levels::settings {deck} {
    foreach line [split [slurp $deck] \n] {
        if {[regexp {^\.option\s+seed=\S+\s*(.*)$} $line -> opts]} { return [string trim $opts] }
    }
    error "$deck: no '.option seed=...' line"
}

# The deck's period and lead-in, from the stimulus line that signoff inlines from stim_ramp.inc.
proc levels::timing {deck} {
    foreach line [split [slurp $deck] \n] {
        if {[string match {.param rsrc=*} $line]
            && [regexp {\mtper=(\S+)} $line -> per] && [regexp {\mtlead=(\S+)} $line -> lead]} {
            if {![string is double -strict $per] || ![string is double -strict $lead]} { break }
            return [list $per $lead]
        }
    }
    error "$deck: no '.param rsrc=... tper=... tlead=...' stimulus line"
}

# One run folder: frame, levels, figures and cost.
proc levels::load {dir} {
    global root
    set wave [post::read_wave [file join $dir wave.dat]]
    set frame [post::read_frame [file join $root benches ramp.frame]]
    lassign [timing [file join $dir run.sp]] per lead
    dict set frame period $per
    dict set frame lead $lead
    set s [post::samples $frame $wave]
    set figs [post::ramp $frame $wave]
    set res [dict create dir $dir idiff [dict get $s idiff] isum [dict get $s isum] \
        dnl [dict get $figs dnl_lsb] inl [dict get $figs inl_lsb] \
        drift [post::vbp_drift $frame $wave] lead [dict get $frame lead]]
    dict set res cost [cost [file join $dir run.log]]
    dict set res settings [settings [file join $dir run.sp]]
    return $res
}

# Largest |a - b| over two level lists, in LSB, and the code where it is.
proc levels::maxdiff {a b} {
    variable lsb
    if {[llength $a] != [llength $b]} { error "level lists differ in length ([llength $a], [llength $b])" }
    set worst 0.0
    set at 0
    set k 0
    foreach x $a y $b {
        set d [expr {abs($x - $y) / $lsb}]
        if {$d > $worst} { set worst $d; set at $k }
        incr k
    }
    return [list $worst $at]
}

proc levels::row {r ref} {
    set c [dict get $r cost]
    lassign [maxdiff [dict get $r idiff] [dict get $ref idiff]] dd at
    lassign [maxdiff [dict get $r isum] [dict get $ref isum]] ds -
    set drift [dict get $r drift]
    if {$drift eq ""} { set drift nan }
    return [list [dict get $r dir] [dict get $r settings] [format %g [dict get $r lead]] \
        [dict get $c iterations] [dict get $c accepted] [dict get $c rejected] \
        [format %.0f [dict get $c cpu_s]] [format %.4f [dict get $r dnl]] [format %.4f [dict get $r inl]] \
        [format %.5f $drift] [format %.5f $dd] $at [format %.5f $ds] $dd]
}

proc levels::compare {refdir dirs} {
    variable limit
    set ref [load $refdir]
    set rows [list [row $ref $ref]]
    foreach d $dirs { lappend rows [row [load $d] $ref] }
    set out {}
    lappend out "| run | options | lead_s | iterations | accepted | rejected | cpu_s | dnl_lsb | inl_lsb | vbp_drift_mv | max_dlevel_lsb | at_code | max_dsum_lsb |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set bad {}
    set first 1
    foreach r $rows {
        lappend out "| [join [lrange $r 0 end-1] { | }] |"
        if {!$first && [lindex $r end] > $limit} { lappend bad [lindex $r 0] }
        set first 0
    }
    lappend out "reference: $refdir; one LSB = 250 nA of I(OUTP) - I(OUTN); bound $limit LSB"
    if {[llength $bad]} {
        lappend out "error: levels moved by more than $limit LSB in: [join $bad {, }]"
        return [list 1 $out]
    }
    return [list 0 $out]
}

# The stimulus block that signoff inlines from stim_ramp.inc runs from its '.param rsrc=' line up
# to the first latch .ic line; it is replaced by a fresh one with another lead-in and edge.
proc levels::restimulate {lines lead edge} {
    set saved [list $stim::lead $stim::edge]
    set stim::lead $lead
    set stim::edge $edge
    set codes [stim::ramp_codes]
    set text [stim::include_text ramp $codes]
    lassign $saved stim::lead stim::edge
    set new {}
    foreach l [split $text \n] {
        if {[string index $l 0] ne "*" && $l ne ""} { lappend new $l }
    }
    set a [lsearch -glob $lines {.param rsrc=*}]
    set b [lsearch -glob $lines {.ic v(xdut.*}]
    if {$a < 0 || $b < $a} { error "cannot find the ramp stimulus block in the deck" }
    return [concat [lrange $lines 0 [expr {$a - 1}]] $new [lrange $lines $b end]]
}

proc levels::rerun {deckdir outdir options {lead {}} {edge {}}} {
    set lines [split [slurp [file join $deckdir run.sp]] \n]
    set k [lsearch -regexp $lines {^\.option\s+seed=}]
    if {$k < 0} { error "$deckdir/run.sp: no '.option seed=...' line" }
    regexp {^\.option\s+(seed=\S+)} [lindex $lines $k] -> seed
    lset lines $k ".option $seed $options"
    file mkdir $outdir
    if {$lead ne ""} {
        if {$edge eq ""} { error "rerun: a lead-in needs an edge too" }
        set lines [restimulate $lines $lead $edge]
    }
    set f [open [file join $outdir run.sp] w]
    puts -nonewline $f [join $lines \n]
    close $f
    file copy -force [file join $deckdir cells.spice] [file join $outdir cells.spice]
    set init [file normalize [file join $deckdir .. .. .. spice]]
    if {![file exists [file join $init .spiceinit]]} { error "no signoff .spiceinit in $init" }
    set ::env(SPICE_USERINIT_DIR) $init
    set here [pwd]
    cd $outdir
    set rc [catch {exec ngspice -b run.sp >run.log 2>@1} msg]
    cd $here
    if {$rc} { error "ngspice failed in $outdir: [lindex [split $msg \n] 0]" }
    cost [file join $outdir run.log]
    return $outdir
}

if {[info exists argv0] && [file tail $argv0] eq "ramp_levels.tcl"} {
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {$cmd eq "compare" && [llength $args] >= 2} {
        if {[catch {levels::compare [lindex $args 0] [lrange $args 1 end]} res]} {
            puts stderr "error: [lindex [split $res \n] 0]"
            exit 1
        }
        lassign $res code out
        puts [join $out \n]
        exit $code
    } elseif {$cmd eq "rerun" && [llength $args] in {3 5}} {
        if {[catch {levels::rerun {*}$args} res]} {
            puts stderr "error: [lindex [split $res \n] 0]"
            exit 1
        }
        puts "rerun: $res"
    } else {
        puts stderr "usage: tclsh tcl/ramp_levels.tcl compare REF RUN ?RUN ...?\n       tclsh tcl/ramp_levels.tcl rerun DECKDIR OUTDIR OPTIONS ?LEAD EDGE?"
        exit 2
    }
}
