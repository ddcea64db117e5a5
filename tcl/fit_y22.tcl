# fit_y22.tcl -- Y22 fitter: one steering cell's output admittance, branch by branch, from the .ac
# sweep of benches/cell_y22.sp (its post script).
#   tclsh tcl/fit_y22.tcl FILE     prints "name = number"; on bad input "error: ..." and exit 1
#   source tcl/fit_y22.tcl         defines fit_y22::read_sweep FILE, fit_y22::fit DATA and
#                                  fit_y22::y22 PARAMS F (the model's Y22, terminals AC-grounded)
# Prints gds_ns, cgd_ff, cjdb_ff, rsub_kohm, cother_ff, d_500k (D = w Rsub Cjdb), s_gs_ns and
# s_cs_ff (the S node's Gs + jw Cs), each with _lo and _hi for its span; fit_err_pct and
# fit_err_band_pct (the largest |branch sum - Y22| / |Y22| over the sweep and up to 10 MHz) and
# fit_5pct_mhz (up to where the sum stays within 5 %).
# VBO and W are not AC grounds, so each branch is fitted by linear least squares against its own
# terminal voltages; Gds, Cother and the S node then come from what remains of Y22. A parameter
# the data do not constrain, a branch its terms miss by over 5 %, a negative capacitance or Cgd
# above Cjdb is an error; a sweep that fits with i(vavb) and i(vaw) exchanged is reported as swapped.
# The W branch carries a real Gdw (impact ionisation, about 1 pS: 7 % of an N = 1 cell's W current
# at 10 kHz).

namespace eval fit_y22 {
    variable gds_band 100e3       ;# Gds from the points at or below this frequency (Hz)
    variable model_band 10e6      ;# Cother's band, and err_band_pct's: under the load's 11.6 MHz pole
    variable f_d 500e3            ;# d500k: D = w Rsub Cjdb at this frequency
    variable rsub_phase 1e-3      ;# the largest |phase| of v(W) / i(vaw) at any point (rad)
    variable rsub_spread 1e-2     ;# the largest (hi - lo) / value of the per-point Rsub
    variable branch_tol 0.05      ;# a branch's terms must give its current within this at each point
    variable span_tol 0.5         ;# (hi - lo) / |value| above this: not constrained
    variable sigma_tol 0.05       ;# a term's standard error / value above this: not constrained
    variable neg_tol 0.05         ;# a term below -neg_tol x the branch's sum of |terms|: negative
    variable negligible 1e-6      ;# a term whose voltage stays below this (V per V) is left out
    variable err_tol 5.0          ;# fit_5pct_mhz: the band in which the branch sum is within this (%)
    variable min_points 4
    # key, then the names a column may have (the model bench's let names first, then ngspice's)
    variable columns {
        yd  {yd i(vad)}
        yg  {yg i(vavb)}
        yw  {yw i(vaw)}
        vg  {vg v(vboc)}
        vw  {vw v(wc)}
        vcs {vcs v(xc.cp)}
    }
    variable pi [expr {acos(-1)}]
}

# ---- complex numbers as {re im} ------------------------------------------------------------------

proc fit_y22::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc fit_y22::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc fit_y22::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc fit_y22::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    if {$m == 0} { error "division by a zero complex number" }
    list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
}
proc fit_y22::cscale {a s} { list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}] }
proc fit_y22::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
# a / (j w)
proc fit_y22::overjw {a w} { list [expr {[lindex $a 1] / $w}] [expr {-[lindex $a 0] / $w}] }

# ---- reading ---------------------------------------------------------------------------------------

