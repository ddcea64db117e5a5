# gen_array.test -- the common-centroid table and tcl/gen_array.tcl: counts, symmetry, centroids,
# errors under gradients (printed), the netlist, and the errors on the bad tables of tests/cases/array/.

package require tcltest
namespace import -force ::tcltest::*

namespace eval ::gen_array_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable table [file join $root spice cayda_cc_table.txt]
    variable net   [file join $root spice cayda_array.spice]
    variable cases [file join $root tests cases array]
    variable work  [file join $root build tests gen_array]
    variable tclsh [info nameofexecutable]
}
source [file join $::gen_array_test::root tcl gen_array.tcl]

set ::gen_array_test::cells [ccarray::read_table $::gen_array_test::table]

proc ::gen_array_test::at {r c} {
    variable cells
    return [lindex $cells [expr {$r * 16 + $c}]]
}

# Runs the generator; returns {exitcode stderr}.
proc ::gen_array_test::gen {table out} {
    variable root; variable tclsh; variable work
    file mkdir $work
    set efile [file join $work stderr.txt]
    set code [catch {exec $tclsh [file join $root tcl gen_array.tcl] $table $out 2>$efile}]
    set f [open $efile]; set err [string trim [read $f]]; close $f
    return [list $code $err]
}

# ---- the table ---------------------------------------------------------------------------------

test table-counts {256 units; 16 for each unary cell, 1 2 4 8 binary, 1 always-on} -body {
    set n {}
    foreach c $::gen_array_test::cells { dict incr n $c }
    set res {}
    foreach c [lsort -integer [dict keys $n]] { lappend res [dict get $n $c] }
    list [llength $::gen_array_test::cells] $res
} -result {256 {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 1 2 4 8 1}}

test table-quadrants {each unary cell has 4 units in each quadrant, 18 two, 17 one} -body {
    set bad {}
    set k 0
    foreach c $::gen_array_test::cells {
        dict incr q "$c,[ccarray::quadrant $k]"
        incr k
    }
    foreach c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 17 18} {
        set want [expr {$c < 15 ? 4 : ($c == 17 ? 1 : 2)}]
        foreach quad {0 1 2 3} {
            if {![dict exists $q "$c,$quad"] || [dict get $q "$c,$quad"] != $want} { lappend bad $c/$quad }
        }
    }
    set bad
} -result {}

test table-rotation {every unit outside the centre 2 x 2 lies on a 90-degree rotation orbit of one cell} -body {
    set bad {}
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            if {$r in {7 8} && $c in {7 8}} continue
            if {[::gen_array_test::at $r $c] != [::gen_array_test::at [expr {15 - $c}] $r]} { lappend bad $r/$c }
        }
    }
    set bad
} -result {}

test table-centre {the centre 2 x 2: cell 16 on a diagonal (point symmetric), 15 and 19 on the other} -body {
    list [::gen_array_test::at 7 8] [::gen_array_test::at 8 7] [::gen_array_test::at 7 7] [::gen_array_test::at 8 8]
} -result {16 16 15 19}

test table-centroids {every centroid at the centre: exact for 0..14, 16..18, within half a pitch for 15 and 19} -body {
    set bad {}
    dict for {c xy} [ccarray::centroids $::gen_array_test::cells] {
        lassign $xy x y
        set lim [expr {$c in {15 19} ? 0.5 + 1e-12 : 1e-12}]
        if {abs($x) > $lim || abs($y) > $lim} { lappend bad $c }
    }
    set bad
} -result {}

