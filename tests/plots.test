# plots.test -- tests of tcl/plots.tcl. The curves are checked in-process on data made here from
# formulas; whole plots run the script on run folders written into build/tests/plots/ (the pd plot
# on tests/cases/plots/pd_run and edited copies of it) and need gnuplot, whose absence fails them.
# tests/cases/plots/README lists the committed inputs.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::pt {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases plots]
    variable work  [file join $root build tests plots]
    variable tclsh [info nameofexecutable]
    variable pi    [expr {acos(-1)}]
}
source [file join $::pt::root tcl plots.tcl]

# Runs tcl/plots.tcl with ARGS; returns {exitcode stdout stderr}.
proc ::pt::run {args} {
    variable root; variable tclsh; variable work
    file mkdir $work
    set ofile [file join $work stdout.txt]
    set efile [file join $work stderr.txt]
    set code [catch {exec $tclsh [file join $root tcl plots.tcl] {*}$args >$ofile 2>$efile}]
    set f [open $ofile]; set out [string trim [read $f]]; close $f
    set f [open $efile]; set err [string trim [read $f]]; close $f
    return [list $code $out $err]
}

proc ::pt::put {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The model's tone: a -1 dBFS-like sine in bin 205 of 4096 and one spur of relative size A in BIN.
proc ::pt::tone {a bin} {
    variable pi
    set x {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend x [expr {14e-6 * sin(2 * $pi * 205 * $n / 4096.0) + 14e-6 * $a * sin(2 * $pi * $bin * $n / 4096.0)}]
    }
    return $x
}

# A model run folder DIR: model_tone.csv of the tone, command.log printing LOGTEXT.
proc ::pt::model_run {dir x logtext} {
    set rows {}
    foreach v $x { lappend rows [expr {$v eq "nan" ? "128,nan" : [format "%d,%.9e" 128 $v]}] }
    put [file join $dir model_tone.csv] "[join $rows \n]\n"
    put [file join $dir command.log] $logtext
}

# Differential current levels of the ramp: code k, with code BUMP DELTA LSB high.
proc ::pt::ramp_level {k bump delta} {
    set lsb 250e-9
    set d [expr {($k - 128) * $lsb + ($k == $bump ? $delta * $lsb : 0.0)}]
    return [list [expr {16e-6 + $d / 2}] [expr {16e-6 - $d / 2}]]
}

# The ramp's wave in benches/ramp.frame as post::read_wave returns it: code j on the latches from
# t_f(j+1) to t_f(j+2), two rows a level (1 ns after the edge and at the next edge).
proc ::pt::ramp_wave {frame bump delta} {
    set t {}; set ip {}; set in {}
    lappend t 0.0; lassign [ramp_level 128 -1 0] a b; lappend ip $a; lappend in $b
    set codes [dict get $frame codes]
    for {set n 0} {$n <= [llength $codes] + 1} {incr n} {
        set j [expr {$n - 1}]
        set k [expr {$j < 0 ? 128 : [lindex $codes [expr {min($j, [llength $codes] - 1)}]]}]
        lassign [ramp_level $k $bump $delta] a b
        foreach tt [list [expr {[post::t_fall $frame $n] + 1e-9}] [post::t_fall $frame [expr {$n + 1}]]] {
            lappend t $tt; lappend ip $a; lappend in $b
        }
    }
    return [dict create names {time i(vmp) i(vmn)} cols [list $t $ip $in] rows [llength $t] path synthetic]
}

# A ramp run folder DIR at CORNER: wave.dat, run.sp's first line, cells.spice, post.log with the
# figures post::ramp gives (or LOG if given).
proc ::pt::ramp_run {dir corner bump delta {log {}}} {
    variable root
    set frame [post::read_frame [file join $root benches ramp.frame]]
    set w [ramp_wave $frame $bump $delta]
    set rows [list " time  i(vmp)  i(vmn)"]
    foreach a {*}[list [lindex [dict get $w cols] 0]] b [lindex [dict get $w cols] 1] c [lindex [dict get $w cols] 2] {
        lappend rows [format " %.12e %.12e %.12e" $a $b $c]
    }
    put [file join $dir wave.dat] "[join $rows \n]\n"
    put [file join $dir run.sp] "* run at $corner, 1.8 V, 27 C\n.end\n"
    put [file join $dir cells.spice] "* The cells of bench ramp\n* cayda_array, extracted by Magic\n.subckt cayda_array VDD VSS\n.ends\n"
    if {$log eq ""} {
        set r [post::ramp $frame $w]
        set log [format "dnl_lsb = %.6g\ninl_lsb = %.6g\nifs_ua = %.6g\n" [dict get $r dnl_lsb] [dict get $r inl_lsb] [dict get $r ifs_ua]]
    }
    put [file join $dir post.log] $log
}

# Reads a plot's record into a dict.
proc ::pt::record {path} {
    set f [open $path]; set text [read $f]; close $f
    set d {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set d {*}$line
    }
    return $d
}

# ---- the spectrum ----------------------------------------------------------------------------

test plots-1.1 {the spectrum of a tone in bin 205 with a spur 60 dB down in bin 615: SFDR 60 dBc, spur bin 615} -body {apply {{} {
    set s [plots::spectrum [::pt::tone 1e-3 615] 205]
    list [format %.4f [dict get $s sfdr_dbc]] [dict get $s spur_bin] [llength [dict get $s bins]] \
        [format %.4f [lindex [dict get $s bins] 614 1]] [format %.1f [lindex [dict get $s bins] 204 1]]
}}} -result {60.0000 615 2048 -60.0000 0.0}

test plots-1.2 {a spur larger than the tone is an error, not an SFDR below zero} -body {apply {{} {
    plots::spectrum [::pt::tone 2.0 615] 205
}}} -returnCodes error -result {spectrum: bin 615 is as large as the tone's bin 205}

test plots-1.3 {a sample count that is not a power of 2 is an error} -body {apply {{} {
    plots::spectrum [lrange [::pt::tone 1e-3 615] 0 4094] 205
}}} -returnCodes error -result {spectrum: 4095 samples, not a power of 2}

test plots-1.4 {read_tone: a missing file is an error} -body {apply {{} {
    plots::read_tone [file join $::pt::work no_such_tone.csv]
}}} -returnCodes error -match glob -result {cannot read the model's tone '*no_such_tone.csv'}

test plots-1.5 {read_tone: a short tone (4095 samples) is an error} -body {apply {{} {
    ::pt::model_run [file join $::pt::work short] [lrange [::pt::tone 1e-3 615] 0 4094] ""

    plots::read_tone [file join $::pt::work short model_tone.csv]
}}} -returnCodes error -match glob -result {*model_tone.csv: 4095 samples, expected 4096}

test plots-1.6 {read_tone: a NaN current is an error naming its line} -body {apply {{} {
    set x [lreplace [::pt::tone 1e-3 615] 9 9 nan]
    ::pt::model_run [file join $::pt::work nan] $x ""

    plots::read_tone [file join $::pt::work nan model_tone.csv]
}}} -returnCodes error -match glob -result {*model_tone.csv line 10: 'nan' is not a current}

test plots-1.7 {read_tone: a garbled line is an error} -body {apply {{} {
    ::pt::put [file join $::pt::work garbled model_tone.csv] "128,1e-6\n128;2e-6\n"

    plots::read_tone [file join $::pt::work garbled model_tone.csv]
}}} -returnCodes error -match glob -result {*model_tone.csv line 2: not 'code,current': 128;2e-6}

# ---- DNL and INL -----------------------------------------------------------------------------

test plots-2.1 {DNL and INL of a ramp with code 128 0.3 LSB high: +0.3 and -0.3 at 128 and 129, INL 0.3 at 128} -body {apply {{} {
    set frame [post::read_frame [file join $::pt::root benches ramp.frame]]
    set c [plots::dnl_inl $frame [::pt::ramp_wave $frame 128 0.3]]
    set dnl [dict get $c dnl]
    set inl [dict get $c inl]
    list [llength $dnl] [llength $inl] [format %.4f [dict get $c dnl_max]] [format %.4f [dict get $c inl_max]] \
        [lindex $dnl 127 0] [format %.4f [lindex $dnl 127 1]] [format %.4f [lindex $dnl 128 1]] \
        [format %.4f [lindex $inl 128 1]] [expr {abs([lindex $inl 200 1]) < 1e-9}]
}}} -result {255 256 0.3000 0.3000 128 0.3000 -0.3000 0.3000 1}

# ---- the step --------------------------------------------------------------------------------

test plots-3.1 {the step's curves on tests/cases/post/step6_clean settle where post::step says, one edge each way} -body {apply {{} {
    set frame [post::read_frame [file join $::pt::root tests cases post step6.frame]]
    set wave [post::read_wave [file join $::pt::root tests cases post step6_clean wave.dat]]
    set c [plots::step_curves $frame $wave]
    set ref [post::step $frame $wave]
    set e [dict get $c edges]
    list [llength $e] [lindex $e 0 0] [lindex $e 1 0] \
        [expr {abs([lindex $e 0 2] * 1e9 - [dict get $ref settle_up_ns]) < 1e-6}] \
        [expr {abs([lindex $e 1 2] * 1e9 - [dict get $ref settle_down_ns]) < 1e-6}] \
        [expr {[llength [lindex $e 0 4]] > 0}]
}}} -result {2 up down 1 1 1}

# ---- whole plots -----------------------------------------------------------------------------

test plots-4.1 {spectrum: of two model runs the lower SFDR is plotted, its PNG and record written} -body {apply {{} {
    set run [file join $::pt::work run_model]
    file delete -force $run [file join $::pt::work out_model]
    ::pt::model_run [file join $run spec model tt] [::pt::tone 1e-3 615] "sfdr_dbc = 60\nsfdr_spur_bin = 615\n"
    ::pt::model_run [file join $run spec model ss_cold_sample_2] [::pt::tone 1e-2 410] "note: x\nsfdr_dbc = 40\nsfdr_spur_bin = 410\n"

    lassign [::pt::run -run $run -run-name "test run" -work [file join $::pt::work out_model] \
        -out [file join $::pt::work out_model] spectrum] code out err
    set r [::pt::record [file join $::pt::work out_model cayda_spectrum.txt]]
    list $code $err [expr {[file size [file join $::pt::work out_model cayda_spectrum.png]] > 0}] \
        [dict get $r png] [dict get $r run] [dict get $r mark] [string match "*ss_cold sample 2*" [dict get $r title]] \
        [dict get $r figures]
}}} -result {0 {} 1 cayda_spectrum.png {test run} model 1 {sfdr_dbc 40 (spur in bin 410, 200.2 kHz; tone 100.1 kHz)}}

test plots-4.2 {spectrum: a run whose command.log prints another SFDR than its tone gives is an error} -body {apply {{} {
    set run [file join $::pt::work run_wrong]
    file delete -force $run
    ::pt::model_run [file join $run spec model tt] [::pt::tone 1e-3 615] ""
    file copy -force [file join $::pt::cases wrong_sfdr.log] [file join $run spec model tt command.log]

    ::pt::run -run $run -work [file join $::pt::work out_wrong] -out [file join $::pt::work out_wrong] spectrum
}}} -match glob -result {1 {} {error: *command.log: recomputed 60, the run printed 61: the plot would not show the bench's number}}

test plots-4.3 {spectrum: a failed model run (an error: line in its log) is an error, not passed over} -body {apply {{} {
    set run [file join $::pt::work run_failed]
    file delete -force $run
    ::pt::model_run [file join $run spec model tt] [::pt::tone 1e-3 615] "sfdr_dbc = 60\nsfdr_spur_bin = 615\n"
    ::pt::model_run [file join $run spec model ff_hot] [::pt::tone 1e-3 615] ""
    file copy -force [file join $::pt::cases failed.log] [file join $run spec model ff_hot command.log]

    ::pt::run -run $run -work [file join $::pt::work out_failed] -out [file join $::pt::work out_failed] spectrum
}}} -match glob -result {1 {} {error: *ff_hot/command.log: the run failed: error: ngspice failed on cells.sp*}}

test plots-4.4 {dnl_inl: the worst of two tt samples for each curve, extracted, PNG and record written} -body {apply {{} {
    set run [file join $::pt::work run_ramp]
    file delete -force $run [file join $::pt::work out_ramp]
    ::pt::ramp_run [file join $run spec ramp tt_sample_1] tt 100 0.2
    ::pt::ramp_run [file join $run spec ramp tt_sample_2] tt 128 0.3
    ::pt::ramp_run [file join $run spec ramp ss_cold_sample_1] ss_cold 128 0.45

    lassign [::pt::run -run $run -run-name "test ramp" -work [file join $::pt::work out_ramp] \
        -out [file join $::pt::work out_ramp] dnl_inl] code out err
    set r [::pt::record [file join $::pt::work out_ramp cayda_dnl_inl.txt]]
    list $code $err [file exists [file join $::pt::work out_ramp cayda_dnl_inl.png]] [dict get $r mark] \
        [dict get $r figures]
}}} -result {0 {} 1 extracted {largest |DNL| 0.3 LSB (tt sample 2), largest |INL| 0.3 LSB (tt sample 2)}}

test plots-4.5 {dnl_inl: a folder that is not a sign-off run's is an error naming the option} -body {apply {{} {
    ::pt::run -run [file join $::pt::work nowhere] -work [file join $::pt::work out_nowhere] \
        -out [file join $::pt::work out_nowhere] dnl_inl
}}} -match glob -result {1 {} {error: no folder '*nowhere/spec/ramp': '*nowhere' is not the output of a sign-off run with the ramp bench (give -run, or -ramp)}}

test plots-4.6 {dnl_inl: a deck that ran at another corner than its folder says is an error} -body {apply {{} {
    set run [file join $::pt::work run_corner]
    file delete -force $run
    ::pt::ramp_run [file join $run spec ramp tt_sample_1] ss_cold 128 0.3

    ::pt::run -run $run -work [file join $::pt::work out_corner] -out [file join $::pt::work out_corner] dnl_inl
}}} -match glob -result {1 {} {error: *run.sp: the deck runs at ss_cold, but its folder is tt_sample_1}}

test plots-4.7 {without gnuplot on the PATH the plot is an error, and no PNG is claimed} -setup {
    set ::pt::saved_path $::env(PATH)
    set ::env(PATH) [file join $::pt::work empty_path]
    file mkdir $::env(PATH)
    unset -nocomplain ::auto_execs(gnuplot)
} -body {
    plots::gnuplot [file join $::pt::work x.gp] "" [file join $::pt::work x.png]
} -cleanup {
    set ::env(PATH) $::pt::saved_path
    unset -nocomplain ::auto_execs(gnuplot)
} -returnCodes error -result {gnuplot is not installed (Debian package gnuplot-nox; .ci/run lists it)}

test plots-4.8 {an unknown plot name is an error} -body {apply {{} {
    ::pt::run -work [file join $::pt::work out_x] -out [file join $::pt::work out_x] bode
}}} -result {1 {} {error: unknown plot 'bode' (dnl_inl, step, spectrum, pd or all)}}

# ---- the power-down cycle --------------------------------------------------------------------

# A copy of the pd case's run folder (tests/cases/plots/pd_run) as build/tests/plots/NAME; returns
# the copy and leaves its bench folder in ::pt::pdd.
proc ::pt::pd_copy {name} {
    variable cases; variable work
    set run [file join $work $name]
    file delete -force $run [file join $work out_$name]
    file mkdir $work
    file copy [file join $cases pd_run] $run
    set ::pt::pdd [file join $run spec pd tt]
    return $run
}

# Runs the pd plot on the run folder RUN into build/tests/plots/out_NAME.
proc ::pt::pd_plot {run args} {
    variable work
    set out [file join $work out_[file tail $run]]
    return [::pt::run -pd $run {*}$args -work $out -out $out pd]
}

# Rewrites the file PATH through the command prefix CMD, called with each line; returns nothing.
proc ::pt::edit {path cmd} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines { lappend out [{*}$cmd $l] }
    put $path [join $out \n]
}

