# datasheet.tcl -- writes doc/datasheet.md from its template, the limits files and the figures of
# named sign-off runs.
#   tclsh tcl/datasheet.tcl -run DIR ?-run DIR ...? ?-run-name TEXT ...? ?-limits FILE ...?
#                           ?-plots DIR? ?-template FILE? ?-out FILE? ?-draft TEXT? ?-partial?
#   -run       a `signoff run` or `signoff sim` output folder: its spec/values.csv and run folders
#   -run-name  each run's name, in -run's order (one for all when given once); default the folder
#   -limits    default signoff/cayda.limits.toml, signoff/cayda_array.limits.toml and the project's
#              own rows in signoff/cayda.toml
#   -plots     tcl/plots.tcl's records (default build/plots); their PNGs must be in -out's folder
#   -template  default doc/datasheet.in.md; -out default doc/datasheet.md
#   -draft     TEXT as a draft notice
#   -partial   only with -draft: a row that no run gives reads "not measured (no run given)"
# The template's lines @CORNERS@, @SPECIFICATION@, @ROWS@ and @PLOTS@ are filled in. Each row gets
# its limit and least, typical and greatest figure over corners and samples as values.csv prints
# them; typical is tt without mismatch, else the median of the tt samples; an empty field is not
# measured. A row is marked model, RTL or flow by its bench, else extracted or schematic by the run
# folder's own cells.spice: signoff's netlist column says "schematic" even where the drawn array
# was simulated extracted. Anything unread, missing or left over is an error: exit 1, nothing written.

package require csv

namespace eval ds {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable marks {model model logic RTL flow {flow (routed)}}
    variable plots {cayda_dnl_inl cayda_step cayda_spectrum cayda_pd}
    variable placeholders {@CORNERS@ @SPECIFICATION@ @ROWS@ @PLOTS@}
}

proc ds::slurp {path what} {
    if {![file readable $path]} { error "cannot read $what '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# PATH relative to the project's root where it lies inside it.
# A path as the project names it: relative to its root, or to the root of the clone that made
# a run (from its build/ on); never a machine's path.
proc ds::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    set k [string last /build/ $p]
    if {$k >= 0} { return [string range $p [expr {$k + 1}] end] }
    error "'$path' is neither in the project nor in a clone's build folder"
}

# ---- the limits (a TOML subset) -----------------------------------------------------------

# A TOML value: "string", a number, true or false, or a one-line array of those.
proc ds::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> s]} {
        return [subst -nocommands -novariables $s]
    }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[string is double -strict $text]} { return $text }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set out {}
        set rest [string trim $inner]
        while {$rest ne ""} {
            if {![regexp {^("(?:[^"\\]|\\.)*"|[^,"\s]+)\s*(?:,\s*|$)(.*)$} $rest -> item rest]} {
                error "$where: cannot read the array '$text'"
            }
            lappend out [toml_value $item $where]
        }
        return $out
    }
    error "$where: cannot read the value '$text'"
}

# Strips a comment (a # outside a string) from a line.
proc ds::uncomment {line} {
    set q 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set c [string index $line $i]
        if {$c eq "\\" && $q} { incr i; continue }
        if {$c eq "\""} { set q [expr {!$q}] }
        if {$c eq "#" && !$q} { return [string range $line 0 [expr {$i - 1}]] }
    }
    return $line
}

# Reads a limits file: a dict with corners (a list of dicts) and specs (a list of dicts, each with
# its file). Tables other than [[corner]] and [[spec]] are read and passed over.
proc ds::read_limits {path} {
    set text [slurp $path "the limits file"]
    set corners {}
    set specs {}
    set table {}
    set cur {}
    set n 0
    set flush {
        if {$table eq "corner"} { lappend corners $cur }
        if {$table eq "spec"} { lappend specs $cur }
    }
    foreach line [split $text \n] {
        incr n
        set l [string trim [uncomment $line]]
        if {$l eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $l -> name]} {
            eval $flush
            set table $name
            set cur [dict create file [rel $path]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $l -> name]} {
            eval $flush
            set table "table $name"
            set cur {}
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $l -> k v]} {
            dict set cur $k [toml_value $v "$path line $n"]
            continue
        }
        error "$path line $n: cannot read the line: [string trim $line]"
    }
    eval $flush
    foreach s $specs {
        foreach k {name figure} {
            if {![dict exists $s $k]} { error "$path: a \[\[spec\]\] without $k" }
        }
        if {![dict exists $s min] && ![dict exists $s max]} {
            error "$path: row [dict get $s name] has neither min nor max"
        }
        if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $s figure]]} {
            error "$path: row [dict get $s name]: figure '[dict get $s figure]' is not BENCH.NAME"
        }
    }
    foreach c $corners {
        if {![dict exists $c name]} { error "$path: a \[\[corner\]\] without name" }
    }
    return [dict create corners $corners specs $specs]
}

