# fit_y22.test -- tests of tcl/fit_y22.tcl on the sweeps in tests/cases/fit_y22/, written from
# known values by tcl/gen_fit_cases.tcl (fit-cases-fresh regenerates and compares them). Each
# value is recovered within 5 %; near_limit, beyond_limit and plain_top_off sit just under and
# just over the fitter's 5 %. A case that misses stays in as a listed miss.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::fit_test {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases fit_y22]
    variable work  [file join $root build tests fit_y22]
    variable tclsh [info nameofexecutable]
    variable keys  {gds cgd cjdb rsub cother d500k gs cs}
    # cases that must fit, and those of them whose added error widens the spans
    variable fits  {d_small d_near_1 vbo_300k plain cell cell_n1 near_limit plain_top_off}
    variable noisy {near_limit plain_top_off}
}
source [file join $::fit_test::root tcl fit_y22.tcl]
source [file join $::fit_test::root tcl gen_fit_cases.tcl]

proc ::fit_test::case {name} { variable cases; file join $cases $name.dat }

# The fit of a case, or the error's message prefixed "error: ".
proc ::fit_test::fit {name} {
    if {[catch {fit_y22::fit [fit_y22::read_sweep [case $name]]} r]} { return "error: $r" }
    return $r
}

# Within 5 % of a known value b; a known zero is judged against 5 % of the scale given.
proc ::fit_test::near {a b {scale 0}} {
    expr {abs($a - $b) <= 0.05 * max(abs($b), abs($scale))}
}

# |a - b| / |a| of two complex {re im}.
proc ::fit_test::reldiff {a b} {
    lassign $a ar ai; lassign $b br bi
    expr {hypot($ar - $br, $ai - $bi) / hypot($ar, $ai)}
}

# The scale a known zero is judged against: the S node's Gs against Gds, its Cs against Cother.
proc ::fit_test::scale {known k} {
    switch -- $k {
        gs      { return [dict get $known gds] }
        cs      { return [dict get $known cother] }
        s_gs_ns { return [expr {[dict get $known gds] * 1e9}] }
        s_cs_ff { return [expr {[dict get $known cother] * 1e15}] }
    }
    return 0
}

# Parameters more than 5 % off their known value, as {name fitted known}; {} when all are within.
proc ::fit_test::misses {name} {
    variable keys
    set fit [fit $name]
    if {[string match "error: *" $fit]} { return [list $fit] }
    set known [gen_fit::known $name]
    set out {}
    foreach k $keys {
        set a [dict get $fit $k]
        set b [dict get $known $k]
        if {![near $a $b [scale $known $k]]} { lappend out [list $k $a $b] }
    }
    return $out
}

# Parameters whose value lies outside its own span.
proc ::fit_test::outside {fit} {
    variable keys
    set out {}
    foreach k $keys {
        lassign [dict get $fit span $k] lo hi
        set v [dict get $fit $k]
        if {$v < $lo * (1 - 1e-9) || $v > $hi * (1 + 1e-9)} { lappend out $k }
    }
    return $out
}

# The message of the error the fit of a case raises ({} if it fits).
proc ::fit_test::failure {name} {
    set fit [fit $name]
    if {[string match "error: *" $fit]} { return [string range $fit 7 end] }
    return {}
}

# Runs the script as the sign-off command's post does; returns {exitcode stdout stderr}.
proc ::fit_test::run {args} {
    variable root; variable tclsh; variable work
    file mkdir $work
    set ofile [file join $work stdout.txt]
    set efile [file join $work stderr.txt]
    set code [catch {exec $tclsh [file join $root tcl fit_y22.tcl] {*}$args >$ofile 2>$efile}]
    set f [open $ofile]; set out [read $f]; close $f
    set f [open $efile]; set err [read $f]; close $f
    return [list $code [string trim $out] [string trim $err]]
}

proc ::fit_test::figure {out name} {
    foreach line [split $out \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> v]} { return $v }
    }
    return {}
}

# The printed figures with the unit factor of each: name, key of gen_fit::known, factor.
set ::fit_test::printed {gds_ns gds 1e9 cgd_ff cgd 1e15 cjdb_ff cjdb 1e15 rsub_kohm rsub 1e-3
    cother_ff cother 1e15 d_500k d500k 1 s_gs_ns gs 1e9 s_cs_ff cs 1e15}

