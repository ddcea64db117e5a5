# post.test -- tests of tcl/post.tcl on the cases in tests/cases/post/ (hand-written, or written by
# its gen_step_cases.tcl and gen_sign_cases.tcl) and on ramps written into build/tests/post/. The
# sign cases put each worst-of figure where a lost abs or a swapped sign would miss it.

package require tcltest
namespace import -force ::tcltest::*

namespace eval ::post_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases post]
    variable work  [file join $root build tests post]
    variable tclsh [info nameofexecutable]
    variable lsb   125e-9    ;# one code step in one output
}
source [file join $::post_test::root tcl post.tcl]

# Runs the script as the sign-off command does; returns {exitcode stdout stderr}.
proc ::post_test::run {mode frame dir {useenv 0}} {
    variable root; variable tclsh
    set cmd [list $tclsh [file join $root tcl post.tcl]]
    set saved [array get ::env SIGNOFF_DIR]
    if {$useenv} {
        set ::env(SIGNOFF_DIR) $dir
        lappend cmd $mode $frame
    } else {
        lappend cmd -dir $dir $mode $frame
    }
    file mkdir $::post_test::work
    set ofile [file join $::post_test::work stdout.txt]
    set efile [file join $::post_test::work stderr.txt]
    set code [catch {exec {*}$cmd >$ofile 2>$efile}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set f [open $ofile]; set out [read $f]; close $f
    set f [open $efile]; set err [read $f]; close $f
    return [list $code [string trim $out] [string trim $err]]
}

# Figure NAME from a stdout text.
proc ::post_test::fig {out name} {
    foreach line [split $out \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> v]} { return $v }
    }
    return {}
}

# True if stdout holds no figure line (only notes, or nothing).
proc ::post_test::nofigure {out} {
    foreach line [split $out \n] {
        if {[string match "* = *" $line]} { return 0 }
    }
    return 1
}

# Writes a frame file; returns its path.
proc ::post_test::frame {name period lead guard codes} {
    variable work
    file mkdir $work
    set path [file join $work $name.frame]
    set f [open $path w]
    puts $f "# $name.frame -- written by tests/post.test"
    puts $f "period $period\nlead $lead\nguard $guard\ncodes {$codes}"
    close $f
    return $path
}

# Writes DIR/wave.dat from a list of times and a command giving {ip in} at a time, and beside it
# DIR/run.log with the rusage lines of tests/cases/post/step6_clean/run.log (unless log is 0).
proc ::post_test::wave {dir times cmd {log 1}} {
    variable cases
    file mkdir $dir
    set f [open [file join $dir wave.dat] w]
    puts $f " time             i(vmp)           i(vmn)"
    foreach t $times {
        lassign [{*}$cmd $t] ip in
        puts $f [format " %.12e  %.12e  %.12e" $t $ip $in]
    }
    close $f
    if {$log} { file copy -force [file join $cases step6_clean run.log] [file join $dir run.log] }
    return $dir
}

# Ideal levels of code c, with an error of d (A, in Idiff) split over both sides.
proc ::post_test::levels {c {d 0.0}} {
    variable lsb
    return [list [expr {$c * $lsb + $d / 2.0}] [expr {(256 - $c) * $lsb - $d / 2.0}]]
}

# Code on the latches at time t in a frame: code j from t_f(j+1) (+1 ns edge), 128 before.
proc ::post_test::code_at {period lead codes t} {
    set n [expr {int(floor(($t - $lead) / $period - 1e-9))}]   ;# last fall at or before t
    set j [expr {$n - 1}]
    if {$t - ($lead + $n * $period) < 0.5e-9} { incr j -1 }    ;# still on the old level at the fall
    if {$j < 0} { return 128 }
    if {$j >= [llength $codes]} { set j [expr {[llength $codes] - 1}] }
    return [lindex $codes $j]
}

# Row times: a few before lead, then each CLK fall and 1 ns after, to lead + (n+2) period.
proc ::post_test::frame_times {period lead n} {
    set ts [list 0.0 [expr {$lead / 2}]]
    for {set k 0} {$k <= $n + 2} {incr k} {
        set tf [expr {$lead + $k * $period}]
        lappend ts $tf
        if {$k < $n + 2} { lappend ts [expr {$tf + 1e-9}] }
    }
    return $ts
}

