# crossings.test -- tests of tcl/crossings.tcl: the scratch configuration and the table, on the
# cases in tests/cases/crossings/ (its README), each table case a changed copy of good/.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::xing_test {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable cases  [file join $root tests cases crossings]
    variable work   [file join $root build tests crossings]
    variable tclsh  [info nameofexecutable]
    variable script [file join $root tcl crossings.tcl]
    variable part   {-crossings {x_ss_hv x_ff_lv} -benches {step op zout}}
}
source $::xing_test::script

# The script as make runs it: {exit-code output}.
proc ::xing_test::run {args} {
    variable tclsh; variable script
    set code [catch {exec $tclsh $script {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        regsub {\nchild process exited abnormally$} $out {} out
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] $out]
    }
    return [list 0 $out]
}

proc ::xing_test::slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc ::xing_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A fresh copy of good/ under work/NAME, with the overlays named laid over it. Returns its path.
proc ::xing_test::copy {name args} {
    variable cases; variable work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $work
    file copy [file join $cases runs good] $dir
    foreach o $args {
        set src [file join $cases runs $o]
        foreach f [::xing_test::files $src] {
            set rel [string range $f [string length $src]+1 end]
            file mkdir [file dirname [file join $dir $rel]]
            file copy -force $f [file join $dir $rel]
        }
    }
    return $dir
}

proc ::xing_test::files {dir} {
    set out [glob -nocomplain -directory $dir -types f *]
    foreach d [glob -nocomplain -directory $dir -types d *] { lappend out {*}[files $d] }
    return $out
}

# Sets one figure's line in a run's log (deck run.log, or post.log): NAME = VALUE.
proc ::xing_test::set_figure {dir c b log name value} {
    set path [file join $dir $c $b spec $b $c $log]
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[regexp "^$name = " $line]} { set line "$name = $value" }
        lappend out $line
    }
    spit $path [join $out \n]
}