# Every figure the command line prints for a case, judged against its known value: each value
# within 5 %; each span holds its value and the known value (5 % either side), and where the
# case has no added error its ends are within 5 % too; fit_err_pct and fit_err_band_pct below
# 0.01 % and fit_5pct_mhz 100 (plain_top_off: the figures fit-9.3 gives). Returns the misses as
# {figure printed known}, or the error; a figure printed that is not judged here is a miss.
proc ::fit_test::printed_misses {name} {
    variable noisy
    lassign [run [case $name]] code out err
    if {$code != 0} { return [list "exit $code: $err"] }
    set fig [dict create]
    foreach line [split $out \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> n v] || ![string is double -strict $v]} {
            return [list "not a figure line: $line"]
        }
        dict set fig $n $v
    }
    set known [gen_fit::known $name]
    set miss {}
    set judged {}
    foreach {n key factor} $::fit_test::printed {
        set b [expr {[dict get $known $key] * $factor}]
        set sc [scale $known $n]
        foreach m [list $n ${n}_lo ${n}_hi] { lappend judged $m }
        if {![dict exists $fig $n] || ![dict exists $fig ${n}_lo] || ![dict exists $fig ${n}_hi]} {
            lappend miss [list $n missing]
            continue
        }
        set a [dict get $fig $n]; set lo [dict get $fig ${n}_lo]; set hi [dict get $fig ${n}_hi]
        if {![near $a $b $sc]} { lappend miss [list $n $a $b] }
        # the value in its span (to rounding), the known value in it within 5 %
        set eps [expr {1e-9 * abs($a)}]
        set tol [expr {0.05 * max(abs($b), abs($sc))}]
        if {$lo > $a + $eps || $hi < $a - $eps || $lo > $b + $tol || $hi < $b - $tol} {
            lappend miss [list ${n}_span $lo $hi $b]
        }
        if {$name ni $noisy} {
            if {![near $lo $b $sc]} { lappend miss [list ${n}_lo $lo $b] }
            if {![near $hi $b $sc]} { lappend miss [list ${n}_hi $hi $b] }
        }
    }
    lappend judged fit_err_pct fit_err_band_pct fit_5pct_mhz
    if {$name ne "plain_top_off"} {
        foreach {n ok} {fit_err_pct {$v < 0.01} fit_err_band_pct {$v < 0.01} fit_5pct_mhz {[near $v 100.0]}} {
            if {![dict exists $fig $n]} { lappend miss [list $n missing]; continue }
            set v [dict get $fig $n]
            if {![expr $ok]} { lappend miss [list $n $v] }
        }
    }
    dict for {n v} $fig { if {$n ni $judged} { lappend miss [list $n unjudged] } }
    return $miss
}

proc ::fit_test::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# ---- the generated cases are what their generator writes -------------------------------------------

test fit-cases-fresh {the committed sweeps equal a fresh run of tcl/gen_fit_cases.tcl, file for file} -setup {
    set fresh [file join $::fit_test::work fresh]
    file delete -force $fresh
    exec $::fit_test::tclsh [file join $::fit_test::root tcl gen_fit_cases.tcl] $fresh
} -body {
    set a [lsort [glob -tails -directory $fresh *]]
    set b [lsort [glob -tails -directory $::fit_test::cases *]]
    set diff {}
    foreach name $a {
        if {$name ni $b} { lappend diff "not committed: $name"; continue }
        if {[::fit_test::slurp [file join $fresh $name]] ne [::fit_test::slurp [file join $::fit_test::cases $name]]} {
            lappend diff "differs: $name"
        }
    }
    foreach name $b { if {$name ni $a} { lappend diff "not generated: $name" } }
    list [llength $a] $diff
} -result {22 {}}

test fit-cases-note {every committed sweep says in its first line that it is generated} -body {
    set bad {}
    foreach path [lsort [glob -directory $::fit_test::cases *.dat]] {
        set f [open $path]; gets $f line; close $f
        if {$line ne "# generated by tcl/gen_fit_cases.tcl; do not edit"} { lappend bad [file tail $path] }
    }
    set bad
} -result {}

# ---- the list of every case's result (printed; the tests below judge them) ---------------------------

