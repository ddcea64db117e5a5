# sfdr_transistor.tcl -- the continuous-time spectrum at tt, the whole IP on transistors against the model.
#
#   tclsh tcl/sfdr_transistor.tcl transistor   bench sfdr_tr through signoff sim (the drawn array
#                                              extracted), no mismatch; its figures to tr.txt
#   tclsh tcl/sfdr_transistor.tcl model        the model bench at tt without mismatch for the model's
#                                              parameters, then the model (benches/model_cont_tb.sv)
#                                              over the same record; its figures to model.txt
#   tclsh tcl/sfdr_transistor.tcl record       sfdr_record.txt from tr.txt and model.txt
#   tclsh tcl/sfdr_transistor.tcl study        the TMAX comparison: the same deck over a 128-sample
#                                              record (7 cycles) at each TMAX of STUDY_TMAX
#   tclsh tcl/sfdr_transistor.tcl plots        doc/cayda_sfdr_transistor.png and doc/cayda_sfdr_model.png
#                                              (gnuplot) from both sides' spectrum.csv
# From the project's root; everything goes under build/sfdr_transistor/. Both sides are read by
# tcl/spectrum.tcl with benches/sfdr.frame. Any failed run or missing figure: "error: ...", exit 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl gen_stimulus.tcl]
source [file join $root tcl spectrum.tcl]

namespace eval sfdr {
    variable out   build/sfdr_transistor
    variable frame benches/sfdr.frame
    variable config signoff/cayda.toml
    # the figures a record needs from each side
    variable need_tr    {sfdr_dbc spur_bin spur_dbc spur_harmonic fund_mv wrap_mv sfdr_sampled_dbc sampled_spur_bin tran_iterations tran_accepted tran_rejected analysis_cpu_s}
    variable need_model {sfdr_dbc spur_bin spur_dbc spur_harmonic fund_mv wrap_mv sfdr_sampled_dbc sampled_spur_bin}
    variable verbose 1
}

proc sfdr::now {} { return [clock format [clock seconds] -format "%Y-%m-%d %H:%M"] }

proc sfdr::slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc sfdr::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Runs a command with its output into log; fails on a non-zero exit, naming the log.
proc sfdr::run {log args} {
    file mkdir [file dirname $log]
    if {$sfdr::verbose} { puts "[now]  $args" }
    if {[catch {exec {*}$args >& $log} msg]} {
        error "[lindex $args 0] [lindex $args 1] failed (see $log): [lindex [split $msg \n] 0]"
    }
}

# "name = number" lines of a text, as a dict; each of need must be there and finite.
proc sfdr::figures {text need what} {
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set res $k $v }
    }
    foreach k $need {
        if {![dict exists $res $k]} { error "$what: no '$k'" }
        set v [dict get $res $k]
        if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "$what: '$k = $v' is not a number" }
    }
    return $res
}

# A figures file: a provenance line, then "name = number" lines.
proc sfdr::write_figures {path head figs} {
    set lines [list "# $head"]
    dict for {k v} $figs { lappend lines [format "%s = %s" $k [expr {[string is wide -strict $v] ? $v : [format %.6g $v]}]] }
    spit $path "[join $lines \n]\n"
}

# One bench at tt without mismatch on one core through the sign-off command; returns its run folder.
proc sfdr::signoff_sim {config bench dir args} {
    run $dir.log signoff sim $config $bench --corner tt --samples 0 -j 1 --out $dir {*}$args
    # tt, or tt_NAME_VALUE with --at
    set runs [glob -nocomplain -types d -directory [file join $dir spec $bench] tt*]
    if {[llength $runs] != 1} { error "signoff sim left [llength $runs] run folders under $dir/spec/$bench, not one" }
    return [lindex $runs 0]
}

