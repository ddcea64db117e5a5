# model_bench.tcl -- the model bench: block simulations at one corner and seed, the parameter
# file they give, and the model over the sfdr tone; unseeded, also the whole IP on transistors
# over codes 0, 4, ..., 252 against the model. A command bench of signoff/cayda.toml.
#
# Decks (one thread, each printing rusage):
#   cells.sp   bias and extracted array, outputs held at vmid: every cell to OUTN, then each alone
#              to OUTP (one draw across alter); code 128 .ac at 500 kHz; the load alone
#   cellI.sp   cell I as drawn: on-state sweep for tcl/fit_y22.tcl, off-state point at 500 kHz
#   step.sp    array, bias and loads, gates driven 0 -> 255 -> 0: the switches' delay
#   ramp64.sp  unseeded only: the whole IP over the 64 codes
#
# Figures: sfdr_dbc, sfdr_spur_bin; error_lsb (unseeded); zout_mohm (the model's own),
# zout_array_mohm, zout_check_pct (fails beyond 10 %); tdel_ns, pole_tau_ns (OUTP at code 255),
# step_tau_ns (measured); ifs_ua, vmid_v, rload_kohm, cload_pf, fit_err_pct; tran_iterations.
# Any failed simulation, missing number or unreadable file: "error: ..." and exit 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl post.tcl]
source [file join $root tcl gen_stimulus.tcl]

namespace eval mb {
    variable root
    variable dir
    variable period 500e-9
    variable lsb_diff 250e-9           ;# one code step of I(OUTP) - I(OUTN)
    variable zcheck_pct 10.0           ;# largest allowed model-against-array impedance difference
    variable iters 0                   ;# transient iterations of every deck, summed
}
set mb::root $root

proc mb::env {name {required 1}} {
    if {[info exists ::env($name)]} { return $::env($name) }
    if {$required} { error "$name is not set: run this bench through the sign-off command" }
    return ""
}

proc mb::write {name text} {
    variable dir
    set f [open [file join $dir $name] w]
    puts -nonewline $f $text
    close $f
}

# Runs one ngspice deck in the run's folder; fails on a non-zero exit or an error line. Returns
# the log's text and adds its transient iterations (if any) to the run's count.
proc mb::ngspice {deck} {
    variable dir
    variable iters
    set log [file rootname $deck].log
    set rc [catch {exec ngspice -b $deck >& $log} msg opts]
    set f [open [file join $dir $log] r]
    set text [read $f]
    close $f
    if {$rc} { error "ngspice failed on $deck (see $log): [lindex [split $msg \n] 0]" }
    foreach line [split $text \n] {
        if {[regexp {^\s*error:} $line] || [regexp {^Error} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "$deck: $line"
        }
    }
    set c [post::rusage_counts [file join $dir $log] {it {Transient iterations} 1}]
    incr iters [dict get $c it]
    return $text
}

# "name = value" lines that a deck echoed, as a dict; each name in NEED must be there and finite.
proc mb::values {text need what} {
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set res $k $v }
    }
    foreach k $need {
        if {![dict exists $res $k]} { error "$what: no '$k' in its output" }
        set v [dict get $res $k]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "$what: '$k = $v' is not a number"
        }
    }
    return $res
}