test fit-0.1 {every committed case's result, printed: fitted against known value, or the error it raised} -body {
    set ch [outputChannel]
    set listed 0
    foreach path [lsort [glob -directory $::fit_test::cases *.dat]] {
        set name [file rootname [file tail $path]]
        set fit [::fit_test::fit $name]
        if {[string match "error: *" $fit]} {
            puts $ch [format "fit case %-14s error: %s" $name [string range $fit 7 end]]
        } else {
            set line [format "fit case %-14s" $name]
            set known [gen_fit::known $name]
            set miss {}
            foreach k $::fit_test::keys {
                set a [dict get $fit $k]
                if {[dict exists $known $k]} {
                    set b [dict get $known $k]
                    set sc [::fit_test::scale $known $k]
                    set pct [expr {max(abs($b), abs($sc)) == 0 ? 0.0 : 100.0 * ($a - $b) / max(abs($b), abs($sc))}]
                    append line [format " %s %.4g (%+.2f %%)" $k $a $pct]
                    if {abs($pct) > 5} { lappend miss $k }
                } else {
                    append line [format " %s %.4g" $k $a]
                }
            }
            append line [format " err %.3g %%" [dict get $fit err_pct]]
            append line [expr {[llength $miss] ? " MISS: $miss" : " recovered within 5 %"}]
            puts $ch $line
        }
        incr listed
    }
    expr {$listed > 0}
} -result 1

# ---- recovery of known values ------------------------------------------------------------------------

test fit-1.1 {D << 1 (Rsub 320 Ohm, D 2.7e-6 at 500 kHz, VBO an AC ground): every value within 5 %} -body {
    ::fit_test::misses d_small
} -result {}

test fit-1.2 {D = 1 at 500 kHz (Rsub 117.9 MOhm): every value within 5 %} -body {
    ::fit_test::misses d_near_1
} -result {}

test fit-1.3 {a 0.3 MOhm VBO node and 2.6 fF of unnamed capacitance: every value within 5 %} -body {
    ::fit_test::misses vbo_300k
} -result {}

test fit-1.4 {the bare formula's own circuit (D = 0.5 at 500 kHz): every value within 5 %} -body {
    ::fit_test::misses plain
} -result {}

test fit-1.5 {each value lies in its span, and the branch sum meets the sweep within 5 %} -body {
    set out {}
    foreach name {d_small d_near_1 vbo_300k plain} {
        set fit [::fit_test::fit $name]
        lappend out $name [::fit_test::outside $fit] [expr {[dict get $fit err_pct] < 5}]
    }
    set out
} -result {d_small {} 1 d_near_1 {} 1 vbo_300k {} 1 plain {} 1}

test fit-1.6 {the fitted terminal-voltage terms of vbo_300k: Cgs, Cgb (both branches), Cjsb within 5 %} -body {
    set t [dict get [::fit_test::fit vbo_300k] terms]
    set p [gen_fit::params vbo_300k]
    set out {}
    foreach {key known} [list cgs [dict get $p cgs] cgb_vbo [dict get $p cgb] cgb_w [dict get $p cgb] cjsb [dict get $p cjsb]] {
        if {abs([dict get $t $key] - $known) > 0.05 * $known} { lappend out $key [dict get $t $key] }
    }
    set out
} -result {}

test fit-1.7 {an S-node branch (Gs 3 uS, Cs 60 fF) and a 20 pS drain-to-well conductance: every value within 5 %, Gds as Gds + Gdw} -body {
    ::fit_test::misses cell
} -result {}

test fit-1.8 {an N = 1 cell (source pole at 1 MHz, D = 1 at 500 kHz, Gs -0.5 uS, Cs 4 fF, Gdw 2 pS): every value within 5 %} -body {
    ::fit_test::misses cell_n1
} -result {}

test fit-1.9 {the terminal-voltage terms of cell and cell_n1: Cgs, Cgb (both branches), Cjsb and Gdw within 5 %} -body {
    set out {}
    foreach name {cell cell_n1} {
        set t [dict get [::fit_test::fit $name] terms]
        set k [gen_fit::known $name]
        foreach {key known} [list cgs [dict get $k cgs] cgb_vbo [dict get $k cgb] cgb_w [dict get $k cgb] \
                                  cjsb [dict get $k cjsb] gdw [dict get $k gdw]] {
            if {![::fit_test::near [dict get $t $key] $known]} { lappend out $name $key [dict get $t $key] }
        }
    }
    set out
} -cleanup {
    unset -nocomplain out name t k key known
} -result {}