proc fit_y22::read_sweep {path} {
    variable columns
    variable min_points
    if {![file exists $path]} { error "no sweep file '$path'" }
    if {![file isfile $path] || ![file readable $path]} { error "cannot read the sweep file '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    # notes (#) and blank lines before the line of names
    set i 0
    while {$i < [llength $lines]} {
        set t [string trim [lindex $lines $i]]
        if {$t ne "" && [string index $t 0] ne "#"} break
        incr i
    }
    if {$i >= [llength $lines]} { error "$path: the sweep is empty (no line of names, no data)" }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines $i]]]
    foreach n $names {
        if {[string is double -strict $n] || [string match -nocase *nan* $n]} {
            error "$path: the first line is not a line of names (set wr_vecnames before wrdata)"
        }
    }
    # the layout: frequency columns, and each complex vector as two columns of one name (re, im)
    set fcols {}
    set vec [dict create]
    set k 0
    set ncol [llength $names]
    while {$k < $ncol} {
        set n [lindex $names $k]
        if {$n eq "frequency"} {
            lappend fcols $k
            incr k
            continue
        }
        if {$k + 1 >= $ncol || [lindex $names [expr {$k + 1}]] ne $n} {
            error "$path: column '$n' is not complex (re and im under one name): an .ac sweep written by wrdata has both"
        }
        if {[dict exists $vec $n]} { error "$path: the vector '$n' is written twice" }
        dict set vec $n $k
        incr k 2
    }
    if {[llength $fcols] == 0 || [lindex $fcols 0] != 0} {
        error "$path: the first column is not 'frequency' (columns: $names)"
    }
    set where [dict create]
    dict for {key spellings} $columns {
        set found {}
        foreach s $spellings {
            if {[dict exists $vec $s]} { set found $s; break }
        }
        if {$found eq ""} {
            error "$path: no column '[lindex $spellings 0]' ([lindex $spellings 1]) (columns: $names)"
        }
        dict set where $key [dict get $vec $found]
    }
    # the rows
    set rows {}
    set lineno $i
    foreach line [lrange $lines [expr {$i + 1}] end] {
        incr lineno
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] == 0} continue
        set at "$path line [expr {$lineno + 1}]"
        if {[llength $vals] != $ncol} {
            error "$at: [llength $vals] values, expected $ncol (a truncated or garbled row)"
        }
        set c 0
        foreach v $vals {
            if {[string match -nocase *nan* $v]} { error "$at: NaN in column [expr {$c + 1}] ('[lindex $names $c]')" }
            if {[string match -nocase *inf* $v]} { error "$at: an infinite value in column [expr {$c + 1}] ('[lindex $names $c]')" }
            if {![string is double -strict $v]} { error "$at: '$v' in column [expr {$c + 1}] ('[lindex $names $c]') is not a number" }
            incr c
        }
        lappend rows [list [expr {$lineno + 1}] $vals]
    }
    if {[llength $rows] == 0} { error "$path: the sweep is empty (a line of names and no data)" }
    if {[llength $rows] < $min_points} {
        error "$path: [llength $rows] points; a fit needs at least $min_points"
    }
    set freq {}
    set data [dict create]
    dict for {key -} $columns { dict set data $key {} }
    set prev ""
    foreach row $rows {
        lassign $row ln vals
        set fr [expr {double([lindex $vals 0])}]
        foreach fc [lrange $fcols 1 end] {
            set other [expr {double([lindex $vals $fc])}]
            if {abs($other - $fr) > 1e-9 * abs($fr)} {
                error "$path line $ln: the frequency columns disagree ($fr and $other)"
            }
        }
        if {$fr <= 0} { error "$path line $ln: frequency $fr is not above 0" }
        if {$prev ne "" && $fr <= $prev} {
            error "$path line $ln: the frequencies do not rise ($prev Hz, then $fr Hz)"
        }
        set prev $fr
        lappend freq $fr
        dict for {key c} $where {
            dict lappend data $key [list [expr {double([lindex $vals $c])}] [expr {double([lindex $vals [expr {$c + 1}]])}]]
        }
    }
    dict set data f $freq
    dict set data path $path
    return $data
}

# ---- least squares ---------------------------------------------------------------------------------