set ::post_test::ramp_codes {}
for {set k 0} {$k < 256} {incr k} { lappend ::post_test::ramp_codes $k }

# ---- ramp ----------------------------------------------------------------------------------

proc ::post_test::ramp_level {bad delta t} {
    set c [code_at 5e-7 1e-5 $::post_test::ramp_codes $t]
    return [levels $c [expr {$c >= $bad ? $delta : 0.0}]]
}

test post-ramp-ideal {an ideal ramp gives dnl = inl = 0 and 32 uA} -setup {
    set fr [::post_test::frame ramp 5e-07 1e-05 5e-09 $::post_test::ramp_codes]
    set dir [::post_test::wave [file join $::post_test::work ramp_ideal] \
        [::post_test::frame_times 5e-7 1e-5 256] {::post_test::ramp_level 999 0.0}]
} -body {
    lassign [::post_test::run ramp $fr $dir] code out err
    list $code [expr {[::post_test::fig $out dnl_lsb] < 1e-6}] [expr {[::post_test::fig $out inl_lsb] < 1e-6}] \
        [expr {abs([::post_test::fig $out ifs_ua] - 32.0) < 1e-6}] $err
} -result {0 1 1 1 {}}

test post-ramp-step-error {a ramp with one known step error (0.3 LSB at code 100) gives that DNL and INL} -setup {
    set fr [::post_test::frame ramp 5e-07 1e-05 5e-09 $::post_test::ramp_codes]
    set delta [expr {0.3 * 250e-9}]
    set dir [::post_test::wave [file join $::post_test::work ramp_step] \
        [::post_test::frame_times 5e-7 1e-5 256] [list ::post_test::ramp_level 100 $delta]]
    # endpoint LSB grows by 0.3/255; DNL at 100 and INL just there, from the definitions
    set eps [expr {0.3 / 255}]
    set dnl [expr {1.3 / (1 + $eps) - 1}]
    set inl [expr {(100.3) / (1 + $eps) - 100}]
} -body {
    lassign [::post_test::run ramp $fr $dir] code out err
    list $code [expr {abs([::post_test::fig $out dnl_lsb] - $dnl) < 1e-5}] \
        [expr {abs([::post_test::fig $out inl_lsb] - $inl) < 1e-5}] $err
} -result {0 1 1 {}}

test post-ramp-order {ramp refuses a code list other than 0..255 in order} -setup {
    set fr [::post_test::frame ramp_short 5e-07 1e-05 5e-09 {0 1 2 3}]
    set dir [::post_test::wave [file join $::post_test::work ramp_short] \
        [::post_test::frame_times 5e-7 1e-5 4] {::post_test::levels 0}]
} -body {
    lassign [::post_test::run ramp $fr $dir] code out err
    list $code [::post_test::nofigure $out] $err
} -result {1 1 {error: ramp needs the codes 0..255 in order}}

# ---- step ----------------------------------------------------------------------------------
# step6.frame: codes 0 0 255 255 0 0; each side's voltage follows a 10 ns delay and a 17 ns pole
# (tests/cases/post/gen_step_cases.tcl), so V(OUTP) - V(OUTN) stays outside 0.5 LSB of its
# 0.796875 V settled swing until 10 ns + 17 ns x ln(510) = 115.985 ns after each edge, while the
# currents have settled 11 ns after it. Tolerance 0.05 ns: rows 1 ns apart near the crossing and
# ten-digit values put the interpolated crossing within about 0.01 ns of the analytic one.

set ::post_test::step6 [file join $::post_test::cases step6.frame]
set ::post_test::settle_exp [expr {10.0 + 17.0 * log(510.0)}]

test post-step-clean {a clean exponential on the load voltage: settle equals 10 ns + tau ln 510 within 0.05 ns, both ways} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_clean]] code out err
    list $code [expr {abs([::post_test::fig $out settle_ns] - $::post_test::settle_exp) < 0.05}] \
        [expr {abs([::post_test::fig $out settle_up_ns] - $::post_test::settle_exp) < 0.05}] \
        [expr {abs([::post_test::fig $out settle_down_ns] - $::post_test::settle_exp) < 0.05}] \
        [expr {abs([::post_test::fig $out ifs_ua] - 32.0) < 1e-6}] \
        [string match "*full-scale step(s) only*" $out] $err
} -result {0 1 1 1 1 1 {}}

