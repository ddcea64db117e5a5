# gen_fit_cases.tcl -- writes the test sweeps of tests/fit_y22.test into tests/cases/fit_y22/.
#   tclsh tcl/gen_fit_cases.tcl ?DIR?
# Each sweep is laid out as benches/cell_y22.sp's wrdata writes it, at 11 significant digits, but
# comes from a small linear circuit of known values (gen_fit::known NAME), solved exactly with
# v(OUTP) = 1 and the cascode source's voltage imposed, vcs = p0 / (1 + j f / fp):
#   yd = Gds + Gdw (1 - vw) + (Gs + jw Cs) dv + jw (Cother + Cgd (1 - vg) + Cjdb (1 - vw))
#   yg = jw (Cgd (1 - vg) + Cgs (vcs - vg) + Cgb (vw - vg)) = vg / Rb
#   yw = jw (Cjdb (1 - vw) + Cjsb (vcs - vw) + Cgb (vg - vw)) + Gdw (1 - vw) = vw / Rsub
# with dv = vcs - vcs(fstart); Rb or Rsub 0 makes its node an AC ground. Gdw is part of the drain's
# low-frequency conductance, so the fitter must find Gds + Gdw. Each file's note lines say what it
# holds.

namespace eval gen_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
    # the real cell's branch values, rounded (cell_y22 at tt, schematic)
    variable base {gds 1.0e-9 cgd 0.16e-15 cgs 2.5e-15 cgb 12e-15 cjdb 2.7e-15 cjsb 5.7e-15
                   rsub 320 rb 0 cother 1.0e-15 p0 0.031 fp 100e6 fstart 1e4 gdw 0 gs 0 cs 0}
    # wrdata's digits after the point: benches/cell_y22.sp sets option numdgt=10
    variable numdgt 10
    variable cases
    set rnear [expr {1 / (2 * $pi * 500e3 * 2.7e-15)}]
    set rhalf [expr {0.5 / (2 * $pi * 500e3 * 2.7e-15)}]
    set cell {rb 0.3e6 cother 2.6e-15 gs 3e-6 cs 60e-15 gdw 20e-12}
    set plain [list cgs 0 cgb 0 cjsb 0 p0 0 rsub $rhalf]
    set cases [dict create \
        d_small    {} \
        d_near_1   [list rsub $rnear] \
        vbo_300k   {rb 0.3e6 cother 2.6e-15} \
        plain      $plain \
        cell       $cell \
        cell_n1    [list rsub $rnear fp 1e6 gs -0.5e-6 cs 4e-15 gdw 2e-12 cother 1.5e-15] \
        near_limit $cell \
        beyond_limit $cell \
        plain_top_off $plain \
        no_low     {rb 0.3e6 cother 2.6e-15 fstart 2e5} \
        w_grounded {rsub 0} \
        cp_flat    {fp 0}]
    # added errors: {vector frequency factor ...}, the vector's value at that point times factor
    variable edits [dict create \
        near_limit    {yg 1e6 1.052} \
        beyond_limit  {yg 1e6 1.058} \
        plain_top_off {yd 50.118723e6 1.06 yd 79.432823e6 1.08 yd 100e6 1.08}]
    # written in wrdata's own layout
    variable wrdata_cases {cell}
    variable names {yd yg yw vg vw vcs}
}

# The parameters of a case: the base with the case's changes.
proc gen_fit::params {name} {
    variable base
    variable cases
    return [dict merge $base [dict get $cases $name]]
}

# The values the fitter must find: gds (Gds + Gdw) cgd cjdb rsub cother d500k, the S node's gs
# and cs, and the branch terms cgs cgb cjsb gdw.
proc gen_fit::known {name} {
    variable pi
    set p [params $name]
    set k [dict filter $p key gds cgd cjdb rsub cother]
    dict set k gds [expr {[dict get $p gds] + [dict get $p gdw]}]
    dict set k d500k [expr {2 * $pi * 500e3 * [dict get $p rsub] * [dict get $p cjdb]}]
    foreach key {gs cs cgs cgb cjsb gdw} { dict set k $key [dict get $p $key] }
    return $k
}

