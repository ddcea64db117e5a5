# crossings.tcl -- the corner crossings of process, supply, temperature and passives (make crossings).
# Writes a scratch configuration from the project's, runs each block's shortest bench once at each
# crossing, and gathers every figure into one table against its budget or row. A run that is missing
# or failed, a figure that is missing or unreadable, and a figure over its budget each fail the table.
#
#   tclsh tcl/crossings.tcl config SRC DIR            DIR/crossings.toml, DIR/crossings.limits.toml
#   tclsh tcl/crossings.tcl runs                      "CROSSING BENCH", one run a line
#   tclsh tcl/crossings.tcl run DIR CROSSING BENCH    signoff sim into DIR/CROSSING/BENCH
#   tclsh tcl/crossings.tcl table DIR ?-crossings L? ?-benches L?   DIR/table.md; exit 1 on any
#                                                     failure or miss (L: a part, for tests)

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # name, then the corner keys
    variable crossings {
        x_ss_hv        {process ss vdd 1.98 temp 0  res high cap high}
        x_ff_lv        {process ff vdd 1.62 temp 85 res low  cap low}
        x_ss_lv_rclow  {process ss vdd 1.62 temp 0  res low  cap low}
        x_ff_hv_rchigh {process ff vdd 1.98 temp 85 res high cap high}
        x_sf           {process sf vdd 1.8  temp 27}
        x_fs           {process fs vdd 1.8  temp 27}
    }

    # the longest first; deck figures from run.log, post figures from post.log
    variable benches {
        step {
            flags {}
            deck {}
            post {settle_ns settle_up_ns settle_down_ns tail_lsb ifs_ua s_dip_mv vbp_drift_mv
                  tran_iterations tran_accepted tran_rejected analysis_cpu_s}
        }
        op {
            flags --schematic
            deck {vbp_v vbo_v vs_v vc_v vout_v voutn_v ifs_ua ioutp_ua vds_unit_v margin_unit_v
                  drop_sw_v margin_sw_v margin_casc_v vds_ref_v margin_ref_v margin_vbounit_v
                  margin_rcasc_v margin_sink_v ibias_ua ibias_extra_ua iref_ua iref_v margin_mirror_v
                  pu_leak_pa pu_leak_lsb}
            post {}
        }
        latch {
            flags --schematic
            deck {crossing_v crossing_fall_a_v crossing_rise_a_v crossing_fall_b_v crossing_rise_b_v
                  delay_ns skew_ns power_uw vs_v vth_sw_v r2_bound_v r2_margin_v r2_margin_fall_a_v
                  r2_margin_rise_a_v r2_margin_fall_b_v r2_margin_rise_b_v rise_ns fall_ns
                  clkfall_ns clkrise_ns gate_delay_ns clk_uw dec_uw leak_uw glitch_v pd_clk_uw pd_gclk_v}
            post {}
        }
        zout {
            flags {}
            deck {vout_p_v vout_n_v ip_ua in_ua zdiff_mohm}
            post {}
        }
        cell_y22 {
            flags {}
            deck {idc_ua vbo_v vs_v y22_re_ns y22_im_ff gds_500k_ns cgd_500k_ff cjdb_500k_ff
                  rsub_est_kohm rsub_term_ns d_sub iw_re_ns cother_500k_ff ik_na}
            post {gds_ns gds_ns_lo gds_ns_hi cgd_ff cgd_ff_lo cgd_ff_hi cjdb_ff cjdb_ff_lo cjdb_ff_hi
                  rsub_kohm rsub_kohm_lo rsub_kohm_hi cother_ff cother_ff_lo cother_ff_hi
                  d_500k d_500k_lo d_500k_hi s_gs_ns s_gs_ns_lo s_gs_ns_hi s_cs_ff s_cs_ff_lo
                  s_cs_ff_hi fit_err_pct fit_err_band_pct fit_5pct_mhz}
        }
    }

    # the locked rows judged here, copied into the scratch limits file; and figures of other
    # benches that a row's bounds judge too
    variable rows {zout settle ifs}
    variable row_also {op.ifs_ua ifs}

    # design budgets: figure, then bounds (>= > <= <)
    variable budgets {
        op.margin_unit_v    {>= 0.1}
        op.margin_ref_v     {>= 0.1}
        op.margin_vbounit_v {>= 0.1}
        op.margin_casc_v    {> 0}
        op.margin_rcasc_v   {> 0}
        op.margin_sink_v    {> 0}
        op.vbo_v            {>= 0.15}
        op.vout_v           {<= 0.50}
        op.drop_sw_v        {<= 0.05}
        op.ibias_extra_ua   {<= 3}
        latch.r2_margin_v   {>= 0}
        latch.skew_ns       {<= 1}
        latch.power_uw      {<= 0.4}
        cell_y22.fit_err_pct {<= 5}
    }

    # blocks of the project's configuration: copied, or left out
    variable config_keep {library cell spice vars}
    variable config_drop {fault goal rebuilt}
}