# ---- the runs' figures ---------------------------------------------------------------------

# "CORNER sample N" (as the sign-off command writes it) or CORNER_sample_N as {corner sample}; sample empty without
# mismatch. Errors on another form or an unknown corner.
proc ds::parse_where {w corners what} {
    set c $w
    set s {}
    regexp {^(.+)[ _]sample[ _]([1-9]\d*)$} $w -> c s
    if {$c in $corners} { return [list $c $s] }
    error "$what: '$w' is not a corner ([join $corners {, }]) or CORNER_sample_N"
}

# Reads RUN/spec/values.csv: a list of dicts row where corner sample value unit netlist, value
# being {} where the field is empty (not measured). SPECS is a dict name -> spec.
proc ds::read_values {run specs corners} {
    set path [file join $run spec values.csv]
    set text [slurp $path "the run's values"]
    set lines [split [string trimright $text \n] \n]
    set head [string trim [lindex $lines 0]]
    if {$head ne "row,where,value,unit,netlist"} {
        error "$path line 1: the header is '$head', not 'row,where,value,unit,netlist'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set what "$path line $n"
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} { error "$what: an empty line" }
        if {[catch {csv::split $line} f] || [llength $f] != 5} {
            error "$what: cannot read the line (5 fields: row,where,value,unit,netlist): $line"
        }
        lassign $f row where value unit netlist
        if {![dict exists $specs $row]} { error "$what: '$row' is not a row of the specification" }
        lassign [parse_where $where $corners $what] corner sample
        set value [string trim $value]
        if {$value ne ""} {
            if {[string match -nocase *nan* $value]} { error "$what: row $row at $where is NaN, not a figure" }
            if {[string match -nocase *inf* $value]} { error "$what: row $row at $where is infinite, not a figure" }
            if {![string is double -strict $value]} { error "$what: row $row at $where: '$value' is not a number" }
        }
        set want [expr {[dict exists $specs $row unit] ? [dict get $specs $row unit] : ""}]
        if {$unit ne $want} { error "$what: row $row is in '$unit', the specification's row in '$want'" }
        if {$netlist ni {schematic layout configured}} {
            error "$what: netlist '$netlist' is none of schematic, layout, configured"
        }
        lappend out [dict create row $row where $where corner $corner sample $sample \
            value $value unit $unit netlist $netlist run $run]
    }
    return $out
}

# The mark of one values.csv entry E of row SPEC (model, RTL, flow (routed), extracted or
# schematic), with the reason in words.
proc ds::mark {spec e} {
    variable marks
    set bench [lindex [split [dict get $spec figure] .] 0]
    set nl [dict get $e netlist]
    set what "row [dict get $e row] at [dict get $e where] ([rel [dict get $e run]])"
    if {[dict exists $marks $bench]} {
        # the netlist column of a command bench says what it was handed ("schematic" for the
        # model bench, whose netlist holds the extracted array; "configured" without corners):
        # the bench, not the column, makes the mark
        if {$nl eq "layout"} { error "$what: the $bench bench is a command bench, but values.csv says '$nl'" }
        return [dict get $marks $bench]
    }
    if {$nl eq "configured"} { error "$what: values.csv says 'configured' for the deck bench $bench" }
    if {$nl eq "layout"} { return extracted }
    # schematic: the run folder's own cells decide
    set cells [file join [dict get $e run] spec $bench [run_folder $e] cells.spice]
    set text [slurp $cells "the cells of $what, which say whether its array was extracted"]
    if {[regexp -line {^\*\s*cayda_array, extracted by Magic} $text]} { return extracted }
    if {[regexp -line -nocase {^\.subckt\s+cayda_array\s} $text]} { return schematic }
    error "$cells: no cayda_array in the cells of $what"
}

proc ds::run_folder {e} {
    if {[dict get $e sample] eq ""} { return [dict get $e corner] }
    return "[dict get $e corner]_sample_[dict get $e sample]"
}

