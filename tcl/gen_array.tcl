# gen_array.tcl -- writes the array assembly spice/cayda_array.spice from the common-centroid table.
#   tclsh tcl/gen_array.tcl TABLE OUT
# The table is a 16 x 16 grid of cell indices, row 0 farthest from the steering row; unit k =
# row*16 + col is Xu<k>. The layout reads the same table. The procs also give the table's
# centroids and errors under gradients.

namespace eval ccarray {
    variable ncells 20
    variable size 16
    # units per cell
    variable count
    for {set i 0} {$i < 15} {incr i} { set count($i) 16 }
    array set count {15 1 16 2 17 4 18 8 19 1}
    # the project's root: this file lives in tcl/
    variable root_dir [file normalize [file join [file dirname [info script]] ..]]
}

# Reads and checks a table; returns its 256 cell indices, row by row. Errors say what is wrong.
proc ccarray::read_table {path} {
    variable size; variable ncells; variable count
    if {![file readable $path]} {
        error "cannot read the common-centroid table '$path'"
    }
    if {[catch {open $path r} f]} { error "cannot open the common-centroid table '$path': $f" }
    set text [read $f]
    close $f
    set cells {}
    set nrow 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $size} {
            error "$path line $lineno: [llength $row] entries in a row, expected $size"
        }
        foreach v $row {
            if {![string is digit -strict $v] || $v >= $ncells} {
                error "$path line $lineno: '$v' is not a cell index 0..[expr {$ncells - 1}]"
            }
            lappend cells [scan $v %d]
        }
        incr nrow
    }
    if {$nrow != $size} {
        error "$path: $nrow rows, expected $size"
    }
    for {set i 0} {$i < $ncells} {incr i} { set n($i) 0 }
    foreach c $cells { incr n($c) }
    for {set i 0} {$i < $ncells} {incr i} {
        if {$n($i) != $count($i)} {
            error "$path: cell $i has $n($i) units, expected $count($i)"
        }
    }
    # Each unary cell takes 4 units in each quadrant.
    for {set k 0} {$k < $size * $size} {incr k} {
        set c [lindex $cells $k]
        if {$c < 15} {
            set q [quadrant $k]
            if {![info exists nq($c,$q)]} { set nq($c,$q) 0 }
            incr nq($c,$q)
        }
    }
    for {set i 0} {$i < 15} {incr i} {
        foreach q {0 1 2 3} {
            if {![info exists nq($i,$q)] || $nq($i,$q) != 4} {
                set m [expr {[info exists nq($i,$q)] ? $nq($i,$q) : 0}]
                error "$path: unary cell $i has $m units in quadrant $q, expected 4"
            }
        }
    }
    return $cells
}

proc ccarray::rowcol {k} {
    variable size
    return [list [expr {$k / $size}] [expr {$k % $size}]]
}

# Quadrant 0..3 of unit k (0: top right, then counter-clockwise).
proc ccarray::quadrant {k} {
    lassign [xy $k] x y
    if {$x > 0} { return [expr {$y > 0 ? 0 : 3}] }
    return [expr {$y > 0 ? 1 : 2}]
}

# Position of unit k in pitches from the array centre: x to the right, y up (towards row 0).
proc ccarray::xy {k} {
    variable size
    lassign [rowcol $k] r c
    set h [expr {($size - 1) / 2.0}]
    return [list [expr {$c - $h}] [expr {$h - $r}]]
}

# Centroid of each cell, in pitches from the centre: dict cell -> {x y}.
proc ccarray::centroids {cells} {
    set res {}
    foreach c [lsort -integer -unique $cells] { set sx($c) 0.0; set sy($c) 0.0; set n($c) 0 }
    set k 0
    foreach c $cells {
        lassign [xy $k] x y
        set sx($c) [expr {$sx($c) + $x}]
        set sy($c) [expr {$sy($c) + $y}]
        incr n($c)
        incr k
    }
    foreach c [lsort -integer [array names n]] {
        dict set res $c [list [expr {$sx($c) / $n($c)}] [expr {$sy($c) / $n($c)}]]
    }
    return $res
}

# The gradients the figures are quoted under: each is 1% of the unit current at the outermost
# unit (x or y = 7.5 pitches, or the corner for the quadratic ones). Argument: x y in pitches.
proc ccarray::gradient {name x y} {
    switch -- $name {
        linear_x { return [expr {0.01 * $x / 7.5}] }
        linear_y { return [expr {0.01 * $y / 7.5}] }
        quad     { return [expr {0.01 * ($x * $x + $y * $y) / 112.5}] }
        quad_x   { return [expr {0.01 * $x * $x / 56.25}] }
        quad_xy  { return [expr {0.01 * $x * $y / 56.25}] }
        default  { error "unknown gradient '$name'" }
    }
}

# Error of each cell's current under a gradient, in LSB (one unit current), against the
# endpoint reference: the mean unit of the switched cells 0..18 (what an endpoint LSB measures).
# Returns dict cell -> error.
proc ccarray::cell_errors {cells gname} {
    variable count
    foreach c [lsort -integer -unique $cells] { set s($c) 0.0 }
    set k 0
    set tot 0.0
    set n 0
    foreach c $cells {
        lassign [xy $k] x y
        set g [gradient $gname $x $y]
        set s($c) [expr {$s($c) + $g}]
        if {$c != 19} { set tot [expr {$tot + $g}]; incr n }
        incr k
    }
    set m [expr {$tot / $n}]
    set res {}
    foreach c [lsort -integer [array names s]] {
        dict set res $c [expr {$s($c) - $count($c) * $m}]
    }
    return $res
}