# Prints each cell's centroid and residual errors, and the unary sequence's cumulative error.
test table-figures {residuals under 1% gradients (at the outermost unit), printed} -body {
    set cells $::gen_array_test::cells
    set ch [outputChannel]
    set grads {linear_x linear_y quad quad_xy}
    foreach g $grads { set e($g) [ccarray::cell_errors $cells $g] }
    puts $ch "cell  centroid x, y (pitch)   error (LSB) under 1% gradients: linear_x linear_y quad(r^2) quad(xy)"
    dict for {c xy} [ccarray::centroids $cells] {
        set line [format "%4d  %+8.3f %+8.3f        " $c {*}$xy]
        foreach g $grads { append line [format " %+9.6f" [dict get $e($g) $c]] }
        puts $ch $line
    }
    foreach g $grads {
        set cum [ccarray::unary_cumulative $cells $g]
        puts $ch [format "unary cumulative (%-8s, LSB): %s" $g [join [lmap v $cum {format %+.5f $v}] " "]]
    }
    foreach g $grads {
        puts $ch [format "%-8s  max |cell| %.5f  max |INL| %.5f  max |DNL| %.5f  max |unary cumulative| %.5f LSB" $g \
            [ccarray::maxabs [dict values $e($g)]] [ccarray::maxabs [ccarray::code_inl $cells $g]] \
            [ccarray::maxabs [ccarray::code_dnl $cells $g]] [ccarray::maxabs [ccarray::unary_cumulative $cells $g]]]
    }
    # Bounds: linear ones leave only the centre singles' half pitch; the quadratic one the centre
    # binaries' (cells 15, 16 at r^2 = 0.5 against a mean of 42.7 pitch^2).
    list [expr {[ccarray::maxabs [ccarray::code_inl $cells linear_x]] < 1e-3}] \
         [expr {[ccarray::maxabs [ccarray::code_inl $cells linear_y]] < 1e-3}] \
         [expr {[ccarray::maxabs [ccarray::code_inl $cells quad]] < 0.015}] \
         [expr {[ccarray::maxabs [ccarray::code_dnl $cells quad]] < 0.02}] \
         [expr {[ccarray::maxabs [ccarray::unary_cumulative $cells quad]] < 0.01}] \
         [expr {[ccarray::maxabs [ccarray::code_inl $cells quad_xy]] < 1e-3}]
} -result {1 1 1 1 1 1}

test table-clustered-fails {a clustered placement (cells in index order) is far worse: the figures discriminate} -body {
    set cells {}
    for {set i 0} {$i < 15} {incr i} { for {set u 0} {$u < 16} {incr u} { lappend cells $i } }
    foreach {c n} {15 1 16 2 17 4 18 8 19 1} { for {set u 0} {$u < $n} {incr u} { lappend cells $c } }
    set clustered [ccarray::maxabs [ccarray::code_inl $cells linear_y]]
    set table [ccarray::maxabs [ccarray::code_inl $::gen_array_test::cells linear_y]]
    puts [outputChannel] [format "clustered placement, linear_y: max |INL| %.4f LSB (the table: %.5f)" $clustered $table]
    expr {$clustered > 0.1 && $clustered > 100 * $table}
} -result 1

# ---- the netlist -------------------------------------------------------------------------------

proc ::gen_array_test::netlines {} {
    variable net
    set f [open $net]; set text [read $f]; close $f
    return [split $text \n]
}

test net-fresh {the committed netlist is what the generator makes of the table} -body {
    set out [file join $::gen_array_test::work cayda_array.spice]
    lassign [::gen_array_test::gen $::gen_array_test::table $out] code err
    set f [open $out]; set a [read $f]; close $f
    set f [open $::gen_array_test::net]; set b [read $f]; close $f
    list $code $err [expr {$a eq $b}]
} -result {0 {} 1}

test net-header {it says it is generated and not to be edited} -body {
    string match "*generated by tcl/gen_array.tcl from*cayda_cc_table.txt; do not edit by hand*" \
        [lindex [::gen_array_test::netlines] 0]
} -result 1