test post-step-voltage {settle reads the load voltage, not the current (which settles 11 ns after the edge)} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_clean]] code out err
    expr {[::post_test::fig $out settle_ns] > 100.0}
} -result 1

test post-step-glitch {a late glitch after the step first settled: settle runs to the glitch's end, 303.5 ns} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_glitch]] code out err
    list $code [expr {abs([::post_test::fig $out settle_ns] - 303.5) < 0.05}] \
        [expr {abs([::post_test::fig $out settle_up_ns] - 303.5) < 0.05}] \
        [expr {abs([::post_test::fig $out settle_down_ns] - $::post_test::settle_exp) < 0.05}] $err
} -result {0 1 1 1 {}}

test post-step-never {a step that never settles in its frame: exit 1, no figure, an error naming the step} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_never]] code out err
    list $code [::post_test::nofigure $out] [llength [split $err \n]] \
        [string match "error: the full-scale step 0 -> 255 at 2.5 us does not settle: *" $err]
} -result {1 1 1 1}

test post-step-sdip {s_dip_mv: the deepest fall of any S node below its value before the edge (45 mV, cell 11); rises do not count} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_clean]] code out err
    list $code [expr {abs([::post_test::fig $out s_dip_mv] - 45.0) < 1e-6}] \
        [string match "*deepest S-node fall, cell 11 at the edge 0 -> 255*" $out]
} -result {0 1 1}

# tail_lsb: from 490 ns after each full-scale edge to the last sample before the next code change
test post-step-tail {a slow tail after the up step: tail_lsb 0.05 within 0.0005 (its error at 490 ns)} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_tail]] code out err
    list $code [expr {abs([::post_test::fig $out tail_lsb] - 0.05) < 0.0005}] $err
} -result {0 1 {}}

test post-step-tail-late {a 0.08 LSB dip 700 ns after the down edge, past the next CLK fall, counts: tail_lsb 0.08} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_late]] code out err
    list $code [expr {abs([::post_test::fig $out tail_lsb] - 0.08) < 1e-4}] $err
} -result {0 1 {}}

test post-step-tail-clean {the clean step and the 300 ns glitch (before the window) leave no tail: tail_lsb under 1e-6} -body {
    set r {}
    foreach c {step6_clean step6_glitch} {
        lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases $c]] code out err
        lappend r $code [expr {[::post_test::fig $out tail_lsb] < 1e-6}]
    }
    set r
} -result {0 1 0 1}

test post-step-tail-short {a code held less than 490 ns past its edge: exit 1, no figure, the error says so} -body {
    lassign [::post_test::run step [file join $::post_test::cases step6_short.frame] [file join $::post_test::cases step6_clean]] code out err
    list $code [::post_test::nofigure $out] [string match "*not beyond the tail window's start at 490 ns*" $err]
} -result {1 1 1}

test post-step-nosum {sum_min_pct is gone from the step's figures} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_clean]] code out err
    list $code [::post_test::fig $out sum_min_pct]
} -result {0 {}}

test post-step-none {step with no full-scale step is an error} -setup {
    set fr [::post_test::frame step_small 5e-07 1e-05 5e-09 {0 0 10 10}]
    set dir [::post_test::wave [file join $::post_test::work step_small] \
        [::post_test::frame_times 5e-7 1e-5 4] {::post_test::levels 0}]
} -body {
    lassign [::post_test::run step $fr $dir] code out err
    list $code [::post_test::nofigure $out] $err
} -result {1 1 {error: no full-scale step (0 -> 255 or 255 -> 0) in the code list}}

# ---- tone and the small file cases -----------------------------------------------------------

set ::post_test::tone4 [file join $::post_test::cases tone4.frame]

test post-tone-ok {ideal levels: error 0, 32 uA, VBP drift from its column} -body {
    lassign [::post_test::run tone $::post_test::tone4 [file join $::post_test::cases tone4_ok]] code out err
    list $code [expr {[::post_test::fig $out error_lsb] < 1e-9}] [::post_test::fig $out ifs_ua] \
        [expr {abs([::post_test::fig $out vbp_drift_mv] - 0.0125) < 1e-6}] $err
} -result {0 1 32 1 {}}

