# spectrum.test -- tcl/spectrum.tcl, the continuous-time spectrum's post.
#
# Cases in tests/cases/spectrum/, written by its gen_cases.tcl: a 16-sample, 3-cycle record
# (rec16.frame) with a known tone, known spurs, a glitch train of known areas, and broken waves,
# logs and frames. The script runs as the sign-off command runs it; its spectrum.csv goes to
# build/tests/spectrum/.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::spectrum_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases spectrum]
    variable work  [file join $root build tests spectrum]
    variable tclsh [info nameofexecutable]
}
source [file join $::spectrum_test::root tcl spectrum.tcl]
source [file join $::spectrum_test::root tcl gen_stimulus.tcl]
source [file join $::spectrum_test::cases gen_cases.tcl]

# Runs the script on case CASE (a folder of the cases, or any path) with FRAME; returns
# {exitcode stdout stderr}.
proc ::spectrum_test::run {case frame args} {
    variable root; variable cases; variable work; variable tclsh
    file mkdir $work
    set dir [expr {[file pathtype $case] eq "absolute" ? $case : [file join $cases $case]}]
    set cmd [list $tclsh [file join $root tcl spectrum.tcl] -dir $dir -csv [file join $work spectrum.csv] {*}$args [file join $cases $frame]]
    set ofile [file join $work stdout.txt]
    set efile [file join $work stderr.txt]
    set code [catch {exec {*}$cmd >$ofile 2>$efile}]
    set f [open $ofile]; set out [read $f]; close $f
    set f [open $efile]; set err [read $f]; close $f
    return [list $code [string trim $out] [string trim $err]]
}

proc ::spectrum_test::fig {out name} {
    foreach line [split $out \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> v]} { return $v }
    }
    return {}
}

# A defect: exit 1, no figure, one line "error: ..." matching pattern.
proc ::spectrum_test::refused {res pattern} {
    lassign $res code out err
    return [expr {$code == 1 && $out eq "" && [llength [split $err \n]] == 1
        && [string match "error: *" $err] && [regexp -- $pattern $err]}]
}

proc ::spectrum_test::near {x want tol} {
    return [expr {$x ne "" && abs($x - $want) <= $tol}]
}

proc ::spectrum_test::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# ---- the cases are the generator's --------------------------------------------------------------