# INL (LSB, endpoint) at every code 0..255 under a gradient, with the decoder's order: unary cell
# i is on for code[7:4] > i, binary cell 15 + b for code bit b. Returns a list of 256 values.
proc ccarray::code_inl {cells gname} {
    set e [cell_errors $cells $gname]
    set inl {}
    for {set code 0} {$code < 256} {incr code} {
        set v 0.0
        for {set i 0} {$i < ($code >> 4)} {incr i} { set v [expr {$v + [dict get $e $i]}] }
        for {set b 0} {$b < 4} {incr b} {
            if {($code >> $b) & 1} { set v [expr {$v + [dict get $e [expr {15 + $b}]]}] }
        }
        lappend inl $v
    }
    return $inl
}

# Cumulative error of the unary sequence (cells 0..m-1 on), m = 1..15, in LSB.
proc ccarray::unary_cumulative {cells gname} {
    set e [cell_errors $cells $gname]
    set cum {}
    set v 0.0
    for {set i 0} {$i < 15} {incr i} {
        set v [expr {$v + [dict get $e $i]}]
        lappend cum $v
    }
    return $cum
}

# DNL (LSB) of every code step 1..255 under a gradient.
proc ccarray::code_dnl {cells gname} {
    set inl [code_inl $cells $gname]
    set dnl {}
    for {set k 1} {$k < 256} {incr k} {
        lappend dnl [expr {[lindex $inl $k] - [lindex $inl [expr {$k - 1}]]}]
    }
    return $dnl
}

proc ccarray::maxabs {l} {
    set m 0.0
    foreach v $l { if {abs($v) > $m} { set m [expr {abs($v)}] } }
    return $m
}

# ---- the netlist ----------------------------------------------------------------------------
proc ccarray::netlist {cells tablename} {
    variable size; variable ncells; variable count
    set out {}
    lappend out "* cayda_array.spice -- generated by tcl/gen_array.tcl from $tablename; do not edit by hand."
    lappend out "* Regenerate with 'make spice/cayda_array.spice'; 'make check-array' compares it with a fresh copy."
    lappend out "*"
    lappend out "* CAYDA current-source and steering array: 256 unit sources (cayda_src, ports S G D), each a"
    lappend out "* separate instance so that each draws its own mismatch, placed by the common-centroid table;"
    lappend out "* 20 steering cells (cayda_steer, ports S GP GN VBO OUTP OUTN W VBK VDD, N units). Cells 0..14 unary"
    lappend out "* (N = 16, on for code\[7:4\] > i), 15..18 binary for code bits 0..3 (N = 1, 2, 4, 8), 19 the"
    lappend out "* always-on unit (N = 1; the top holds GP19 high and GN19 low so it steers to OUTN)."
    lappend out "* s<i> is the common source node of cell i's units (the steering cell's S). VSS is the drawn"
    lappend out "* array's p-substrate taps: no device of this schematic connects to it."
    set ports [list VDD VSS VBP VBO VBK]
    for {set i 0} {$i < $ncells} {incr i} { lappend ports GP$i }
    for {set i 0} {$i < $ncells} {incr i} { lappend ports GN$i }
    lappend ports OUTP OUTN WOC
    lappend out ".subckt cayda_array [join [lrange $ports 0 23] { }]"
    lappend out "+ [join [lrange $ports 24 end] { }]"
    lappend out ""
    lappend out "* ---- unit sources: Xu<k>, k = row*16 + col of the table; row 0 farthest from the steering row"
    set k 0
    foreach c $cells {
        lassign [rowcol $k] r col
        lappend out [format "Xu%-3d VDD VBP s%-2d cayda_src   ; row %2d col %2d" $k $c $r $col]
        incr k
    }
    lappend out ""
    lappend out "* ---- steering cells, in index order along the steering row below the array"
    for {set i 0} {$i < $ncells} {incr i} {
        switch -- $i {
            15 { set why "binary, code bit 0" }
            16 { set why "binary, code bit 1" }
            17 { set why "binary, code bit 2" }
            18 { set why "binary, code bit 3" }
            19 { set why "always on, held to OUTN by the top" }
            default { set why "unary, on for code\[7:4\] > $i" }
        }
        lappend out [format "Xc%-2d s%-2d GP%-2d GN%-2d VBO OUTP OUTN WOC VBK VDD cayda_steer N=%-2d ; %s" \
            $i $i $i $i $count($i) $why]
    }
    lappend out ""
    lappend out "* No wire estimate: the array is drawn (layout/cayda_array.tcl), so its wires come from the"
    lappend out "* extracted layout."
    lappend out ".ends cayda_array"
    return "[join $out \n]\n"
}

# The table's name as the netlist's header gives it: relative to the project's root when inside.
proc ccarray::table_name {table} {
    variable root_dir
    set full [file normalize $table]
    if {[string first "$root_dir/" $full] == 0} {
        return [string range $full [expr {[string length $root_dir] + 1}] end]
    }
    return $table
}

proc ccarray::write {table outfile} {
    set cells [read_table $table]
    set text [netlist $cells [table_name $table]]
    set tmp "$outfile.tmp[pid]"
    if {[catch {
        set f [open $tmp w]
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $outfile
    } msg]} {
        catch {file delete $tmp}
        error "cannot write '$outfile': $msg"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "gen_array.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/gen_array.tcl TABLE OUT"
        exit 2
    }
    if {[catch {ccarray::write {*}$argv} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
