# layout.test -- layout/cayda_array.tcl in Magic: it refuses every bad table of tests/cases/array/
# and every bad steering template with exit 1 and no GDS; from the committed table its ports are the
# schematic's, in order, s0..s19 are labelled, the devices Magic extracts have the template's sizes
# and nets (at the committed template and at another), the drawing is clean in Magic's full DRC over
# the cascode sweep's range, and every tap stripe is contacted and strapped in metal 1 along its
# length. DRC in the kit's KLayout deck, LVS and extraction for sign-off are signoff's.

package require tcltest
namespace import -force ::tcltest::*

namespace eval ::layout_test {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable script [file join $root layout cayda_array.tcl]
    variable cases  [file join $root tests cases array]
    variable work   [file join $root build tests layout]
    variable sym    [file join $root xschem cayda_steer.sym]
    # the kit as the Makefile finds it
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    variable rc     [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# Runs the layout script on TABLE (and the symbol SYM) into build/tests/layout/NAME; returns
# {exitcode output dir}.
proc ::layout_test::draw {name table {sym ""}} {
    variable script; variable work; variable rc
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    set ::env(CAYDA_CC_TABLE) $table
    set ::env(CAYDA_LAYOUT_DIR) $dir
    if {$sym ne ""} { set ::env(CAYDA_STEER_SYM) $sym }
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} out opts]
    unset -nocomplain ::env(CAYDA_CC_TABLE) ::env(CAYDA_LAYOUT_DIR) ::env(CAYDA_STEER_SYM)
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 0]
        set code [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
    }
    return [list $code $out $dir]
}

# Runs Magic's Tcl BODY on the drawn cell in DIR; returns the output, or an error unless BODY's
# last line printed DONE.
proc ::layout_test::magic_on {dir body} {
    variable rc
    set f [open [file join $dir job.tcl] w]
    puts $f "cd [list $dir]\nload cayda_array\nselect top cell\n$body\nputs DONE\nquit -noprompt"
    close $f
    set out [exec magic -dnull -noconsole -rcfile $rc [file join $dir job.tcl] </dev/null 2>@1]
    if {![regexp -line {^DONE$} $out]} { error "magic stopped early in $dir: [string range $out end-400 end]" }
    return $out
}

# Magic's full DRC of the GDS in DIR, read back: the number of error boxes and a sample of rules.
proc ::layout_test::magic_drc {dir} {
    set out [magic_on $dir {
        gds read cayda_array.gds
        load cayda_array
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        set n 0
        foreach {why boxes} [drc listall why] { incr n [llength $boxes]; puts "RULE: $why" }
        puts "COUNT $n"
    }]
    if {![regexp -line {^COUNT (\d+)$} $out -> n]} { error "no DRC count in $dir" }
    return [list $n [lsort -unique [regexp -all -line -inline {^RULE: .*$} $out]]]
}

# The devices Magic extracts in DIR (no parasitics): a list of {model t1 g t2 b w l}, t1 and t2
# the two diffusion terminals in Magic's order.
proc ::layout_test::devices {dir} {
    magic_on $dir {
        extract no capacitance
        extract no coupling
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice -o devices.spice
    }
    set f [open [file join $dir devices.spice]]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set res {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s.*\sw=(\S+)\s+l=(\S+)} \
                $line -> t1 g t2 b model w l]} continue
        lappend res [list $model $t1 $g $t2 $b $w $l]
    }
    return $res
}

# The wc, lc, lk of a symbol's template line (read here on its own, not by the script's reader).
proc ::layout_test::sizes {sym} {
    set f [open $sym]
    set text [read $f]
    close $f
    regexp {(?n)^template="([^"]*)"} $text -> tmpl
    set res {}
    foreach kv $tmpl {
        lassign [split $kv =] k v
        if {$k in {wc lc lk}} { dict set res $k $v }
    }
    return $res
}