proc gen_fit::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc gen_fit::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
}
proc gen_fit::cadd {args} {
    set r 0.0; set i 0.0
    foreach a $args { set r [expr {$r + [lindex $a 0]}]; set i [expr {$i + [lindex $a 1]}] }
    list $r $i
}
proc gen_fit::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc gen_fit::cs {a s} { list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}] }
proc gen_fit::jw {w a} { list [expr {-$w * [lindex $a 1]}] [expr {$w * [lindex $a 0]}] }

# The circuit at frequency f: a dict of {re im} for yd yg yw vg vw vcs.
proc gen_fit::point {p f} {
    variable pi
    dict with p {}
    set w [expr {2 * $pi * $f}]
    set one {1.0 0.0}
    set vp [vcs $p $f]
    # node equations for vg and vw: a11 vg + a12 vw = b1, a21 vg + a22 vw = b2 (a node that is an
    # AC ground is held at 0)
    set b1 [jw $w [cadd [list $cgd 0.0] [cs $vp $cgs]]]
    set b2 [jw $w [cadd [list $cjdb 0.0] [cs $vp $cjsb]]]
    set a12 [list 0.0 [expr {-$w * $cgb}]]
    set a21 $a12
    if {$rb > 0} {
        set a11 [list [expr {1.0 / $rb}] [expr {$w * ($cgd + $cgs + $cgb)}]]
    }
    if {$rsub > 0} {
        set a22 [list [expr {1.0 / $rsub}] [expr {$w * ($cjdb + $cjsb + $cgb)}]]
    }
    # Gdw only where it is there: a zero added would turn a -0.0 of the older cases into 0.0
    if {$gdw != 0} {
        set b2 [cadd $b2 [list $gdw 0.0]]
        if {$rsub > 0} { set a22 [cadd $a22 [list $gdw 0.0]] }
    }
    if {$rb > 0 && $rsub > 0} {
        set det [csub [cmul $a11 $a22] [cmul $a12 $a21]]
        set vg [cdiv [csub [cmul $b1 $a22] [cmul $a12 $b2]] $det]
        set vw [cdiv [csub [cmul $a11 $b2] [cmul $a21 $b1]] $det]
    } elseif {$rsub > 0} {
        set vg {0.0 0.0}
        set vw [cdiv $b2 $a22]
    } elseif {$rb > 0} {
        set vw {0.0 0.0}
        set vg [cdiv $b1 $a11]
    } else {
        set vg {0.0 0.0}
        set vw {0.0 0.0}
    }
    set yg [jw $w [cadd [cs [csub $one $vg] $cgd] [cs [csub $vp $vg] $cgs] [cs [csub $vw $vg] $cgb]]]
    set yw [jw $w [cadd [cs [csub $one $vw] $cjdb] [cs [csub $vp $vw] $cjsb] [cs [csub $vg $vw] $cgb]]]
    set yd [cadd [list $gds 0.0] [jw $w [cadd [list $cother 0.0] [cs [csub $one $vg] $cgd] [cs [csub $one $vw] $cjdb]]]]
    if {$gdw != 0} {
        set iwell [cs [csub $one $vw] $gdw]
        set yw [cadd $yw $iwell]
        set yd [cadd $yd $iwell]
    }
    if {$gs != 0 || $cs != 0} {
        set dv [csub $vp [vcs $p $fstart]]
        set yd [cadd $yd [cmul [list $gs [expr {$w * $cs}]] $dv]]
    }
    return [dict create yd $yd yg $yg yw $yw vg $vg vw $vw vcs $vp]
}