proc sfdr::transistor {} {
    variable out; variable config; variable need_tr
    set dir [file join $out tr]
    set cmd "signoff sim $config sfdr_tr --corner tt --samples 0 -j 1 --out $dir"
    set start [now]
    set run [signoff_sim $config sfdr_tr $dir]
    set figs [figures [slurp [file join $run post.log]] $need_tr "$run/post.log"]
    # the marks, from what the sign-off command simulated: "* NAME, extracted by Magic" or "* NAME"
    set ext {}
    set sch {}
    foreach {- name how} [regexp -all -line -inline {^\* (cayda_\w+)(, extracted by Magic)?$} [slurp [file join $run cells.spice]]] {
        if {$how ne ""} { lappend ext $name } else { lappend sch $name }
    }
    if {"cayda_array" ni $ext} { error "$run/cells.spice: the array was not simulated extracted" }
    write_figures [file join $out tr.txt] "transistors (extracted: [join $ext {, }]; schematic: [join $sch {, }]), tt, no mismatch: $cmd, $start, run folder $run" $figs
    puts [format "sfdr_dbc = %.2f (bin %d), tran_iterations = %d" [dict get $figs sfdr_dbc] [dict get $figs spur_bin] [dict get $figs tran_iterations]]
}

proc sfdr::model {} {
    variable out; variable config; variable frame; variable need_model
    global root
    set start [now]
    set pdir [file join $out model]
    set prun [signoff_sim $config model $pdir]
    set params [file join $prun model_params.txt]
    if {![file readable $params]} { error "the model bench left no $params" }
    set dir [file join $out model_cont]
    set fr [spectrum::read_frame $frame]
    model_wave [file normalize $params] [dict get $fr codes] $dir
    set figs [spectrum::analyse [file join $dir wave.dat] $fr $spectrum::bins [file join $dir spectrum.csv]]
    figures [join [lmap {k v} $figs {set x "$k = $v"}] \n] $need_model "the model's spectrum"
    write_figures [file join $out model.txt] "model (model/cayda_dac.sv, parameters of signoff sim $config model --corner tt --samples 0 -j 1 --out $pdir), $start, wave $dir/wave.dat" $figs
    puts [format "model sfdr_dbc = %.2f (bin %d)" [dict get $figs sfdr_dbc] [dict get $figs spur_bin]]
}

# The model (model/cayda_dac.sv) with its parameter file params ("" = nominal) over codes, through
# benches/model_cont_tb.sv, into a fresh dir: dir/wave.dat, "time vd" every nanosecond from the lead.
proc sfdr::model_wave {params codes dir} {
    global root
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir codes.txt] "[join $codes \n]\n"
    set vvp [file join $dir model_cont.vvp]
    run [file join $dir iverilog.log] iverilog -g2012 -o $vvp \
        -Pmodel_cont_tb.PARAMS="$params" \
        -Pmodel_cont_tb.CODES="[file normalize [file join $dir codes.txt]]" \
        -Pmodel_cont_tb.OUT="[file normalize [file join $dir wave.dat]]" \
        [file join $root rtl cayda_decoder.sv] [file join $root model cayda_dac.sv] \
        [file join $root benches model_cont_tb.sv]
    run [file join $dir vvp.log] vvp -n $vvp
    if {[regexp -line {^error:} [slurp [file join $dir vvp.log]]]} { error "the model's simulation failed (see $dir/vvp.log)" }
    return [file join $dir wave.dat]
}

# The folder of a side's wave.dat and spectrum.csv, from the first line of its figures file.
proc sfdr::side_folder {side} {
    variable out
    set path [file join $out $side.txt]
    if {![file readable $path]} { error "no $path: run the $side side first" }
    set head [lindex [split [slurp $path] \n] 0]
    set where [expr {$side eq "tr" ? "run folder" : "wave"}]
    if {![regexp "$where (\\S+?)(/wave.dat)?(,|\$)" $head -> d]} { error "$path: no $where in its first line" }
    return $d
}

