# gen_stimulus.tcl -- writes the clock, reset and code stimulus of CAYDA's transient benches.
#
#   tclsh tcl/gen_stimulus.tcl OUTDIR       writes OUTDIR/stim_MODE.inc and OUTDIR/MODE.frame
#                                           for MODE in ramp step tone sfdr
#
# The frame is the architecture's (review R3): CLK falls at t_f(n) = lead + n*period; code j is
# put on CODE at t_f(j) (plus a small bench delay), the decoder register takes it at the next
# CLK rise, the latches switch at t_f(j+1), and it is judged just before t_f(j+2). Before lead,
# CLK runs and RST_N is low (review R7); RST_N rises a quarter period before a CLK rise, and CODE
# holds mid-scale (128) until lead.
#
# Each .inc holds plain PWL voltage sources with real edges (edge) behind a real source
# impedance (rsrc), both bench parameters defined in the .inc. The .frame is read by tcl/post.tcl.

namespace eval stim {
    variable period 500e-9   ;# 2 MS/s
    # lead-in (review R7): every transient starts from the operating point with the latches'
    # .ic, so VBP starts at its DC value; the first cut's 10 us moved VBP by < 0.1 uV and a
    # 2 us lead-in moved no ramp level by more than 0.0002 LSB (doc/notes/ramp.md, Lead-in).
    # 2 us keeps four clock periods with RST_N low before the first code.
    variable lead   2e-6
    variable guard  5e-9     ;# judged this long before the CLK fall
    # 10-90 edge of every bench source (0-100 in edge/0.8). 0.2 ns: ngspice crosses a linear
    # edge in three or four steps of up to a third of its length, so with the first cut's 1 ns
    # the clock buffer switched inside steps of up to 0.5 ns (the N2 flip came in such a step);
    # 0.2 ns took 30 % fewer iterations under gear (doc/notes/ramp.md).
    variable edge   0.2e-9
    variable delay  5e-9     ;# CODE moves this long after the CLK fall (bench driver delay)
    variable rsrc   1000     ;# source impedance of every bench logic driver, ohm
}

# The code lists. Each is a proc so that tests can call it.
proc stim::ramp_codes {} {
    set codes {}
    for {set k 0} {$k < 256} {incr k} { lappend codes $k }
    return $codes
}

# Full-scale steps both ways, each held four periods so that the final value is settled.
proc stim::step_codes {} {
    return [concat {0 0 0 0} {255 255 255 255} {0 0 0 0}]
}

# 64 samples of a -1 dBFS tone, 3 cycles (odd, coherent): 3/64 x 2 MS/s = 93.75 kHz.
proc stim::tone_codes {{n 64} {cycles 3} {dbfs -1.0}} {
    set pi [expr {acos(-1)}]
    set amp [expr {128.0 * pow(10.0, $dbfs / 20.0)}]
    set codes {}
    for {set j 0} {$j < $n} {incr j} {
        set c [expr {int(round(128.0 + $amp * sin(2.0 * $pi * $cycles * $j / $n)))}]
        if {$c < 0} { set c 0 }
        if {$c > 255} { set c 255 }
        lappend codes $c
    }
    return $codes
}

# The continuous-time spectrum's record: one period of a coherent -1 dBFS tone (1024 samples, 51
# cycles: 99.6 kHz) after a pre-roll of its own last codes and with its first code once more at
# the end, so that the record's periods see the same code before and after as a tone played
# forever. The pre-roll's 8 us also lets VBP (tau about 1 us) settle from the lead-in.
# Returns a dict: codes (the whole list), first (the record's first code in it), samples, cycles.
proc stim::sfdr_record {{n 1024} {cycles 51} {preroll 16}} {
    set tone [tone_codes $n $cycles -1.0]
    set codes [concat [lrange $tone end-[expr {$preroll - 1}] end] $tone [lindex $tone 0]]
    return [dict create codes $codes first $preroll samples $n cycles $cycles]
}

proc stim::sfdr_codes {} { return [dict get [sfdr_record] codes] }

proc stim::fmt {t} { return [format %.6e $t] }

# One PWL bit source through its source impedance: level list, one level per period from lead.
proc stim::pwl_source {name node levels first} {
    variable period; variable lead; variable edge; variable delay
    # first: level held before lead (the mid-scale code's bit)
    set pts [list 0 [expr {$first ? "{vdd}" : 0}]]
    set prev $first
    set n 0
    foreach b $levels {
        if {$b != $prev} {
            set t0 [expr {$lead + $n * $period + $delay}]
            lappend pts [fmt $t0] [expr {$prev ? "{vdd}" : 0}]
            lappend pts [fmt [expr {$t0 + $edge / 0.8}]] [expr {$b ? "{vdd}" : 0}]
            set prev $b
        }
        incr n
    }
    set lines [list "V${name} ${node}_src 0 PWL("]
    foreach {t v} $pts { lappend lines "+ $t $v" }
    lappend lines "+ )"
    lappend lines "R${name} ${node}_src $node {rsrc}"
    return [join $lines \n]
}