# ---- TOML, as far as the configurations use it ------------------------------------------------------

# The file as blocks {table NAME array 0|1 lines {...}}; the top level is table "". Full-line
# comments and blank lines are left out.
proc crossings::read_blocks {path} {
    if {![file readable $path]} { error "cannot read '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set blocks {}
    set cur [dict create table "" array 0 lines {}]
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[string first {"""} $t] >= 0 || [string first {'''} $t] >= 0} {
            error "$path: a multi-line string, which the generator does not copy: $t"
        }
        if {[regexp {^\[\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\]\s*(#.*)?$} $t -> name]} {
            lappend blocks $cur
            set cur [dict create table $name array 1 lines [list $t]]
        } elseif {[regexp {^\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\s*(#.*)?$} $t -> name]} {
            lappend blocks $cur
            set cur [dict create table $name array 0 lines [list $t]]
        } else {
            dict lappend cur lines $line
        }
    }
    lappend blocks $cur
    return $blocks
}

# A key's value in a block: a string unquoted, else the text before any comment; "" if absent.
proc crossings::key {block key} {
    foreach line [dict get $block lines] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> k v]} continue
        if {$k ne $key} continue
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $v -> s]} { return $s }
        regsub {\s*#.*$} $v {} v
        return [string trim $v]
    }
    return ""
}

proc crossings::has_key {block key} {
    foreach line [dict get $block lines] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> k] && $k eq $key} { return 1 }
    }
    return 0
}

proc crossings::header {block} {
    if {[dict get $block array]} { return "\[\[[dict get $block table]\]\]" }
    return "\[[dict get $block table]\]"
}

# ---- the scratch configuration ---------------------------------------------------------------------

# Writes DIR/crossings.limits.toml (kind, kit and [models] of SRC's included limits, the
# crossings, the rows) and DIR/crossings.toml (SRC's cells, spice options and the benches run
# here). Paths are the project root's, as the sign-off command reads them.
proc crossings::config {src dir} {
    variable root
    variable crossings
    variable benches
    variable rows
    variable config_keep
    variable config_drop
    set srcpath [expr {[file pathtype $src] eq "absolute" ? $src : [file join $root $src]}]
    set cblocks [read_blocks $srcpath]
    set inc [key [lindex $cblocks 0] include]
    if {$inc eq "" || [string index $inc 0] eq "\["} {
        error "$src: no include of one limits file"
    }
    set incpath [expr {[file pathtype $inc] eq "absolute" ? $inc : [file join $root $inc]}]
    set lblocks [read_blocks $incpath]

    # the limits: top level and [models] as they are, the crossings, the rows
    set lim [list "# Generated by tcl/crossings.tcl from $inc (kind, kit, models, rows) and its crossings."]
    foreach line [dict get [lindex $lblocks 0] lines] {
        if {[regexp {^\s*include\s*=} $line]} { error "$inc: an include of its own, which the generator does not follow" }
        lappend lim $line
    }
    set found {}
    set specs {}
    foreach b [lrange $lblocks 1 end] {
        set t [dict get $b table]
        switch -- $t {
            corner - goal - limits {}
            spec {
                set name [key $b name]
                if {$name ni $rows} continue
                if {[has_key $b corners]} {
                    error "$inc: row $name is held to some corners; the crossings judge it at each"
                }
                lappend found $name
                lappend specs "" {*}[dict get $b lines]
            }
            models { lappend lim "" {*}[dict get $b lines] }
            default { error "$inc: a [header $b] block, which the generator does not know" }
        }
    }
    foreach r $rows {
        if {$r ni $found} { error "$inc: no row '$r'" }
    }
    foreach {name keys} $crossings {
        lappend lim "" {[[corner]]} "name = \"$name\""
        foreach k {process vdd temp res cap} {
            if {![dict exists $keys $k]} continue
            set v [dict get $keys $k]
            lappend lim [expr {$k in {process res cap} ? "$k = \"$v\"" : "$k = $v"}]
        }
    }
    lappend lim {*}$specs

    # the configuration: the include, the kept blocks, the benches run here
    set limpath [file join $dir crossings.limits.toml]
    set cfg [list "# Generated by tcl/crossings.tcl from $src: its cells, spice options and benches." \
                 "include = \"$limpath\""]
    foreach line [dict get [lindex $cblocks 0] lines] {
        if {[regexp {^\s*include\s*=} $line]} continue
        if {[regexp {^\s*name\s*=} $line]} continue
        lappend cfg $line
    }
    set have {}
    foreach b [lrange $cblocks 1 end] {
        set t [dict get $b table]
        if {$t eq "bench"} {
            set name [key $b name]
            if {![dict exists $benches $name]} continue
            lappend have $name
            lappend cfg "" {*}[dict get $b lines]
        } elseif {$t in $config_keep} {
            lappend cfg "" {*}[dict get $b lines]
        } elseif {$t eq "spec"} {
            # the project's own rows on the benches run here, judged at each crossing too
            set bench [lindex [split [key $b figure] .] 0]
            if {![dict exists $benches $bench]} continue
            if {[has_key $b corners]} {
                error "$src: row [key $b name] is held to some corners; the crossings judge it at each"
            }
            lappend lim "" {*}[dict get $b lines]
        } elseif {$t ni $config_drop} {
            error "$src: a [header $b] block, which the generator does not know"
        }
    }
    foreach name [dict keys $benches] {
        if {$name ni $have} { error "$src: no bench '$name'" }
    }
    file mkdir $dir
    foreach {path lines} [list $limpath $lim [file join $dir crossings.toml] $cfg] {
        set f [open $path w]
        puts $f [join $lines \n]
        close $f
    }
    return [list [file join $dir crossings.toml] $limpath]
}

# ---- the runs --------------------------------------------------------------------------------------

proc crossings::runs {} {
    variable crossings
    variable benches
    set out {}
    foreach b [dict keys $benches] {
        foreach c [dict keys $crossings] { lappend out "$c $b" }
    }
    return $out
}

# One `signoff sim` into DIR/C/B, its output in DIR/C/B.log and its exit code in DIR/C/B.rc.
# Returns the exit code; a run that cannot start is 127.
proc crossings::run {dir c b} {
    variable crossings
    variable benches
    if {![dict exists $crossings $c]} { error "no crossing '$c'" }
    if {![dict exists $benches $b]} { error "no bench '$b'" }
    set out [file join $dir $c $b]
    file delete -force $out $out.log $out.rc $out.cmd
    file mkdir [file dirname $out]
    set cmd [list signoff sim [file join $dir crossings.toml] $b --corner $c --samples 0 \
                 {*}[dict get $benches $b flags] --out $out]
    set f [open $out.cmd w]
    puts $f $cmd
    close $f
    if {[catch {exec {*}$cmd >& $out.log} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc [lindex $ec 2]
        } else {
            set rc 127
            set f [open $out.log a]
            puts $f "error: crossings: $msg"
            close $f
        }
    } else {
        set rc 0
    }
    set f [open $out.rc w]
    puts $f $rc
    close $f
    return $rc
}

# ---- the table -------------------------------------------------------------------------------------

# Every "name = value" line of a log, as name -> list of values (as printed).
proc crossings::read_figures {path} {
    set res [dict create]
    if {![file readable $path]} { return $res }
    set f [open $path r]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> k v]} {
            dict lappend res $k $v
        }
    }
    close $f
    return $res
}

proc crossings::number {v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}

# One run: {status ok|norun|failed rc N error LINE figures {name {values}}}.
proc crossings::read_run {dir c b} {
    variable benches
    set out [file join $dir $c $b]
    set res [dict create status norun rc {} error {} figures {}]
    if {![file isfile $out.rc] || ![file isdirectory $out]} {
        dict set res error "no run: [expr {[file isdirectory $out] ? "no exit code $out.rc" : "no run folder $out"}]"
        return $res
    }
    set f [open $out.rc r]
    set rc [string trim [read $f]]
    close $f
    if {![string is integer -strict $rc]} {
        dict set res error "no run: $out.rc holds no exit code ('$rc')"
        return $res
    }
    dict set res rc $rc
    if {$rc != 0} {
        dict set res status failed
        set why "exit $rc"
        if {[file readable $out.log]} {
            set f [open $out.log r]
            set lines [split [string trim [read $f]] \n]
            close $f
            set e [lsearch -inline -nocase $lines *error*]
            if {$e eq ""} { set e [lindex $lines end] }
            if {$e ne ""} { append why ": [string trim $e]" }
        }
        dict set res error $why
        return $res
    }
    dict set res status ok
    set rundir [file join $out spec $b $c]
    set deck [read_figures [file join $rundir run.log]]
    set post [read_figures [file join $rundir post.log]]
    set figs [dict create]
    foreach {src names} [list $deck [dict get $benches $b deck] $post [dict get $benches $b post]] {
        foreach n $names {
            if {[dict exists $src $n]} { dict set figs $n [dict get $src $n] }
        }
    }
    dict set res figures $figs
    return $res
}

# The rows of the scratch limits file: name -> {figure bench.figure bounds {op limit ...}}.
proc crossings::read_rows {path} {
    set res [dict create]
    foreach b [read_blocks $path] {
        if {[dict get $b table] ne "spec" || [key $b stretch] eq "true"} continue
        set fig [key $b figure]
        set bounds {}
        foreach {k op} {min >= max <=} {
            set v [key $b $k]
            if {$v eq ""} continue
            if {![number $v]} { error "$path: row [key $b name]: $k '$v' is not a number" }
            lappend bounds $op $v
        }
        if {$fig eq "" || $bounds eq ""} { error "$path: row [key $b name] has no figure or no bound" }
        dict set res [key $b name] [list figure $fig bounds $bounds]
    }
    return $res
}

# Judges value v against bounds {op limit ...}: "" when met, else why not. A figure that meets a
# lone upper bound only by being negative misses it (a sign lost on the way).
proc crossings::judge {v bounds} {
    set why {}
    foreach {op lim} $bounds {
        if {![expr "\$v $op \$lim"]} { lappend why "not $op $lim" }
    }
    if {$why eq "" && [llength $bounds] == 2 && [lindex $bounds 0] in {<= <} && [lindex $bounds 1] > 0 && $v < 0} {
        lappend why "negative, under its upper bound by its sign alone"
    }
    return [join $why ", "]
}

proc crossings::bounds_text {bounds} {
    if {[llength $bounds] == 4 && [lindex $bounds 0] eq ">=" && [lindex $bounds 2] eq "<="} {
        return "[lindex $bounds 1] to [lindex $bounds 3]"
    }
    set out {}
    foreach {op lim} $bounds { lappend out "$op $lim" }
    return [join $out ", "]
}

proc crossings::show {v} {
    if {[string is wide -strict $v]} { return $v }
    return [format %.5g $v]
}

# Gathers DIR's runs into DIR/table.md. Returns {misses text}: misses counts failed or missing
# runs, missing or unreadable figures and figures that miss their budget or row.
proc crossings::table {dir {only_crossings {}} {only_benches {}}} {
    variable crossings
    variable benches
    variable budgets
    variable row_also
    set cs [expr {$only_crossings eq "" ? [dict keys $crossings] : $only_crossings}]
    set bs [expr {$only_benches eq "" ? [dict keys $benches] : $only_benches}]
    set limpath [file join $dir crossings.limits.toml]
    set rows [read_rows $limpath]
    set problems {}
    set nrun 0
    set runs [dict create]
    foreach b $bs {
        foreach c $cs {
            set r [read_run $dir $c $b]
            dict set runs $c $b $r
            if {[dict get $r status] ne "ok"} {
                lappend problems "$c $b: [dict get $r error]"
            } else {
                incr nrun
            }
        }
    }

    set md {}
    lappend md "# The corner crossings, generated by tcl/crossings.tcl" ""
    lappend md "From the runs in $dir, [clock format [clock seconds] -format {%Y-%m-%d %H:%M}]."
    lappend md "Each block's shortest bench once at each crossing, no mismatch (--samples 0); op and latch"
    lappend md "with --schematic (schematic throughout), zout and step on the extracted array, cell_y22 on"
    lappend md "a schematic cell. Rows from $limpath; design budgets from tcl/crossings.tcl." ""
    lappend md "| crossing | process | vdd (V) | temp (C) | res, cap |" "|---|---|---|---|---|"
    foreach c $cs {
        set k [expr {[dict exists $crossings $c] ? [dict get $crossings $c] : {}}]
        set rc [expr {[dict exists $k res] ? "[dict get $k res], [dict get $k cap]" : "typical"}]
        lappend md "| $c | [expr {[dict exists $k process] ? [dict get $k process] : "?"}] | [expr {[dict exists $k vdd] ? [dict get $k vdd] : "?"}] | [expr {[dict exists $k temp] ? [dict get $k temp] : "?"}] | $rc |"
    }
    lappend md "" "Runs:" "" "| bench | [join $cs { | }] |" "|---|[string repeat ---| [llength $cs]]"
    foreach b $bs {
        set cells {}
        foreach c $cs {
            set r [dict get $runs $c $b]
            switch -- [dict get $r status] {
                ok { lappend cells ok }
                failed { lappend cells "**failed (exit [dict get $r rc])**" }
                default { lappend cells "**no run**" }
            }
        }
        lappend md "| $b | [join $cells { | }] |"
    }

    foreach b $bs {
        set flags [dict get $benches $b flags]
        lappend md "" "## $b[expr {$flags ne "" ? " ($flags)" : ""}]" ""
        lappend md "| figure | budget | [join $cs { | }] |" "|---|---|[string repeat ---| [llength $cs]]"
        foreach n [concat [dict get $benches $b deck] [dict get $benches $b post]] {
            set fig $b.$n
            set bounds {}
            set btext ""
            set row [expr {[dict exists $row_also $fig] ? [dict get $row_also $fig] : ""}]
            dict for {name r} $rows {
                if {[dict get $r figure] eq $fig} { set row $name }
            }
            if {$row ne ""} {
                if {![dict exists $rows $row]} { error "$limpath: no row '$row', which judges $fig" }
                set bounds [dict get $rows $row bounds]
                set btext "[bounds_text $bounds] (row $row)"
            } elseif {[dict exists $budgets $fig]} {
                set bounds [dict get $budgets $fig]
                set btext [bounds_text $bounds]
            }
            set cells {}
            foreach c $cs {
                set r [dict get $runs $c $b]
                if {[dict get $r status] ne "ok"} { lappend cells "--"; continue }
                if {![dict exists $r figures $n]} {
                    lappend cells "**missing**"
                    lappend problems "$c $fig: missing"
                    continue
                }
                # every value printed under the name is judged; a miss shows the first that missed
                set shown {}
                set miss {}
                foreach v [dict get $r figures $n] {
                    set why [expr {![number $v] ? "not a number" : ($bounds eq "" ? "" : [judge $v $bounds])}]
                    if {$miss eq ""} { set shown $v }
                    if {$why ne ""} { lappend miss "$v: $why" }
                }
                if {$miss ne ""} {
                    if {[number $shown]} { set shown [show $shown] }
                    lappend cells "**$shown miss**"
                    lappend problems "$c $fig = [join $miss {; }] (budget $btext)"
                } else {
                    lappend cells [show $shown]
                }
            }
            lappend md "| $n | $btext | [join $cells { | }] |"
        }
    }

    lappend md "" "## Misses and failures" ""
    if {$problems eq ""} {
        lappend md "None: [llength $bs] benches at [llength $cs] crossings, every run ended and every figure met its budget or row."
    } else {
        foreach p $problems { lappend md "- $p" }
    }
    set f [open [file join $dir table.md] w]
    puts $f [join $md \n]
    close $f
    return [list [llength $problems] $problems]
}

# ---- command line ----------------------------------------------------------------------------------

proc crossings::main {argv} {
    set usage "usage: tclsh tcl/crossings.tcl config SRC DIR | runs | run DIR CROSSING BENCH | table DIR ?-crossings LIST? ?-benches LIST?"
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    switch -- $cmd {
        config {
            if {[llength $args] != 2} { error $usage }
            puts "crossings: wrote [join [config {*}$args] { and }]"
        }
        runs {
            if {[llength $args] != 0} { error $usage }
            puts [join [runs] \n]
        }
        run {
            if {[llength $args] != 3} { error $usage }
            lassign $args dir c b
            puts "crossings: $c $b: exit [run $dir $c $b]"
        }
        table {
            if {[llength $args] < 1 || [llength $args] % 2 != 1} { error $usage }
            set dir [lindex $args 0]
            set only [dict create -crossings {} -benches {}]
            foreach {k v} [lrange $args 1 end] {
                if {![dict exists $only $k]} { error $usage }
                dict set only $k $v
            }
            lassign [table $dir [dict get $only -crossings] [dict get $only -benches]] n problems
            puts "crossings: wrote [file join $dir table.md]"
            foreach p $problems { puts "crossings: $p" }
            if {$n > 0} {
                puts stderr "error: crossings: $n failed, missing or missed"
                exit 1
            }
            puts "crossings: every run ended and every figure met its budget or row"
        }
        default { error $usage }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} out]} {
        puts stderr "error: crossings: $out"
        exit 2
    }
}