proc sfdr::record {} {
    variable out; variable need_tr; variable need_model; variable frame
    foreach side {tr model} need [list $need_tr $need_model] {
        set path [file join $out $side.txt]
        if {![file readable $path]} { error "no $path: run the $side side first" }
        set text [slurp $path]
        set head($side) [string range [lindex [split $text \n] 0] 2 end]
        set f($side) [figures $text $need $path]
    }
    set l {}
    lappend l "# sfdr_record.txt -- written by tcl/sfdr_transistor.tcl record, [now]; not a sign-off"
    lappend l "# coherent -1 dBFS tone, 1024 samples, 51 cycles (99.6 kHz) at 2 MS/s, tt, continuous V(OUTP) - V(OUTN) to 1 MHz"
    foreach side {tr model} name {transistors model} {
        lappend l "$name: $head($side)"
        set g $f($side)
        lappend l [format "  sfdr_dbc %.2f  spur_bin %d (harmonic %d) at %.2f dBc  fund %.2f mV  wrap %.4f mV  settled-sample sfdr %.2f dBc (bin %d)" \
            [dict get $g sfdr_dbc] [dict get $g spur_bin] [dict get $g spur_harmonic] [dict get $g spur_dbc] \
            [dict get $g fund_mv] [dict get $g wrap_mv] [dict get $g sfdr_sampled_dbc] [dict get $g sampled_spur_bin]]
    }
    set g $f(tr)
    lappend l [format "transistor run: %d transient iterations, %d accepted and %d rejected time points, %.1f CPU minutes of analysis" \
        [dict get $g tran_iterations] [dict get $g tran_accepted] [dict get $g tran_rejected] [expr {[dict get $g analysis_cpu_s] / 60.0}]]
    lappend l [format "transistors less model: %.2f dB of SFDR" [expr {[dict get $f(tr) sfdr_dbc] - [dict get $f(model) sfdr_dbc]}]]
    # the transistors' spectrum less the model's, the model aligned in gain and delay at the fundamental
    set d [spectrum::analyse [file join [side_folder tr] wave.dat] [spectrum::read_frame $frame] $spectrum::bins "" \
        [file join [side_folder model] wave.dat]]
    lappend l [format "the transistors' spectrum less the model's: largest in bin %d (harmonic %d), %.2f dBc" \
        [dict get $d diff_bin] [spectrum::harmonic 51 1024 [dict get $d diff_bin]] [dict get $d diff_dbc]]
    spit [file join $out sfdr_record.txt] "[join $l \n]\n"
    puts [join $l \n]
}

# One side's spectrum as a PNG: dBc against frequency to 1 MHz, the largest spur marked.
proc sfdr::plot {csv figs head png title} {
    variable out
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }
    set rows [lrange [split [string trim [slurp $csv]] \n] 1 end]
    if {[llength $rows] != 512} { error "$csv: [llength $rows] bins, not 512" }
    set data [file join $out [file rootname [file tail $png]].dat]
    spit $data "# from $csv\n[join [lmap r $rows { lassign [split $r ,] b f d; format "%.4f %s" [expr {$f / 1e3}] $d }] \n]\n"
    set fs [expr {[dict get $figs spur_bin] * 2e6 / 1024 / 1e3}]
    set sf [dict get $figs sfdr_dbc]
    set gp [file join $out [file rootname [file tail $png]].gp]
    spit $gp [join [list \
        "set terminal pngcairo size 760,540 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set label 98 '[string map {' ""} $head]' at screen 0.01, screen 0.045 font 'sans,7' tc rgb '#333333'" \
        "set label 99 'generated by tcl/sfdr_transistor.tcl plots (make sfdr-plots); do not edit' at screen 0.01, screen 0.015 font 'sans,7' tc rgb '#666666'" \
        "set grid lc rgb '#dddddd'" "set lmargin 9" "set bmargin 7" "set key off" \
        "set xlabel 'frequency (kHz)'" "set ylabel 'dBc'" \
        "set xrange \[0:1000\]" "set yrange \[-140:10\]" "set xtics 100" "set ytics 20" \
        "set label 1 'SFDR [format %.1f $sf] dBc (bin [dict get $figs spur_bin], [format %.1f $fs] kHz)' at first [format %.1f [expr {$fs > 500 ? $fs - 15 : $fs + 15}]], first [format %.1f [expr {3 - $sf}]] [expr {$fs > 500 ? "right" : "left"}]" \
        "plot '$data' using 1:(-140):(0):((\$2 > -140 ? \$2 : -140) + 140) with vectors nohead lw 1 lc rgb '#1f4e9a', '-' using 1:2 with points pt 6 ps 2 lw 1.5 lc rgb '#a01f1f'" \
        "[format %.3f $fs] [format %.3f [expr {-$sf}]]" "e" ""] \n]
    if {[catch {exec gnuplot $gp 2>@1} msg]} { error "gnuplot failed on $gp: [lindex [split $msg \n] 0]" }
    if {![file isfile $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
}

proc sfdr::plots {} {
    variable out; variable need_tr; variable need_model
    foreach side {tr model} need [list $need_tr $need_model] \
        png {doc/cayda_sfdr_transistor.png doc/cayda_sfdr_model.png} \
        title {"CAYDA on transistors (array extracted), V(OUTP) - V(OUTN), -1 dBFS tone of 51 cycles in 1024 samples, tt" \
               "CAYDA model, V(OUTP) - V(OUTN), -1 dBFS tone of 51 cycles in 1024 samples, tt"} {
        set path [file join $out $side.txt]
        if {![file readable $path]} { error "no $path: run the $side side first" }
        set text [slurp $path]
        set csv [file join [side_folder $side] spectrum.csv]
        if {![file readable $csv]} { error "no $csv for the $side side" }
        set head [lindex [split $text \n] 0]
        regexp {(signoff sim [^,)]*)} $head -> cmd
        regexp {(\d{4}-\d\d-\d\d \d\d:\d\d)} $head -> date
        set mark [expr {$side eq "tr" ? "transistors, the array extracted" : "model, parameters from"}]
        plot $csv [figures $text $need $path] "$mark: $cmd, $date" $png $title
        puts "wrote $png"
    }
}

