# plots.tcl -- the datasheet's plots, from named runs' own outputs.
#   tclsh tcl/plots.tcl ?-run DIR? ?-run-name TEXT? ?-ramp DIR? ?-step DIR? ?-model DIR? ?-pd DIR?
#                       ?-ramp-name TEXT? ?-step-name TEXT? ?-model-name TEXT? ?-pd-name TEXT?
#                       ?-work DIR? ?-out DIR? PLOT ...
#   PLOT      dnl_inl, step, spectrum, pd, or all
#   -run      a `signoff run` output folder (default build/signoff/cayda)
#   -ramp, -step, -model, -pd   one bench's `signoff sim` output folder, where it is not -run's
#   -run-name the run's name printed on each plot; -ramp-name, -step-name, -model-name, -pd-name
#             for one bench
#   -work     data, gnuplot scripts and each plot's record (default build/plots)
#   -out      the PNGs (default doc)
# Plots:
#   dnl_inl   doc/cayda_dnl_inl.png: DNL and INL against code from the ramp at tt, DNL from the run
#             with the largest dnl_lsb and INL from the one with the largest inl_lsb
#   step      doc/cayda_step.png: V(OUTP) - V(OUTN) of the step at tt without mismatch, and each
#             full-scale edge's distance from its final value against the 0.5 LSB band
#   spectrum  doc/cayda_spectrum.png: the model's I(OUTP) - I(OUTN) over the tone, from the model
#             run with the lowest sfdr_dbc, in dBc
#   pd        doc/cayda_pd.png: the pd bench's power-down cycle at tt, V(OUTP) - V(OUTN) and VBP
#             with PD's edges and the reference's off and on, and the wake's distance from the
#             level before power-down against the 0.5 LSB band
# Every figure a plot shows is recomputed with post.tcl's and post_pd.tcl's definitions and must
# equal what the run printed. Each plot's record, WORK/cayda_NAME.txt, is what tcl/datasheet.tcl
# prints under it. A missing run, file or figure, a failed run or a missing gnuplot is an error:
# exit 1, no plot.

package require math::fourier

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable size {760 540}
    variable tone_bin 205          ;# the sfdr tone: 205 cycles in 4096 samples
    variable tone_n 4096
    variable fs 2e6                ;# the sample rate, 2 MS/s
    variable floor_dbc -200.0      ;# a bin of exactly zero magnitude is drawn here
}
source [file join $plots::root tcl post.tcl]
source [file join $plots::root tcl post_pd.tcl]

# ---- reading the runs ------------------------------------------------------------------------

# The figures "name = number" of a run's log (post.log, command.log) as a dict; "note:" and other
# lines are passed over. A missing log or an "error:" line (the run failed) is an error.
proc plots::read_figures {path} {
    if {![file readable $path]} { error "cannot read the run's log '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set res [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error:} $line]} { error "$path: the run failed: $line" }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> k v]} {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "$path: figure $k is not a number ($v)"
            }
            dict set res $k $v
        }
    }
    return $res
}

# Figure NAME from the log at PATH; an error if the log does not print it.
proc plots::figure {path name} {
    set f [read_figures $path]
    if {![dict exists $f $name]} { error "$path: no '$name = ...' line" }
    return [dict get $f $name]
}

# Errors unless the recomputed value x equals the printed value p to the printed digits (%.6g).
proc plots::agree {what x p} {
    set tol [expr {1e-5 * abs($p) + 1e-9}]
    if {abs($x - $p) > $tol} {
        error "$what: recomputed [format %.6g $x], the run printed [format %.6g $p]: the plot would not show the bench's number"
    }
}

# The folder of BENCH's runs in the sign-off output folder DIR: DIR/spec/BENCH. An error if it is
# not there (the wrong folder, or a run that did not reach the bench).
proc plots::bench_dir {dir bench} {
    set d [file join $dir spec $bench]
    if {![file isdirectory $d]} {
        error "no folder '$d': '$dir' is not the output of a sign-off run with the $bench bench (give -run, or -$bench)"
    }
    return $d
}

# The run folders under DIR whose name matches one of PATTERNS, sorted; an error if there is none.
proc plots::run_dirs {dir patterns} {
    set out {}
    foreach p $patterns {
        lappend out {*}[glob -nocomplain -directory $dir -types d $p]
    }
    set out [lsort -unique $out]
    if {[llength $out] == 0} { error "no run folder [join [lmap p $patterns {file join $dir $p}] { or }]" }
    return $out
}

# Of the run folders DIRS, the one whose log LOG prints the largest (most = 1) or least (most = 0)
# figure NAME: {dir value}. Every folder must print it: a failed or cut run is an error, never
# passed over, since the worst could be the one missing.
proc plots::pick {dirs log name most} {
    set best {}
    set bv {}
    foreach d $dirs {
        set v [figure [file join $d $log] $name]
        if {$bv eq "" || ($most ? $v > $bv : $v < $bv)} { set best $d; set bv $v }
    }
    return [list $best $bv]
}