# CLK as a PWL with a corner at each end of every edge up to tstop. A PULSE sets its next corner
# only as it reaches one, so after the edge's first corner ngspice could step 0.5 ns straight
# across the edge (to a code bit's corner 5 ns on) and a latch flipped.
proc stim::clock_source {tstop} {
    variable period; variable edge
    set ramp [expr {$edge / 0.8}]
    set lines [list "VCLK CLK_src 0 PWL(" "+ 0 {vdd}"]
    for {set n 1} {$n * $period - $edge / 1.6 < $tstop} {incr n} {
        set tf [expr {$n * $period - $edge / 1.6}]
        set tr [expr {$tf + $period / 2}]
        lappend lines "+ [fmt $tf] {vdd}" "+ [fmt [expr {$tf + $ramp}]] 0" \
            "+ [fmt $tr] 0" "+ [fmt [expr {$tr + $ramp}]] {vdd}"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc stim::include_text {mode codes} {
    variable period; variable lead; variable edge; variable rsrc
    set tstop [expr {$lead + ([llength $codes] + 2) * $period}]
    set out {}
    lappend out "* stim_${mode}.inc -- generated by tcl/gen_stimulus.tcl; do not edit by hand."
    lappend out "* $mode: [llength $codes] codes at 2 MS/s after a [expr {$lead * 1e6}] us lead-in; frame in ${mode}.frame."
    lappend out ".param rsrc=$rsrc tper=$period tlead=$lead tstop=[fmt $tstop]"
    lappend out ".csparam tper=$period tlead=$lead tstop=[fmt $tstop]"
    lappend out "* CLK high at t = 0, first fall at one period, then every period: falls at lead + n*period"
    lappend out [clock_source $tstop]
    lappend out "RCLK CLK_src CLK {rsrc}"
    # RST_N: low through the lead-in, up a quarter period before the rise that precedes lead.
    set trst [expr {$lead - 0.75 * $period}]
    lappend out "VRSTN RST_N_src 0 PWL(0 0 [fmt $trst] 0 [fmt [expr {$trst + $edge / 0.8}]] {vdd})"
    lappend out "RRSTN RST_N_src RST_N {rsrc}"
    for {set b 0} {$b < 8} {incr b} {
        set levels {}
        foreach c $codes { lappend levels [expr {($c >> $b) & 1}] }
        lappend out [pwl_source CODE$b CODE$b $levels [expr {(128 >> $b) & 1}]]
    }
    return "[join $out \n]\n"
}

proc stim::frame_text {mode codes} {
    variable period; variable lead; variable guard
    set out {}
    lappend out "# ${mode}.frame -- generated by tcl/gen_stimulus.tcl; do not edit by hand."
    lappend out "# CLK falls at lead + n*period; code j is judged at lead + (j+2)*period - guard."
    lappend out "period $period"
    lappend out "lead $lead"
    lappend out "guard $guard"
    lappend out "codes {$codes}"
    return "[join $out \n]\n"
}

# The sfdr frame adds the record: codes first .. first+samples-1 reach the switches from the CLK
# fall at lead + (first+1)*period for samples periods, a tone of cycles cycles.
proc stim::sfdr_frame_text {{rec {}}} {
    variable period; variable lead
    if {$rec eq ""} { set rec [sfdr_record] }
    dict with rec {
        set t0 [expr {$lead + ($first + 1) * $period}]
        set out [frame_text sfdr $codes]
        append out "# record: codes first .. first+samples-1, on the switches from [fmt $t0] s for samples periods\n"
        append out "first $first\nsamples $samples\ncycles $cycles\n"
    }
    return $out
}

# Initial state of the 20 latch drivers at the reset code 128 (review R7): latches 0..7 hold 1
# (unary cells 0..7 to OUTP), the others 0; latch 19 is the static one (D tied to VSS). Each latch
# is set by .ic (transient) and .nodeset (operating point) on its master (m, mb), on its slave's
# cross-coupled NAND pair (qp, qn), whose state is undefined without it, and on its outputs (GP, GN,
# the switch gates, behind the output inverters). Nodes are cayda_top's under Xdut.
proc stim::latch_ic_text {{code 128}} {
    set out {}
    lappend out "* latch_ic.inc -- generated by tcl/gen_stimulus.tcl; do not edit by hand."
    lappend out "* Latch states at the decoder's reset code $code, for Xdut (cayda_top)."
    set hi "{vdd}"
    for {set i 0} {$i < 20} {incr i} {
        if {$i < 15} {
            set d [expr {($code >> 4) > $i}]
        } elseif {$i < 19} {
            set d [expr {($code >> ($i - 15)) & 1}]
        } else {
            set d 0
        }
        set v1 [expr {$d ? $hi : 0}]
        set v0 [expr {$d ? 0 : $hi}]
        foreach card {.ic .nodeset} {
            lappend out "$card v(xdut.xl$i.m)=$v1 v(xdut.xl$i.mb)=$v0 v(xdut.xl$i.qp)=$v1 v(xdut.xl$i.qn)=$v0 v(xdut.gp$i)=$v0 v(xdut.gn$i)=$v1"
        }
    }
    return "[join $out \n]\n"
}

proc stim::write {dir} {
    file mkdir $dir
    set f [open [file join $dir latch_ic.inc] w]
    puts -nonewline $f [latch_ic_text]
    close $f
    foreach mode {ramp step tone sfdr} {
        set codes [${mode}_codes]
        set frame [expr {$mode eq "sfdr" ? [sfdr_frame_text] : [frame_text $mode $codes]}]
        foreach {name text} [list stim_${mode}.inc [include_text $mode $codes] ${mode}.frame $frame] {
            set f [open [file join $dir $name] w]
            puts -nonewline $f $text
            close $f
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "gen_stimulus.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/gen_stimulus.tcl OUTDIR"
        exit 2
    }
    stim::write [lindex $argv 0]
}