# The cascode source's voltage at f.
proc gen_fit::vcs {p f} {
    set p0 [dict get $p p0]
    set fp [dict get $p fp]
    expr {$fp > 0 ? [cdiv [list $p0 0.0] [list 1.0 [expr {$f / $fp}]]] : [list $p0 0.0]}
}

# The frequencies: 10 a decade from fstart (on the decade grid) to 100 MHz, as ngspice's ac dec 10.
proc gen_fit::freqs {fstart} {
    set out {}
    set k0 [expr {int(round(10 * log10($fstart)))}]
    for {set k $k0} {$k <= 80} {incr k} { lappend out [expr {10 ** ($k / 10.0)}] }
    return $out
}

proc gen_fit::num {v} { variable numdgt; format "% .${numdgt}e" $v }

# The text of a sweep: the note lines, the line of names, the rows. vecs: the vectors to write.
# single: one frequency column, as wrdata writes under wr_singlescale.
proc gen_fit::sweep_text {name notes rows {vecs {yd yg yw vg vw vcs}} {single 0}} {
    set t "# generated by tcl/gen_fit_cases.tcl; do not edit\n"
    foreach n $notes { append t "# $n\n" }
    if {$single eq "wrdata"} { return "$t[wrdata_text $rows $vecs]" }
    set head ""
    if {$single} { append head [format " %-17s" frequency] }
    foreach v $vecs {
        if {!$single} { append head [format " %-17s" frequency] }
        append head [format " %-17s %-17s" $v $v]
    }
    append t "[string trimright $head]\n"
    foreach row $rows {
        lassign $row f pt
        set line ""
        if {$single} { append line " [num $f]" }
        foreach v $vecs {
            lassign [dict get $pt $v] re im
            if {!$single} { append line " [num $f]" }
            append line " [num $re] [num $im]"
        }
        append t "[string range $line 1 end]\n"
    }
    return $t
}

# wrdata's own layout (ngspice's ft_writesimple with numdgt N): each name " %-(N+7)s", the
# frequency before each vector; each value "% .Ne " (its sign or a space, then a trailing space).
proc gen_fit::wrdata_text {rows vecs} {
    variable numdgt
    set wd [expr {$numdgt + 7}]
    set t ""
    foreach v $vecs { append t [format " %-*s %-*s %-*s" $wd frequency $wd $v $wd $v] }
    append t \n
    foreach row $rows {
        lassign $row f pt
        foreach v $vecs {
            lassign [dict get $pt $v] re im
            append t [format "% .*e % .*e % .*e " $numdgt $f $numdgt $re $numdgt $im]
        }
        append t \n
    }
    return $t
}

# The rows of a case: {f point} at each frequency, with the case's added errors.
proc gen_fit::rows {p {name ""}} {
    variable edits
    set rows {}
    foreach f [freqs [dict get $p fstart]] {
        set pt [point $p $f]
        if {[dict exists $edits $name]} {
            foreach {v fe factor} [dict get $edits $name] {
                if {abs($f - $fe) <= 1e-6 * $fe} { dict set pt $v [cs [dict get $pt $v] $factor] }
            }
        }
        lappend rows [list $f $pt]
    }
    return $rows
}

proc gen_fit::describe {name} {
    variable edits
    set k [known $name]
    set t [format "case %s, known: Gds %.4g nS, Cgd %.4g fF, Cjdb %.4g fF, Rsub %.6g Ohm, Cother %.4g fF, D(500 kHz) %.4g" \
        $name [expr {[dict get $k gds] * 1e9}] [expr {[dict get $k cgd] * 1e15}] [expr {[dict get $k cjdb] * 1e15}] \
        [dict get $k rsub] [expr {[dict get $k cother] * 1e15}] [dict get $k d500k]]
    if {[dict get $k gs] != 0 || [dict get $k cs] != 0} {
        append t [format ", S node Gs %.4g nS, Cs %.4g fF" [expr {[dict get $k gs] * 1e9}] [expr {[dict get $k cs] * 1e15}]]
    }
    if {[dict get $k gdw] != 0} { append t [format ", Gdw %.4g pS (in Gds)" [expr {[dict get $k gdw] * 1e12}]] }
    if {[dict exists $edits $name]} {
        foreach {v fe factor} [dict get $edits $name] {
            append t [format "; %s x %.4g at %.4g MHz" $v $factor [expr {$fe / 1e6}]]
        }
    }
    return $t
}