# The netlist that the run folder DIR simulated, from its cells.spice: {mark text}, mark being
# extracted or schematic.
proc plots::netlist {dir} {
    set cells [file join $dir cells.spice]
    if {![file readable $cells]} { error "cannot read the run's cells '$cells'" }
    set f [open $cells r]; set text [read $f]; close $f
    if {[regexp -line {^\*\s*cayda_array, extracted by Magic} $text]} {
        return [list extracted "whole IP, cayda_array extracted (C only), other blocks schematic"]
    } elseif {[regexp -line -nocase {^\.subckt\s+cayda_array\s} $text]} {
        return [list schematic "whole IP, schematic"]
    }
    error "$cells: no cayda_array in the run's cells"
}

# What the run folder DIR simulated: {corner mark netlist}. The corner comes from the deck's
# "* run at CORNER, ..." line (run.sp) and must agree with the folder's name; the netlist is
# plots::netlist's.
proc plots::run_info {dir} {
    set deck [file join $dir run.sp]
    if {![file readable $deck]} { error "cannot read the run's deck '$deck'" }
    set f [open $deck r]; set text [read $f]; close $f
    if {![regexp -line {^\* run at ([A-Za-z0-9_]+),} $text -> corner]} {
        error "$deck: no '* run at CORNER, ...' line"
    }
    if {[lindex [split_where $dir] 0] ne $corner} {
        error "$deck: the deck runs at $corner, but its folder is [file tail $dir]"
    }
    return [list $corner {*}[netlist $dir]]
}

# {corner sample} of a run folder of the sign-off command (CORNER or CORNER_sample_N); sample is
# empty for a run without mismatch.
proc plots::split_where {dir} {
    set n [file tail $dir]
    if {[regexp {^(.+)_sample_(\d+)$} $n -> c s]} { return [list $c $s] }
    return [list $n {}]
}

# "tt sample 5" or "tt, no mismatch" for a run folder of the sign-off command.
proc plots::where {dir} {
    lassign [split_where $dir] c s
    if {$s ne ""} { return "$c sample $s" }
    return "$c, no mismatch"
}

# ---- the curves ------------------------------------------------------------------------------

# DNL (codes 1..255) and INL (codes 0..255) of a ramp wave in its frame, in LSB: post::ramp's
# definitions on post::samples' judged currents. Returns a dict dnl, inl (lists of {code value})
# and dnl_max, inl_max, checked against post::ramp on the same data.
proc plots::dnl_inl {frame wave} {
    set ref [post::ramp $frame $wave]
    set d [dict get [post::samples $frame $wave] idiff]
    set d0 [lindex $d 0]
    set lsb [expr {([lindex $d 255] - $d0) / 255.0}]
    set dnl {}
    set inl [list [list 0 0.0]]
    set dm 0.0
    set im 0.0
    for {set k 1} {$k < 256} {incr k} {
        set s [expr {([lindex $d $k] - [lindex $d [expr {$k - 1}]]) / $lsb - 1.0}]
        set l [expr {([lindex $d $k] - $d0) / $lsb - $k}]
        lappend dnl [list $k $s]
        lappend inl [list $k $l]
        if {abs($s) > $dm} { set dm [expr {abs($s)}] }
        if {abs($l) > $im} { set im [expr {abs($l)}] }
    }
    agree "largest |DNL| against post::ramp" $dm [dict get $ref dnl_lsb]
    agree "largest |INL| against post::ramp" $im [dict get $ref inl_lsb]
    return [dict create dnl $dnl inl $inl dnl_max $dm inl_max $im]
}

# The step's curves: Vd = V(OUTP) - V(OUTN) over the rows, and for each full-scale edge of the
# frame (post::step's definitions) {dir te settle_s lsb_v rows}, rows being {t_after |Vd - final|
# in LSB} from the edge to the next judged sample. settle_s is post::settle_time's on the same
# data, checked against post::step's settle_up_ns and settle_down_ns.
proc plots::step_curves {frame wave} {
    set ref [post::step $frame $wave]
    set t [post::times $wave]
    set vp [post::column $wave {v(outp) outp}]
    set vn [post::column $wave {v(outn) outn}]
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set codes [dict get $frame codes]
    set n [llength $codes]
    set edges {}
    for {set j 1} {$j < $n} {incr j} {
        set a [lindex $codes [expr {$j - 1}]]
        set b [lindex $codes $j]
        if {!(($a == 0 && $b == 255) || ($a == 255 && $b == 0))} continue
        set te [post::t_fall $frame [expr {$j + 1}]]
        set tpre [post::t_sample $frame [expr {$j - 1}]]
        set jl $j
        while {$jl + 1 < $n && [lindex $codes [expr {$jl + 1}]] == $b} { incr jl }
        set tend [post::t_sample $frame $jl]
        set final [post::at $t $vd $tend]
        set swing [expr {$final - [post::at $t $vd $tpre]}]
        set lsbv [expr {abs($swing) / 255.0}]
        set band [expr {$post::settle_lsb * $lsbv}]
        set st [post::settle_time $t $vd $te $tend $final $band]
        set rows {}
        set i0 [expr {[post::bracket $t $te] + 1}]
        for {set i $i0} {$i < [llength $t] && [lindex $t $i] <= $tend} {incr i} {
            lappend rows [list [expr {[lindex $t $i] - $te}] [expr {abs([lindex $vd $i] - $final) / $lsbv}]]
        }
        set dir [expr {$b == 255 ? "up" : "down"}]
        lappend edges [list $dir $te $st $lsbv $rows]
    }
    foreach dir {up down} {
        set worst {}
        foreach e $edges {
            lassign $e d te st
            if {$d eq $dir && ($worst eq "" || $st > $worst)} { set worst $st }
        }
        if {$worst eq ""} continue
        agree "settle_${dir}_ns against post::step" [expr {$worst * 1e9}] [dict get $ref settle_${dir}_ns]
    }
    return [dict create t $t vd $vd edges $edges settle_ns [dict get $ref settle_ns]]
}