# A copy of the committed symbol with another template, in the work folder.
proc ::layout_test::sym_with {name template} {
    variable sym; variable work
    file mkdir $work
    set f [open $sym]
    set text [read $f]
    close $f
    if {![regsub {(?n)^template="[^"]*"} $text "template=\"$template\"" text]} { error "no template in $sym" }
    set path [file join $work $name.sym]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Checks the extracted devices against the array: what is wrong, as a list of lines.
#   256 units and 68 dummies (pfet_01v8 W 0.5 L 12); 40 switches (lvt, L 0.35) on GP<i>/GN<i>;
#   cascodes (lvt, gate VBO, body WOC, one side on OUTP or OUTN) of L = lc, W summing to 256 wc
#   on each output; 40 keep-alives (pfet_01v8, W 0.42, L = lk, gate VBK, body WOC, one side on
#   VDD), each on a node that holds one switch's drain and one cascode's source.
proc ::layout_test::check_devices {devs wc lc lk} {
    set bad {}
    set units 0; set dummies 0; set switches 0; set keep 0; set other 0
    set wout [dict create OUTP 0.0 OUTN 0.0]
    set casnode {}; set swnode {}; set keepnodes {}
    foreach d $devs {
        lassign $d model t1 g t2 b w l
        set near {{a b} { expr {abs($a - $b) < 1e-6} }}
        if {$model eq "pfet_01v8" && [apply $near $w 0.5] && [apply $near $l 12]} {
            if {$t1 eq "VDD" && $t2 eq "VDD" && $g eq "VDD"} { incr dummies } else { incr units }
        } elseif {$model eq "pfet_01v8_lvt" && [regexp {^G[PN]\d+$} $g]} {
            incr switches
            if {![apply $near $l 0.35]} { lappend bad "switch on $g has L $l" }
            foreach t [list $t1 $t2] { if {![string match s* $t]} { dict incr swnode $t } }
        } elseif {$model eq "pfet_01v8_lvt" && $g eq "VBO"} {
            set out [expr {$t1 in {OUTP OUTN} ? $t1 : $t2}]
            set src [expr {$t1 in {OUTP OUTN} ? $t2 : $t1}]
            if {$out ni {OUTP OUTN}} { lappend bad "cascode $t1 $t2 on neither output"; continue }
            if {$b ne "WOC"} { lappend bad "cascode body on $b" }
            if {![apply $near $l $lc]} { lappend bad "cascode L $l, expected $lc" }
            dict set wout $out [expr {[dict get $wout $out] + $w}]
            dict incr casnode $src
        } elseif {$model eq "pfet_01v8" && [apply $near $w 0.42]} {
            incr keep
            if {![apply $near $l $lk]} { lappend bad "keep-alive L $l, expected $lk" }
            if {$g ne "VBK"} { lappend bad "keep-alive gate on $g" }
            if {$b ne "WOC"} { lappend bad "keep-alive body on $b" }
            if {"VDD" ni [list $t1 $t2]} { lappend bad "keep-alive $t1 $t2 not on VDD" }
            lappend keepnodes [expr {$t1 eq "VDD" ? $t2 : $t1}]
        } else {
            incr other
            lappend bad "unexpected device: $d"
        }
    }
    foreach out {OUTP OUTN} {
        if {abs([dict get $wout $out] - 256 * $wc) > 1e-6} {
            lappend bad "$out cascodes W [dict get $wout $out], expected [expr {256 * $wc}]"
        }
    }
    foreach n $keepnodes {
        if {![dict exists $swnode $n] || ![dict exists $casnode $n]} {
            lappend bad "keep-alive drain $n holds no switch drain and cascode source"
        }
    }
    if {[llength [lsort -unique $keepnodes]] != 40} { lappend bad "keep-alives on [llength [lsort -unique $keepnodes]] nodes, expected 40" }
    if {[dict size $casnode] != 40} { lappend bad "cascodes on [dict size $casnode] source nodes, expected 40" }
    list units $units dummies $dummies switches $switches keepalives $keep $bad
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

# Rectangles of a .mag file: dict layer -> {{x1 y1 x2 y2} ...} in um (magscale 1 2: 200 a um).
proc ::layout_test::mag_rects {mag} {
    set f [open $mag]
    set lines [split [read $f] \n]
    close $f
    set res {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend res $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v / 200.0}}]
        }
    }
    return $res
}

# The gaps (longer than 0.001 um) that RECTS leave in [lo, hi] along a line: horizontal (axis x)
# at y = pos, or vertical (axis y) at x = pos.
proc ::layout_test::gaps {rects axis pos lo hi} {
    set iv {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$axis eq "x"} {
            if {$pos >= $y1 && $pos <= $y2} { lappend iv [list $x1 $x2] }
        } else {
            if {$pos >= $x1 && $pos <= $x2} { lappend iv [list $y1 $y2] }
        }
    }
    set gaps {}
    set at $lo
    foreach i [lsort -real -index 0 $iv] {
        lassign $i a b
        if {$b <= $at} continue
        if {$a >= $hi} break
        if {$a > $at + 0.001} { lappend gaps [list $at $a] }
        set at $b
    }
    if {$at < $hi - 0.001} { lappend gaps [list $at $hi] }
    return $gaps
}