# The header and blocks every deck starts with.
proc mb::preamble {title} {
    variable root
    return [join [list "* $title" \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]" \
        ".include [file join $root benches rsub_est.spice]" \
        ".include [file join $root benches iref_mirror.inc]" ""] \n]
}

# ngspice's settings, as the sign-off command gives its own decks (one thread, HSPICE-compatible
# parameters for the kit's models).
proc mb::spiceinit {} {
    write .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

# The drawn array as extracted: its device lines ({name d g s b rest}) and capacitor lines
# ({name a b value}) from SIGNOFF_NETLIST's cayda_array. Magic writes plain numbers.
proc mb::read_array {} {
    set f [open [env SIGNOFF_NETLIST] r]
    set text [read $f]
    close $f
    set devs {}
    set caps {}
    set in 0
    set seen 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+cayda_array\s} $line]} { set in 1; set seen 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {[regexp -nocase {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> n a b v]} {
            if {![string is double -strict $v]} { error "extracted capacitor line not read: $line" }
            lappend caps [list $n $a $b $v]
        } elseif {[regexp -nocase {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> n d g s b rest]} {
            lappend devs [list $n $d $g $s $b $rest]
        } elseif {[string trim $line] ne "" && ![string match "\\**" [string trim $line]]} {
            error "extracted array line not read: $line"
        }
    }
    if {!$seen} { error "SIGNOFF_NETLIST holds no cayda_array" }
    if {[llength $devs] == 0} { error "the extracted cayda_array holds no device" }
    return [list $devs $caps]
}

# The nets of cell i inside the drawn array: its common source and its two cascode sources.
proc mb::cell_nets {i} {
    return [list s$i xc${i}_cp xc${i}_cn]
}

# Cell i as drawn: every extracted device with a terminal on its nets (its units, switches and
# cascodes with their drawn junctions) and every extracted capacitor on them. Array nets map to
# the deck's: OUTP, OUTN driven and held by the bench, VBO through the VBO ammeter (VBOC), WOC
# through the W ammeter (WC), the cell's gates to GP, GN; a capacitor to any other cell's net or
# gate goes to VSS (those nets barely move while this cell is driven). Returns the deck lines.
proc mb::drawn_cell {arr i} {
    lassign $arr devs caps
    set own [cell_nets $i]
    set map [dict create VDD VDD VSS VSS VBP VBP VBO VBOC VBK VBK WOC WC OUTP OUTP OUTN OUTN GP$i GP GN$i GN]
    foreach n $own { dict set map $n $n }
    set lines {}
    foreach dv $devs {
        lassign $dv n d g s b rest
        if {[lsearch -exact $own $d] < 0 && [lsearch -exact $own $s] < 0} continue
        set nodes {}
        foreach x [list $d $g $s $b] {
            if {![dict exists $map $x]} { error "cell $i: device $n reaches net $x of another cell" }
            lappend nodes [dict get $map $x]
        }
        lappend lines "$n [join $nodes] $rest"
    }
    set nc 0
    foreach cp $caps {
        lassign $cp n a b v
        if {[lsearch -exact $own $a] < 0 && [lsearch -exact $own $b] < 0} continue
        set ends {}
        foreach x [list $a $b] { lappend ends [expr {[dict exists $map $x] ? [dict get $map $x] : "VSS"}] }
        lappend lines "$n [join $ends] $v"
        incr nc
    }
    if {[llength $lines] == $nc} { error "cell $i: no device of the drawn array on its nets" }
    return [join $lines \n]
}

# The drawn output buses: the extracted capacitors on OUTP and OUTN that reach no cell's own net
# (those are counted with the cell). A capacitor between OUTP and OUTN counts for both sides:
# the differential drive of the impedance check sees it twice.
proc mb::bus_caps {arr} {
    lassign $arr devs caps
    set cellnets {}
    for {set i 0} {$i < 20} {incr i} { lappend cellnets {*}[cell_nets $i] }
    set res [dict create OUTP 0.0 OUTN 0.0]
    foreach cp $caps {
        lassign $cp n a b v
        if {[lsearch -exact $cellnets $a] >= 0 || [lsearch -exact $cellnets $b] >= 0} continue
        foreach x [list $a $b] {
            if {[dict exists $res $x]} { dict set res $x [expr {[dict get $res $x] + $v}] }
        }
    }
    return $res
}

# ---- block simulations ------------------------------------------------------------------------

# Gate sources: cell i steered to OUTP (1) or OUTN (0) gives GP, GN levels.
proc mb::gate_levels {side vdd} {
    return [expr {$side ? [list 0 $vdd] : [list $vdd 0]}]
}

# The bench reference on pin NET, as in the transistor benches: the first instance of every deck,
# so its two nfets take the same mismatch draws here and there.
proc mb::reference {{net IREF}} {
    return "* bench reference, the first instance\nXiref $net VDD VSS iref_mirror\n"
}

# The supply, the bench reference, the substrate estimate on WOC, the bias and the extracted array
# with its gate lines GP0..19, GN0..19: what the cells and step decks share.
proc mb::array_bias {} {
    set d "Vsup VDD 0 {vdd}\nVss VSS 0 0\n[reference]"
    append d {Xsub WOC VDD rsub_est
Xbias VDD VSS IREF PD VBP VBO VBK cayda_bias
Rpd PD VSS 1k  $ active
}
    set gp {}
    set gn {}
    for {set i 0} {$i < 20} {incr i} { lappend gp GP$i; lappend gn GN$i }
    append d "Xarr VDD VSS VBP VBO VBK [join $gp] [join $gn] OUTP OUTN WOC cayda_array\n"
    return $d
}

proc mb::cells_deck {vdd} {
    set d [preamble "model bench: per-cell currents at the array's pins, the array's impedance, the load"]
    append d [array_bias]
    append d "* every gate through the bench's 1 kOhm; every cell to OUTN to start\n"
    for {set i 0} {$i < 20} {incr i} {
        lassign [gate_levels 0 $vdd] a b
        append d "VGP$i GP${i}_src 0 dc $a\nRGP$i GP${i}_src GP$i 1k\nVGN$i GN${i}_src 0 dc $b\nRGN$i GN${i}_src GN$i 1k\n"
    }
    append d {* the outputs held by the bench (0 V ammeters into the pins), driven +-0.5 V in the .ac
Vp OUTPS 0 dc 0.2 ac 0.5
Vap OUTPS OUTP 0
Vn OUTNS 0 dc 0.2 ac 0.5 180
Van OUTNS OUTN 0
* the load at this corner, alone
Vrl RL 0 dc 1 ac 1
Xrl RL VSS cayda_load
.control
set num_threads=1
op
let rload = -1 / i(vrl)
let vmid = 16e-6 * rload
echo "rload = $&rload"
echo "vmid = $&vmid"
alter vp dc = vmid
alter vn dc = vmid
}
    # point 0: every cell to OUTN; point i + 1: cell i alone to OUTP
    append d "op\nlet ip = -i(vap)\nlet in = -i(van)\necho \"ip_all = \$&ip\"\necho \"in_all = \$&in\"\n"
    for {set i 0} {$i < 20} {incr i} {
        lassign [gate_levels 1 $vdd] a b
        lassign [gate_levels 0 $vdd] a0 b0
        append d "alter vgp$i dc = $a\nalter vgn$i dc = $b\nop\nlet ip = -i(vap)\nlet in = -i(van)\n"
        append d "echo \"ip_$i = \$&ip\"\necho \"in_$i = \$&in\"\nalter vgp$i dc = $a0\nalter vgn$i dc = $b0\n"
    }
    # code 128: unary cells 0..7 to OUTP, the rest to OUTN; the array's impedance at 500 kHz
    for {set i 0} {$i < 8} {incr i} {
        lassign [gate_levels 1 $vdd] a b
        append d "alter vgp$i dc = $a\nalter vgn$i dc = $b\n"
    }
    append d {ac lin 1 500k 500k
let w = 2 * pi * real(frequency)
let id = (i(vap) - i(van)) / 2
let zarr = mag(1 / id)
let zarr_mohm = zarr / 1e6
echo "zout_array_mohm = $&zarr_mohm"
let cload = imag(i(vrl)) / w * -1
echo "cload = $&cload"
rusage all
.endc
.end
}
    return $d
}

# Cell i as drawn (mb::drawn_cell), biased and probed as benches/cell_y22.sp does it, with the
# same names and columns, so that tcl/fit_y22.tcl reads the sweep: the on-state sweep (the cell
# steered to OUTP, OUTP driven) and the off-state admittance of OUTP at 500 kHz (steered to OUTN).
proc mb::cell_deck {arr i vdd vmid} {
    set d [preamble "model bench: steering cell $i as drawn (extracted), on-state sweep and off-state point"]
    append d "
.param rsrc=1k vmid=$vmid
Vsup VDD 0 {vdd}
Vss VSS 0 0
[reference IREFB]Vai IREF IREFB 0
Xbias VDD VSS IREF PD VBP VBO VBK cayda_bias
Rpd PD VSS 1k  $ active
* cell $i as drawn: its units, switches and cascodes and their wires, from the extraction
[drawn_cell $arr $i]
VGP GPS 0 dc 0
Rgp GPS GP {rsrc}
VGN GNS 0 dc $vdd
Rgn GNS GN {rsrc}
Vavb VBOC VBO 0
Vaw WC WS 0
Xsub WS VDD rsub_est NCELL=1
Vd DP 0 dc {vmid} ac 1
Vad DP OUTP 0
Vn DN 0 dc {vmid}
Van DN OUTN 0
.control
set num_threads=1
save i(vad) i(vavb) i(vaw) v(vboc) v(wc) v(xc${i}_cp) v(outp)
ac dec 10 10k 100meg
let yd = i(vad)
let yg = i(vavb)
let yw = i(vaw)
let vg = v(vboc)
let vw = v(wc)
let vcs = v(xc${i}_cp)
set wr_vecnames
option numdgt=10
wrdata cell_y22_$i.dat yd yg yw vg vw vcs
* off state: the cell steered to OUTN; the admittance of its OUTP drain at 500 kHz
alter vgp dc = $vdd
alter vgn dc = 0
ac lin 1 500k 500k
let w = 2 * pi * real(frequency)
let goff = real(i(vad))
let coff = imag(i(vad)) / w
echo \"goff = \$&goff\"
echo \"coff = \$&coff\"
rusage all
.endc
.end
"
    return $d
}

proc mb::step_deck {vdd} {
    set d [preamble "model bench: the array, bias and loads alone, a full-scale step both ways"]
    append d [array_bias]
    # code 0 until 50 ns, 255 until 550 ns, then 0: cells 0..18 move, 19 stays on OUTN
    append d "* the gates through the bench's 1 kOhm with 0.2 ns edges: code 0 -> 255 at 50 ns -> 0 at 550 ns\n"
    for {set i 0} {$i < 20} {incr i} {
        if {$i < 19} {
            append d "VGP$i GP${i}_src 0 PWL(0 $vdd 50n $vdd 50.25n 0 550n 0 550.25n $vdd)\n"
            append d "VGN$i GN${i}_src 0 PWL(0 0 50n 0 50.25n $vdd 550n $vdd 550.25n 0)\n"
        } else {
            append d "VGP$i GP${i}_src 0 dc $vdd\nVGN$i GN${i}_src 0 dc 0\n"
        }
        append d "RGP$i GP${i}_src GP$i 1k\nRGN$i GN${i}_src GN$i 1k\n"
    }
    append d {Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VSS cayda_load
Xln LN VSS cayda_load
.tran 0.1n 1050n 0 0.5n
.control
set num_threads=1
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata step.dat v(outp) v(outn)
rusage all
.endc
.end
}
    return $d
}

# tau and delay of V(OUTP) - V(OUTN) after an edge at te, settled by tend: tau from the times at
# which the remaining error falls to 1/e and 1/e^4 of the step, delay = t(1/e) - te - tau.
proc mb::fit_step {t vd te tend} {
    set i0 [post::at $t $vd [expr {$te - 1e-9}]]
    set i1 [post::at $t $vd [expr {$tend - 1e-9}]]
    set span [expr {$i1 - $i0}]
    if {abs($span) < 1e-3} { error "step: the load voltage moved by [format %.3g $span] V only" }
    # settled: over the window's last 100 ns it moves by less than 0.1 % of the step
    set late [post::at $t $vd [expr {$tend - 101e-9}]]
    if {abs($i1 - $late) > 1e-3 * abs($span)} {
        error "step: the load voltage did not settle between [format %.3g $te] and [format %.3g $tend] s (it still moves [format %.2g [expr {100.0 * abs($i1 - $late) / abs($span)}]] % of the step in the last 100 ns)"
    }
    set t1 {}
    set t4 {}
    foreach tt $t v $vd {
        if {$tt <= $te} continue
        if {$tt >= $tend} break
        set r [expr {abs(($i1 - $v) / $span)}]
        if {$t1 eq "" && $r <= exp(-1)} { set t1 $tt }
        if {$t4 eq "" && $r <= exp(-4)} { set t4 $tt }
    }
    if {$t1 eq "" || $t4 eq ""} { error "step: the load voltage did not settle between [format %.3g $te] and [format %.3g $tend] s" }
    set tau [expr {($t4 - $t1) / 3.0}]
    return [list $tau [expr {$t1 - $te - $tau}]]
}

# The whole IP on transistors over CODES, through the ramp bench's frame; returns the wave.
proc mb::ramp64_deck {codes} {
    variable root
    variable dir
    write stim_model.inc [stim::include_text model $codes]
    write model.frame [stim::frame_text model $codes]
    write latch_ic.inc [stim::latch_ic_text]
    # cayda_top as the project has it (a planted fault in it must reach this run), without its
    # .include lines: its blocks come from SIGNOFF_NETLIST, the decoder from its gate netlist
    set f [open [file join $root spice cayda_top.spice] r]
    set top {}
    foreach line [split [read $f] \n] {
        if {[regexp -nocase {^\s*\.include} $line]} continue
        append top $line \n
    }
    close $f
    set d [preamble "model bench: the whole IP on transistors over codes 0, 4, ..., 252 (the array extracted)"]
    append d ".include [file join [env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\n"
    append d ".include [file join $root build rtl cayda_decoder.spice]\n"
    append d $top
    append d {.include stim_model.inc
.include latch_ic.inc
Vsup VDD 0 {vdd}
Vss VSS 0 0
}
    append d [reference]
    append d {Xsub WOC VDD rsub_est
Xdut VDD VSS CLK RST_N PD TWOS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IREF OUTP OUTN WOC cayda_top
* active, offset binary: PD and TWOS low through the source resistance
Rpd PD VSS 1k
Rtw TWOS VSS 1k
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VSS cayda_load
Xln LN VSS cayda_load
.tran 1n {tstop} 0 50n
.control
set num_threads=1
save i(vmp) i(vmn)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.dat i(vmp) i(vmn)
rusage all
.endc
.end
}
    return $d
}

# ---- the model --------------------------------------------------------------------------------

# Runs the model over CODES with PARAMS, judged GUARD ns before each CLK fall. Returns a dict:
# rows, one {ip in vp vn} a code, and zout_mohm, the model's own |Zdiff| at 500 kHz, code 128
# (empty when nominal).
proc mb::model_run {tag params codes {guard 5.0}} {
    variable root
    variable dir
    write codes_$tag.txt "[join $codes \n]\n"
    set sim [file join $dir model_$tag.vvp]
    set out [file join $dir model_$tag.txt]
    set rc [catch {exec iverilog -g2012 -o $sim \
        -Pmodel_tb.PARAMS="$params" -Pmodel_tb.CODES="[file join $dir codes_$tag.txt]" -Pmodel_tb.OUT="$out" \
        -Pmodel_tb.GUARD=[format %.6f $guard] \
        [file join $root rtl cayda_decoder.sv] [file join $root model cayda_dac.sv] \
        [file join $root benches model_tb.sv] 2>@1} msg]
    if {$rc} { error "iverilog failed on the model: [lindex [split $msg \n] 0]" }
    set rc [catch {exec vvp -n $sim 2>@1} msg]
    if {$rc || [regexp -line {^error:} $msg]} { error "the model's simulation failed: [lindex [split $msg \n] 0]" }
    set zout {}
    if {$params ne "" && (![regexp -line {^zout_mohm = (\S+)$} $msg -> zout] || ![string is double -strict $zout]
        || [string match -nocase *nan* $zout] || [string match -nocase *inf* $zout])} {
        error "the model printed no impedance that can be read"
    }
    set f [open $out r]
    set rows {}
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 6} { error "model_$tag.txt: a short row: $line" }
        foreach v [lrange $line 2 end] {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]} { error "model_$tag.txt: '$v' is not a number" }
        }
        lappend rows [lrange $line 2 end]
    }
    close $f
    if {[llength $rows] != [llength $codes]} {
        error "model_$tag.txt: [llength $rows] rows for [llength $codes] codes"
    }
    return [dict create rows $rows zout_mohm $zout]
}