# The model's tone from model_tone.csv ("code,I(OUTP) - I(OUTN) in A", one row a sample): the
# list of currents. An empty, short or garbled file is an error.
proc plots::read_tone {path} {
    variable tone_n
    if {![file readable $path]} { error "cannot read the model's tone '$path'" }
    set f [open $path r]; set text [read $f]; close $f
    set x {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set v [split $line ,]
        if {[llength $v] != 2} { error "$path line $n: not 'code,current': $line" }
        lassign $v c i
        if {![string is digit -strict $c] || $c > 255} { error "$path line $n: '$c' is not a code 0..255" }
        if {![string is double -strict $i] || [string match -nocase *nan* $i] || [string match -nocase *inf* $i]} {
            error "$path line $n: '$i' is not a current"
        }
        lappend x [expr {double($i)}]
    }
    if {[llength $x] != $tone_n} { error "$path: [llength $x] samples, expected $tone_n" }
    return $x
}

# Spectrum of the samples x with the tone in bin k: a dict bins (a list of {bin dBc} for bins 1
# to n/2, DC left out, the mean removed first), sfdr_dbc and spur_bin (the largest other bin),
# as tcl/model_bench.tcl computes its figure. The tone must be the largest bin.
proc plots::spectrum {x k} {
    variable floor_dbc
    set n [llength $x]
    if {$n < 4 || ($n & ($n - 1)) != 0} { error "spectrum: $n samples, not a power of 2" }
    set mean [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set data [lmap v $x {list [expr {$v - $mean}] 0.0}]
    set spec [math::fourier::dft $data]
    set mags {}
    for {set b 1} {$b <= $n / 2} {incr b} {
        lassign [lindex $spec $b] re im
        lappend mags [expr {hypot($re, $im)}]
    }
    set fund [lindex $mags [expr {$k - 1}]]
    if {$fund <= 0} { error "spectrum: nothing in the tone's bin $k" }
    set spur 0.0
    set sbin 0
    set bins {}
    set b 0
    foreach m $mags {
        incr b
        if {$b != $k && $m > $spur} { set spur $m; set sbin $b }
        lappend bins [list $b [expr {$m > 0 ? 20.0 * log10($m / $fund) : $floor_dbc}]]
    }
    if {$spur <= 0} { error "spectrum: no spur at all" }
    if {$spur >= $fund} { error "spectrum: bin $sbin is as large as the tone's bin $k" }
    return [dict create bins $bins sfdr_dbc [expr {20.0 * log10($fund / $spur)}] spur_bin $sbin]
}

# The pd bench's curves and marks: post_pd.tcl's marks (PD's 50 % crossings tup and tdn, the
# reference's off troff, level, lsb and texit, the wake's last exit from the 0.5 LSB band) and its
# figures from them; vbp; and tron, where the reference's supply current crosses half its value
# before power-down on its way back up. level_v, wake_us and pd_iref_on_ua recomputed from the
# marks must equal the figures', so each mark stands where the figures were taken.
proc plots::pd_curves {wave} {
    set m [pd::marks $wave]
    set fig [pd::measure $m]
    dict with m {}
    set vbp [post::column $wave {v(xdut.vbp)}]
    set iref [lmap v [post::column $wave {i(vsref)}] {expr {abs($v)}}]
    set ion [pd::mean $t $iref [expr {$tup - 0.5 * $pd::win}] $tup]
    set tron [pd::crossing $t $iref [expr {0.5 * $ion}] rise $troff]
    if {$tron eq ""} { error "$path: the reference does not come back on after power-down" }
    agree "level_v against pd::figures" $level [dict get $fig level_v]
    agree "wake_us against pd::figures" [expr {($texit - $tdn) * 1e6}] [dict get $fig wake_us]
    agree "pd_iref_on_ua against pd::figures" [expr {[pd::mean $t $idd [expr {$troff - $pd::win}] $troff] * 1e6}] \
        [dict get $fig pd_iref_on_ua]
    return [dict create t $t vd $vd vbp $vbp tup $tup tdn $tdn troff $troff tron $tron \
        level $level lsb $lsb texit $texit figures $fig]
}

# ---- writing ---------------------------------------------------------------------------------

# Writes a data file for gnuplot: a first line saying what made it, then ROWS (lists) one a line.
proc plots::write_data {path what rows} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "# generated by tcl/plots.tcl; do not edit. $what"
    foreach r $rows { puts $f [join [lmap v $r {expr {[string is double -strict $v] && ![string is wide -strict $v] ? [format %.9g $v] : $v}}] " "] }
    close $f
}