# The horizontal tap stripes under the array (y < -25): {kind y1 y2 x1 x2} for each stripe of tap
# diffusion over 200 um long. Magic stores a stripe in strips (the diffusion above and below its
# contacts), so full-length strips within 0.3 um of each other make one stripe.
proc ::layout_test::row_stripes {rects} {
    set res {}
    foreach kind {p n} {
        set long {}
        foreach r [dict get $rects ${kind}subdiff] {
            lassign $r x1 y1 x2 y2
            if {$y2 < -25 && $x2 - $x1 > 200} { lappend long $r }
        }
        set cur {}
        foreach r [lsort -real -index 1 $long] {
            lassign $r x1 y1 x2 y2
            if {$cur ne "" && $y1 <= [lindex $cur 2] + 0.3} {
                lassign $cur k a b c d
                set cur [list $kind $a [expr {max($b, $y2)}] [expr {min($c, $x1)}] [expr {max($d, $x2)}]]
            } else {
                if {$cur ne ""} { lappend res $cur }
                set cur [list $kind $y1 $y2 $x1 $x2]
            }
        }
        if {$cur ne ""} { lappend res $cur }
    }
    return $res
}

# Rectangles of a layer with the contacts that carry it (Magic stores a contact as its own type).
proc ::layout_test::layer {rects name} {
    set with [dict get {metal1 {metal1 viali via1} metal2 {metal2 via1 via2}} $name]
    set res {}
    foreach l $with { if {[dict exists $rects $l]} { lappend res {*}[dict get $rects $l] } }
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

# ---- bad steering templates: refused the same way -------------------------------------------------
set ::layout_test::bad_templates {
    no_lk    {name=x1 N=16 wc=0.5 lc=0.5}                    {gives no positive lk}
    zero_wc  {name=x1 N=16 wc=0 lc=0.5 lk=2}                 {gives no positive wc}
    word_lc  {name=x1 N=16 wc=0.5 lc=half lk=2}              {gives no positive lc}
    off_grid {name=x1 N=16 wc=0.333 lc=0.5 lk=2}             {wc = 0.333 is off the 0.005 um grid}
}
foreach {case tmpl words} $::layout_test::bad_templates {
    test layout-bad-template-$case "the layout script refuses a template with $case" -body {
        set sym [::layout_test::sym_with $case $tmpl]
        lassign [::layout_test::draw template_$case \
            [file join $::layout_test::root spice cayda_cc_table.txt] $sym] code out dir
        list $code [string match "*error: cayda_array.tcl: *$words*" $out] \
            [file exists [file join $dir cayda_array.gds]]
    } -result {1 1 0}
}

# ---- the committed table and symbol -----------------------------------------------------------------
set ::layout_test::good [::layout_test::draw good [file join $::layout_test::root spice cayda_cc_table.txt]]
set ::layout_test::size [::layout_test::sizes $::layout_test::sym]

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
} -result {48 48 {}}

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

test layout-good-4 {20 steering cells, left to right, at least 5.6 + 4 lc apart (the template's lc)} -body {
    lassign $::layout_test::good code out dir
    if {![regexp {steering cells at x = ([-0-9. ]+)} $out -> xs]} { error "no steering-cell line in: $out" }
    set xs [string trim $xs]
    set min [expr {5.6 + 4 * [dict get $::layout_test::size lc] - 1e-6}]
    set bad {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < $min} { lappend bad $i }
    }
    list [llength $xs] $bad
} -result {20 {}}

test layout-good-5 {the summary line names the template's wc, lc and lk} -body {
    lassign $::layout_test::good code out dir
    dict with ::layout_test::size {}
    regexp -line "^cayda_array: .* wc $wc lc $lc lk $lk from cayda_steer.sym;" $out
} -result 1

test layout-devices-1 {extracted: units, dummies, switches, cascodes of the template's wc and lc, keep-alives of its lk} -body {
    lassign $::layout_test::good code out dir
    dict with ::layout_test::size {}
    ::layout_test::check_devices [::layout_test::devices $dir] $wc $lc $lk
} -result {units 256 dummies 68 switches 40 keepalives 40 {}}

# another template: the drawing follows it with no edit of the script
set ::layout_test::other {wc 0.65 lc 0.75 lk 3}
test layout-devices-2 {with another template (wc 0.65, lc 0.75, lk 3) the extracted sizes follow it} -body {
    dict with ::layout_test::other {}
    set sym [::layout_test::sym_with other "name=x1 N=16 wc=$wc lc=$lc lk=$lk"]
    lassign [::layout_test::draw other [file join $::layout_test::root spice cayda_cc_table.txt] $sym] code out dir
    if {$code} { error "the other template did not draw: $out" }
    ::layout_test::check_devices [::layout_test::devices $dir] $wc $lc $lk
} -result {units 256 dummies 68 switches 40 keepalives 40 {}}