# A side's pole (s) with every switchable cell steered to ONSIDE (p or n): the load and the
# cells' conductance and capacitance, as the model forms them.
proc mb::pole {p side onside} {
    set g 0.0
    set c [dict get $p cbus_$side]
    for {set i 0} {$i < 20} {incr i} {
        set to [expr {$i == 19 ? "n" : $onside}]
        set k [expr {$to eq $side ? "on" : "off"}]
        set g [expr {$g + [dict get $p g${k}_$i]}]
        set c [expr {$c + [dict get $p c${k}_$i]}]
    }
    return [expr {([dict get $p cload] + $c) / (1.0 / [dict get $p rload_$side] + $g)}]
}

# ---- the bench --------------------------------------------------------------------------------

proc mb::main {} {
    variable dir
    variable root
    variable zcheck_pct
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set seed [env SIGNOFF_SEED 0]
    cd $dir
    spiceinit
    set out {}

    # 1. per-cell currents, the array's impedance, the load
    write cells.sp [cells_deck $vdd]
    set need {rload vmid ip_all in_all zout_array_mohm cload}
    for {set i 0} {$i < 20} {incr i} { lappend need ip_$i in_$i }
    set cv [values [ngspice cells.sp] $need cells.sp]
    set rload [dict get $cv rload]
    set vmid [dict get $cv vmid]
    set ip0 [dict get $cv ip_all]
    set in0 [dict get $cv in_all]
    set p [list vmid $vmid ip0 $ip0 in0 $in0 rload_p $rload rload_n $rload cload [dict get $cv cload]]
    for {set i 0} {$i < 20} {incr i} {
        dict set p dip_$i [expr {[dict get $cv ip_$i] - $ip0}]
        dict set p din_$i [expr {$in0 - [dict get $cv in_$i]}]
    }

    # 2. each cell as drawn: the on-state fit and the off-state point; the bus from the extraction
    set arr [read_array]
    source [file join $root tcl fit_y22.tcl]
    set w [expr {2 * acos(-1) * 500e3}]
    set errs {}
    for {set i 0} {$i < 20} {incr i} {
        write cell$i.sp [cell_deck $arr $i $vdd $vmid]
        set ov [values [ngspice cell$i.sp] {goff coff} cell$i.sp]
        set fit [fit_y22::fit [fit_y22::read_sweep [file join $dir cell_y22_$i.dat]]]
        lassign [fit_y22::y22 $fit 500e3] re im
        dict set p gon_$i $re
        dict set p con_$i [expr {$im / $w}]
        dict set p goff_$i [dict get $ov goff]
        dict set p coff_$i [dict get $ov coff]
        lappend errs [dict get $fit err_pct]
    }
    set bus [bus_caps $arr]
    dict set p cbus_p [dict get $bus OUTP]
    dict set p cbus_n [dict get $bus OUTN]

    # 3. the switches' delay: each side's 1/e time after each edge, less its pole
    write step.sp [step_deck $vdd]
    ngspice step.sp
    set wave [post::read_wave [file join $dir step.dat]]
    set t [post::times $wave]
    set dels {}
    set taus {}
    foreach side {p n} {
        set v [post::column $wave v(out$side)]
        foreach {te tend onside} {50e-9 545e-9 p 550e-9 1045e-9 n} {
            lassign [fit_step $t $v $te $tend] tau del
            lappend taus $tau
            lappend dels [expr {$tau + $del - [pole $p $side $onside]}]
        }
    }
    set tdel [expr {max(0.0, [tcl::mathop::+ {*}$dels] / 4.0)}]
    set step_tau [expr {[tcl::mathop::+ {*}$taus] / 4.0}]
    dict set p tdel $tdel

    # the parameter file
    set lines [list "# CAYDA model parameters, written by tcl/model_bench.tcl at corner [env SIGNOFF_CORNER], seed '[env SIGNOFF_SEED 0]'" \
        "# block simulations of this run: cells.sp, cell0.sp .. cell19.sp, step.sp (SI units)"]
    dict for {k v} $p { lappend lines [format "%s %.10g" $k $v] }
    write model_params.txt "[join $lines \n]\n"
    set params [file join $dir model_params.txt]

    # 4. the model over the tone: 205 cycles in 4096 samples, -1 dBFS
    lassign [post::sfdr_tone] tone tbin
    set run [model_run tone $params $tone]
    set x [lmap r [dict get $run rows] {expr {[lindex $r 0] - [lindex $r 1]}}]

    # the model's own impedance at code 128 and 500 kHz against the array's
    set zmod [dict get $run zout_mohm]
    set zarr [dict get $cv zout_array_mohm]
    set zerr [expr {100.0 * ($zmod - $zarr) / $zarr}]
    lappend out zout_mohm $zmod zout_array_mohm $zarr zout_check_pct $zerr

    lassign [post::sfdr $x $tbin] sfdr sbin
    lappend out sfdr_dbc $sfdr sfdr_spur_bin $sbin
    write model_tone.csv "[join [lmap c $tone v $x {format "%d,%.9e" $c $v}] \n]\n"

    # 5. without a seed: the whole IP on transistors over codes 0, 4, ..., 252 against the model
    if {$seed eq ""} {
        set codes {}
        for {set k 0} {$k < 256} {incr k 4} { lappend codes $k }
        write ramp64.sp [ramp64_deck $codes]
        ngspice ramp64.sp
        set frame [post::read_frame [file join $dir model.frame]]
        set s [post::samples $frame [post::read_wave [file join $dir wave.dat]]]
        set rows [dict get [model_run ramp64 $params $codes] rows]
        set err 0.0
        set csv {}
        foreach c $codes d [dict get $s idiff] r $rows {
            set m [expr {[lindex $r 0] - [lindex $r 1]}]
            set e [expr {abs($m - $d) / $mb::lsb_diff}]
            if {$e > $err} { set err $e }
            lappend csv [format "%d,%.9e,%.9e" $c $d $m]
        }
        write model_ramp64.csv "code,transistors_a,model_a\n[join $csv \n]\n"
        lappend out error_lsb $err
    }

    lappend out tdel_ns [expr {$tdel * 1e9}] step_tau_ns [expr {$step_tau * 1e9}] \
        pole_tau_ns [expr {[pole $p p p] * 1e9}] \
        ifs_ua [expr {($ip0 + $in0) * 1e6}] vmid_v $vmid rload_kohm [expr {$rload / 1e3}] \
        cload_pf [expr {[dict get $p cload] * 1e12}] \
        fit_err_pct [tcl::mathfunc::max {*}$errs] \
        tran_iterations $mb::iters
    if {abs($zerr) > $zcheck_pct} {
        error "the model's impedance at code 128, [format %.3f $zmod] MOhm, differs from the array's, [format %.3f $zarr] MOhm, by [format %.1f $zerr] % (at most $zcheck_pct %)"
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {[catch {mb::main} res]} {
        puts stderr "error: [lindex [split $res \n] 0]"
        exit 1
    }
    foreach {k v} $res {
        if {[string is wide -strict $v]} { puts [format "%s = %d" $k $v] } else { puts [format "%s = %.6g" $k $v] }
    }
}