# PATH relative to the project's root where it lies inside it (records name no machine's folders).
# A path as the project names it: relative to its root, or to the root of the clone that made
# a run (from its build/ on); never a machine's path.
proc plots::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    set k [string last /build/ $p]
    if {$k >= 0} { return [string range $p [expr {$k + 1}] end] }
    error "'$path' is neither in the project nor in a clone's build folder"
}

# Writes the plot's record WORK/NAME.txt (NAME the PNG's name without .png), one "key {value}"
# line a key, for tcl/datasheet.tcl: png, title, run, source, mark, netlist, figures.
proc plots::write_record {work png rec} {
    set path [file join $work [file rootname [file tail $png]].txt]
    set f [open $path w]
    puts $f "# generated by tcl/plots.tcl; do not edit. The record of [file tail $png], read by tcl/datasheet.tcl."
    puts $f [list png [file tail $png]]
    foreach k {title run source mark netlist figures} {
        puts $f [list $k [dict get $rec $k]]
    }
    close $f
    return $path
}

# Text for a gnuplot string in double quotes.
proc plots::q {s} {
    return "\"[string map {\\ \\\\ \" \\\" \n { }} $s]\""
}

# Runs gnuplot on the script text, which writes png; errors if gnuplot is missing, fails or
# writes no picture.
proc plots::gnuplot {script text png} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox; .ci/run lists it)"
    }
    set f [open $script w]
    puts $f "# generated by tcl/plots.tcl; do not edit."
    puts $f $text
    close $f
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} msg]} {
        error "gnuplot failed on $script: [lindex [split $msg \n] 0]"
    }
    if {![file isfile $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
}

# The common head of a plot's gnuplot script: terminal, output, and the three footer lines that
# name its run, what was simulated, and its generator.
proc plots::head {png run what} {
    variable size
    lassign $size w h
    return [join [list \
        "set terminal pngcairo size $w,$h font 'sans,9' noenhanced" \
        "set output [q $png]" \
        "set label 97 [q "Run: $run"] at screen 0.01, screen 0.075 font 'sans,8' tc rgb '#333333'" \
        "set label 98 [q $what] at screen 0.01, screen 0.045 font 'sans,8' tc rgb '#333333'" \
        "set label 99 'generated by tcl/plots.tcl (make plots) from the run named above; do not edit' at screen 0.01, screen 0.015 font 'sans,7' tc rgb '#666666'" \
        "set grid lc rgb '#dddddd'"] \n]
}

# ---- the plots -------------------------------------------------------------------------------

proc plots::plot_dnl_inl {opts} {
    variable root
    set bdir [bench_dir [dict get $opts ramp] ramp]
    set frame [post::read_frame [file join $root benches ramp.frame]]
    set dirs [run_dirs $bdir {tt tt_sample_*}]
    set out {}
    foreach {fig key} {dnl_lsb dnl inl_lsb inl} {
        lassign [pick $dirs post.log $fig 1] d v
        lassign [run_info $d] corner mark net
        set c [dnl_inl $frame [post::read_wave [file join $d wave.dat]]]
        agree "$d: $fig against its post.log" [dict get $c ${key}_max] $v
        set data [file join [dict get $opts work] ${key}.dat]
        write_data $data "$key (LSB) against code, [where $d], from $d/wave.dat" [dict get $c $key]
        dict set out $key [list $data [where $d] $v $mark $net $d]
    }
    lassign [dict get $out dnl] ddat dwhere dv dmark dnet dd
    lassign [dict get $out inl] idat iwhere iv imark inet id
    if {$dnet ne $inet} { error "the DNL and INL runs differ in netlist ($dnet; $inet)" }
    set n [llength $dirs]
    set png [file join [dict get $opts out] cayda_dnl_inl.png]
    set name [dict get $opts ramp-name]
    set text [join [list [head $png $name "$dmark: $dnet"] \
        "set multiplot layout 2,1 title [q "CAYDA ramp at tt, $dmark: DNL and INL against code ([expr {$n > 1 ? "the worst of $n runs" : "one run"}] at tt)"] margins 0.1,0.97,0.2,0.9 spacing 0.1,0.12" \
        "set xrange \[0:255\]" "set xtics 32" \
        "set ylabel 'DNL (LSB)'" "set yrange \[-0.6:0.6\]" "set ytics 0.25" \
        "set arrow 1 from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 3 lc rgb '#000000'" \
        "set arrow 2 from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 3 lc rgb '#000000'" \
        "set key off" \
        "set title [q "DNL, $dwhere: largest |DNL| [format %.3f $dv] LSB (limit 0.5, dotted)"] offset 0,-0.6" \
        "plot [q $ddat] using 1:2 with impulses lw 1.5 lc rgb '#1f4e9a'" \
        "set xlabel 'code'" "set ylabel 'INL (LSB)'" "set yrange \[-1.2:1.2\]" "set ytics 0.5" \
        "set arrow 1 from graph 0, first 1 to graph 1, first 1 nohead dt 3 lc rgb '#000000'" \
        "set arrow 2 from graph 0, first -1 to graph 1, first -1 nohead dt 3 lc rgb '#000000'" \
        "set title [q "INL, $iwhere: largest |INL| [format %.3f $iv] LSB (limit 1.0, dotted)"] offset 0,-0.6" \
        "plot [q $idat] using 1:2 with lines lw 1.5 lc rgb '#a01f1f'" \
        "unset multiplot"] \n]
    gnuplot [file join [dict get $opts work] dnl_inl.gp] $text $png
    set rec [dict create \
        title "DNL and INL against code, ramp at tt ($dnet)" \
        run $name \
        source "ramp bench, [expr {$dd eq $id ? "wave.dat of [rel $dd]" : "wave.dat of [rel $dd] (DNL) and [rel $id] (INL)"}]: the largest dnl_lsb and inl_lsb of $n run[expr {$n > 1 ? "s" : ""}] at tt" \
        mark $dmark netlist $dnet \
        figures "largest |DNL| [format %.6g $dv] LSB ($dwhere), largest |INL| [format %.6g $iv] LSB ($iwhere)"]
    write_record [dict get $opts work] $png $rec
    return "$png: DNL from $dwhere ([format %.6g $dv] LSB), INL from $iwhere ([format %.6g $iv] LSB), $dmark"
}

proc plots::plot_step {opts} {
    variable root
    set d [file join [bench_dir [dict get $opts step] step] tt]
    lassign [run_info $d] corner mark net
    set frame [post::read_frame [file join $root benches step.frame]]
    set c [step_curves $frame [post::read_wave [file join $d wave.dat]]]
    agree "$d: settle_ns against its post.log" [dict get $c settle_ns] [figure [file join $d post.log] settle_ns]
    set work [dict get $opts work]
    set edges [dict get $c edges]
    if {[llength $edges] == 0} { error "$d: no full-scale edge in the step's frame" }
    set t0 [expr {[lindex $edges 0 1] - 0.5e-6}]
    set t1 [expr {[lindex $edges end 1] + 2.0e-6}]
    set rows {}
    foreach t [dict get $c t] v [dict get $c vd] {
        if {$t >= $t0 && $t <= $t1} { lappend rows [list [expr {$t * 1e6}] [expr {$v * 1e3}]] }
    }
    write_data [file join $work step_vd.dat] "time (us), V(OUTP) - V(OUTN) (mV), from $d/wave.dat" $rows
    set plots {}
    set labels {}
    set colors {up '#1f4e9a' down '#a01f1f'}
    set settled {}
    set i 0
    foreach e $edges {
        lassign $e dir te st lsbv rows
        incr i
        set data [file join $work step_edge$i.dat]
        write_data $data "time after the $dir edge at [format %.6g [expr {$te * 1e6}]] us (ns), |Vd - final| (LSB of [format %.6g [expr {$lsbv * 1e3}]] mV), from $d/wave.dat" \
            [lmap r $rows {list [expr {[lindex $r 0] * 1e9}] [expr {max([lindex $r 1], 1e-4)}]}]
        lappend plots "[q $data] using 1:2 with lines lw 1.5 lc rgb [dict get $colors $dir] title [q "$dir edge at [format %.6g [expr {$te * 1e6}]] us: settled [format %.1f [expr {$st * 1e9}]] ns"]"
        lappend labels "set arrow $i from [format %.3f [expr {$st * 1e9}]], graph 0 to [format %.3f [expr {$st * 1e9}]], graph 1 nohead dt 2 lc rgb [dict get $colors $dir]"
        lappend settled "$dir [format %.1f [expr {$st * 1e9}]] ns"
    }
    set png [file join [dict get $opts out] cayda_step.png]
    set name [dict get $opts step-name]
    set text [join [list [head $png $name "$mark: $net"] \
        "set multiplot layout 2,1 title [q "CAYDA full-scale step 0 -> 255 -> 0 into the load at tt, $mark"] margins 0.1,0.97,0.2,0.9 spacing 0.1,0.13" \
        "set xlabel 'time (us)'" "set ylabel 'V(OUTP) - V(OUTN) (mV)'" \
        "set xrange \[[format %.3f [expr {$t0 * 1e6}]]:[format %.3f [expr {$t1 * 1e6}]]\]" \
        "set key off" \
        "plot [q [file join $work step_vd.dat]] using 1:2 with lines lw 1.5 lc rgb '#333333'" \
        "set xlabel 'time after the clock edge that updates the switches (ns)'" \
        "set ylabel '|Vd - final| (LSB)'" "set logscale y" "set format y '%g'" \
        "set xrange \[0:300\]" "set yrange \[0.01:1000\]" "set key top right opaque box lc rgb '#bbbbbb'" \
        {*}$labels \
        "plot [join $plots {, }], 0.5 with lines dt 3 lw 1.5 lc rgb '#000000' title '0.5 LSB band (limit 250 ns)'" \
        "unset multiplot"] \n]
    gnuplot [file join $work step.gp] $text $png
    set rec [dict create \
        title "Full-scale step on the load at tt ($net)" \
        run $name \
        source "step bench, wave.dat of [rel $d] (tt, no mismatch)" \
        mark $mark netlist $net \
        figures "settle_ns [format %.6g [dict get $c settle_ns]] ([join $settled {, }])"]
    write_record $work $png $rec
    return "$png: step at tt, settle_ns [format %.6g [dict get $c settle_ns]], $mark"
}

proc plots::plot_spectrum {opts} {
    variable tone_bin
    variable tone_n
    variable fs
    set dirs [run_dirs [bench_dir [dict get $opts model] model] *]
    lassign [pick $dirs command.log sfdr_dbc 0] d v
    set bin [figure [file join $d command.log] sfdr_spur_bin]
    set s [spectrum [read_tone [file join $d model_tone.csv]] $tone_bin]
    agree "$d: sfdr_dbc against its command.log" [dict get $s sfdr_dbc] $v
    if {[dict get $s spur_bin] != $bin} {
        error "$d: the largest spur is in bin [dict get $s spur_bin], the run printed bin $bin"
    }
    set work [dict get $opts work]
    set data [file join $work spectrum.dat]
    set df [expr {$fs / $tone_n}]
    write_data $data "frequency (kHz), dBc against the fundamental, model run [where $d], from $d/model_tone.csv" \
        [lmap r [dict get $s bins] {list [expr {[lindex $r 0] * $df / 1e3}] [lindex $r 1]}]
    set fspur [expr {[dict get $s spur_bin] * $df / 1e3}]
    set ftone [expr {$tone_bin * $df / 1e3}]
    set sfdr [dict get $s sfdr_dbc]
    set png [file join [dict get $opts out] cayda_spectrum.png]
    set name [dict get $opts model-name]
    set where [where $d]
    set n [llength $dirs]
    set text [join [list [head $png $name "model: model/cayda_dac.sv with the parameters of the run at $where"] \
        "set title [q "CAYDA model, -1 dBFS tone of 205 cycles in 4096 samples at 2 MS/s: $where (lowest SFDR of $n run[expr {$n > 1 ? "s" : ""}])"]" \
        "set lmargin 9" "set bmargin 7" \
        "set xlabel 'frequency (kHz)'" "set ylabel 'dBc'" \
        "set xrange \[0:1000\]" "set yrange \[-160:10\]" "set xtics 100" "set ytics 20" \
        "set label 1 [q "SFDR [format %.1f $sfdr] dBc (spur at [format %.1f $fspur] kHz, bin [dict get $s spur_bin])"] at first [format %.1f [expr {$fspur > 500 ? $fspur - 15 : $fspur + 15}]], first [format %.1f [expr {3 - $sfdr}]] [expr {$fspur > 500 ? "right" : "left"}]" \
        "set arrow 2 from first 0, first -50 to first 1000, first -50 nohead dt 3 lc rgb '#000000'" \
        "set label 3 'limit: SFDR >= 50 dBc' at first 990, first -46 right font 'sans,8'" \
        "set key off" \
        "\$spur << EOD" "[format %.3f $fspur] [format %.4f [expr {-$sfdr}]]" "EOD" \
        "plot [q $data] using 1:(-160):(0):((\$2 > -160 ? \$2 : -160) + 160) with vectors nohead lw 1 lc rgb '#1f4e9a', \$spur using 1:2 with points pt 6 ps 2 lw 1.5 lc rgb '#a01f1f'" ] \n]
    gnuplot [file join $work spectrum.gp] $text $png
    set rec [dict create \
        title "Spectrum of the model's I(OUTP) - I(OUTN), -1 dBFS tone, the worst of $n model runs ($where)" \
        run $name \
        source "model bench, model_tone.csv of [rel $d]: the lowest sfdr_dbc of $n run[expr {$n > 1 ? "s" : ""}] (corners and samples)" \
        mark model netlist "model/cayda_dac.sv with the parameters of the run's block simulations" \
        figures "sfdr_dbc [format %.6g $sfdr] (spur in bin [dict get $s spur_bin], [format %.1f $fspur] kHz; tone [format %.1f $ftone] kHz)"]
    write_record $work $png $rec
    return "$png: $where, sfdr_dbc [format %.6g $sfdr], fundamental [format %.1f $ftone] kHz"
}

proc plots::plot_pd {opts} {
    set d [file join [bench_dir [dict get $opts pd] pd] tt]
    lassign [run_info $d] corner mark net
    set c [pd_curves [post::read_wave [file join $d wave.dat]]]
    set log [file join $d post.log]
    set fig [dict get $c figures]
    foreach k {pd_ua pd_drift_pct pd_iref_on_ua wake_us level_v} {
        agree "$d: $k against its post.log" [dict get $fig $k] [figure $log $k]
    }
    dict with c {}
    set wake [dict get $fig wake_us]
    set pdua [dict get $fig pd_ua]
    set onua [dict get $fig pd_iref_on_ua]
    set work [dict get $opts work]
    set cycle [file join $work pd_cycle.dat]
    write_data $cycle "time (us), V(OUTP) - V(OUTN) (mV), VBP (V), from $d/wave.dat" \
        [lmap a $t b $vd v $vbp {list [expr {$a * 1e6}] [expr {$b * 1e3}] $v}]
    set rows {}
    foreach a $t b $vd {
        if {$a >= $tdn} { lappend rows [list [expr {($a - $tdn) * 1e6}] [expr {max(abs($b - $level) / $lsb, 1e-3)}]] }
    }
    set errdat [file join $work pd_wake.dat]
    write_data $errdat "time after PD falls at [format %.6g [expr {$tdn * 1e6}]] us (us), |Vd - level| (LSB of [format %.6g [expr {$lsb * 1e3}]] mV), from $d/wave.dat" $rows
    # marks: PD's edges, the reference's, the wake's end; each label in the panel's free middle,
    # beside its line or led to it by an arrow from the reference's line (VBP crosses PD's edge):
    # {time text y side label_time}
    set marks [list [list $tup "PD rises" 0.74 left $troff] [list $troff "reference off" 0.6 left $troff]]
    if {abs($tron - $tdn) < 0.05e-6} {
        lappend marks [list $tdn "PD falls, reference on" 0.46 right $tdn]
    } else {
        # the later of the two labelled on its right
        set late [expr {$tron > $tdn}]
        lappend marks [list $tron "reference on" 0.6 [expr {$late ? "left" : "right"}] $tron] \
            [list $tdn "PD falls" 0.46 [expr {$late ? "right" : "left"}] $tdn]
    }
    lappend marks [list $texit "in band" 0.55 left $texit]
    set arrows {}
    set i 0
    foreach m $marks {
        lassign $m tm text y side tl
        incr i
        set x [format %.4f [expr {$tm * 1e6}]]
        set xl [format %.4f [expr {$tl * 1e6}]]
        set lc [expr {$i == [llength $marks] ? "'#a01f1f'" : "'#555555'"}]
        set off [expr {$side eq "left" ? "1,0" : "-1,0"}]
        lappend arrows "set arrow $i from first $x, graph 0 to first $x, graph 1 nohead dt 2 lc rgb $lc" \
            "set label $i [q "$text, [format %.2f [expr {$tm * 1e6}]] us"] at first $xl, graph $y $side offset $off font 'sans,8' tc rgb $lc"
        if {$tl != $tm} {
            lappend arrows "set arrow [expr {$i + 10}] from first $xl, graph $y to first $x, graph $y head size screen 0.008,20 lw 1 lc rgb $lc"
        }
    }
    # the whole swing, PD's kick included
    set vmax [expr {max(1.15 * $level, 1.08 * [tcl::mathfunc::max {*}$vd]) * 1e3}]
    set vmin [expr {min(-0.05 * $vmax, 1.08e3 * [tcl::mathfunc::min {*}$vd])}]
    set png [file join [dict get $opts out] cayda_pd.png]
    set name [dict get $opts pd-name]
    set wx [format %.4f $wake]
    set text [join [list [head $png $name "$mark: $net"] \
        "set multiplot layout 2,1 title [q "CAYDA power-down cycle at code 255 into the load at tt, $mark"] margins 0.1,0.9,0.2,0.9 spacing 0.1,0.13" \
        "set title [q "I(VDD) [format %.4g [expr {$pdua * 1e3}]] nA powered down ([format %.4g $onua] uA with the reference still on)"] offset 0,-0.6" \
        "set xlabel 'time (us)'" "set ylabel 'V(OUTP) - V(OUTN) (mV)'" "set y2label 'VBP (V)'" \
        "set xrange \[0:[format %.3f [expr {[lindex $t end] * 1e6}]]\]" \
        "set yrange \[[format %.1f $vmin]:[format %.1f $vmax]\]" "set y2range \[0:2\]" \
        "set ytics nomirror" "set y2tics 0.5" \
        "set key at graph 0.44, graph 0.36 right top opaque box lc rgb '#bbbbbb'" \
        {*}$arrows \
        "plot [q $cycle] using 1:2 with lines lw 1.5 lc rgb '#1f4e9a' title 'V(OUTP) - V(OUTN)', [q $cycle] using 1:3 axes x1y2 with lines lw 1.5 lc rgb '#c07000' title 'VBP'" \
        "unset arrow" "unset label" "unset y2label" "unset y2tics" "set ytics mirror" \
        "set title [q "the wake: |Vd - level before PD| (level [format %.2f [expr {$level * 1e3}]] mV = 127 LSB)"] offset 0,-0.6" \
        "set xlabel 'time after PD falls (us)'" "set ylabel '|Vd - level| (LSB)'" \
        "set logscale y" "set format y '%g'" "set yrange \[0.01:1000\]" \
        "set xrange \[0:[format %.3f [expr {([lindex $t end] - $tdn) * 1e6}]]\]" \
        "set key default" "set key inside top right opaque box lc rgb '#bbbbbb'" \
        "set arrow 1 from first $wx, graph 0 to first $wx, graph 1 nohead dt 2 lc rgb '#a01f1f'" \
        "set label 1 [q "wake_us [format %.2f $wake]"] at first $wx, graph 0.88 left offset 0.6,0 font 'sans,8' tc rgb '#a01f1f'" \
        "plot [q $errdat] using 1:2 with lines lw 1.5 lc rgb '#1f4e9a' title '|Vd - level|', 0.5 with lines dt 3 lw 1.5 lc rgb '#000000' title '0.5 LSB band'" \
        "unset multiplot"] \n]
    gnuplot [file join $work pd.gp] $text $png
    set rec [dict create \
        title "Power-down cycle at code 255 on the load at tt ($net)" \
        run $name \
        source "pd bench, wave.dat and post.log of [rel $d] (tt, no mismatch)" \
        mark $mark netlist $net \
        figures "wake_us [format %.6g $wake], level_v [format %.6g $level], pd_ua [format %.6g $pdua], pd_iref_on_ua [format %.6g $onua] (PD high from [format %.4g [expr {$tup * 1e6}]] to [format %.4g [expr {$tdn * 1e6}]] us, the reference off from [format %.4g [expr {$troff * 1e6}]] to [format %.4g [expr {$tron * 1e6}]] us)"]
    write_record $work $png $rec
    return "$png: pd at tt, wake_us [format %.6g $wake], pd_ua [format %.6g $pdua], $mark"
}

# ---- the command -----------------------------------------------------------------------------

# The plots that PLOT names: itself, or every plot for all; an error for another name.
proc plots::expand {p} {
    set names {dnl_inl step spectrum pd}
    if {$p eq "all"} { return $names }
    if {$p ni $names} { error "unknown plot '$p' ([join $names {, }] or all)" }
    return [list $p]
}

proc plots::main {argv} {
    variable root
    set opts [dict create run [file join $root build signoff cayda] \
        work [file join $root build plots] out [file join $root doc] run-name {}]
    set benches {ramp step model pd}
    set keys [list run run-name {*}[concat {*}[lmap b $benches {list $b $b-name}]] work out]
    set which {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string index $a 0] eq "-"} {
            set k [string range $a 1 end]
            if {$k ni $keys} { error "unknown option '$a'" }
            incr i
            if {$i >= [llength $argv]} { error "$a needs a value" }
            dict set opts $k [lindex $argv $i]
        } else {
            lappend which {*}[expand $a]
        }
    }
    if {[llength $which] == 0} { error "usage: tclsh tcl/plots.tcl ?-run DIR? ?-run-name TEXT? ?-ramp|-step|-model|-pd DIR? ?-ramp-name|-step-name|-model-name|-pd-name TEXT? ?-work DIR? ?-out DIR? dnl_inl|step|spectrum|pd|all ..." }
    foreach b $benches {
        if {![dict exists $opts $b]} {
            dict set opts $b [dict get $opts run]
            if {![dict exists $opts $b-name]} { dict set opts $b-name [dict get $opts run-name] }
        }
        if {![dict exists $opts $b-name] || [dict get $opts $b-name] eq ""} {
            dict set opts $b-name [dict get $opts $b]
        }
    }
    file mkdir [dict get $opts work] [dict get $opts out]
    set lines {}
    foreach p [lsort -unique $which] {
        lappend lines [plot_$p $opts]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[catch {plots::main $argv} out]} {
        puts stderr "error: [lindex [split $out \n] 0]"
        exit 1
    }
    puts [join $out \n]
}