test plots-5.1 {the pd case's marks where it was made: PD 0.6 to 6.6 us, the reference off 1.8 to 6.6 us, the wake 1 + 0.5 ln 254 us} -body {apply {{} {
    set w [post::read_wave [file join $::pt::cases pd_run spec pd tt wave.dat]]
    set c [plots::pd_curves $w]
    set near {{a b tol} {expr {abs($a - $b) <= $tol}}}
    list [apply $near [dict get $c tup] 0.6e-6 1e-12] [apply $near [dict get $c troff] 1.8e-6 1e-12] \
        [apply $near [dict get $c tron] 6.6e-6 1e-12] [apply $near [dict get $c tdn] 6.6e-6 1e-12] \
        [apply $near [expr {[dict get $c texit] - [dict get $c tdn]}] [expr {1e-6 + 0.5e-6 * log(254.0)}] 5e-9] \
        [apply $near [dict get $c level] 0.4 1e-12] [apply $near [dict get $c lsb] [expr {0.4 / 127}] 1e-12] \
        [llength [dict get $c t]] [llength [dict get $c vbp]]
}}} -result {1 1 1 1 1 1 1 253 253}

test plots-5.2 {pd: the case plots, its PNG and record name the run, the folder, extracted and the figures} -body {apply {{} {
    set out [file join $::pt::work out_pd_case]
    file delete -force $out
    lassign [::pt::run -pd [file join $::pt::cases pd_run] -pd-name "test pd" -work $out -out $out pd] code stdout err
    set r [::pt::record [file join $out cayda_pd.txt]]
    list $code $err $stdout [expr {[file size [file join $out cayda_pd.png]] > 0}] \
        [dict get $r png] [dict get $r run] [dict get $r source] [dict get $r mark] [dict get $r netlist] \
        [dict get $r figures]
}}} -match glob -result {0 {} {*cayda_pd.png: pd at tt, wake_us 3.76925, pd_ua 0.016, extracted} 1 cayda_pd.png {test pd} {pd bench, wave.dat and post.log of tests/cases/plots/pd_run/spec/pd/tt (tt, no mismatch)} extracted {whole IP, cayda_array extracted (C only), other blocks schematic} {wake_us 3.76925, level_v 0.4, pd_ua 0.016, pd_iref_on_ua 1.1 (PD high from 0.6 to 6.6 us, the reference off from 1.8 to 6.6 us)}}