test spectrum-1.1 {the committed cases equal a fresh generation} -body {
    set fresh [file join $::spectrum_test::work cases]
    file delete -force $fresh
    gen::write $fresh
    set diffs {}
    foreach path [glob -directory $fresh * */*] {
        if {[file isdirectory $path]} continue
        set rel [string range $path [string length $fresh/] end]
        set mine [file join $::spectrum_test::cases $rel]
        if {![file exists $mine] || [::spectrum_test::slurp $mine] ne [::spectrum_test::slurp $path]} { lappend diffs $rel }
    }
    set diffs
} -result {}

# ---- known spectra -------------------------------------------------------------------------------

test spectrum-2.1 {a known tone: its amplitude within 0.002 dB, nothing else above -90 dBc} -body {
    set r [::spectrum_test::run tone rec16.frame]
    set out [lindex $r 1]
    list [lindex $r 0] [::spectrum_test::near [::spectrum_test::fig $out fund_mv] 300.0 0.07] \
        [expr {[::spectrum_test::fig $out sfdr_dbc] > 90}]
} -result {0 1 1}

test spectrum-2.2 {a spur at -40 dBc in bin 8 (1 MHz): SFDR 40 within 0.1 dB, bin 8, harmonic 8} -body {
    set out [lindex [::spectrum_test::run spur rec16.frame] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out sfdr_dbc] 40.0 0.1] [::spectrum_test::fig $out spur_bin] \
        [::spectrum_test::fig $out spur_harmonic] [::spectrum_test::near [::spectrum_test::fig $out spur_dbc] -40.0 0.1]
} -result {1 8 8 1}

test spectrum-2.3 {the same with 64 bins, where the box's droop differs by 0.19 dB between bins 3 and 8} -body {
    set out [lindex [::spectrum_test::run spur rec16.frame -bins 64] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out sfdr_dbc] 40.0 0.1] [::spectrum_test::near [::spectrum_test::fig $out fund_mv] 300.0 0.07]
} -result {1 1}

test spectrum-2.4 {a spur at -45 dBc in bin 1, the lowest bin searched (a vd column)} -body {
    set out [lindex [::spectrum_test::run spur1 rec16.frame] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out sfdr_dbc] 45.0 0.1] [::spectrum_test::fig $out spur_bin]
} -result {1 1}

test spectrum-2.5 {a 1 ns glitch train of known areas: the spur of their areas, -50 dBc in bin 5; the judged instants miss it} -body {
    set out [lindex [::spectrum_test::run glitch rec16.frame] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out sfdr_dbc] 50.0 0.1] [::spectrum_test::fig $out spur_bin] \
        [expr {[::spectrum_test::fig $out sfdr_sampled_dbc] > 90}]
} -result {1 5 1}

test spectrum-2.6 {the glitch train with 256 bins (31 ns each, 31 times the glitch): still -50 dBc within 0.1 dB} -body {
    set out [lindex [::spectrum_test::run glitch rec16.frame -bins 256] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out sfdr_dbc] 50.0 0.1] [::spectrum_test::fig $out spur_bin]
} -result {1 5}

test spectrum-2.7 {the settled-sample view of the spur in bin 1 agrees (-45 dBc)} -body {
    set out [lindex [::spectrum_test::run spur1 rec16.frame] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out sfdr_sampled_dbc] 45.0 0.1] [::spectrum_test::fig $out sampled_spur_bin]
} -result {1 1}

test spectrum-2.10 {a DAC staircase: the continuous fundamental carries the hold's sinc (282.95 mV), the judged levels 300 mV} -body {
    set out [lindex [::spectrum_test::run stairs rec16.frame] 1]
    list [::spectrum_test::near [::spectrum_test::fig $out fund_mv] 282.95 0.05] \
        [::spectrum_test::near [::spectrum_test::fig $out fund_sampled_mv] 300.0 0.01] [expr {[::spectrum_test::fig $out sfdr_dbc] > 150}]
} -result {1 1 1}

test spectrum-2.11 {the staircase with 4 bins a period: its images fold in by under 0.1 dB} -body {
    set out [lindex [::spectrum_test::run stairs rec16.frame -bins 64] 1]
    set db [expr {20 * log10([::spectrum_test::fig $out fund_mv] / 282.95)}]
    expr {abs($db) < 0.1}
} -result 1

test spectrum-2.12 {the record's two ends: a staircase leaves nothing, the tone its points' own 0.02 mV, a drift of 1 mV/us 8 mV} -body {
    set w {{case} { ::spectrum_test::fig [lindex [::spectrum_test::run $case rec16.frame] 1] wrap_mv }}
    list [expr {[apply $w stairs] < 1e-6}] [expr {[apply $w tone] < 0.05}] [::spectrum_test::near [apply $w drift] 8.0 0.05]
} -result {1 1 1}

test spectrum-2.8 {the csv holds bins 1 .. 8 at 125 kHz apart, the fundamental at 0 dBc and the spur at -40} -body {
    ::spectrum_test::run spur rec16.frame
    set rows [split [string trim [::spectrum_test::slurp [file join $::spectrum_test::work spectrum.csv]]] \n]
    list [llength $rows] [lindex $rows 0] [lindex $rows 3] [lindex [split [lindex $rows 8] ,] 0] \
        [::spectrum_test::near [lindex [split [lindex $rows 8] ,] 2] -40.0 0.1]
} -result {9 bin,freq_hz,dbc 3,375000,0.000 8 1}

test spectrum-2.9 {-cost adds the run's counts from run.log} -body {
    set out [lindex [::spectrum_test::run tone rec16.frame -cost] 1]
    list [::spectrum_test::fig $out tran_iterations] [::spectrum_test::fig $out tran_accepted] \
        [::spectrum_test::fig $out tran_rejected] [::spectrum_test::fig $out analysis_cpu_s]
} -result {123456 7000 2000 61.5}

test spectrum-2.13 {against another wave: the spur in bin 8, the spur in bin 1, the glitches' bin 5, each at its own level} -body {
    set d {{case} {
        set out [lindex [::spectrum_test::run $case rec16.frame -against [file join $::spectrum_test::cases tone wave.dat]] 1]
        list [format %.1f [::spectrum_test::fig $out diff_dbc]] [::spectrum_test::fig $out diff_bin]
    }}
    list [apply $d spur] [apply $d spur1] [apply $d glitch]
} -result {{-40.0 8} {-45.0 1} {-50.0 5}}

test spectrum-2.14 {against the same wave 0.9 times as large and 20 ns later: gain and delay taken out, nothing left above -90 dBc} -body {
    set out [lindex [::spectrum_test::run spur rec16.frame -against [file join $::spectrum_test::cases spurd wave.dat]] 1]
    expr {[::spectrum_test::fig $out diff_dbc] < -90}
} -result 1

# ---- defects: exit 1, one error line, no figure ------------------------------------------------------

test spectrum-3.1 {a missing wave} -body {
    file mkdir [file join $::spectrum_test::work empty]
    ::spectrum_test::refused [::spectrum_test::run [file join $::spectrum_test::work empty] rec16.frame] {cannot read the wave file}
} -result 1

test spectrum-3.2 {a garbled value} -body {
    ::spectrum_test::refused [::spectrum_test::run garbled rec16.frame] {line 4: '3.3608516434x-01' is not a finite number}
} -result 1

test spectrum-3.3 {a short row} -body {
    ::spectrum_test::refused [::spectrum_test::run shortrow rec16.frame] {line 4: 2 values, expected 3}
} -result 1

test spectrum-3.4 {a NaN} -body {
    ::spectrum_test::refused [::spectrum_test::run nan rec16.frame] {line 5: 'nan' is not a finite number}
} -result 1

test spectrum-3.5 {a time that goes back} -body {
    ::spectrum_test::refused [::spectrum_test::run decreasing rec16.frame] {line 5: time does not increase}
} -result 1

test spectrum-3.6 {no v(outn) and no vd column} -body {
    ::spectrum_test::refused [::spectrum_test::run nocolumn rec16.frame] {no column 'vd', nor 'v\(outp\)' and 'v\(outn\)'}
} -result 1

test spectrum-3.7 {a wave that ends one period before the record does} -body {
    ::spectrum_test::refused [::spectrum_test::run short rec16.frame] {the record needs 3.5e-06 to 1.15e-05 s}
} -result 1

test spectrum-3.8 {a wave that starts a period into the record} -body {
    ::spectrum_test::refused [::spectrum_test::run late rec16.frame] {the wave covers 4e-06 to 1.2e-05 s}
} -result 1

test spectrum-3.14 {a wave that ends half a period after the record, short of the period that wrap_mv compares} -body {
    ::spectrum_test::refused [::spectrum_test::run noafter rec16.frame] {before one period past the record \(1.2e-05 s\)}
} -result 1

test spectrum-3.15 {against itself, and against a missing wave} -body {
    list [::spectrum_test::refused [::spectrum_test::run tone rec16.frame -against [file join $::spectrum_test::cases tone wave.dat]] {do not differ outside bin 3}] \
        [::spectrum_test::refused [::spectrum_test::run tone rec16.frame -against [file join $::spectrum_test::work nowave.dat]] {cannot read the wave file}]
} -result {1 1}

test spectrum-3.9 {-cost with a count that cannot be read} -body {
    ::spectrum_test::refused [::spectrum_test::run badlog rec16.frame -cost] {'Transient iterations = 12x456' is not a count}
} -result 1

test spectrum-3.10 {-cost with no run.log} -body {
    ::spectrum_test::refused [::spectrum_test::run spur rec16.frame -cost] {cannot read the run's log}
} -result 1

test spectrum-3.11 {a frame with no record} -body {
    ::spectrum_test::refused [::spectrum_test::run tone norecord.frame] {no 'first' in the frame}
} -result 1

test spectrum-3.12 {a record past its codes} -body {
    ::spectrum_test::refused [::spectrum_test::run tone pastcodes.frame] {runs past the 17 codes}
} -result 1

test spectrum-3.13 {bins not a power of two, and fewer bins than samples} -body {
    list [::spectrum_test::refused [::spectrum_test::run tone rec16.frame -bins 100] {bins 100 is not a power of two}] \
        [::spectrum_test::refused [::spectrum_test::run tone rec16.frame -bins 8] {bins 8 is not}]
} -result {1 1}

# ---- the parts ------------------------------------------------------------------------------------

test spectrum-4.1 {exact bin means of a piecewise-linear wave, a time point on a bin edge and a segment over three bins} -body {
    # 0 -> 1 over [0, 1], then 1 -> -1 over [1, 4]
    lmap v [spectrum::bin_means {0 1 4} {0 1 -1} 0.0 4.0 4] { format %.6f $v }
} -result {0.500000 0.666667 0.000000 -0.666667}

test spectrum-4.5 {a wave that ends exactly at the record's end fills its last bin} -body {
    set m [spectrum::bin_means {3.5e-6 1.15e-5} {1.0 1.0} 3.5e-6 1.15e-5 32768]
    list [llength $m] [format %.12f [lindex $m end]]
} -result {32768 1.000000000000}

test spectrum-4.6 {the judged instants: 5 ns before the CLK fall two periods after each code goes on CODE} -body {
    set i [spectrum::instants [spectrum::read_frame [file join $::spectrum_test::cases rec16.frame]]]
    list [llength $i] [format %.4e [lindex $i 0]] [format %.4e [lindex $i end]]
} -result {16 3.9950e-06 1.1495e-05}

test spectrum-4.2 {the product's bins: 2^15, 32 a period} -body {
    set spectrum::bins
} -result 32768

test spectrum-4.3 {the lowest harmonic folding into a bin: 1024 samples, 51 cycles} -body {
    list [spectrum::harmonic 51 1024 102] [spectrum::harmonic 51 1024 153] [spectrum::harmonic 51 1024 [expr {1024 - 11 * 51}]]
} -result {2 3 11}

test spectrum-4.4 {the product's record: 1024 samples, 51 cycles, from 10.5 us; periodic across both ends} -body {
    set fr [spectrum::read_frame [file join $::spectrum_test::root benches sfdr.frame]]
    set codes [dict get $fr codes]
    set first [dict get $fr first]
    set rec [lrange $codes $first [expr {$first + 1023}]]
    list [dict get $fr samples] [dict get $fr cycles] $first \
        [format %.4g [expr {[dict get $fr lead] + ($first + 1) * [dict get $fr period]}]] \
        [expr {$rec eq [stim::tone_codes 1024 51 -1.0]}] \
        [expr {[lrange $codes 0 [expr {$first - 1}]] eq [lrange $rec end-[expr {$first - 1}] end]}] \
        [expr {[lindex $codes end] == [lindex $rec 0]}]
} -result {1024 51 16 1.05e-05 1 1 1}

# ---- the model's wave (benches/model_cont_tb.sv, through tcl/sfdr_transistor.tcl) -----------------

source [file join $::spectrum_test::root tcl sfdr_transistor.tcl]
set sfdr::verbose 0

# The nominal model over a 16-sample, 3-cycle record of the product's kind, once for the tests below.
proc ::spectrum_test::model16 {} {
    variable work
    variable m16
    if {[info exists m16]} { return $m16 }
    set rec [stim::sfdr_record 16 3 2]
    set dir [file join $work model16]
    set wave [sfdr::model_wave "" [dict get $rec codes] $dir]
    set frame [file join $work model16.frame]
    set f [open $frame w]; puts -nonewline $f [stim::sfdr_frame_text $rec]; close $f
    lassign [spectrum::read_wave $wave] t y
    set m16 [dict create rec $rec t $t y $y figs [spectrum::analyse $wave [spectrum::read_frame $frame] 4096]]
    return $m16
}

test spectrum-5.1 {the model's wave: time and vd every nanosecond, half a nanosecond off the model's steps, from the lead to two periods past the last code} -body {
    set m [::spectrum_test::model16]
    set t [dict get $m t]
    list [format %.4e [lindex $t 0]] [format %.4e [expr {[lindex $t 1] - [lindex $t 0]}]] \
        [expr {abs([lindex $t end] - (2e-6 + (19 + 2) * 500e-9)) < 1e-9}]
} -result {2.0005e-06 1.0000e-09 1}

test spectrum-5.2 {the nominal model switches at the CLK fall that the frame names: code j at lead + (j+1) periods} -body {
    set m [::spectrum_test::model16]
    set t [dict get $m t]; set y [dict get $m y]
    set codes [dict get $m rec codes]
    # the record's first code (index 2) reaches the switches at 3.5 us; the pre-roll's last before it
    set lsb 3.125e-3
    set code {{x} { upvar t t y y lsb lsb; format %.1f [expr {[post::at $t $y $x] / $lsb + 128}] }}
    list [lindex $codes 1] [apply $code 3.4995e-6] [lindex $codes 2] [apply $code 3.6e-6] [apply $code 3.9995e-6]
} -result {23 23.0 128 128.0 128.0}

test spectrum-5.3 {the nominal model's continuous fundamental: its codes' own times 3.125 mV, less the hold's sinc and the load's pole} -body {
    set m [::spectrum_test::model16]
    set codes [lrange [dict get $m rec codes] 2 17]
    set pi [expr {acos(-1)}]
    set re 0.0; set im 0.0; set j 0
    foreach c $codes {
        set re [expr {$re + ($c - 128) * cos(2 * $pi * 3 * $j / 16)}]
        set im [expr {$im + ($c - 128) * sin(2 * $pi * 3 * $j / 16)}]
        incr j
    }
    set a [expr {2 * hypot($re, $im) / 16 * 3.125}]
    set x [expr {$pi * 3 / 16}]
    set w [expr {2 * $pi * 375e3 * 12.5e-9}]
    set cont [expr {$a * sin($x) / $x / hypot(1, $w)}]
    set figs [dict get $m figs]
    list [expr {abs([dict get $figs fund_sampled_mv] - $a) < 1e-3}] \
        [expr {abs(20 * log10([dict get $figs fund_mv] / $cont)) < 0.01}]
} -result {1 1}

cleanupTests