test post-tone-off {one code 0.5 LSB off gives error 0.5 LSB} -body {
    lassign [::post_test::run tone $::post_test::tone4 [file join $::post_test::cases tone4_off]] code out err
    list $code [expr {abs([::post_test::fig $out error_lsb] - 0.5) < 1e-9}] $err
} -result {0 1 {}}

test post-env-dir {SIGNOFF_DIR names the run folder when -dir is not given} -body {
    lassign [::post_test::run tone $::post_test::tone4 [file join $::post_test::cases tone4_ok] 1] code out err
    list $code [expr {[::post_test::fig $out error_lsb] < 1e-9}]
} -result {0 1}

test post-stdout-format {stdout holds only "name = number" lines and notes} -body {
    lassign [::post_test::run tone $::post_test::tone4 [file join $::post_test::cases tone4_ok]] code out err
    set bad {}
    foreach line [split $out \n] {
        if {![regexp {^[a-z_]+ = [-+0-9.e]+$} $line] && ![string match "note: *" $line]} { lappend bad $line }
    }
    set bad
} -result {}

# Each defect: exit 1, no figure on stdout, one "error: ..." line naming the defect.
foreach {name dir frame pattern} {
    truncated  tone4_truncated  tone4.frame  {error: sample time * beyond the last row*ended early}
    garbled    tone4_garbled    tone4.frame  {error: *line 7: '1.501000000E-X06' is not a number}
    nan        tone4_nan        tone4.frame  {error: *line 8: NaN in column 'i(vmp)'}
    shortrow   tone4_shortrow   tone4.frame  {error: *line 9: 3 values, expected 4*}
    decreasing tone4_decreasing tone4.frame  {error: *time does not increase*}
    nocolumn   tone4_nocolumn   tone4.frame  {error: *no column 'i(vmn)'*}
    nowave     tone4_absent     tone4.frame  {error: cannot read the wave file*}
    noframe    tone4_ok         absent.frame {error: cannot read the frame file*}
    emptylist  tone4_ok         empty.frame  {error: *the code list is empty}
} {
    test post-defect-$name "$name: exit 1, no figure, one error line" -body {
        lassign [::post_test::run tone [file join $::post_test::cases $frame] \
            [file join $::post_test::cases $dir]] code out err
        list $code [::post_test::nofigure $out] [llength [split $err \n]] [string match $pattern $err]
    } -result {1 1 1 1}
}

# The same defects in the step's new columns (the load voltages and the S nodes).
foreach {name dir pattern} {
    nan       step6_nan       {error: *line 7: NaN in column 'v(outp)'}
    garbled   step6_garbled   {error: *line 9: '4.0000000000E-X01' is not a number}
    nocolumn  step6_nocolumn  {error: *no column 'v(outn)'*}
    nos       step6_nos       {error: *no column 'v(xdut.xarr.s7)': the step deck must save the S node of every cell*}
    truncated step6_truncated {error: sample time * beyond the last row*ended early}
} {
    test post-step-defect-$name "step, $name: exit 1, no figure, one error line" -body {
        lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases $dir]] code out err
        list $code [::post_test::nofigure $out] [llength [split $err \n]] [string match $pattern $err]
    } -result {1 1 1 1}
}

# ---- worst-of figures whose worst lies on the negative side ------------------------------------

source [file join $::post_test::cases gen_sign_cases.tcl]

proc ::post_test::sign {mode frame case} {
    ::post_test::run $mode [file join $::post_test::cases $frame] [file join $::post_test::cases $case]
}

test post-sign-dnl {worst DNL negative (codes 100 on 0.4 LSB low, 200 on 0.15 back up): dnl_lsb 0.3994, not the high side's 0.1511} -body {
    lassign [::post_test::sign ramp ramp256.frame ramp_under] code out err
    set k [gen_sign::known ramp_under]
    list $code [expr {abs([::post_test::fig $out dnl_lsb] - [dict get $k dnl_lsb]) < 1e-5}] \
        [expr {abs([::post_test::fig $out ifs_ua] - 32.0) < 1e-6}] [expr {[dict get $k dnl_pos] < 0.2}] $err
} -result {0 1 1 1 {}}