test plots-5.3 {pd: without -pd the run's folder and name are taken} -body {apply {{} {
    set run [::pt::pd_copy pd_byrun]
    set out [file join $::pt::work out_pd_byrun]
    lassign [::pt::run -run $run -run-name "test run" -work $out -out $out pd] code stdout err
    list $code $err [dict get [::pt::record [file join $out cayda_pd.txt]] run]
}}} -result {0 {} {test run}}

test plots-5.4 {pd: each of the five figures printed other than the wave gives is an error naming it} -body {apply {{} {
    set res {}
    foreach k {pd_ua pd_drift_pct pd_iref_on_ua wake_us level_v} {
        set run [::pt::pd_copy pd_wrong_$k]
        ::pt::edit [file join $::pt::pdd post.log] [list apply {{k line} {
            if {[regexp "^$k = (\\S+)\$" $line -> v]} { return "$k = [expr {$v * 1.001 + 1e-6}]" }
            return $line
        }} $k]
        lassign [::pt::pd_plot $run] code stdout err
        lappend res [list $k $code [string match "error: *post.log: recomputed *, the run printed *: the plot would not show the bench's number" $err] [string match "*: $k against*" $err]]
    }
    return $res
}}} -result {{pd_ua 1 1 1} {pd_drift_pct 1 1 1} {pd_iref_on_ua 1 1 1} {wake_us 1 1 1} {level_v 1 1 1}}