# Magic's full DRC: the committed template and the corners of the cascode sweep (wc 0.42 to 1.0,
# lc 0.35 to 1.0; under wc 0.42 the N = 1 cells' cascodes are under the kit's least width)
test layout-drc-1 {the committed drawing is clean in Magic's full DRC} -body {
    lassign $::layout_test::good code out dir
    ::layout_test::magic_drc $dir
} -result {0 {}}

foreach {case tmpl} {
    narrow_short {wc=0.42 lc=0.35 lk=2}
    wide_long    {wc=1.0 lc=1.0 lk=2}
    wide_short   {wc=1.0 lc=0.35 lk=1}
    narrow_long  {wc=0.42 lc=1.0 lk=3}
} {
    test layout-drc-$case "drawn at $tmpl, clean in Magic's full DRC" -body {
        set sym [::layout_test::sym_with $case "name=x1 N=16 $tmpl"]
        lassign [::layout_test::draw drc_$case [file join $::layout_test::root spice cayda_cc_table.txt] $sym] code out dir
        if {$code} { error "$tmpl did not draw: $out" }
        ::layout_test::magic_drc $dir
    } -result {0 {}}
}

# ---- tap stripes -------------------------------------------------------------------------------------
test layout-taps-1 {the steering row's three tap stripes: metal 1 along the whole stripe, licon and mcon along it broken only at CP and CN (40 breaks of at most 0.7 um in two stripes, none in the third)} -body {
    lassign $::layout_test::good code out dir
    set rects [::layout_test::mag_rects [file join $dir cayda_array.mag]]
    set res {}
    foreach s [::layout_test::row_stripes $rects] {
        lassign $s kind y1 y2 x1 x2
        set yc [expr {($y1 + $y2) / 2.0}]
        set m1 [::layout_test::gaps [::layout_test::layer $rects metal1] x $yc $x1 $x2]
        # contacts run from 0.12 inside each end of the diffusion
        set a [expr {$x1 + 0.12}]
        set b [expr {$x2 - 0.12}]
        set lic [::layout_test::gaps [dict get $rects ${kind}subdiffcont] x $yc $a $b]
        set mc [::layout_test::gaps [dict get $rects viali] x $yc $a $b]
        set long 0
        foreach g [concat $lic $mc] { if {[lindex $g 1] - [lindex $g 0] > 0.7} { incr long } }
        lappend res [list $kind [llength $m1] [llength $lic] [llength $mc] $long]
    }
    lsort $res
} -result {{n 0 40 40 0} {p 0 0 0 0} {p 0 40 40 0}}

test layout-taps-2 {the array's 19 p-tap stripes: metal 1 from the bottom VDD rail to the top one (-0.46 to 21.36), mcon along it, licon along the stripe, and metal 2 on to the VSS rail} -body {
    lassign $::layout_test::good code out dir
    set rects [::layout_test::mag_rects [file join $dir cayda_array.mag]]
    set res {}
    set xs {}
    foreach r [dict get $rects psubdiffcont] {
        lassign $r x1 y1 x2 y2
        if {$y1 > -2 && $y2 < 24 && $y2 - $y1 > 10} { lappend xs [expr {($x1 + $x2) / 2.0}] }
    }
    set xs [lsort -real -unique $xs]
    foreach x $xs {
        lappend res [list \
            [llength [::layout_test::gaps [::layout_test::layer $rects metal1] y $x -0.46 21.36]] \
            [llength [::layout_test::gaps [dict get $rects viali] y $x -0.4 21.3]] \
            [llength [::layout_test::gaps [dict get $rects psubdiffcont] y $x -0.98 22.48]] \
            [llength [::layout_test::gaps [::layout_test::layer $rects metal2] y $x 21.04 23.1]]]
    }
    list [llength $xs] [lsort -unique $res]
} -result {19 {{0 0 0 0}}}

# ---- the build ---------------------------------------------------------------------------------------
test layout-make-1 {make rebuilds the GDS when the steering cell's symbol changes} -body {
    catch {exec make -C $::layout_test::root -pq build/layout/cayda_array.gds 2>/dev/null} out
    set deps ""
    regexp -line {^build/layout/cayda_array\.gds: (.*)$} $out -> deps
    expr {"xschem/cayda_steer.sym" in $deps}
} -result 1

cleanupTests