test post-sign-inl {worst INL negative (the same ramp): inl_lsb 0.3023, not the high side's 0.0972} -body {
    lassign [::post_test::sign ramp ramp256.frame ramp_under] code out err
    set k [gen_sign::known ramp_under]
    list $code [expr {abs([::post_test::fig $out inl_lsb] - [dict get $k inl_lsb]) < 1e-5}] \
        [expr {[dict get $k inl_pos] < 0.1}] $err
} -result {0 1 1 {}}

test post-sign-tone {code 64 0.5 LSB low, code 192 0.25 LSB high: error_lsb 0.5, not 0.25} -body {
    lassign [::post_test::sign tone tone4.frame tone4_under] code out err
    list $code [expr {abs([::post_test::fig $out error_lsb] - [dict get [gen_sign::known tone4_under] error_lsb]) < 1e-9}] \
        [::post_test::fig $out ifs_ua] $err
} -result {0 1 32 {}}

test post-sign-vbp {VBP falling 12.5 uV a period: vbp_drift_mv +0.0125} -body {
    lassign [::post_test::sign tone tone4.frame tone4_vbp_fall] code out err
    list $code [expr {abs([::post_test::fig $out vbp_drift_mv] - [dict get [gen_sign::known tone4_vbp_fall] vbp_drift_mv]) < 1e-6}] $err
} -result {0 1 {}}

test post-sign-step {an undershoot below the final value after the down step: settle_down_ns and settle_ns 303.5, settle_up_ns 115.985, within 0.05 ns} -body {
    lassign [::post_test::sign step step6.frame step6_undershoot] code out err
    set k [gen_sign::known step6_undershoot]
    set out2 {}
    foreach name {settle_ns settle_up_ns settle_down_ns} {
        lappend out2 $name [expr {abs([::post_test::fig $out $name] - [dict get $k $name]) < 0.05}]
    }
    list $code $out2 $err
} -result {0 {settle_ns 1 settle_up_ns 1 settle_down_ns 1} {}}

test post-sign-sdip {one S node falls by 12 mV (cell 7) while the others rise by 20 mV: s_dip_mv 12, naming cell 7} -body {
    lassign [::post_test::sign step step6.frame step6_undershoot] code out err
    list $code [expr {abs([::post_test::fig $out s_dip_mv] - [dict get [gen_sign::known step6_undershoot] s_dip_mv]) < 1e-6}] \
        [string match "*deepest S-node fall, cell 7 at the edge 0 -> 255*" $out]
} -result {0 1 1}