test plots-5.5 {pd: a failed run (an error: line in its post.log) is an error} -body {apply {{} {
    set run [::pt::pd_copy pd_failed]
    file copy -force [file join $::pt::cases failed.log] [file join $::pt::pdd post.log]
    ::pt::pd_plot $run
}}} -match glob -result {1 {} {error: *pd_failed/spec/pd/tt/post.log: the run failed: error: ngspice failed on cells.sp*}}

test plots-5.6 {pd: a run without post.log is an error} -body {apply {{} {
    set run [::pt::pd_copy pd_nolog]
    file delete [file join $::pt::pdd post.log]
    ::pt::pd_plot $run
}}} -match glob -result {1 {} {error: cannot read the run's log '*pd_nolog/spec/pd/tt/post.log'}}

test plots-5.7 {pd: a post.log without level_v is an error} -body {apply {{} {
    set run [::pt::pd_copy pd_nolevel]
    ::pt::edit [file join $::pt::pdd post.log] {apply {{line} {expr {[string match level_v* $line] ? "" : $line}}}}
    ::pt::pd_plot $run
}}} -match glob -result {1 {} {error: *pd_nolevel/spec/pd/tt/post.log: no 'level_v = ...' line}}

test plots-5.8 {pd: a run without wave.dat is an error} -body {apply {{} {
    set run [::pt::pd_copy pd_nowave]
    file delete [file join $::pt::pdd wave.dat]
    ::pt::pd_plot $run
}}} -match glob -result {1 {} {error: cannot read the wave file '*pd_nowave/spec/pd/tt/wave.dat'}}

test plots-5.9 {pd: a wave without VBP is an error} -body {apply {{} {
    set run [::pt::pd_copy pd_novbp]
    ::pt::edit [file join $::pt::pdd wave.dat] {apply {{line} {
        set v [regexp -all -inline {\S+} $line]
        expr {[llength $v] ? " [join [lrange $v 0 end-1] {  }]" : $line}
    }}}
    ::pt::pd_plot $run
}}} -match glob -result {1 {} {error: *wave.dat: no column 'v(xdut.vbp)' (columns: time i(vip) v(outp) v(outn) v(pd) i(vsref))}}

test plots-5.10 {pd: a reference that never comes back on is an error, no mark guessed} -body {apply {{} {
    set run [::pt::pd_copy pd_refoff]
    ::pt::edit [file join $::pt::pdd wave.dat] {apply {{line} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != 7 || ![string is double -strict [lindex $v 0]] || [lindex $v 0] < 1.8e-6} { return $line }
        return " [join [lreplace $v 5 5 0.0000000000e+00] {  }]"
    }}}
    ::pt::pd_plot $run
}}} -match glob -result {1 {} {error: *pd_refoff/spec/pd/tt/wave.dat: the reference does not come back on after power-down}}