# Fits y_k = sum_i x_i col_i,k over complex points, the re and im parts as separate equations, x
# real. cols: a list of columns (each a list of {re im}). Returns {x sigma rank_ok} with the
# columns scaled to unit norm for the solve; rank_ok is 0 when the columns cannot be told apart.
proc fit_y22::lsq {y cols} {
    set p [llength $cols]
    set scale {}
    foreach col $cols {
        set s 0.0
        foreach z $col { set s [expr {$s + [lindex $z 0] ** 2 + [lindex $z 1] ** 2}] }
        lappend scale [expr {sqrt($s)}]
    }
    # normal equations of the scaled columns
    for {set a 0} {$a < $p} {incr a} {
        set rhs($a) 0.0
        for {set b 0} {$b < $p} {incr b} { set m($a,$b) 0.0 }
    }
    set n [llength $y]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $y $k] yr yi
        for {set a 0} {$a < $p} {incr a} {
            lassign [lindex $cols $a $k] ar ai
            set sa [lindex $scale $a]
            set ar [expr {$ar / $sa}]; set ai [expr {$ai / $sa}]
            set rhs($a) [expr {$rhs($a) + $ar * $yr + $ai * $yi}]
            for {set b $a} {$b < $p} {incr b} {
                lassign [lindex $cols $b $k] br bi
                set sb [lindex $scale $b]
                set m($a,$b) [expr {$m($a,$b) + $ar * $br / $sb + $ai * $bi / $sb}]
            }
        }
    }
    for {set a 0} {$a < $p} {incr a} {
        for {set b 0} {$b < $a} {incr b} { set m($a,$b) $m($b,$a) }
    }
    # Gauss-Jordan on [M | I] with partial pivoting: M^-1
    for {set a 0} {$a < $p} {incr a} {
        for {set b 0} {$b < $p} {incr b} { set inv($a,$b) [expr {$a == $b ? 1.0 : 0.0}] }
    }
    set rank_ok 1
    for {set c 0} {$c < $p} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < $p} {incr r} {
            if {abs($m($r,$c)) > abs($m($piv,$c))} { set piv $r }
        }
        if {abs($m($piv,$c)) < 1e-12} { set rank_ok 0; break }
        if {$piv != $c} {
            for {set b 0} {$b < $p} {incr b} {
                set t $m($c,$b); set m($c,$b) $m($piv,$b); set m($piv,$b) $t
                set t $inv($c,$b); set inv($c,$b) $inv($piv,$b); set inv($piv,$b) $t
            }
        }
        set d $m($c,$c)
        for {set b 0} {$b < $p} {incr b} {
            set m($c,$b) [expr {$m($c,$b) / $d}]
            set inv($c,$b) [expr {$inv($c,$b) / $d}]
        }
        for {set r 0} {$r < $p} {incr r} {
            if {$r == $c} continue
            set q $m($r,$c)
            if {$q == 0} continue
            for {set b 0} {$b < $p} {incr b} {
                set m($r,$b) [expr {$m($r,$b) - $q * $m($c,$b)}]
                set inv($r,$b) [expr {$inv($r,$b) - $q * $inv($c,$b)}]
            }
        }
    }
    if {!$rank_ok} { return [list {} {} 0] }
    set xs {}
    for {set a 0} {$a < $p} {incr a} {
        set v 0.0
        for {set b 0} {$b < $p} {incr b} { set v [expr {$v + $inv($a,$b) * $rhs($b)}] }
        lappend xs $v
    }
    # residual and the standard errors
    set rss 0.0
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $y $k] er ei
        for {set a 0} {$a < $p} {incr a} {
            lassign [lindex $cols $a $k] ar ai
            set g [expr {[lindex $xs $a] / [lindex $scale $a]}]
            set er [expr {$er - $g * $ar}]
            set ei [expr {$ei - $g * $ai}]
        }
        set rss [expr {$rss + $er * $er + $ei * $ei}]
    }
    set dof [expr {2 * $n - $p}]
    set s2 [expr {$dof > 0 ? $rss / $dof : 0.0}]
    set x {}
    set sigma {}
    for {set a 0} {$a < $p} {incr a} {
        set sa [lindex $scale $a]
        lappend x [expr {[lindex $xs $a] / $sa}]
        lappend sigma [expr {sqrt($s2 * max(0.0, $inv($a,$a))) / $sa}]
    }
    return [list $x $sigma 1]
}