test net-ports {the subcircuit's ports are the interface's, in order} -body {
    set ports {}
    set in 0
    foreach line [::gen_array_test::netlines] {
        if {[string match ".subckt cayda_array *" $line]} { set in 1; lappend ports {*}[lrange $line 2 end]; continue }
        if {$in && [string match "+*" $line]} { lappend ports {*}[lrange $line 1 end]; continue }
        set in 0
    }
    set want {VDD VSS VBP VBO VBK}
    for {set i 0} {$i < 20} {incr i} { lappend want GP$i }
    for {set i 0} {$i < 20} {incr i} { lappend want GN$i }
    lappend want OUTP OUTN WOC
    expr {$ports eq $want}
} -result 1

test net-units {256 separate unit instances Xu<k> on VDD VBP s<cell of the table>} -body {
    set bad {}
    set seen {}
    foreach line [::gen_array_test::netlines] {
        if {![regexp {^Xu(\d+)\s+(\S+)\s+(\S+)\s+s(\d+)\s+cayda_src\s} $line -> k s g cell]} continue
        lappend seen $k
        if {$s ne "VDD" || $g ne "VBP" || $cell != [lindex $::gen_array_test::cells $k]} { lappend bad $k }
    }
    list [llength $seen] [llength [lsort -unique $seen]] $bad
} -result {256 256 {}}

test net-steer {20 steering cells on their own S, GP, GN, the shared VBO OUTP OUTN WOC VBK VDD, with N equal to their unit count} -body {
    set res {}
    foreach line [::gen_array_test::netlines] {
        if {[regexp {^Xc(\d+)\s+s(\d+)\s+GP(\d+)\s+GN(\d+)\s+VBO OUTP OUTN WOC VBK VDD cayda_steer N=(\d+)} $line -> i s p n nn]} {
            if {$s != $i || $p != $i || $n != $i} { lappend res wrong$i }
            lappend res $nn
        }
    }
    set res
} -result {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 1 2 4 8 1}

test net-no-ideal {the drawn array's schematic holds no ideal element: no C, R, L, V, I, E, G, F, H or B line} -body {
    set bad {}
    foreach line [::gen_array_test::netlines] {
        if {[regexp -nocase {^[CRLVIEGFHB]} $line]} { lappend bad $line }
    }
    set bad
} -result {}

test net-devices {only unit sources and steering cells: 256 Xu and 20 Xc lines, nothing else} -body {
    set nu 0; set nc 0; set other {}
    foreach line [::gen_array_test::netlines] {
        if {[regexp {^\s*$|^\*|^\.subckt|^\+|^\.ends} $line]} continue
        if {[string match Xu* $line]} { incr nu } elseif {[string match Xc* $line]} { incr nc } else { lappend other $line }
    }
    list $nu $nc $other
} -result {256 20 {}}

# ---- errors --------------------------------------------------------------------------------

foreach {name file pattern} {
    count    bad_count.txt    {error: *cell 0 has 15 units, expected 16}
    rows     bad_rows.txt     {error: *15 rows, expected 16}
    cols     bad_cols.txt     {error: *17 entries in a row, expected 16}
    index    bad_index.txt    {error: *'20' is not a cell index 0..19}
    quadrant bad_quadrant.txt {error: *unary cell 0 has 3 units in quadrant 0, expected 4}
    missing  no_such_table.txt {error: cannot read the common-centroid table*}
} {
    test gen-error-$name "a bad table ($name) fails with a clear message and writes nothing" -body {
        set out [file join $::gen_array_test::work bad_$name.spice]
        file delete $out
        lassign [::gen_array_test::gen [file join $::gen_array_test::cases $file] $out] code err
        list $code [string match $pattern $err] [file exists $out]
    } -result {1 1 0}
}

test gen-usage {wrong arguments: usage and exit 2} -body {
    catch {exec $::gen_array_test::tclsh [file join $::gen_array_test::root tcl gen_array.tcl] 2>@1} msg opts
    list [lindex [dict get $opts -errorcode] 2] [string match "usage:*" $msg]
} -result {2 1}

file delete -force $::gen_array_test::work
cleanupTests