test plots-5.11 {pd: a folder without the pd bench is an error naming -pd} -body {apply {{} {
    ::pt::pd_plot [file join $::pt::work nowhere]
}}} -match glob -result {1 {} {error: no folder '*nowhere/spec/pd': '*nowhere' is not the output of a sign-off run with the pd bench (give -run, or -pd)}}

test plots-5.12 {all is every plot, pd among them} -body {
    plots::expand all
} -result {dnl_inl step spectrum pd}

test plots-5.13 {the committed pd case equals a fresh run of gen_pd_case.tcl} -setup {
    set fresh [file join $::pt::work fresh_pd]
    file delete -force $fresh
    file mkdir $fresh
    exec $::pt::tclsh [file join $::pt::cases gen_pd_case.tcl] $fresh
} -body {
    set diff {}
    set n 0
    foreach path [lsort [glob -directory [file join $fresh pd_run spec pd tt] -type f *]] {
        set rel [file join pd_run spec pd tt [file tail $path]]
        set f [open $path]; set a [read $f]; close $f
        set cpath [file join $::pt::cases $rel]
        if {![file exists $cpath]} { lappend diff "missing $rel"; continue }
        set f [open $cpath]; set b [read $f]; close $f
        if {$a ne $b} { lappend diff $rel }
        incr n
    }
    list $n $diff
} -result {4 {}}