# "tt" or "ss_cold s3"
proc ds::place {e} {
    if {[dict get $e sample] eq ""} { return [dict get $e corner] }
    return "[dict get $e corner] s[dict get $e sample]"
}

# ---- the table -----------------------------------------------------------------------------

proc ds::limit_text {s} {
    set u [expr {[dict exists $s unit] ? " [dict get $s unit]" : ""}]
    if {[dict exists $s min] && [dict exists $s max]} {
        set t "[dict get $s min] to [dict get $s max]$u"
    } elseif {[dict exists $s min]} {
        set t ">= [dict get $s min]$u"
    } else {
        set t "<= [dict get $s max]$u"
    }
    if {[dict exists $s stretch] && [dict get $s stretch]} { append t " (stretch, gates nothing)" }
    return $t
}

# The places a row is judged at: every corner (or its corners), each with samples 1..N where it
# has samples.
proc ds::expected {s corners} {
    set cs [expr {[dict exists $s corners] ? [dict get $s corners] : $corners}]
    set out {}
    foreach c $cs {
        if {[dict exists $s samples]} {
            for {set k 1} {$k <= [dict get $s samples]} {incr k} { lappend out "$c s$k" }
        } else {
            lappend out $c
        }
    }
    return $out
}

proc ds::over_text {s corners} {
    set cs [expr {[dict exists $s corners] ? [dict get $s corners] : $corners}]
    set t [expr {[llength $cs] == 1 ? "[lindex $cs 0] only" : "[llength $cs] corners"}]
    if {[dict exists $s samples]} { append t " x [dict get $s samples] samples" }
    return $t
}

# The places of MISSING in words, by corner: "ff_hot", "ss_cold (all 5 samples)", "tt (s2, s4)".
proc ds::missing_text {s missing} {
    set by {}
    foreach p $missing {
        lassign [split $p " "] c k
        dict lappend by $c $k
    }
    set out {}
    dict for {c ks} $by {
        set ks [lsearch -all -inline -not -exact $ks {}]
        if {[llength $ks] == 0} {
            lappend out $c
        } elseif {[dict exists $s samples] && [llength $ks] == [dict get $s samples]} {
            lappend out "$c (all [llength $ks] samples)"
        } else {
            lappend out "$c ([join $ks {, }])"
        }
    }
    return [join $out {, }]
}

# One table line for spec S over its entries ES; returns {line notes}.
proc ds::row_line {s es corners runnames partial} {
    set name [dict get $s name]
    set lim [limit_text $s]
    set over [over_text $s $corners]
    if {[llength $es] == 0} {
        return "| $name | [dict get $s figure] | $lim | not measured | not measured | not measured | $over | not measured | not measured (no run given) |"
    }
    set seen {}
    set got {}
    set marksof {}
    set runs {}
    foreach e $es {
        set p [place $e]
        if {[dict exists $seen $p]} {
            error "row $name at [dict get $e where] is given twice ([rel [dict get $seen $p]] and [rel [dict get $e run]])"
        }
        dict set seen $p [dict get $e run]
        set m [mark $s $e]
        dict lappend marksof $m $p
        set rn [dict get $runnames [dict get $e run] label]
        if {$rn ni $runs} { lappend runs $rn }
        if {[dict get $e value] ne ""} { lappend got $e }
    }
    set missing {}
    foreach p [expected $s $corners] {
        if {![dict exists $seen $p]} { lappend missing $p }
    }
    foreach e $es {
        if {[dict get $e value] eq "" && [place $e] ni $missing} { lappend missing [place $e] }
    }
    if {[llength $got] == 0} {
        set mn "not measured"; set ty "not measured"; set mx "not measured"
    } else {
        set sorted [lsort -real -index 1 [lmap e $got {list $e [dict get $e value]}]]
        set lo [lindex $sorted 0 0]
        set hi [lindex $sorted end 0]
        set mn "[dict get $lo value] ([place $lo])"
        set mx "[dict get $hi value] ([place $hi])"
        set ty "not measured at tt"
        set tt [lsearch -all -inline -exact -index 1 [lmap e $got {list $e [dict get $e corner] [dict get $e sample]}] tt]
        set plain [lsearch -inline -exact -index 2 $tt {}]
        if {$plain ne ""} {
            set ty "[dict get [lindex $plain 0] value] (tt, no mismatch)"
        } elseif {[llength $tt] > 0} {
            set v [lsort -real [lmap x $tt {dict get [lindex $x 0] value}]]
            set k [llength $v]
            if {$k % 2} {
                set med [lindex $v [expr {$k / 2}]]
            } else {
                set med [format %.6g [expr {([lindex $v [expr {$k / 2 - 1}]] + [lindex $v [expr {$k / 2}]]) / 2.0}]]
            }
            set ty "$med (tt, median of $k sample[expr {$k > 1 ? "s" : ""}])"
        }
    }
    if {[llength $missing] > 0} {
        append over "; not measured at [missing_text $s $missing]"
    }
    if {[dict size $marksof] == 1} {
        set mk [lindex [dict keys $marksof] 0]
    } else {
        set mk [join [lmap {m ps} $marksof {format "%s at %s" $m [join $ps {, }]}] "; "]
    }
    return "| $name | [dict get $s figure] | $lim | $mn | $ty | $mx | $over | $mk | [join $runs {; }] |"
}