# The TMAX comparison: benches/sfdr_tr.sp over a 128-sample record in a scratch configuration that
# includes signoff/cayda.toml and adds that deck as its one bench; TMAX set by --at tmax=.
proc sfdr::study {} {
    variable out; variable config
    global root
    set dir [file join $out study]
    file mkdir $dir
    set rec [stim::sfdr_record 128 7 16]
    spit [file join $dir stim_sfdr_short.inc] [stim::include_text sfdr_short [dict get $rec codes]]
    spit [file join $dir sfdr_short.frame] [stim::sfdr_frame_text $rec]
    set deck [slurp [file join $root benches sfdr_tr.sp]]
    set deck [string map {"../spice/" "spice/" "rsub_est.spice" "benches/rsub_est.spice" "latch_ic.inc" "benches/latch_ic.inc" "stim_sfdr.inc" "stim_sfdr_short.inc"} $deck]
    spit [file join $dir sfdr_short.sp] "$deck"
    spit [file join $dir study.toml] [join [list \
        "# scratch configuration of tcl/sfdr_transistor.tcl study; not the project's" \
        "include = \"$config\"" \
        "\[\[bench\]\]" \
        "name = \"sfdr_short\"" \
        "deck = \"$dir/sfdr_short.sp\"" \
        "post = \"tclsh tcl/spectrum.tcl -cost $dir/sfdr_short.frame\"" \
        "minutes = 30" ""] \n]
    set rows {}
    set tmaxes [expr {[info exists ::env(STUDY_TMAX)] ? $::env(STUDY_TMAX) : "50n 10n 2n"}]
    foreach tm $tmaxes {
        set run [signoff_sim [file join $dir study.toml] sfdr_short [file join $dir tmax$tm] --at tmax=$tm]
        set figs [figures [slurp [file join $run post.log]] {sfdr_dbc spur_bin sfdr_sampled_dbc tran_iterations analysis_cpu_s} "$run/post.log"]
        lappend rows [format "tmax %-4s sfdr_dbc %.3f spur_bin %d sampled %.3f tran_iterations %d cpu_s %.0f" $tm \
            [dict get $figs sfdr_dbc] [dict get $figs spur_bin] [dict get $figs sfdr_sampled_dbc] \
            [dict get $figs tran_iterations] [dict get $figs analysis_cpu_s]]
        puts [lindex $rows end]
    }
    spit [file join $dir study.txt] "# TMAX study, [now]: 128 samples, 7 cycles, tt, no mismatch\n[join $rows \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "sfdr_transistor.tcl"} {
    set mode [lindex $argv 0]
    if {[llength $argv] != 1 || $mode ni {transistor model record study plots}} {
        puts stderr "usage: tclsh tcl/sfdr_transistor.tcl transistor|model|record|study|plots"
        exit 2
    }
    if {[catch {sfdr::$mode} res]} {
        puts stderr "error: [lindex [split $res \n] 0]"
        exit 1
    }
}