test post-sign-cases-fresh {the committed sign cases equal a fresh run of gen_sign_cases.tcl} -setup {
    set fresh [file join $::post_test::work fresh_sign]
    file delete -force $fresh
    file mkdir $fresh
    exec $::post_test::tclsh [file join $::post_test::cases gen_sign_cases.tcl] $fresh
} -body {
    set diff {}
    set n 0
    foreach path [lsort [glob -directory $fresh -type f * */*]] {
        set rel [string range $path [expr {[string length $fresh] + 1}] end]
        set f [open $path]; set a [read $f]; close $f
        set cpath [file join $::post_test::cases $rel]
        if {![file exists $cpath]} { lappend diff "missing $rel"; continue }
        set f [open $cpath]; set b [read $f]; close $f
        if {$a ne $b} { lappend diff $rel }
        incr n
    }
    list $n $diff
} -result {9 {}}

# ---- the run's cost from run.log (rusage all) -------------------------------------------------

test post-rusage-counts {the counts of run.log print as figures, whole numbers whole} -body {
    lassign [::post_test::run tone $::post_test::tone4 [file join $::post_test::cases tone4_ok]] code out err
    list $code [::post_test::fig $out tran_iterations] [::post_test::fig $out tran_accepted] \
        [::post_test::fig $out tran_rejected] [::post_test::fig $out analysis_cpu_s]
} -result {0 1234567 3667 1013 134.396}

test post-rusage-step {the step prints the counts too} -body {
    lassign [::post_test::run step $::post_test::step6 [file join $::post_test::cases step6_clean]] code out err
    list $code [::post_test::fig $out tran_iterations] [::post_test::fig $out tran_rejected]
} -result {0 17133 1013}

test post-rusage-last {where rusage printed twice, the last counts (totals of the run) are taken} -setup {
    set dir [file join $::post_test::work tone4_twice]
    file mkdir $dir
    file copy -force [file join $::post_test::cases tone4_ok wave.dat] $dir
    set f [open [file join $::post_test::cases tone4_ok run.log]]; set one [read $f]; close $f
    set f [open [file join $dir run.log] w]
    puts -nonewline $f [string map {"Transient iterations = 1234567" "Transient iterations = 5"} $one]
    puts -nonewline $f $one
    close $f
} -body {
    lassign [::post_test::run tone $::post_test::tone4 $dir] code out err
    list $code [::post_test::fig $out tran_iterations]
} -result {0 1234567}

foreach {name dir pattern} {
    nolog    tone4_nolog    {error: cannot read the run's log *run.log*}
    norusage tone4_norusage {error: *run.log: no 'Transient iterations = ...' line*}
    badcount tone4_badcount {error: *run.log: 'Transient iterations = 17,133' is not a count that can be read}
    notran   tone4_notran   {error: *run.log: 0 transient iterations and 0 accepted time points: no transient ran}
} {
    test post-rusage-$name "run.log $name: exit 1, no figure, one error line (a count is never taken as zero)" -body {
        lassign [::post_test::run tone $::post_test::tone4 [file join $::post_test::cases $dir]] code out err
        list $code [::post_test::nofigure $out] [llength [split $err \n]] [string match $pattern $err]
    } -result {1 1 1 1}
}

test post-rusage-ramp {ramp without run.log: exit 1, no figure} -setup {
    set fr [::post_test::frame ramp 5e-07 1e-05 5e-09 $::post_test::ramp_codes]
    set dir [::post_test::wave [file join $::post_test::work ramp_nolog] \
        [::post_test::frame_times 5e-7 1e-5 256] {::post_test::ramp_level 999 0.0} 0]
} -body {
    lassign [::post_test::run ramp $fr $dir] code out err
    list $code [::post_test::nofigure $out] [string match "error: cannot read the run's log*" $err]
} -result {1 1 1}

test post-rusage-step-nolog {step without run.log: exit 1, no figure} -setup {
    set dir [file join $::post_test::work step_nolog]
    file mkdir $dir
    file copy -force [file join $::post_test::cases step6_clean wave.dat] $dir
} -body {
    lassign [::post_test::run step $::post_test::step6 $dir] code out err
    list $code [::post_test::nofigure $out] [string match "error: cannot read the run's log*" $err]
} -result {1 1 1}

# ---- the generated cases are what their generator writes -------------------------------------

test post-cases-fresh {the committed step and rusage cases equal a fresh run of gen_step_cases.tcl} -setup {
    set fresh [file join $::post_test::work fresh]
    file delete -force $fresh
    file mkdir $fresh
    exec $::post_test::tclsh [file join $::post_test::cases gen_step_cases.tcl] $fresh
} -body {
    set diff {}
    set n 0
    foreach path [lsort [glob -directory $fresh -type f * */*]] {
        set rel [string range $path [expr {[string length $fresh] + 1}] end]
        set f [open $path]; set a [read $f]; close $f
        set cpath [file join $::post_test::cases $rel]
        if {![file exists $cpath]} { lappend diff "missing $rel"; continue }
        set f [open $cpath]; set b [read $f]; close $f
        if {$a ne $b} { lappend diff $rel }
        incr n
    }
    list [expr {$n >= 20}] $diff
} -result {1 {}}

test post-mode {an unknown mode is an error} -body {
    lassign [::post_test::run sine $::post_test::tone4 [file join $::post_test::cases tone4_ok]] code out err
    list $code $out $err
} -result {1 {} {error: unknown mode 'sine' (ramp, step or tone)}}

test post-interp {samples are interpolated linearly between rows} -body {
    ::post::at {0.0 1.0 3.0} {0.0 10.0 30.0} 2.0
} -result 20.0

if {![info exists ::env(POST_TEST_KEEP)]} { file delete -force $::post_test::work }
cleanupTests