# ---- one branch ----------------------------------------------------------------------------------

# Gram-Schmidt on the re and im parts stacked: is col independent of the columns in the basis
# (the variable basisvar names, orthonormal vectors)? If so it joins the basis.
proc fit_y22::independent {basisvar col} {
    upvar 1 $basisvar basis
    set v {}
    foreach z $col { lappend v [lindex $z 0] [lindex $z 1] }
    set n0 0.0
    foreach a $v { set n0 [expr {$n0 + $a * $a}] }
    if {$n0 == 0} { return 0 }
    foreach b $basis {
        set dot 0.0
        foreach a $v c $b { set dot [expr {$dot + $a * $c}] }
        set u {}
        foreach a $v c $b { lappend u [expr {$a - $dot * $c}] }
        set v $u
    }
    set n1 0.0
    foreach a $v { set n1 [expr {$n1 + $a * $a}] }
    if {$n1 < 1e-12 * $n0} { return 0 }
    set r [expr {sqrt($n1)}]
    set u {}
    foreach a $v { lappend u [expr {$a / $r}] }
    lappend basis $u
    return 1
}


# A branch: y = current / (j w); terms: a list of {name column kind}, the first the main term;
# kind C (a capacitance: left out when its voltage is negligible, must not be negative) or G (a
# conductance, 1/(jw) times its voltage: always in, either sign). Returns a dict: value, sigma,
# lo, hi (the main term), terms {name value ...}, sigmas, kinds, dropped, resid (the largest
# |fit - y| / |y| over the points).
proc fit_y22::branch {label y terms} {
    variable negligible
    variable sigma_tol
    set main [lindex $terms 0 0]
    set mainnorm 0.0
    foreach z [lindex $terms 0 1] { set mainnorm [expr {max($mainnorm, [cabs $z])}] }
    if {$mainnorm == 0} { error "$label: the term of $main has no voltage across it at any point" }
    # the other terms first: one whose voltage is negligible, or that the terms before it already
    # give (two nodes that are both AC grounds), is left out; then the main term, which must not be
    # one of the others' combinations
    set used {}
    set basis {}
    set dropped {}
    foreach t [lrange $terms 1 end] {
        lassign $t name col kind
        set big 0.0
        foreach z $col { set big [expr {max($big, [cabs $z])}] }
        if {($kind eq "C" && $big < $negligible * $mainnorm) || ![independent basis $col]} {
            lappend dropped $name
            continue
        }
        lappend used $t
    }
    if {![independent basis [lindex $terms 0 1]]} {
        set others {}
        foreach t $used { lappend others [lindex $t 0] }
        error "$main is not constrained: in the $label branch its term cannot be told from [join $others {, }] (their voltages do not move apart over the sweep)"
    }
    set used [linsert $used 0 [lindex $terms 0]]
    set cols {}
    foreach t $used { lappend cols [lindex $t 1] }
    lassign [lsq $y $cols] x sigma ok
    set names {}
    foreach t $used { lappend names [lindex $t 0] }
    if {!$ok} {
        error "$main is not constrained: in the $label branch its term cannot be told from [join [lrange $names 1 end] {, }] (their voltages do not move apart over the sweep)"
    }
    set value [lindex $x 0]
    if {$value != 0 && [lindex $sigma 0] > $sigma_tol * abs($value)} {
        error [format "%s is not constrained: the %s branch gives %.4g +- %.4g fF" $main $label [expr {$value * 1e15}] [expr {[lindex $sigma 0] * 1e15}]]
    }
    # per-point estimate of the main term, the others held at their fit; the branch's residual
    set est {}
    set resid 0.0
    set n [llength $y]
    for {set k 0} {$k < $n} {incr k} {
        set r [lindex $y $k]
        for {set a 1} {$a < [llength $used]} {incr a} {
            set r [csub $r [cscale [lindex $cols $a $k] [lindex $x $a]]]
        }
        set c [lindex $cols 0 $k]
        lappend est [expr {([lindex $c 0] * [lindex $r 0] + [lindex $c 1] * [lindex $r 1]) / ([lindex $c 0] ** 2 + [lindex $c 1] ** 2)}]
        set e [csub $r [cscale $c $value]]
        set yk [cabs [lindex $y $k]]
        if {$yk == 0} { error "$label: the branch current is zero at point [expr {$k + 1}]" }
        set resid [expr {max($resid, [cabs $e] / $yk)}]
    }
    set tdict [dict create]
    set sdict [dict create]
    set kdict [dict create]
    foreach name $names v $x s $sigma { dict set tdict $name $v; dict set sdict $name $s }
    foreach name $dropped { dict set tdict $name 0.0; dict set sdict $name 0.0 }
    foreach t $terms { dict set kdict [lindex $t 0] [lindex $t 2] }
    return [dict create value $value sigma [lindex $sigma 0] lo [tcl::mathfunc::min {*}$est] \
        hi [tcl::mathfunc::max {*}$est] terms $tdict sigmas $sdict kinds $kdict dropped $dropped resid $resid]
}

