# layout.test -- layout/cayda_array.tcl in Magic: it refuses every bad table of tests/cases/array/
# with exit 1 and no GDS; from the committed table its ports are the schematic's, in order, and
# s0..s19 are labelled. DRC, LVS and extraction are signoff's.

package require tcltest
namespace import -force ::tcltest::*

namespace eval ::layout_test {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable script [file join $root layout cayda_array.tcl]
    variable cases  [file join $root tests cases array]
    variable work   [file join $root build tests layout]
    # the kit as the Makefile finds it
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    variable rc     [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# Runs the layout script on TABLE into build/tests/layout/NAME; returns {exitcode output dir}.
proc ::layout_test::draw {name table} {
    variable script; variable work; variable rc
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    set ::env(CAYDA_CC_TABLE) $table
    set ::env(CAYDA_LAYOUT_DIR) $dir
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} out opts]
    unset ::env(CAYDA_CC_TABLE) ::env(CAYDA_LAYOUT_DIR)
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 0]
        set code [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
    }
    return [list $code $out $dir]
}

# The port names of the schematic's .subckt cayda_array line (with its + continuation lines).
proc ::layout_test::schematic_ports {} {
    variable root
    set f [open [file join $root spice cayda_array.spice]]
    set text [read $f]
    close $f
    if {![regexp {\n\.subckt cayda_array ([^\n]*(?:\n\+[^\n]*)*)} $text -> ports]} {
        error "no .subckt cayda_array line in spice/cayda_array.spice"
    }
    return [regexp -all -inline {[^\s+]+} $ports]
}

# Labels of a .mag file: dict name -> port index ("" for an inner label) and the label's layer.
proc ::layout_test::mag_labels {mag} {
    set f [open $mag]
    set lines [split [read $f] \n]
    close $f
    set res {}
    set last ""
    foreach line $lines {
        if {[regexp {^rlabel (\S+) \S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> layer name]} {
            dict set res $name [list "" $layer]
            set last $name
        } elseif {$last ne "" && [regexp {^port (\d+) } $line -> idx]} {
            dict set res $last [list $idx [lindex [dict get $res $last] 1]]
            set last ""
        } else {
            set last ""
        }
    }
    return $res
}

# ---- bad tables: refused, with the table's own message, exit status 1, no GDS --------------------
set ::layout_test::expect {
    bad_cols     {17 entries in a row, expected 16}
    bad_count    {cell 0 has 15 units, expected 16}
    bad_index    {is not a cell index}
    bad_quadrant {unary cell 0 has 3 units in quadrant 0, expected 4}
    bad_rows     {rows, expected 16}
}
foreach {case words} $::layout_test::expect {
    test layout-bad-$case "the layout script refuses $case.txt" -body {
        lassign [::layout_test::draw $case [file join $::layout_test::cases $case.txt]] code out dir
        list $code [string match "*error: cayda_array.tcl: *$words*" $out] \
            [file exists [file join $dir cayda_array.gds]]
    } -result {1 1 0}
}

# ---- the committed table ------------------------------------------------------------------------
set ::layout_test::good [::layout_test::draw good [file join $::layout_test::root spice cayda_cc_table.txt]]

test layout-good-1 {the committed table draws: exit 0, GDS and .mag written} -body {
    lassign $::layout_test::good code out dir
    list $code [expr {[file size [file join $dir cayda_array.gds]] > 100000}] \
        [file exists [file join $dir cayda_array.mag]]
} -result {0 1 1}

test layout-good-2 {every port of the schematic is a labelled port on metal, in the schematic's order} -body {
    lassign $::layout_test::good code out dir
    set labels [::layout_test::mag_labels [file join $dir cayda_array.mag]]
    set bad {}
    set k 0
    foreach p [::layout_test::schematic_ports] {
        incr k
        if {![dict exists $labels $p]} { lappend bad "$p missing"; continue }
        lassign [dict get $labels $p] idx layer
        if {$idx ne $k} { lappend bad "$p is port '$idx', expected $k" }
        if {![string match metal* $layer]} { lappend bad "$p on $layer" }
    }
    set nports 0
    dict for {name v} $labels { if {[lindex $v 0] ne ""} { incr nports } }
    list $k $nports $bad
} -result {47 47 {}}

test layout-good-3 {the inner nets s0 .. s19 are labelled on metal 3 and are not ports} -body {
    lassign $::layout_test::good code out dir
    set labels [::layout_test::mag_labels [file join $dir cayda_array.mag]]
    set bad {}
    for {set i 0} {$i < 20} {incr i} {
        if {![dict exists $labels s$i]} { lappend bad "s$i missing"; continue }
        if {[dict get $labels s$i] ne [list "" metal3]} { lappend bad "s$i: [dict get $labels s$i]" }
    }
    set bad
} -result {}

test layout-good-4 {20 steering cells, left to right, at least 7.5 um apart} -body {
    lassign $::layout_test::good code out dir
    if {![regexp {steering cells at x = ([-0-9. ]+)} $out -> xs]} { error "no steering-cell line in: $out" }
    set xs [string trim $xs]
    set bad {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < 7.5} { lappend bad $i }
    }
    list [llength $xs] $bad
} -result {20 {}}

cleanupTests