# Every file's name and text, in order.
proc gen_fit::files {} {
    variable cases
    set out {}
    variable wrdata_cases
    dict for {name -} $cases {
        set single [expr {$name eq "d_small"}]
        set notes [list [describe $name]]
        if {$single} { lappend notes "written as under wr_singlescale: one frequency column" }
        if {$name in $wrdata_cases} {
            set single wrdata
            lappend notes "written in wrdata's own layout at the bench's numdgt"
        }
        lappend out $name.dat [sweep_text $name $notes [rows [params $name] $name] {yd yg yw vg vw vcs} $single]
    }
    # swapped: yg and yw in each other's columns
    foreach name {d_small d_near_1 vbo_300k} {
        set rows {}
        foreach row [rows [params $name]] {
            lassign $row f pt
            lappend rows [list $f [dict replace $pt yg [dict get $pt yw] yw [dict get $pt yg]]]
        }
        lappend out swap_$name.dat [sweep_text swap_$name [list [describe $name] \
            "written with yg = i(vavb) and yw = i(vaw) exchanged: the fitter must say they are swapped"] $rows]
    }
    # bad inputs from vbo_300k
    set rows [rows [params vbo_300k]]
    set good [sweep_text vbo_300k {} $rows]
    set lines [split [string trimright $good \n] \n]
    # lines: 0 the generated note, 1 the names, 2.. the rows (row k at line k + 1)
    set note [lindex $lines 0]
    lappend out empty.dat "$note\n# a sweep with no line of names and no data\n"
    set cut [lrange $lines 0 20]
    set partial [join [lrange [regexp -all -inline {\S+} [lindex $lines 21]] 0 6] "  "]
    lappend out truncated.dat "[join [linsert $cut 1 {# vbo_300k cut inside its row 20}] \n]\n $partial"
    set g $lines
    set row [regexp -all -inline {\S+} [lindex $g 10]]
    lset row 5 [string replace [lindex $row 5] 3 3 O]
    lset g 10 " [join $row {  }]"
    lappend out garbled.dat "[join [linsert $g 1 {# vbo_300k with a letter O for the second decimal of yg's im at row 9}] \n]\n"
    set g $lines
    set row [regexp -all -inline {\S+} [lindex $g 16]]
    lset row 1 nan
    lset g 16 " [join $row {  }]"
    lappend out nan.dat "[join [linsert $g 1 {# vbo_300k with nan for yd's re at row 15}] \n]\n"
    set g $lines
    set a [lindex $g 12]
    lset g 12 [lindex $g 13]
    lset g 13 $a
    lappend out not_rising.dat "[join [linsert $g 1 {# vbo_300k with its rows 11 and 12 exchanged}] \n]\n"
    set g [lreplace $lines 1 1]
    lappend out no_header.dat "[join [linsert $g 1 {# vbo_300k without its line of names}] \n]\n"
    lappend out no_column.dat [sweep_text no_column {"vbo_300k without the vcs vector"} $rows {yd yg yw vg vw}]
    return $out
}

proc gen_fit::write {{dir ""}} {
    variable root
    if {$dir eq ""} { set dir [file join $root tests cases fit_y22] }
    file mkdir $dir
    foreach {name text} [files] {
        set f [open [file join $dir $name] w]
        fconfigure $f -translation lf
        puts -nonewline $f $text
        close $f
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh tcl/gen_fit_cases.tcl ?DIR?"
        exit 2
    }
    gen_fit::write [lindex $::argv 0]
}