# One bench's row of the table: the cells after figure and budget.
proc ::xing_test::row {dir bench figure} {
    set in 0
    foreach line [split [slurp [file join $dir table.md]] \n] {
        if {[string match "## *" $line]} { set in [expr {[lindex $line 1] eq $bench}] }
        if {$in && [string match "| $figure |*" $line]} {
            return [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        }
    }
    return "no row"
}

# ---- the scratch configuration ---------------------------------------------------------------------

proc ::xing_test::gen {name src} {
    variable work
    set dir [file join $work $name]
    file delete -force $dir
    crossings::config $src $dir
    return $dir
}

test crossings-1.1 {limits: kind, kit and models of the included lock; the six crossings, none of the lock's corners} -body {
    set dir [::xing_test::gen gen tests/cases/crossings/config/cayda.toml]
    set blocks [crossings::read_blocks [file join $dir crossings.limits.toml]]
    set top [lindex $blocks 0]
    set corners {}
    foreach b $blocks {
        if {[dict get $b table] ne "corner"} continue
        set c [crossings::key $b name]
        foreach k {process vdd temp res cap} { lappend c [crossings::key $b $k] }
        lappend corners $c
    }
    list [crossings::key $top kind] [crossings::key $top kit] \
        [crossings::key [lsearch -inline -index 1 $blocks models] no_liberty] $corners
} -result {models sky130 test {{x_ss_hv ss 1.98 0 high high} {x_ff_lv ff 1.62 85 low low} {x_ss_lv_rclow ss 1.62 0 low low} {x_ff_hv_rchigh ff 1.98 85 high high} {x_sf sf 1.8 27 {} {}} {x_fs fs 1.8 27 {} {}}}}

test crossings-1.2 {limits: only the rows zout, settle and ifs, with the lock's own values} -body {
    set dir [::xing_test::gen gen tests/cases/crossings/config/cayda.toml]
    set out {}
    foreach b [crossings::read_blocks [file join $dir crossings.limits.toml]] {
        if {[dict get $b table] ne "spec"} continue
        lappend out [list [crossings::key $b name] [crossings::key $b figure] [crossings::key $b min] [crossings::key $b max]]
    }
    set out
} -result {{zout zout.zdiff_mohm 2.5 {}} {settle step.settle_ns {} 300} {ifs step.ifs_ua 30.0 34.0}}

test crossings-1.3 {configuration: includes the scratch limits; library, cell and spice kept; the five benches alone, no fault} -body {
    set dir [::xing_test::gen gen tests/cases/crossings/config/cayda.toml]
    set blocks [crossings::read_blocks [file join $dir crossings.toml]]
    set heads {}
    foreach b [lrange $blocks 1 end] {
        lappend heads [expr {[dict get $b table] eq "bench" ? "bench:[crossings::key $b name]" : [dict get $b table]}]
    }
    list [expr {[crossings::key [lindex $blocks 0] include] eq [file join $dir crossings.limits.toml]}] $heads \
        [crossings::key [lsearch -inline -index 1 $blocks spice] options] \
        [llength [dict get [lsearch -inline -index 1 $blocks cell] lines]]
} -result {1 {library cell spice bench:step bench:zout bench:op bench:cell_y22 bench:latch} {reltol=1e-3 method=gear} 7}

test crossings-1.4 {configuration: the generated files say so in their first line} -body {
    set dir [::xing_test::gen gen tests/cases/crossings/config/cayda.toml]
    lmap f {crossings.toml crossings.limits.toml} {
        string match "# Generated by tcl/crossings.tcl from *" [lindex [split [::xing_test::slurp [file join $dir $f]] \n] 0]
    }
} -result {1 1}

# variants of the fixture configuration, written into the work folder
proc ::xing_test::variant {name file from to} {
    variable cases; variable work
    set dir [file join $work variant_$name]
    file delete -force $dir
    file mkdir $dir
    foreach f {cayda.toml cayda.limits.toml} {
        set t [slurp [file join $cases config $f]]
        set t [string map [list tests/cases/crossings/config/cayda.limits.toml [file join $dir cayda.limits.toml]] $t]
        if {$f eq $file} {
            if {[string first $from $t] < 0} { error "variant $name: '$from' not in $f" }
            set t [string map [list $from $to] $t]
        }
        spit [file join $dir $f] $t
    }
    return [file join $dir cayda.toml]
}

test crossings-1.5 {a lock without one of the rows is an error} -body {
    set src [::xing_test::variant norow cayda.limits.toml {name = "settle"} {name = "settle_x"}]
    ::xing_test::run config $src [file join $::xing_test::work variant_out]
} -match glob -result {2 {error: crossings: *cayda.limits.toml: no row 'settle'}}

test crossings-1.6 {a configuration without one of the benches is an error} -body {
    set src [::xing_test::variant nobench cayda.toml {name = "latch"} {name = "latch_x"}]
    ::xing_test::run config $src [file join $::xing_test::work variant_out]
} -match glob -result {2 {error: crossings: *cayda.toml: no bench 'latch'}}

test crossings-1.7 {a block the generator does not know is an error, never dropped} -body {
    set src [::xing_test::variant unknown cayda.toml {[[fault]]} {[[mystery]]}]
    ::xing_test::run config $src [file join $::xing_test::work variant_out]
} -match glob -result {2 {error: crossings: *cayda.toml: a \[\[mystery\]\] block, which the generator does not know}}

test crossings-1.8 {a row held to some corners is an error: the crossings judge each row at each} -body {
    set src [::xing_test::variant rowcorners cayda.limits.toml {min = 2.5} "min = 2.5\ncorners = \[\"tt\"\]"]
    ::xing_test::run config $src [file join $::xing_test::work variant_out]
} -match glob -result {2 {error: crossings: *row zout is held to some corners*}}

test crossings-1.9 {the project's own configuration: generated, and the sign-off command reads it} -body {
    set dir [::xing_test::gen project signoff/cayda.toml]
    set here [pwd]
    cd $::xing_test::root
    set code [catch {exec signoff validate [file join $dir crossings.toml] 2>@1} out]
    cd $here
    list $code $out
} -result {0 {The keys, types and limits are valid. No check was run.}}

# ---- the figure names follow the decks and the post scripts ----------------------------------------

test crossings-2.1 {each bench's deck figures are the names its deck echoes as "name = $&value"} -body {
    set out {}
    foreach b [lrange [crossings::read_blocks [file join $::xing_test::root signoff cayda.toml]] 1 end] {
        if {[dict get $b table] ne "bench"} continue
        set name [crossings::key $b name]
        if {![dict exists $crossings::benches $name]} continue
        set echoed [regexp -all -inline -line {^echo "([a-z0-9_]+) = \$&} [::xing_test::slurp [file join $::xing_test::root [crossings::key $b deck]]]]
        set echoed [lmap {- n} $echoed {set n}]
        if {$echoed ne [list {*}[dict get $crossings::benches $name deck]]} { lappend out $name $echoed }
    }
    set out
} -result {}

test crossings-2.2 {step's post figures are those tcl/post.tcl prints, cell_y22's those tcl/fit_y22.tcl prints} -body {
    set root $::xing_test::root
    set step [exec $::xing_test::tclsh [file join $root tcl post.tcl] -dir [file join $root tests cases post step6_clean] \
                  step [file join $root tests cases post step6.frame]]
    set fit [exec $::xing_test::tclsh [file join $root tcl fit_y22.tcl] [file join $root tests cases fit_y22 plain.dat]]
    set out {}
    foreach {b text} [list step $step cell_y22 $fit] {
        set names [lmap {- n} [regexp -all -inline -line {^([a-z0-9_]+) = } $text] {set n}]
        if {$names ne [list {*}[dict get $crossings::benches $b post]]} { lappend out $b $names }
    }
    set out
} -result {}

test crossings-2.3 {runs: 30, every step first (the longest), each crossing once a bench} -body {
    set r [lmap line [split [lindex [::xing_test::run runs] 1] \n] {string trim $line}]
    list [llength $r] [lrange $r 0 5] [llength [lsort -unique $r]]
} -result {30 {{x_ss_hv step} {x_ff_lv step} {x_ss_lv_rclow step} {x_ff_hv_rchigh step} {x_sf step} {x_fs step}} 30}

test crossings-2.4 {the design budgets: headroom margins, VBO, the output, the switch drop, the bias, the latch, the fitter} -body {
    lsort -stride 2 $crossings::budgets
} -result [lsort -stride 2 {
    op.margin_unit_v {>= 0.1} op.margin_ref_v {>= 0.1} op.margin_vbounit_v {>= 0.1}
    op.margin_casc_v {> 0} op.margin_rcasc_v {> 0} op.margin_sink_v {> 0}
    op.vbo_v {>= 0.15} op.vout_v {<= 0.50} op.drop_sw_v {<= 0.05} op.ibias_extra_ua {<= 3}
    latch.r2_margin_v {>= 0} latch.skew_ns {<= 1} latch.power_uw {<= 0.4} cell_y22.fit_err_pct {<= 5}
}]

test crossings-2.5 {the benches run with their flags: op and latch --schematic, the others on the extracted array} -body {
    lmap b {step op latch zout cell_y22} { dict get $crossings::benches $b flags }
} -result {{} --schematic --schematic {} {}}

# ---- the table --------------------------------------------------------------------------------------

test crossings-3.1 {good runs: exit 0, every figure shown, figures near their bounds met} -body {
    set dir [::xing_test::copy good]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [::xing_test::row $dir step settle_ns] [::xing_test::row $dir op margin_unit_v] \
        [::xing_test::row $dir zout zdiff_mohm] [::xing_test::row $dir op ifs_ua] \
        [string match "*None: 3 benches at 2 crossings*" [::xing_test::slurp [file join $dir table.md]]]
} -result {0 {settle_ns {<= 250 (row settle)} 249.5 86.321} {margin_unit_v {>= 0.1} 0.11 0.30479} {zdiff_mohm {>= 1.0 (row zout)} 1.05 5.9955} {ifs_ua {29.44 to 34.56 (row ifs)} 34.5 32.155} 1}

test crossings-3.2 {a missing run fails, and is shown as such} -body {
    set dir [::xing_test::copy missing_run]
    file delete -force [file join $dir x_ff_lv op] [file join $dir x_ff_lv op.rc]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*crossings: x_ff_lv op: no run: no run folder*" $out] \
        [lindex [::xing_test::row $dir op vbo_v] 3] [string match "*| op | ok | **no run** |*" [::xing_test::slurp [file join $dir table.md]]]
} -result {1 1 -- 1}

test crossings-3.3 {a run folder without its exit code is a missing run} -body {
    set dir [::xing_test::copy no_rc]
    file delete [file join $dir x_ss_hv zout.rc]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv zout: no run: no exit code*" $out]
} -result {1 1}

test crossings-3.4 {an exit code that is not a number is a missing run} -body {
    set dir [::xing_test::copy bad_rc]
    ::xing_test::spit [file join $dir x_ss_hv zout.rc] "\n"
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv zout: no run: * holds no exit code*" $out]
} -result {1 1}

test crossings-3.5 {a failed run fails, its error is named, and its figures (which would pass) are not read} -body {
    set dir [::xing_test::copy failed_run failed_run]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ff_lv step: exit 1: step x_ff_lv: post: error: the full-scale step 255 -> 0 at 6.5 us does not settle*" $out] \
        [lindex [::xing_test::row $dir step settle_ns] 3] \
        [string match "*| step | ok | **failed (exit 1)** |*" [::xing_test::slurp [file join $dir table.md]]]
} -result {1 1 -- 1}

test crossings-3.6 {a missing figure fails} -body {
    set dir [::xing_test::copy missing_figure missing_figure]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv zout.zdiff_mohm: missing*" $out] [lrange [::xing_test::row $dir zout zdiff_mohm] 2 3]
} -result {1 1 {**missing** 5.9955}}

test crossings-3.7 {a post figure is read from post.log alone: without it, every post figure is missing} -body {
    set dir [::xing_test::copy no_post]
    file delete [file join $dir x_ff_lv step spec step x_ff_lv post.log]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [regexp -all {x_ff_lv step\.[a-z_]+: missing} $out]
} -result {1 11}

test crossings-3.8 {a row missed: settle 250.5 ns against at most 250} -body {
    set dir [::xing_test::copy over_row]
    ::xing_test::set_figure $dir x_ss_hv step post.log settle_ns 250.5
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv step.settle_ns = 250.5: not <= 250 (budget <= 250 (row settle))*" $out] \
        [lindex [::xing_test::row $dir step settle_ns] 2]
} -result {1 1 {**250.5 miss**}}

test crossings-3.9 {a row's band missed below: ifs 29.4 uA} -body {
    set dir [::xing_test::copy under_band]
    ::xing_test::set_figure $dir x_ss_hv step post.log ifs_ua 29.4
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv step.ifs_ua = 29.4: not >= 29.44*" $out]
} -result {1 1}

test crossings-3.10 {op's ifs_ua is judged by the row ifs too: 34.6 uA misses} -body {
    set dir [::xing_test::copy op_ifs]
    ::xing_test::set_figure $dir x_ss_hv op run.log ifs_ua 34.6
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv op.ifs_ua = 34.6: not <= 34.56 (budget 29.44 to 34.56 (row ifs))*" $out]
} -result {1 1}

test crossings-3.11 {a design budget missed: a unit source's margin 0.09 V against 0.1} -body {
    set dir [::xing_test::copy over_budget]
    ::xing_test::set_figure $dir x_ff_lv op run.log margin_unit_v 0.09
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ff_lv op.margin_unit_v = 0.09: not >= 0.1*" $out] [lindex [::xing_test::row $dir op margin_unit_v] 3]
} -result {1 1 {**0.09 miss**}}

test crossings-3.12 {a bound "> 0" is strict: a cascode margin of exactly 0 misses} -body {
    set dir [::xing_test::copy strict]
    ::xing_test::set_figure $dir x_ss_hv op run.log margin_casc_v 0
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv op.margin_casc_v = 0: not > 0*" $out]
} -result {1 1}

test crossings-3.13 {a figure that is not a number fails} -body {
    set dir [::xing_test::copy nan]
    ::xing_test::set_figure $dir x_ss_hv op run.log vbp_v nan
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv op.vbp_v = nan: not a number*" $out]
} -result {1 1}

test crossings-3.14 {a figure under a lone upper bound by its sign alone misses: vout_v -0.3 V} -body {
    set dir [::xing_test::copy negative]
    ::xing_test::set_figure $dir x_ss_hv op run.log vout_v -0.3
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv op.vout_v = -0.3: negative*" $out]
} -result {1 1}

test crossings-3.15 {a figure printed twice is judged each time: the second value misses} -body {
    set dir [::xing_test::copy twice]
    set path [file join $dir x_ss_hv zout spec zout x_ss_hv run.log]
    ::xing_test::spit $path "[::xing_test::slurp $path]zdiff_mohm = 0.5\n"
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "*x_ss_hv zout.zdiff_mohm = 0.5: not >= 1.0*" $out] [lindex [::xing_test::row $dir zout zdiff_mohm] 2]
} -result {1 1 {**0.5 miss**}}

test crossings-3.16 {no scratch limits file: an error, and no table} -body {
    set dir [::xing_test::copy nolimits]
    file delete [file join $dir crossings.limits.toml]
    lassign [::xing_test::run table $dir {*}$::xing_test::part] code out
    list $code [string match "error: crossings: cannot read *crossings.limits.toml*" $out] [file exists [file join $dir table.md]]
} -result {2 1 0}

test crossings-3.17 {the whole set of crossings and benches on a folder of two: every run it lacks fails} -body {
    set dir [::xing_test::copy whole]
    lassign [::xing_test::run table $dir] code out
    list $code [regexp -all {: no run: } $out]
} -result {1 24}

# ---- one run, with a stand-in for the sign-off command ----------------------------------------------

# Runs crossings::run with a stand-in `signoff` first on the PATH that prints its arguments and
# exits with CODE. Returns {returned rc-file log-file cmd-file}.
proc ::xing_test::fake_run {code} {
    variable work
    set bin [file join $work bin]
    spit [file join $bin signoff] "#!/bin/sh\necho \"stand-in: \$*\"\necho \"error: planted\" >&2\nexit $code\n"
    file attributes [file join $bin signoff] -permissions 0755
    set dir [file join $work fake]
    file delete -force $dir
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    try {
        set r [crossings::run $dir x_sf zout]
    } finally {
        set ::env(PATH) $path
    }
    set out [file join $dir x_sf zout]
    list $r [string trim [slurp $out.rc]] [string trim [slurp $out.log]] [string trim [slurp $out.cmd]]
}

test crossings-4.1 {run: the exit code of a failed run is recorded, with its output} -body {
    ::xing_test::fake_run 3
} -match glob -result {3 3 {stand-in: sim */fake/crossings.toml zout --corner x_sf --samples 0 --out */fake/x_sf/zout*error: planted} {signoff sim */fake/crossings.toml zout --corner x_sf --samples 0 --out */fake/x_sf/zout}}

test crossings-4.2 {run: a clean run records 0; op carries --schematic} -body {
    set r [::xing_test::fake_run 0]
    set dir [file join $::xing_test::work fake]
    set path $::env(PATH)
    set ::env(PATH) "[file join $::xing_test::work bin]:$path"
    try { crossings::run $dir x_sf op } finally { set ::env(PATH) $path }
    list [lrange $r 0 1] [string match "* op --corner x_sf --samples 0 --schematic --out *" [::xing_test::slurp [file join $dir x_sf op.cmd]]]
} -result {{0 0} 1}

test crossings-4.3 {run: an unknown crossing or bench is an error, and nothing is run} -body {
    list [catch {crossings::run [file join $::xing_test::work fake2] tt zout} e1] $e1 \
         [catch {crossings::run [file join $::xing_test::work fake2] x_sf ramp} e2] $e2 \
         [file exists [file join $::xing_test::work fake2]]
} -result {1 {no crossing 'tt'} 1 {no bench 'ramp'} 0}

if {![info exists ::env(CROSSINGS_TEST_KEEP)]} { file delete -force $::xing_test::work }
cleanupTests