test plots-5.14 {pd: the gnuplot script's labels, titles and band carry the case's times and figures} -body {apply {{} {
    set out [file join $::pt::work out_pd_marks]
    file delete -force $out
    lassign [::pt::run -pd [file join $::pt::cases pd_run] -work $out -out $out pd] code stdout err
    set f [open [file join $out pd.gp]]; set gp [read $f]; close $f
    set labels [lmap {all l} [regexp -all -inline -line {^set label \d \"([^\"]*)\"} $gp] {set l}]
    set titles [lmap {all l} [regexp -all -inline -line {^set title \"([^\"]*)\"} $gp] {set l}]
    set band [regexp -inline -line {, (\S+) with lines dt 3 lw 1.5 lc rgb '#000000' title '0.5 LSB band'$} $gp]
    list $code $labels $titles [lindex $band 1]
}}} -result {0 {{PD rises, 0.60 us} {reference off, 1.80 us} {PD falls, reference on, 6.60 us} {in band, 10.37 us} {wake_us 3.77}} {{I(VDD) 16 nA powered down (1.1 uA with the reference still on)} {the wake: |Vd - level before PD| (level 400.00 mV = 127 LSB)}} 0.5}

test plots-5.15 {pd: the marks' times in the script, and the data: Vd in mV and VBP, then |Vd - level| in LSB, 0.5 at wake_us} -body {apply {{} {
    set out [file join $::pt::work out_pd_data]
    file delete -force $out
    ::pt::run -pd [file join $::pt::cases pd_run] -work $out -out $out pd
    set f [open [file join $out pd.gp]]; set gp [read $f]; close $f
    set x [lmap {all a} [regexp -all -inline -line {^set arrow \d+ from first ([0-9.]+), graph 0 to} $gp] {set a}]
    set read {{path} {
        set f [open $path]; set rows {}
        foreach line [split [read $f] \n] {
            if {$line ne "" && [string index $line 0] ne "#"} { lappend rows $line }
        }
        close $f; return $rows
    }}
    set cyc [apply $read [file join $out pd_cycle.dat]]
    set wk [apply $read [file join $out pd_wake.dat]]
    # |Vd - level| at wake_us, between the rows that bracket it
    set wake 3.76925
    set at {}
    for {set i 1} {$i < [llength $wk]} {incr i} {
        lassign [lindex $wk [expr {$i - 1}]] t0 e0
        lassign [lindex $wk $i] t1 e1
        if {$t0 <= $wake && $t1 > $wake} { set at [expr {$e0 + ($e1 - $e0) * ($wake - $t0) / ($t1 - $t0)}]; break }
    }
    list $x [lindex $cyc 0] [lindex $cyc 12] [llength $cyc] [lindex $wk 0] [llength $wk] \
        [expr {abs($at - 0.5) < 1e-3}]
}}} -result {{0.6000 1.8000 6.6000 10.3693 3.7693} {0 400 0.588} {0.6 400 0.588} 253 {0 127} 121 1}

test plots-5.16 {pd: a reference back 1 us after PD falls gets its own mark} -body {apply {{} {
    set run [::pt::pd_copy pd_late_ref]
    ::pt::edit [file join $::pt::pdd wave.dat] {apply {{line} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != 7 || ![string is double -strict [lindex $v 0]]} { return $line }
        set t [lindex $v 0]
        if {$t >= 6.6e-6 - 1e-12 && $t < 7.6e-6 - 1e-12} { set i 0.0 } elseif {abs($t - 7.6e-6) < 1e-12} { set i -0.5e-6 } else { return $line }
        return " [join [lreplace $v 5 5 [format %.10e $i]] {  }]"
    }}}
    lassign [::pt::pd_plot $run] code stdout err
    set f [open [file join $::pt::work out_pd_late_ref pd.gp]]; set gp [read $f]; close $f
    list $code $err [lmap {all l side} [regexp -all -inline -line {^set label \d \"([^\"]*)\" at [^ ]+ [^ ]+ [^ ]+ [^ ]+ (left|right)} $gp] {list $l $side}] \
        [lmap {all a} [regexp -all -inline -line {^set arrow \d+ from first ([0-9.]+), graph 0 to} $gp] {set a}] \
        [dict get [::pt::record [file join $::pt::work out_pd_late_ref cayda_pd.txt]] figures]
}}} -result {0 {} {{{PD rises, 0.60 us} left} {{reference off, 1.80 us} left} {{reference on, 7.60 us} left} {{PD falls, 6.60 us} right} {{in band, 10.37 us} left} {{wake_us 3.77} left}} {0.6000 1.8000 7.6000 6.6000 10.3693 3.7693} {wake_us 3.76925, level_v 0.4, pd_ua 0.016, pd_iref_on_ua 1.1 (PD high from 0.6 to 6.6 us, the reference off from 1.8 to 7.6 us)}}

test plots-5.17 {pd_curves: a mark whose figure differs from pd::figures' is an error naming the figure} -body {apply {{} {
    set w [post::read_wave [file join $::pt::cases pd_run spec pd tt wave.dat]]
    set res {}
    foreach k {level_v wake_us pd_iref_on_ua} {
        # kept in pd, where its own calls resolve
        rename ::pd::measure ::pd::measure_saved
        set ::pt::bump $k
        proc ::pd::measure {m} {
            set f [::pd::measure_saved $m]
            dict set f $::pt::bump [expr {[dict get $f $::pt::bump] * 1.01}]
            return $f
        }
        set code [catch {plots::pd_curves $w} msg]
        rename ::pd::measure {}
        rename ::pd::measure_saved ::pd::measure
        lappend res [list $k $code [string match "$k against pd::figures: recomputed *, the run printed *" $msg]]
    }
    return $res
}}} -result {{level_v 1 1} {wake_us 1 1} {pd_iref_on_ua 1 1}}

test plots-9.1 {a run is named from its clone's build folder, never by a machine's path} -body {
    list [plots::rel /tmp/ci7/build/signoff/cayda/spec/step/tt] [catch {plots::rel /tmp/x/wave.dat}]
} -result {build/signoff/cayda/spec/step/tt 1}

cleanupTests