proc ds::spec_table {specs entries corners runnames partial} {
    set rows [lsort -unique [lmap e $entries {dict get $e row}]]
    set none {}
    foreach s $specs {
        if {[dict get $s name] ni $rows} { lappend none "[dict get $s name] ([dict get $s file])" }
    }
    if {[llength $none] > 0 && !$partial} {
        error "[expr {[llength $none] == 1 ? "row" : "rows"}] [join $none {, }] of the specification [expr {[llength $none] == 1 ? "is" : "are"}] in none of the runs' values.csv"
    }
    set out [list \
        "| row | figure | limit | min (where) | typical | max (where) | over | source | run |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach s $specs {
        set es [lsearch -all -inline -exact -index 1 [lmap e $entries {list $e [dict get $e row]}] [dict get $s name]]
        lappend out [row_line $s [lmap x $es {lindex $x 0}] $corners $runnames $partial]
    }
    lappend out "" "Runs:" ""
    dict for {r v} $runnames {
        lappend out "- [dict get $v label]: [dict get $v name] ([rel $r])."
    }
    return [join $out \n]
}

proc ds::rows_text {specs} {
    set out {}
    foreach s $specs {
        set about [expr {[dict exists $s about] ? [dict get $s about] : "(no description in the limits)"}]
        set t "- **[dict get $s name]** ([dict get $s figure]): $about."
        if {[dict exists $s reason]} { append t " Judged at [join [dict get $s corners] {, }] only: [dict get $s reason]." }
        lappend out $t
    }
    return [join $out \n]
}

proc ds::corners_text {corners} {
    set out [list "| corner | process | supply (V) | temperature (C) | resistors, capacitors |" "|---|---|---|---|---|"]
    foreach c $corners {
        set rc [expr {[dict exists $c res] ? "[dict get $c res], [dict get $c cap]" : "typical"}]
        set p [expr {[dict exists $c process] ? [dict get $c process] : ""}]
        lappend out "| [dict get $c name] | $p | [dict get $c vdd] | [dict get $c temp] | $rc |"
    }
    return [join $out \n]
}

# ---- the plots -----------------------------------------------------------------------------

proc ds::read_record {path} {
    set text [slurp $path "the plot's record (tclsh tcl/plots.tcl writes it)"]
    set rec {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[catch {llength $l} k] || $k != 2} { error "$path line $n: not a 'key value' line" }
        dict set rec {*}$l
    }
    foreach k {png title run source mark netlist figures} {
        if {![dict exists $rec $k]} { error "$path: no '$k' in the record" }
    }
    return $rec
}

proc ds::plots_text {dir outdir} {
    variable plots
    set out {}
    foreach p $plots {
        set rec [read_record [file join $dir $p.txt]]
        set png [dict get $rec png]
        if {![file isfile [file join $outdir $png]]} {
            error "the plot [file join $outdir $png] is missing (tclsh tcl/plots.tcl writes it)"
        }
        lappend out "### [dict get $rec title]" "" "!\[[dict get $rec title]\]($png)" "" \
            "Run: [dict get $rec run]. Source: [dict get $rec source]. Marked [dict get $rec mark]: [dict get $rec netlist]. Figures: [dict get $rec figures]." ""
    }
    return [join [lrange $out 0 end-1] \n]
}