# ---- the fit ---------------------------------------------------------------------------------------

# Errors that a swapped sweep would raise carry the error code {FIT_Y22 INCONSISTENT}.
proc fit_y22::inconsistent {msg} {
    return -code error -errorcode {FIT_Y22 INCONSISTENT} $msg
}

proc fit_y22::span_check {name value lo hi scale unit factor band} {
    variable span_tol
    if {$hi - $lo > $span_tol * abs($scale)} {
        error [format "%s is not constrained: its estimates %s run from %.4g to %.4g %s" \
            $name $band [expr {$lo * $factor}] [expr {$hi * $factor}] $unit]
    }
}

proc fit_y22::fit {data} {
    if {[catch {fit_core $data} result opts]} {
        if {[lindex [dict get $opts -errorcode] 1] ne "INCONSISTENT"} {
            return -code error -errorcode [dict get $opts -errorcode] $result
        }
        # would it fit with the VBO and W currents exchanged?
        set other [dict replace $data yg [dict get $data yw] yw [dict get $data yg]]
        if {![catch {fit_core $other} swapped]} {
            error [format "the VBO and W branches are swapped: %s; with i(vavb) and i(vaw) exchanged the sweep fits (Cgd %.4g fF, Cjdb %.4g fF, Rsub %.4g kOhm): the two currents are in each other's columns" \
                $result [expr {[dict get $swapped cgd] * 1e15}] [expr {[dict get $swapped cjdb] * 1e15}] [expr {[dict get $swapped rsub] / 1e3}]]
        }
        error $result
    }
    return $result
}