test fit-1.10 {the cell case's S-node current is over 5 % of |Y22| at 100 MHz and its well current over 5 % of i(vaw) at 10 kHz (so a fit without either must miss)} -body {
    set p [gen_fit::params cell]
    set full [gen_fit::point $p 100e6]
    set nos [gen_fit::point [dict replace $p gs 0 cs 0] 100e6]
    set lo [gen_fit::point $p 1e4]
    set nowell [gen_fit::point [dict replace $p gdw 0] 1e4]
    set ds [::fit_test::reldiff [dict get $full yd] [dict get $nos yd]]
    set dw [::fit_test::reldiff [dict get $lo yw] [dict get $nowell yw]]
    list [expr {$ds > 0.05}] [expr {$dw > 0.05}]
} -cleanup {
    unset -nocomplain p full nos lo nowell ds dw
} -result {1 1}

# ---- the model's formula ---------------------------------------------------------------------------

test fit-2.1 {y22 at D = 1: Gds + w Cjdb / 2 and w (Cgd + Cjdb / 2 + Cother)} -body {
    set w [expr {2 * acos(-1) * 1e6}]
    set p [dict create gds 1e-9 cgd 0.2e-15 cjdb 3e-15 rsub [expr {1 / ($w * 3e-15)}] cother 2e-15]
    lassign [fit_y22::y22 $p 1e6] re im
    list [expr {abs($re - (1e-9 + $w * 3e-15 / 2)) < 1e-12 * $re}] \
         [expr {abs($im - $w * (0.2e-15 + 1.5e-15 + 2e-15)) < 1e-12 * $im}]
} -result {1 1}

test fit-2.2 {y22 of the fit of the plain case reproduces its sweep's Y22 within 1e-6 at every point} -body {
    set data [fit_y22::read_sweep [::fit_test::case plain]]
    set fit [fit_y22::fit $data]
    set worst 0.0
    foreach f [dict get $data f] yd [dict get $data yd] {
        lassign [fit_y22::y22 $fit $f] re im
        set worst [expr {max($worst, hypot($re - [lindex $yd 0], $im - [lindex $yd 1]) / hypot([lindex $yd 0], [lindex $yd 1]))}]
    }
    expr {$worst < 1e-6}
} -result 1

test fit-2.3 {y22 refuses a missing parameter and a frequency that is not above 0} -body {
    list [catch {fit_y22::y22 {gds 1e-9 cgd 1e-16 cjdb 1e-15 rsub 300} 1e5} m1] [string match "*no 'cother'*" $m1] \
         [catch {fit_y22::y22 {gds 1e-9 cgd 1e-16 cjdb 1e-15 rsub 300 cother 0} 0} m2] [string match "*frequency*" $m2]
} -result {1 1 1 1}

# ---- swapped branches --------------------------------------------------------------------------------