# ---- the command ---------------------------------------------------------------------------

proc ds::main {argv} {
    variable root
    variable placeholders
    set runs {}
    set names {}
    set limits {}
    set plotdir [file join $root build plots]
    set template [file join $root doc datasheet.in.md]
    set out [file join $root doc datasheet.md]
    set draft {}
    set partial 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-partial"} { set partial 1; continue }
        if {$a ni {-run -run-name -limits -plots -template -out -draft}} { error "unknown argument '$a'" }
        incr i
        if {$i >= [llength $argv]} { error "$a needs a value" }
        set v [lindex $argv $i]
        switch -- $a {
            -run { lappend runs $v }
            -run-name { lappend names $v }
            -limits { lappend limits $v }
            -plots { set plotdir $v }
            -template { set template $v }
            -out { set out $v }
            -draft { set draft $v }
        }
    }
    if {[llength $runs] == 0} { error "usage: tclsh tcl/datasheet.tcl -run DIR ?-run DIR ...? ?-run-name TEXT ...? ?-limits FILE ...? ?-plots DIR? ?-template FILE? ?-out FILE? ?-draft TEXT? ?-partial?" }
    if {$partial && $draft eq ""} { error "-partial makes a draft: give -draft TEXT" }
    if {[llength $names] == 1} { set names [lrepeat [llength $runs] [lindex $names 0]] }
    if {[llength $names] == 0} { set names [lmap r $runs {rel $r}] }
    if {[llength $names] != [llength $runs]} {
        error "[llength $names] run names for [llength $runs] runs (give one name, or one for each -run)"
    }
    if {[llength $limits] == 0} {
        set limits [list [file join $root signoff cayda.limits.toml] [file join $root signoff cayda_array.limits.toml] \
            [file join $root signoff cayda.toml]]
    }
    set specs {}
    set corners {}
    set cnames {}
    foreach l $limits {
        set d [read_limits $l]
        lappend specs {*}[dict get $d specs]
        foreach c [dict get $d corners] {
            set k [lsearch -exact $cnames [dict get $c name]]
            if {$k < 0} {
                lappend cnames [dict get $c name]
                lappend corners $c
            } elseif {[dict remove [lindex $corners $k] file] ne [dict remove $c file]} {
                error "$l: corner [dict get $c name] differs from the one in another limits file"
            }
        }
    }
    set byname {}
    foreach s $specs {
        if {[dict exists $byname [dict get $s name]]} { error "row [dict get $s name] is in the limits twice" }
        dict set byname [dict get $s name] $s
    }
    set entries {}
    set runnames {}
    foreach r $runs n $names {
        lappend entries {*}[read_values $r $byname $cnames]
        dict set runnames $r [dict create name $n label "R[expr {[dict size $runnames] + 1}]"]
    }
    set table [spec_table $specs $entries $cnames $runnames $partial]
    set text [slurp $template "the template"]
    foreach p $placeholders {
        if {[llength [regexp -all -inline -line "^$p\$" $text]] != 1} {
            error "$template: the placeholder $p must stand alone on one line, once"
        }
    }
    set fill [dict create @CORNERS@ [corners_text $corners] @SPECIFICATION@ $table \
        @ROWS@ [rows_text $specs] @PLOTS@ [plots_text $plotdir [file dirname $out]]]
    set body [string map $fill $text]
    if {[regexp {@[A-Z_]+@} $body left]} { error "$template: unknown placeholder $left" }
    set head [list "<!-- generated by tcl/datasheet.tcl from [rel $template]; do not edit: edit the template and rerun (make datasheet) -->" \
        "*This datasheet is generated by tcl/datasheet.tcl (\`make datasheet\`) from its template [rel $template], the specification's locked rows ([join [lmap l $limits {rel $l}] {, }]) and the figures of the runs named in it ([join [lmap r $runs {rel $r}] {, }]). Do not edit it; edit the template and rerun.*" ""]
    if {$draft ne ""} { lappend head "**DRAFT.** $draft" "" }
    set f [open $out.tmp w]
    puts -nonewline $f "[join $head \n]\n$body"
    close $f
    file rename -force $out.tmp $out
    return "$out: [llength $specs] rows from [llength $entries] values of [llength $runs] run(s)"
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[catch {ds::main $argv} res]} {
        puts stderr "error: [lindex [split $res \n] 0]"
        exit 1
    }
    puts $res
}