proc fit_y22::fit_core {data} {
    variable pi
    variable gds_band
    variable model_band
    variable f_d
    variable rsub_phase
    variable rsub_spread
    variable branch_tol
    variable neg_tol
    variable err_tol
    foreach key {f yd yg yw vg vw vcs} {
        if {![dict exists $data $key]} { error "the sweep has no '$key' (read it with fit_y22::read_sweep)" }
    }
    set f [dict get $data f]
    set n [llength $f]
    foreach key {yd yg yw vg vw vcs} {
        if {[llength [dict get $data $key]] != $n} { error "the sweep's '$key' has [llength [dict get $data $key]] points, not $n" }
    }
    set one {1.0 0.0}
    set w {}
    foreach fr $f { lappend w [expr {2 * $pi * $fr}] }

    # the W pin: v(W) = Rsub i(vaw)
    set rs {}
    set vwmax 0.0
    foreach iw [dict get $data yw] vw [dict get $data vw] fr $f {
        set vwmax [expr {max($vwmax, [cabs $vw])}]
        if {[cabs $iw] == 0} { error "the W branch carries no current at $fr Hz (i(vaw) is zero)" }
    }
    if {$vwmax == 0} {
        error "Rsub is not constrained: v(WC) is zero at every frequency (the W pin is an AC ground, or its voltage was not recorded)"
    }
    set phmax 0.0
    foreach iw [dict get $data yw] vw [dict get $data vw] fr $f {
        set z [cdiv $vw $iw]
        lassign $z zr zi
        if {$zr <= 0} {
            inconsistent [format "v(WC) / i(vaw) at %.4g Hz is %.4g%+.4gj Ohm, not a positive resistance" $fr $zr $zi]
        }
        set phmax [expr {max($phmax, abs(atan2($zi, $zr)))}]
        lappend rs $zr
    }
    set rlo [tcl::mathfunc::min {*}$rs]
    set rhi [tcl::mathfunc::max {*}$rs]
    set rsub [expr {($rlo + $rhi) / 2}]
    if {$phmax > $rsub_phase || $rhi - $rlo > $rsub_spread * $rsub} {
        inconsistent [format "v(WC) / i(vaw) is not one real resistance over the sweep (%.4g to %.4g Ohm, phase up to %.3g deg): the W pin must reach an AC ground through a resistor" \
            $rlo $rhi [expr {$phmax * 180 / $pi}]]
    }

    # the two branches, each against its own terminal voltages
    set yg {}; set yw {}
    set ga {}; set gb {}; set gc {}
    set wa {}; set wb {}; set wc {}; set wg {}
    foreach ig [dict get $data yg] iw [dict get $data yw] vg [dict get $data vg] vw [dict get $data vw] \
            vp [dict get $data vcs] om $w {
        lappend yg [overjw $ig $om]
        lappend yw [overjw $iw $om]
        lappend ga [csub $one $vg]
        lappend gb [csub $vp $vg]
        lappend gc [csub $vw $vg]
        lappend wa [csub $one $vw]
        lappend wb [csub $vp $vw]
        lappend wc [csub $vg $vw]
        lappend wg [overjw [csub $one $vw] $om]
    }
    set bg [branch VBO $yg [list [list Cgd $ga C] [list Cgs $gb C] [list Cgb $gc C]]]
    set bw [branch W $yw [list [list Cjdb $wa C] [list Cjsb $wb C] [list Cgb $wc C] [list Gdw $wg G]]]
    foreach {label b} [list VBO $bg W $bw] {
        if {[dict get $b resid] > $branch_tol} {
            inconsistent [format "the %s branch's terms miss its current by up to %.3g %%: the branch does not fit its terminal voltages" \
                $label [expr {[dict get $b resid] * 100}]]
        }
        set sum 0.0
        dict for {name v} [dict get $b terms] {
            if {[dict get $b kinds $name] eq "C"} { set sum [expr {$sum + abs($v)}] }
        }
        dict for {name v} [dict get $b terms] {
            if {[dict get $b kinds $name] ne "C"} continue
            set s [dict get $b sigmas $name]
            if {$v < -($neg_tol * $sum + 3 * $s)} {
                inconsistent [format "the %s branch gives %s = %.4g fF, a negative capacitance" $label $name [expr {$v * 1e15}]]
            }
        }
    }
    set cgd [dict get $bg value]
    set cjdb [dict get $bw value]
    if {$cgd <= 0} { inconsistent [format "Cgd = %.4g fF is not positive" [expr {$cgd * 1e15}]] }
    if {$cjdb <= 0} { inconsistent [format "Cjdb = %.4g fF is not positive" [expr {$cjdb * 1e15}]] }
    if {$cgd >= $cjdb} {
        inconsistent [format "Cgd (%.4g fF) is not below Cjdb (%.4g fF), as the cascode's overlap is below its drain junction in every cayda_steer" \
            [expr {$cgd * 1e15}] [expr {$cjdb * 1e15}]]
    }
    span_check Cgd $cgd [dict get $bg lo] [dict get $bg hi] $cgd fF 1e15 "over the sweep"
    span_check Cjdb $cjdb [dict get $bw lo] [dict get $bw hi] $cjdb fF 1e15 "over the sweep"

    # what the drain sees beyond the two branches, point by point: rest = Gds + jw Cother + the
    # S node's (Gs + jw Cs) dv, dv = v(cs) - v(cs) at the lowest frequency (the cascode carries
    # that much more into its source node once the node falls behind the drain; at low frequency
    # dv is 0, so Gds and Cother are the cell's low-frequency values). One linear least squares
    # over the whole sweep, weighted by 1 / |Y22|; the S node is left out when v(cs) moves by less
    # than 1 uV per volt at every point.
    variable negligible
    set rest {}
    foreach yd [dict get $data yd] vg [dict get $data vg] vw [dict get $data vw] om $w {
        set named [cadd [cscale [csub $one $vg] $cgd] [cscale [csub $one $vw] $cjdb]]
        lappend rest [csub $yd [list [expr {-$om * [lindex $named 1]}] [expr {$om * [lindex $named 0]}]]]
    }
    set v0 [lindex [dict get $data vcs] 0]
    set ly {}; set lg {}; set lc {}; set ls {}; set lt {}
    set dvmax 0.0
    foreach yd [dict get $data yd] r $rest vp [dict get $data vcs] om $w {
        set wt [expr {1.0 / [cabs $yd]}]
        set dv [csub $vp $v0]
        set dvmax [expr {max($dvmax, [cabs $dv])}]
        lappend ly [cscale $r $wt]
        lappend lg [list $wt 0.0]
        lappend lc [list 0.0 [expr {$om * $wt}]]
        lappend ls [cscale $dv $wt]
        lappend lt [cscale [list [expr {-$om * [lindex $dv 1]}] [expr {$om * [lindex $dv 0]}]] $wt]
    }
    set snode [expr {$dvmax >= $negligible}]
    set cols [expr {$snode ? [list $lg $lc $ls $lt] : [list $lg $lc]}]
    lassign [lsq $ly $cols] x sigma ok
    if {!$ok} { error "Gds, Cother and the S node are not constrained: their terms cannot be told apart over the sweep" }
    lassign $x gds cother gs cs
    if {!$snode} { set gs 0.0; set cs 0.0 }
    set gspan {0.0 0.0}; set cspan {0.0 0.0}
    if {$snode} {
        lassign $sigma - - sgs scs
        set gspan [list [expr {$gs - 3 * $sgs}] [expr {$gs + 3 * $sgs}]]
        set cspan [list [expr {$cs - 3 * $scs}] [expr {$cs + 3 * $scs}]]
    }
    # each point's own Gds (at or below 100 kHz) and Cother (at or below 10 MHz) with the other
    # terms held at their fit, for the spans; and the check, the sum of the branches against the
    # simulated Y22 at every point: sum - Y22 = (Gds + jw Cother + S node) - rest, as rest is
    # Y22 less the two named branches
    set g {}
    set c {}
    set err 0.0
    set errband 0.0
    set f5 0.0
    set within 1
    foreach fr $f r $rest vp [dict get $data vcs] om $w yd [dict get $data yd] {
        set sn [cmul [list $gs [expr {$om * $cs}]] [csub $vp $v0]]
        set q [csub $r $sn]
        if {$fr <= $gds_band * (1 + 1e-9)} { lappend g [lindex $q 0] }
        if {$fr <= $model_band * (1 + 1e-9)} { lappend c [expr {[lindex $q 1] / $om}] }
        set e [expr {[cabs [csub [list $gds [expr {$om * $cother}]] $q]] / [cabs $yd] * 100}]
        set err [expr {max($err, $e)}]
        if {$fr <= $model_band * (1 + 1e-9)} { set errband [expr {max($errband, $e)}] }
        if {$within && $e <= $err_tol} { set f5 $fr } else { set within 0 }
    }
    if {[llength $g] < 2} {
        error "Gds is not constrained: the sweep has [llength $g] point(s) at or below [expr {$gds_band / 1e3}] kHz, it needs 2"
    }
    if {[llength $c] < 2} {
        error "Cother is not constrained: the sweep has [llength $c] point(s) at or below [expr {$model_band / 1e6}] MHz, it needs 2"
    }
    set glo [tcl::mathfunc::min $gds {*}$g]; set ghi [tcl::mathfunc::max $gds {*}$g]
    if {$gds <= 0} { error [format "Gds is not constrained: its estimates at or below 100 kHz run from %.4g to %.4g nS, not above 0" [expr {$glo * 1e9}] [expr {$ghi * 1e9}]] }
    span_check Gds $gds $glo $ghi $gds nS 1e9 "at or below 100 kHz"
    set clo [tcl::mathfunc::min $cother {*}$c]; set chi [tcl::mathfunc::max $cother {*}$c]
    span_check Cother $cother $clo $chi [expr {$cgd + $cjdb + abs($cother)}] fF 1e15 "at or below 10 MHz"

    set wd [expr {2 * $pi * $f_d}]
    set d [expr {$wd * $rsub * $cjdb}]
    set span [dict create \
        gds [list $glo $ghi] \
        cgd [list [dict get $bg lo] [dict get $bg hi]] \
        cjdb [list [dict get $bw lo] [dict get $bw hi]] \
        rsub [list $rlo $rhi] \
        cother [list $clo $chi] \
        d500k [list [expr {$wd * $rlo * [dict get $bw lo]}] [expr {$wd * $rhi * [dict get $bw hi]}]] \
        gs $gspan cs $cspan]
    set terms [dict create \
        cgs [dict get $bg terms Cgs] cgb_vbo [dict get $bg terms Cgb] \
        cjsb [dict get $bw terms Cjsb] cgb_w [dict get $bw terms Cgb] gdw [dict get $bw terms Gdw] \
        resid_vbo [dict get $bg resid] resid_w [dict get $bw resid]]
    return [dict create gds $gds cgd $cgd cjdb $cjdb rsub $rsub cother $cother d500k $d gs $gs cs $cs \
        err_pct $err span $span err_band_pct $errband f5_hz $f5 terms $terms]
}