test fit-3.1 {Cgd and Cjdb swapped (the VBO and W currents in each other's columns), 0.3 MOhm VBO: an error that says so} -body {
    string match "the VBO and W branches are swapped:*" [::fit_test::failure swap_vbo_300k]
} -result 1

test fit-3.2 {the same swap with D << 1 and VBO an AC ground} -body {
    string match "the VBO and W branches are swapped:*" [::fit_test::failure swap_d_small]
} -result 1

test fit-3.3 {the same swap with D = 1 at 500 kHz} -body {
    string match "the VBO and W branches are swapped:*" [::fit_test::failure swap_d_near_1]
} -result 1

test fit-3.4 {the swap's message gives the values the exchanged columns fit to (Cgd 0.16 fF, Cjdb 2.7 fF)} -body {
    regexp {Cgd ([0-9.e+-]+) fF, Cjdb ([0-9.e+-]+) fF} [::fit_test::failure swap_vbo_300k] -> cgd cjdb
    list $cgd $cjdb
} -result {0.16 2.7}

# ---- bad sweeps --------------------------------------------------------------------------------------

test fit-4.1 {a missing sweep} -body {
    list [catch {fit_y22::read_sweep [file join $::fit_test::cases no_such.dat]} m] [string match "no sweep file *" $m]
} -result {1 1}

test fit-4.2 {an empty sweep: no bytes at all, and the generated note alone} -setup {
    file mkdir $::fit_test::work
    set zero [file join $::fit_test::work zero.dat]
    close [open $zero w]
} -body {
    list [catch {fit_y22::read_sweep $zero} m1] [string match "*the sweep is empty*" $m1] \
         [catch {fit_y22::read_sweep [::fit_test::case empty]} m2] [string match "*the sweep is empty*" $m2]
} -result {1 1 1 1}

test fit-4.3 {a sweep cut inside a row} -body {
    list [catch {fit_y22::read_sweep [::fit_test::case truncated]} m] [string match "*line 23: 7 values, expected 18 (a truncated or garbled row)" $m]
} -result {1 1}

test fit-4.4 {a garbled number} -body {
    list [catch {fit_y22::read_sweep [::fit_test::case garbled]} m] [string match "*line 12: '*O*' in column 6 ('yg') is not a number" $m]
} -result {1 1}

test fit-4.5 {a NaN} -body {
    list [catch {fit_y22::read_sweep [::fit_test::case nan]} m] [string match "*line 18: NaN in column 2 ('yd')" $m]
} -result {1 1}

test fit-4.6 {frequencies that do not rise} -body {
    list [catch {fit_y22::read_sweep [::fit_test::case not_rising]} m] [string match "*line 15: the frequencies do not rise*" $m]
} -result {1 1}

test fit-4.7 {no line of names (wrdata without wr_vecnames)} -body {
    list [catch {fit_y22::read_sweep [::fit_test::case no_header]} m] [string match "*not a line of names*" $m]
} -result {1 1}

test fit-4.8 {a missing column (no v(xc.cp))} -body {
    list [catch {fit_y22::read_sweep [::fit_test::case no_column]} m] [string match "*no column 'vcs' (v(xc.cp))*" $m]
} -result {1 1}

# ---- parameters the data do not constrain ------------------------------------------------------------

test fit-5.1 {no point at or below 100 kHz: Gds is not constrained} -body {
    string match "Gds is not constrained:*" [::fit_test::failure no_low]
} -result 1

test fit-5.2 {v(W) zero at every point: Rsub is not constrained} -body {
    string match "Rsub is not constrained:*" [::fit_test::failure w_grounded]
} -result 1

test fit-5.3 {the cascode source at one real voltage: Cgd cannot be told from Cgs} -body {
    string match "Cgd is not constrained:*Cgs*" [::fit_test::failure cp_flat]
} -result 1

# ---- the command line, as the cell_y22 bench's post ------------------------------------------------

test fit-6.1 {a good sweep: exit 0 and every figure with its span} -body {
    lassign [::fit_test::run [::fit_test::case vbo_300k]] code out err
    set missing {}
    foreach name {gds_ns cgd_ff cjdb_ff rsub_kohm cother_ff d_500k} {
        foreach n [list $name ${name}_lo ${name}_hi] {
            if {![string is double -strict [::fit_test::figure $out $n]]} { lappend missing $n }
        }
    }
    foreach n {fit_err_pct fit_err_band_pct fit_5pct_mhz} {
        if {![string is double -strict [::fit_test::figure $out $n]]} { lappend missing $n }
    }
    # the case is written from the fitter's own formula: its error is rounding, far below 1e-6 %
    list $code $missing [::fit_test::figure $out cother_ff] [::fit_test::figure $out rsub_kohm] [expr {[::fit_test::figure $out fit_err_pct] < 1e-6}] $err
} -result {0 {} 2.6 0.32 1 {}}

test fit-6.2 {a bad sweep: exit 1, one "error: ..." line on stderr, no figure} -body {
    set out {}
    foreach name {nan truncated swap_vbo_300k no_low no_such} {
        lassign [::fit_test::run [::fit_test::case $name]] code o stderr_text
        lappend out $name $code [expr {![string match "* = *" $o]}] [string match "error: fit_y22: *" $stderr_text] [llength [split $stderr_text \n]]
    }
    set out
} -result {nan 1 1 1 1 truncated 1 1 1 1 swap_vbo_300k 1 1 1 1 no_low 1 1 1 1 no_such 1 1 1 1}

test fit-6.4 {every figure printed for each case that must fit, against its known value (values within 5 %, spans holding them)} -body {
    set out {}
    foreach name $::fit_test::fits {
        set m [::fit_test::printed_misses $name]
        if {[llength $m]} { lappend out $name $m }
    }
    set out
} -cleanup {
    unset -nocomplain out name m
} -result {}

test fit-6.3 {no file named: exit 1 with the usage} -body {
    lassign [::fit_test::run] code out err
    list $code [string match "error: fit_y22: usage:*" $err]
} -result {1 1}

# ---- the simulator's printed precision ---------------------------------------------------------------

test fit-8.1 {the cell case is written as wrdata writes it at the bench's numdgt: each name " %-(N+7)s", each value "% .Ne "} -body {
    set deck [::fit_test::slurp [file join $::fit_test::root benches cell_y22.sp]]
    if {![regexp -line {^option numdgt=(\d+)$} $deck -> nd]} { error "benches/cell_y22.sp sets no numdgt" }
    set lines [split [string trimright [::fit_test::slurp [::fit_test::case cell]] \n] \n]
    while {[string index [lindex $lines 0] 0] eq "#"} { set lines [lrange $lines 1 end] }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set head ""
    foreach n $names { append head [format " %-*s" [expr {$nd + 7}] $n] }
    set bad 0
    foreach line [lrange $lines 1 end] {
        set again ""
        foreach v [regexp -all -inline {\S+} $line] { append again [format "% .*e " $nd $v] }
        if {$again ne $line} { incr bad }
    }
    list $nd [expr {$head eq [lindex $lines 0]}] [llength [lrange $lines 1 end]] $bad
} -cleanup {
    unset -nocomplain deck nd lines names head n bad line again v
} -result {10 1 41 0}

# ---- the 5 % limits ---------------------------------------------------------------------------------

test fit-9.1 {i(vavb) 5.2 % high at 1 MHz: the VBO branch misses by just under 5 % (4.5 to 5), and the sweep fits} -body {
    set fit [::fit_test::fit near_limit]
    if {[string match "error: *" $fit]} { return $fit }
    set resid_pct [expr {[dict get $fit terms resid_vbo] * 100}]
    list [expr {$resid_pct > 4.5 && $resid_pct < 5.0}] [::fit_test::misses near_limit]
} -cleanup {
    unset -nocomplain fit resid_pct
} -result {1 {}}

test fit-9.2 {i(vavb) 5.8 % high at 1 MHz: the VBO branch misses by over 5 % (up to 5.8), and the fitter refuses the sweep} -body {
    set msg [::fit_test::failure beyond_limit]
    set ok [regexp {^the VBO branch's terms miss its current by up to ([0-9.]+) %} $msg -> miss_pct]
    lassign [::fit_test::run [::fit_test::case beyond_limit]] code out err
    list $ok [expr {$ok && $miss_pct > 5.0 && $miss_pct <= 5.8}] $code [expr {![string match "* = *" $out]}] [string match "error: fit_y22: the VBO branch's terms miss*" $err]
} -cleanup {
    unset -nocomplain msg ok miss_pct code out err
} -result {1 1 1 1 1}

test fit-9.3 {Y22 6 % high at 50.1 MHz and 8 % at 79.4 and 100 MHz: the branch sum within 5 % to 63.1 MHz (fit_5pct_mhz), over 5 % above} -body {
    lassign [::fit_test::run [::fit_test::case plain_top_off]] code out err
    set f5 [::fit_test::figure $out fit_5pct_mhz]
    set err_pct [::fit_test::figure $out fit_err_pct]
    set band_pct [::fit_test::figure $out fit_err_band_pct]
    list $code [expr {abs($f5 - 63.0957) < 1e-3}] [expr {$err_pct > 5.0 && $err_pct <= 8.0}] [expr {$band_pct < 5.0}]
} -cleanup {
    unset -nocomplain code out err f5 err_pct band_pct
} -result {0 1 1 1}

# ---- the bench writes what the fitter reads --------------------------------------------------------

test fit-7.1 {benches/cell_y22.sp writes cell_y22.dat with wr_vecnames, the six vectors under the fitter's names, then rusage} -body {
    set deck [::fit_test::slurp [file join $::fit_test::root benches cell_y22.sp]]
    set lets {}
    foreach {name expr} {yd i(vad) yg i(vavb) yw i(vaw) vg v(vboc) vw v(wc) vcs v(xc.cp)} {
        lappend lets [regexp -line "^let $name = [string map {( \\( ) \\) . \\.} $expr]\$" $deck]
    }
    list $lets [regexp -line {^set wr_vecnames$} $deck] \
        [regexp -line {^wrdata cell_y22\.dat yd yg yw vg vw vcs$} $deck] \
        [regexp {wrdata cell_y22\.dat.*rusage all} $deck]
} -result {{1 1 1 1 1 1} 1 1 1}

test fit-7.2 {the cell_y22 bench's post in signoff/cayda.toml runs the fitter on the run's sweep} -body {
    set toml [::fit_test::slurp [file join $::fit_test::root signoff cayda.toml]]
    regexp {name = "cell_y22"\ndeck = "benches/cell_y22.sp"\npost = "tclsh tcl/fit_y22.tcl \$SIGNOFF_DIR/cell_y22.dat"\n} $toml
} -result 1

cleanupTests
