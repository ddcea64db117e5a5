# mutate.tcl -- plants a named mutation in a copy under build/mutate/PID/NAME and runs the test
# that must catch it there; the project's own files are never touched.
#   tclsh tests/mutate.tcl ?-root DIR? ?NAME ...?   all when none is named; "list" lists them;
#                                                   -root copies from DIR instead
#   source it: mutate::run NAME -> dict status (caught, survived or broke), by, detail
# A mutation replaces one text that must occur exactly once in its file. A file mutation is caught
# when its test file counts a failure, a suite mutation when tests/all.tcl exits non-zero naming
# the file; a run with no summary line broke, which is no catch. "none", the control, must pass.
# Exits 1 unless every named mutation is caught.

namespace eval mutate {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable tclsh [info nameofexecutable]
    # one folder a process: suites run at once must not share copies
    variable base  [file join $root build mutate [pid]]
    # name {kind file old new run}; run: the test file, or the file the suite must name
    variable table {
        cgd_printed_x2 {file tcl/fit_y22.tcl {cgd_ff cgd 1e15} {cgd_ff cgd 2e15} fit_y22.test}
        cjdb_printed_x2 {file tcl/fit_y22.tcl {cjdb_ff cjdb 1e15} {cjdb_ff cjdb 2e15} fit_y22.test}
        gds_printed_x2 {file tcl/fit_y22.tcl {gds_ns gds 1e9} {gds_ns gds 2e9} fit_y22.test}
        d_printed_x2 {file tcl/fit_y22.tcl {d_500k d500k 1 } {d_500k d500k 2 } fit_y22.test}
        rsub_printed_x2 {file tcl/fit_y22.tcl {rsub_kohm rsub 1e-3} {rsub_kohm rsub 2e-3} fit_y22.test}
        cother_printed_x2 {file tcl/fit_y22.tcl {cother_ff cother 1e15} {cother_ff cother 2e15} fit_y22.test}
        s_gs_printed_x2 {file tcl/fit_y22.tcl {s_gs_ns gs 1e9} {s_gs_ns gs 2e9} fit_y22.test}
        s_cs_printed_x2 {file tcl/fit_y22.tcl {s_cs_ff cs 1e15} {s_cs_ff cs 2e15} fit_y22.test}
        cgd_fit_x2 {file tcl/fit_y22.tcl {set cgd [dict get $bg value]}
            {set cgd [expr {2 * [dict get $bg value]}]} fit_y22.test}
        cjdb_fit_x2 {file tcl/fit_y22.tcl {set cjdb [dict get $bw value]}
            {set cjdb [expr {2 * [dict get $bw value]}]} fit_y22.test}
        gds_fit_x2 {file tcl/fit_y22.tcl {lassign $x gds cother gs cs}
            {lassign $x gds cother gs cs; set gds [expr {2 * $gds}]} fit_y22.test}
        d_fit_x2 {file tcl/fit_y22.tcl {set d [expr {$wd * $rsub * $cjdb}]}
            {set d [expr {2 * $wd * $rsub * $cjdb}]} fit_y22.test}
        snode_off {file tcl/fit_y22.tcl {set snode [expr {$dvmax >= $negligible}]} {set snode 0}
            fit_y22.test}
        gdw_off {file tcl/fit_y22.tcl {lappend wg [overjw [csub $one $vw] $om]} {lappend wg {0.0 0.0}}
            fit_y22.test}
        err_tol_50 {file tcl/fit_y22.tcl {variable err_tol 5.0 } {variable err_tol 50.0 } fit_y22.test}
        branch_tol_50 {file tcl/fit_y22.tcl {variable branch_tol 0.05 } {variable branch_tol 0.5 }
            fit_y22.test}
        tone_abs_off {file tcl/post.tcl
            {set e [expr {abs($d - (2.0 * $c - 256.0) * $ifs / 256.0) / ($ifs / 128.0)}]}
            {set e [expr {($d - (2.0 * $c - 256.0) * $ifs / 256.0) / ($ifs / 128.0)}]} post.test}
        dnl_abs_off {file tcl/post.tcl {if {abs($step) > $dnl} { set dnl [expr {abs($step)}] }}
            {if {$step > $dnl} { set dnl $step }} post.test}
        inl_abs_off {file tcl/post.tcl {if {abs($lin) > $inl} { set inl [expr {abs($lin)}] }}
            {if {$lin > $inl} { set inl $lin }} post.test}
        vbp_abs_off {file tcl/post.tcl {return [expr {abs($a - $b) * 1e3}]}
            {return [expr {($a - $b) * 1e3}]} post.test}
        dip_sign {file tcl/post.tcl {set f [expr {$y0 - [lindex $y $i]}]}
            {set f [expr {[lindex $y $i] - $y0}]} post.test}
        settle_abs_off {file tcl/post.tcl {if {abs([lindex $y $i] - $final) > $band} { set last $i }}
            {if {[lindex $y $i] - $final > $band} { set last $i }} post.test}
        settle_sign {file tcl/post.tcl {if {abs([lindex $y $i] - $final) > $band} { set last $i }}
            {if {$final - [lindex $y $i] > $band} { set last $i }} post.test}
        settle_worst_last {file tcl/post.tcl {if {$v > $settle} { set settle $v }} {set settle $v}
            post.test}
        settle_worst_first {file tcl/post.tcl {if {$v > $settle} { set settle $v }}
            {if {$settle == 0.0} { set settle $v }} post.test}
        tail_ns_x2 {file tcl/post.tcl {variable tail_ns 490 } {variable tail_ns 980 } post.test}
        tail_from_edge {file tcl/post.tcl {variable tail_ns 490 } {variable tail_ns 0 } post.test}
        tail_abs_off {file tcl/post.tcl {set f [expr {abs([lindex $y $i] - $final)}]}
            {set f [expr {[lindex $y $i] - $final}]} post.test}
        tail_start_abs_off {file tcl/post.tcl {set e [expr {abs([at $t $y $ta] - $final)}]}
            {set e [expr {[at $t $y $ta] - $final}]} post.test}
        tail_lsb_x2 {file tcl/post.tcl {set tl [expr {[tail $t $vd $final $ta $tend] / (abs($swing) / 255.0)}]}
            {set tl [expr {[tail $t $vd $final $ta $tend] / (abs($swing) / 510.0)}]} post.test}
        tail_to_next_fall {file tcl/post.tcl {[tail $t $vd $final $ta $tend]}
            {[tail $t $vd $final $ta [expr {$te + [dict get $frame period]}]]} post.test}
        tail_worst_last {file tcl/post.tcl {if {$tl > $tailmax} { set tailmax $tl }}
            {set tailmax $tl} post.test}
        pd_band_x2 {file tcl/post_pd.tcl {variable band_lsb 0.5 } {variable band_lsb 1.0 } post_pd.test}
        pd_lsb_255 {file tcl/post_pd.tcl {variable level_code 127 } {variable level_code 255 } post_pd.test}
        pd_drift_x10 {file tcl/post_pd.tcl {variable drift_max 0.01 } {variable drift_max 0.1 } post_pd.test}
        pd_stop_at_first {file tcl/post_pd.tcl {set last $t1
            continue} {set last $t1
            break} post_pd.test}
        pd_window_to_half {file tcl/post_pd.tcl {set tend [crossing $t $vpd [expr {1.9 * $half}] fall $tup]}
            {set tend $tdn} post_pd.test}
        pd_slope_per_2us {file tcl/post_pd.tcl {set drift [expr {abs($m1 - $m0) / 2.0 / $pd}]}
            {set drift [expr {abs($m1 - $m0) / 1.0 / $pd}]} post_pd.test}
        pd_mean_end_off {file tcl/post_pd.tcl {set sum [expr {$sum + 0.5 * ($yb + $yp) * ($tb - $tp)}]}
            {set sum $sum} post_pd.test}
        sweep_mag_no_w {file tcl/y22_sweep.tcl {hypot($re_ns, $w * $im_ff * 1e-6)}
            {hypot($re_ns, $im_ff * 1e-6)} y22_sweep.test}
        sweep_worst_tt {file tcl/y22_sweep.tcl {foreach d [list $p $s [dict get $ff $key]]}
            {foreach d [list $p]} y22_sweep.test}
        sweep_margin_tt {file tcl/y22_sweep.tcl {$worst [dict get $s unit_m] [dict get $s casc_m]]}
            {$worst [dict get $p unit_m] [dict get $s casc_m]]} y22_sweep.test}
        sweep_lk_ignored {file tcl/y22_sweep.tcl {if {$k != $lk} continue} {} y22_sweep.test}
        sfdr_fund_bin {file tcl/post.tcl {set fund [lindex $amp $k]}
            {set fund [lindex $amp [expr {$k + 1}]]} model.test}
        spur_search_from_2 {file tcl/post.tcl {for {set b 1} {$b < [llength $amp]} {incr b}}
            {for {set b 2} {$b < [llength $amp]} {incr b}} spectrum.test}
        spur_search_short {file tcl/post.tcl {for {set b 1} {$b < [llength $amp]} {incr b}}
            {for {set b 1} {$b < [llength $amp] - 1} {incr b}} spectrum.test}
        sfdr_static_code {file tcl/post.tcl {[lmap c [lindex [sfdr_tone] 0] {lindex $d $c}]}
            {[lmap c [lindex [sfdr_tone] 0] {lindex $d [expr {$c + 1}]}]} model.test}
        cell_c_x2 {file model/cayda_dac.sv {for (int i = 0; i < 19; i++) c += (s[i] == p) ? con[i] : coff[i];}
            {for (int i = 0; i < 19; i++) c += 2.0 * ((s[i] == p) ? con[i] : coff[i]);} model.test}
        cell_c_zero {file model/cayda_dac.sv {for (int i = 0; i < 19; i++) c += (s[i] == p) ? con[i] : coff[i];}
            {for (int i = 0; i < 19; i++) c += 0.0;} model.test}
        pole_g_off {file model/cayda_dac.sv {return 1e9 * (cload + side_c(p, s)) / (1.0 / rload(p) + side_g(p, s));}
            {return 1e9 * (cload + side_c(p, s)) * rload(p);} model.test}
        zout_one_side {file model/cayda_dac.sv {for (int p = 0; p < 2; p++) begin}
            {for (int p = 0; p < 1; p++) begin} model.test}
        zout_code_127 {file benches/model_tb.sv {dut.zdiff_mohm(500e3, 19'h000FF)}
            {dut.zdiff_mohm(500e3, 19'h0007F)} model.test}
        pole_on_off_swapped {file tcl/model_bench.tcl {set k [expr {$to eq $side ? "on" : "off"}]}
            {set k [expr {$to eq $side ? "off" : "on"}]} model.test}
        clock_rise_end_off {file tcl/gen_stimulus.tcl {"+ [fmt $tr] 0" "+ [fmt [expr {$tr + $ramp}]] {vdd}"}
            {"+ [fmt $tr] 0"} gen_stimulus.test}
        clock_edge_x2 {file tcl/gen_stimulus.tcl {set ramp [expr {$edge / 0.8}]}
            {set ramp [expr {2 * $edge / 0.8}]} gen_stimulus.test}
        draw_cell_abs_off {file tcl/draw_check.tcl {if {abs($d) > $cell_lsb}} {if {$d > $cell_lsb}}
            draw_check.test}
        draw_sfdr_abs_off {file tcl/draw_check.tcl {if {abs($d) > $sfdr_db}} {if {$d > $sfdr_db}}
            draw_check.test}
        draw_pair_off {file tcl/draw_check.tcl {[expr {16 * $i + 31}]} {[expr {16 * $i + 32}]}
            draw_check.test}
        twos_wrong_bit {file rtl/cayda_decoder.sv {assign msb = {code[7] ^ twos, code[6:4]};}
            {assign msb = {code[7], code[6] ^ twos, code[5:4]};} logic_bench.test}
        twos_not_passed {file model/cayda_dac.sv {.rst_n(rst_n), .twos(twos), .code(code), .d(d));}
            {.rst_n(rst_n), .twos(1'b0), .code(code), .d(d));} logic_bench.test}
        gate_latch_clk_high {file model/cayda_dac.sv {always_latch if (!clk) gate_en = !pd;}
            {always_latch if (clk) gate_en = !pd;} logic_bench.test}
        gate_not_latched {file model/cayda_dac.sv {always_latch if (!clk) gate_en = !pd;}
            {always_comb gate_en = !pd;} logic_bench.test}
        register_ungated {file model/cayda_dac.sv {cayda_decoder u_dec (.clk(gclk),}
            {cayda_decoder u_dec (.clk(clk),} logic_bench.test}
        drivers_ungated {file model/cayda_dac.sv {  always @(gclk) begin
    if (gclk_was === 1'b1 && gclk !== 1'b1) sw <= (gclk === 1'b0) ? d : 'x;
    gclk_was = gclk;}
            {  always @(clk) begin
    if (gclk_was === 1'b1 && clk !== 1'b1) sw <= (clk === 1'b0) ? d : 'x;
    gclk_was = clk;} logic_bench.test}
        drivers_reset {file model/cayda_dac.sv {  initial sw = 19'h000FF;}
            {  initial sw = 19'h000FF;
  always @(negedge rst_n) sw <= 19'h000FF;} logic_bench.test}
        drivers_start_unknown {file model/cayda_dac.sv {  initial sw = 19'h000FF;} {  initial sw = 'x;}
            logic_bench.test}
        pd_sources_on {file model/cayda_dac.sv {        vf[p] = 0.0; k = 0.0;}
            {        vf[p] = side_vfin(p, sw); k = 0.0;} logic_bench.test}
        pd_voltage_at_once {file model/cayda_dac.sv {        vf[p] = 0.0; k = 0.0;}
            {        vf[p] = 0.0; k = 0.0; v0 = 0.0;} logic_bench.test}
        wake_tau_x2 {file model/cayda_dac.sv {localparam real TAU_WAKE = T_WAKE / $ln(254.0);}
            {localparam real TAU_WAKE = 2.0 * T_WAKE / $ln(254.0);} logic_bench.test}
        wake_from_pd_rise {file model/cayda_dac.sv {if (pd === 1'b0 && pd_was === 1'b1) t_wake = $realtime;}
            {if (pd === 1'b1 && pd_was === 1'b0) t_wake = $realtime;} logic_bench.test}
        wake_tau_x2_model {file model/cayda_dac.sv {localparam real TAU_WAKE = T_WAKE / $ln(254.0);}
            {localparam real TAU_WAKE = 2.0 * T_WAKE / $ln(254.0);} model.test}
        wake_fixed {file model/cayda_dac.sv {localparam real TAU_WAKE = T_WAKE / $ln(254.0);}
            {localparam real TAU_WAKE = 14500.0 / $ln(254.0);} model.test}
        pd_one_pole_model {file model/cayda_dac.sv {      tau[p] = side_tau(p, sw);}
            {      tau[p] = side_tau(1, sw);} model.test}
        flow_untimed_input {file flow/flow.tcl
            {if {$value eq "none"} { error "$corners_rpt: input $port has no timed $check path at $corner" }}
            {if {$value eq "none"} continue} flow.test}
        flow_inputs_unlisted {file flow/flow.tcl
            {if {![dict exists $out $port] || ![dict exists [dict get $out $port] $key]}} {if {0}} flow.test}
        flow_bus_short {file flow/flow.tcl {{$i <= max($msb, $lsb)}} {{$i < max($msb, $lsb)}} flow.test}
        suite_first_line {suite tcl/fit_y22.tcl {} "error {mutation: an error on the first line}\n"
            fit_y22.test}
        suite_error_mid {suite tests/post.test {# ---- tone and the small file cases}
            "error {mutation: an error between two tests}\n# ---- tone and the small file cases"
            post.test}
        suite_return {suite tests/post.test {# ---- tone and the small file cases}
            "return\n# ---- tone and the small file cases" post.test}
        suite_exit {suite tests/post.test {# ---- tone and the small file cases}
            "exit 0\n# ---- tone and the small file cases" post.test}
        suite_cleanup_early {suite tests/post.test {# ---- tone and the small file cases}
            "cleanupTests\nreturn\n# ---- tone and the small file cases" post.test}
    }
    variable copied {tcl tests/all.tcl tests/fit_y22.test tests/post.test tests/post_pd.test tests/cases/fit_y22
                     tests/cases/post signoff/cayda.toml
                     tests/model.test tests/cases/model model rtl/cayda_decoder.sv
                     benches tests/draw_check.test tests/gen_stimulus.test
                     tests/spectrum.test tests/cases/spectrum
                     tests/y22_sweep.test tests/cases/y22_sweep
                     tests/logic_bench.test tests/cases/logic flow tests/flow.test tests/cases/flow}
}

# A fresh copy for a mutation: build/mutate/NAME.
proc mutate::copy {name} {
    variable root
    variable base
    variable copied
    set dir [file join $base $name]
    file delete -force $dir
    foreach rel $copied {
        set src [file join $root $rel]
        if {![file exists $src]} { error "mutate: the project has no $rel to copy" }
        file mkdir [file dirname [file join $dir $rel]]
        file copy $src [file join $dir $rel]
    }
    return $dir
}

# Replaces old (which must occur exactly once; {} means the file's start) by new in dir/rel.
proc mutate::plant {dir rel old new} {
    set path [file join $dir $rel]
    set f [open $path r]; set text [read $f]; close $f
    if {$old eq ""} {
        set text "$new$text"
    } else {
        set n [llength [regexp -all -indices -inline -- "***=$old" $text]]
        if {$n != 1} { error "mutate: the text to change occurs $n times in $rel, not once: $old" }
        set k [string first $old $text]
        set text [string replace $text $k [expr {$k + [string length $old] - 1}] $new]
    }
    set f [open $path w]; fconfigure $f -translation lf; puts -nonewline $f $text; close $f
}

# Runs a script in dir; returns {exitcode output}.
proc mutate::exec_in {dir args} {
    variable tclsh
    set here [pwd]
    cd $dir
    set code [catch {exec $tclsh {*}$args 2>@1} out opts]
    cd $here
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "mutate: $args did not run: $out" }
        regsub {\nchild process exited abnormally$} $out {} out
        return [list [lindex $ec 2] $out]
    }
    return [list 0 $out]
}

# A test file's run in dir: {total failed {failed tests}}, or {} when it printed no summary.
proc mutate::test_file {dir file} {
    lassign [exec_in $dir [file join tests $file]] code out
    if {![regexp -line "^[file rootname $file].test:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$" \
            $out -> total passed skipped failed]} {
        return {}
    }
    set names {}
    foreach {- n} [regexp -all -line -inline {^==== (\S+) FAILED$} $out] { lappend names $n }
    return [list $total [expr {$failed + $skipped}] [lsort -unique $names]]
}

proc mutate::names {} { variable table; dict keys $table }

proc mutate::run {name} {
    variable table
    if {$name eq "none"} {
        lassign [exec_in [copy none] tests/all.tcl] code text
        set last [lindex [split [string trimright $text \n] \n] end]
        return [dict create status [expr {$code == 0 ? "passed" : "failed"}] by {} detail $last]
    }
    if {![dict exists $table $name]} { error "mutate: no mutation '$name' ([join [names] {, }])" }
    lassign [dict get $table $name] kind rel old new file
    set dir [copy $name]
    plant $dir $rel $old $new
    if {$kind eq "file"} {
        set r [test_file $dir $file]
        if {$r eq ""} { return [dict create status broke by {} detail "$file printed no summary"] }
        lassign $r total failed names
        if {$failed > 0} { return [dict create status caught by $names detail "$failed of $total failed"] }
        return [dict create status survived by {} detail "all $total passed"]
    }
    lassign [exec_in $dir tests/all.tcl] code text
    set named [regexp -all -line -inline "^error: [string map {. \\.} $file]: .*$" $text]
    if {$code != 0 && [llength $named]} {
        return [dict create status caught by $file detail [lindex $named 0]]
    }
    return [dict create status survived by {} detail "exit $code, [llength $named] lines naming $file"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set argv $::argv
    if {[lindex $argv 0] eq "-root"} {
        if {[llength $argv] < 2} { puts stderr "usage: tclsh tests/mutate.tcl ?-root DIR? ?NAME ...?"; exit 2 }
        set mutate::root [file normalize [lindex $argv 1]]
        set argv [lrange $argv 2 end]
    }
    if {$argv eq "list"} {
        foreach n [mutate::names] { puts "$n: [lrange [dict get $mutate::table $n] 0 1]" }
        exit 0
    }
    set names [expr {[llength $argv] ? $argv : [list none {*}[mutate::names]]}]
    puts "copies of $mutate::root in $mutate::base"
    set ok 1
    foreach n $names {
        if {[catch {mutate::run $n} r]} {
            puts "$n: error: $r"
            set ok 0
            continue
        }
        set st [dict get $r status]
        puts [format "%-20s %-8s %s (%s)" $n $st [dict get $r by] [dict get $r detail]]
        if {$st ni {caught passed}} { set ok 0 }
    }
    exit [expr {!$ok}]
}