# ---- the model's formula ---------------------------------------------------------------------------

proc fit_y22::y22 {params f} {
    variable pi
    foreach key {gds cgd cjdb rsub cother} {
        if {![dict exists $params $key]} { error "y22: no '$key' in the parameters" }
        if {![string is double -strict [dict get $params $key]]} { error "y22: $key '[dict get $params $key]' is not a number" }
    }
    if {![string is double -strict $f] || $f <= 0} { error "y22: the frequency '$f' is not a number above 0" }
    set w [expr {2 * $pi * $f}]
    set rsub [dict get $params rsub]
    set cjdb [dict get $params cjdb]
    set d [expr {$w * $rsub * $cjdb}]
    set re [expr {[dict get $params gds] + $w * $w * $rsub * $cjdb * $cjdb / (1 + $d * $d)}]
    set im [expr {$w * ([dict get $params cgd] + $cjdb / (1 + $d * $d) + [dict get $params cother])}]
    return [list $re $im]
}

# ---- command line ----------------------------------------------------------------------------------

# The figures, "name = number", in the units of their names.
proc fit_y22::figures {fit} {
    set out {}
    foreach {name key factor} {gds_ns gds 1e9 cgd_ff cgd 1e15 cjdb_ff cjdb 1e15 rsub_kohm rsub 1e-3
                               cother_ff cother 1e15 d_500k d500k 1 s_gs_ns gs 1e9 s_cs_ff cs 1e15} {
        lappend out [format "%s = %.6g" $name [expr {[dict get $fit $key] * $factor}]]
        lassign [dict get $fit span $key] lo hi
        lappend out [format "%s_lo = %.6g" $name [expr {$lo * $factor}]]
        lappend out [format "%s_hi = %.6g" $name [expr {$hi * $factor}]]
    }
    foreach {name key} {fit_err_pct err_pct fit_err_band_pct err_band_pct} {
        lappend out [format "%s = %.6g" $name [dict get $fit $key]]
    }
    lappend out [format "fit_5pct_mhz = %.6g" [expr {[dict get $fit f5_hz] / 1e6}]]
    return [join $out \n]
}

proc fit_y22::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "error: fit_y22: usage: tclsh tcl/fit_y22.tcl FILE"
        exit 1
    }
    if {[catch {figures [fit [read_sweep [lindex $argv 0]]]} out]} {
        puts stderr "error: fit_y22: $out"
        exit 1
    }
    puts $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fit_y22::main $::argv
}
