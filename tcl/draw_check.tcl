# draw_check.tcl -- the model's mismatch draw against the transistors' at the same seed.
#
#   tclsh tcl/draw_check.tcl DIR      DIR: a sign-off run folder, e.g. build/signoff/cayda
#
# Cells, at sample 1 of each corner: each cell's current in the model's parameters (dip + din)
# against its step in the ramp's settled levels, LSB = 250 nA; fails beyond 0.05 LSB.
# SFDR, at every sample and corner: the model's sfdr_dbc against the ramp's sfdr_static_dbc;
# fails beyond 1 dB. Prints both tables (Markdown); a missing run, file or figure is an error.

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval dc {
    variable corners {tt ss_cold ff_hot}
    variable samples {1 2 3 4 5}
    variable cell_lsb 0.05
    variable sfdr_db 1.0
    variable lsb 250e-9
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Codes whose levels differ by cell i alone. The first codes after the lead-in carry the
# switched-off cascodes' tail, so no pair uses code 0.
proc dc::pair {i} {
    if {$i < 15} { return [list [expr {16 * $i + 15}] [expr {16 * $i + 31}]] }
    return [list 128 [expr {128 + (1 << ($i - 15))}]]
}

proc dc::readfile {path} {
    if {![file readable $path]} { error "cannot read '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The one "name = number" line of a run's output.
proc dc::figure {path name} {
    set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" [readfile $path]]
    if {[llength $hits] != 2} { error "$path: [expr {[llength $hits] / 2}] lines '$name = ...', not one" }
    set v [lindex $hits 1]
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        error "$path: '$name = $v' is not a number"
    }
    return $v
}

# "key value" lines of a model parameter file, as a dict.
proc dc::params {path} {
    set p {}
    foreach line [split [readfile $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} { error "$path: line not read: $line" }
        dict set p {*}$line
    }
    return $p
}

# {cell ramp_lsb model_lsb diff_lsb} for the 19 switched cells of one sample.
proc dc::cells {rampdir modeldir frame} {
    set s [post::samples $frame [post::read_wave [file join $rampdir wave.dat]]]
    set lev [dict get $s idiff]
    set p [params [file join $modeldir model_params.txt]]
    set rows {}
    for {set i 0} {$i < 19} {incr i} {
        lassign [pair $i] a b
        set step [expr {([lindex $lev $b] - [lindex $lev $a]) / $dc::lsb}]
        foreach k [list dip_$i din_$i] {
            if {![dict exists $p $k]} { error "$modeldir/model_params.txt: no $k" }
        }
        set m [expr {([dict get $p dip_$i] + [dict get $p din_$i]) / $dc::lsb}]
        lappend rows [list $i $step $m [expr {$m - $step}]]
    }
    return $rows
}

proc dc::main {dir} {
    variable corners; variable samples; variable cell_lsb; variable sfdr_db; variable root
    set frame [post::read_frame [file join $root benches ramp.frame]]
    set fails {}
    set out {}
    lappend out "Cells at sample 1 (LSB = 250 nA): model dip + din against the ramp's step" "" \
        "| cell | codes | [join [lmap c $corners {format "%s ramp / model / diff" $c}] { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"
    foreach c $corners {
        set r($c) [cells [file join $dir spec ramp ${c}_sample_1] [file join $dir spec model ${c}_sample_1] $frame]
    }
    for {set i 0} {$i < 19} {incr i} {
        set cols {}
        foreach c $corners {
            lassign [lindex $r($c) $i] - step m d
            lappend cols [format "%.4f / %.4f / %+.4f" $step $m $d]
            if {abs($d) > $cell_lsb} { lappend fails "cell $i at $c sample 1: model and ramp differ by [format %.4f $d] LSB (at most $cell_lsb)" }
        }
        lappend out "| $i | [join [pair $i] " -> "] | [join $cols { | }] |"
    }
    lappend out "" "SFDR of the sfdr tone: the model against the ramp's own levels (dBc)" "" \
        "| corner | sample | model sfdr_dbc | ramp sfdr_static_dbc | difference |" "|---|---|---|---|---|"
    foreach c $corners {
        foreach n $samples {
            set m [figure [file join $dir spec model ${c}_sample_$n command.log] sfdr_dbc]
            set t [figure [file join $dir spec ramp ${c}_sample_$n post.log] sfdr_static_dbc]
            set d [expr {$m - $t}]
            lappend out [format "| %s | %d | %.3f | %.3f | %+.3f |" $c $n $m $t $d]
            if {abs($d) > $sfdr_db} { lappend fails "SFDR at $c sample $n: model [format %.3f $m] against ramp [format %.3f $t] dBc (at most $sfdr_db dB apart)" }
        }
    }
    return [list $out $fails]
}

if {[info exists argv0] && [file tail $argv0] eq "draw_check.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh tcl/draw_check.tcl DIR"; exit 2 }
    if {[catch {dc::main [lindex $argv 0]} res]} {
        puts stderr "error: [lindex [split $res \n] 0]"
        exit 1
    }
    lassign $res out fails
    puts [join $out \n]
    foreach f $fails { puts stderr "error: $f" }
    exit [expr {[llength $fails] > 0}]
}
