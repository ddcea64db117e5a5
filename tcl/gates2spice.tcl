#!/usr/bin/env tclsh
# gates2spice.tcl: a Yosys gate netlist (write_verilog -noattr -noexpr) to one SPICE subcircuit of
# kit standard cells.
#   tclsh tcl/gates2spice.tcl ?-lib CELLS.spice? ?-maxcells N? ?-maxfets N? IN.v OUT.spice
# -lib defaults to the kit's sky130_fd_sc_hd SPICE; -maxcells and -maxfets are budgets.
# Ports are VDD VSS, then the module's, bit by bit in upper case (code[3] -> CODE3); kit rails
# VGND, VNB go to VSS and VPWR, VPB to VDD. A missing input, a constant, a multi-bit connection,
# an unknown cell or construct, or a budget exceeded is an error: exit 1.
# Prints "NAME: C cells, T transistors".

namespace eval g2s {
    variable outpins {X Y Q Q_N HI LO SUM COUT CO S Z GCLK}
    variable railmap {VGND VSS VNB VSS VPWR VDD VPB VDD}
}

proc g2s::fail {msg} {
    puts stderr "gates2spice: error: $msg"
    exit 1
}

proc g2s::readfile {path what} {
    if {![file exists $path]} { fail "$what '$path' does not exist" }
    if {![file isfile $path] || ![file readable $path]} { fail "$what '$path' is not a readable file" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { fail "$what '$path' is empty" }
    return $text
}

# Kit cell library: name -> {ports transistors}, for every .subckt in the file.
proc g2s::readlib {path} {
    set text [readfile $path "cell library"]
    # join SPICE continuation lines
    regsub -all {\n\+} $text " " text
    set lib [dict create]
    set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            set cur [lindex $w 1]
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string first = $p] >= 0} break
                lappend ports $p
            }
            dict set lib $cur [list $ports 0]
        } elseif {$key eq ".ends"} {
            set cur ""
        } elseif {$cur ne ""} {
            set c [string toupper [string index $line 0]]
            set isfet 0
            if {$c eq "M"} { set isfet 1 }
            if {$c eq "X"} {
                foreach t $w { if {[regexp {^sky130_fd_pr__[np]fet} $t]} { set isfet 1 } }
            }
            if {$isfet} {
                lassign [dict get $lib $cur] ports n
                dict set lib $cur [list $ports [incr n]]
            }
        }
    }
    if {[dict size $lib] == 0} { fail "cell library '$path' holds no .subckt" }
    return $lib
}

# Verilog tokens: escaped identifiers become plain words (their text without the backslash).
proc g2s::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set toks {}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set rest [string range $text $i end]
        if {[regexp {^\s+} $rest m]} { incr i [string length $m]; continue }
        if {[regexp {^\\(\S+)} $rest m id]} {
            lappend toks [list id $id]; incr i [string length $m]; continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest m]} {
            lappend toks [list id $m]; incr i [string length $m]; continue
        }
        if {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest m]} {
            lappend toks [list const $m]; incr i [string length $m]; continue
        }
        if {[regexp {^[0-9]+} $rest m]} {
            lappend toks [list num $m]; incr i [string length $m]; continue
        }
        if {[regexp {^[()\[\];,.:{}=#]} $rest m]} {
            lappend toks [list punct $m]; incr i; continue
        }
        set line [expr {[regexp -all {\n} [string range $text 0 $i]] + 1}]
        fail "garbled netlist: unexpected '[string range $rest 0 9]' near line $line"
    }
    return $toks
}

# A small parser over the token list for the subset Yosys writes.
proc g2s::peek {} { variable toks; variable pos; return [lindex $toks $pos] }
proc g2s::next {} { variable toks; variable pos; set t [lindex $toks $pos]; incr pos; return $t }
proc g2s::expect {kind {val ""}} {
    set t [next]
    if {$t eq ""} { fail "garbled netlist: it ends early, where $kind [string trim "$val"] was expected" }
    lassign $t k v
    if {$k ne $kind || ($val ne "" && $v ne $val)} {
        fail "garbled netlist: expected [expr {$val ne "" ? "'$val'" : $kind}], found '$v'"
    }
    return $v
}
proc g2s::accept {val} {
    lassign [peek] k v
    if {$k eq "punct" && $v eq $val} { next; return 1 }
    return 0
}

# A one-bit net reference: id or id[n]. Returns its name, e.g. "code[3]".
proc g2s::netref {} {
    variable widths
    lassign [peek] k v
    if {$k eq "const"} { fail "constant $v in a connection: tie it with a kit cell (hilomap)" }
    if {$k eq "punct" && $v eq "\{"} { fail "multi-bit connection \{...\}: a kit cell pin is one bit" }
    set id [expect id]
    if {[accept "\["]} {
        set a [expect num]
        if {[accept ":"]} { fail "bus slice $id\[$a:...\] in a connection: a kit cell pin is one bit" }
        expect punct "\]"
        return "$id\[$a\]"
    }
    if {[dict exists $widths $id] && [llength [dict get $widths $id]] > 1} {
        fail "whole bus '$id' in a connection: a kit cell pin is one bit"
    }
    return $id
}

proc g2s::parse {text} {
    variable toks [tokens $text]
    variable pos 0
    variable widths [dict create]   ;# declared name -> list of bit indices ("" for scalars)
    variable dirs [dict create]
    set module ""
    set portorder {}
    set insts {}
    set assigns {}
    while {[peek] ne ""} {
        lassign [next] k v
        if {$k ne "id"} { fail "garbled netlist: unexpected '$v' at top level" }
        if {$v eq "module"} {
            if {$module ne ""} { fail "more than one module in the netlist" }
            set module [expect id]
            if {[accept "("]} {
                if {![accept ")"]} {
                    while 1 {
                        lappend portorder [expect id]
                        if {[accept ")"]} break
                        expect punct ","
                    }
                }
            }
            expect punct ";"
        } elseif {$v eq "endmodule"} {
            if {$module eq ""} { fail "garbled netlist: endmodule without module" }
            set ended 1
        } elseif {$module eq "" || [info exists ended]} {
            fail "garbled netlist: '$v' outside a module"
        } elseif {$v in {input output inout wire}} {
            set bits [list ""]
            if {[accept "\["]} {
                set msb [expect num]; expect punct ":"; set lsb [expect num]; expect punct "\]"
                set bits {}
                set lo [expr {min($msb,$lsb)}]; set hi [expr {max($msb,$lsb)}]
                for {set b $lo} {$b <= $hi} {incr b} { lappend bits $b }
            }
            while 1 {
                set id [expect id]
                if {![dict exists $widths $id]} { dict set widths $id $bits }
                if {$v ne "wire"} { dict set dirs $id $v }
                if {[accept ";"]} break
                expect punct ","
            }
        } elseif {$v eq "assign"} {
            set lhs [netref]; expect punct "="; set rhs [netref]; expect punct ";"
            lappend assigns [list $lhs $rhs]
        } else {
            # cell instance: TYPE NAME ( .PIN(NET), ... );
            set type $v
            lassign [peek] k2 v2
            if {$k2 ne "id"} { fail "garbled netlist: expected an instance name after '$type', found '$v2'" }
            set name [expect id]
            expect punct "("
            set conns [dict create]
            if {![accept ")"]} {
                while 1 {
                    expect punct "."
                    set pin [expect id]
                    expect punct "("
                    if {[accept ")"]} {
                        dict set conns $pin ""
                    } else {
                        dict set conns $pin [netref]
                        expect punct ")"
                    }
                    if {[accept ")"]} break
                    expect punct ","
                }
            }
            expect punct ";"
            lappend insts [list $type $name $conns]
        }
    }
    if {$module eq ""} { fail "garbled netlist: no module found" }
    if {![info exists ended]} { fail "garbled netlist: no endmodule" }
    return [list $module $portorder $insts $assigns]
}

# SPICE name of a module port bit: code[3] -> CODE3, rst_n -> RST_N.
proc g2s::portname {bit} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $bit -> base idx]} { return "[string toupper $base]$idx" }
    return [string toupper $bit]
}

proc g2s::main {argv} {
    variable outpins
    variable railmap
    variable widths
    variable dirs
    set lib ""
    if {[info exists ::env(PDK_ROOT)]} {
        set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    }
    set maxcells ""; set maxfets ""
    set args {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -lib      { set lib [lindex $argv [incr i]] }
            -maxcells { set maxcells [lindex $argv [incr i]] }
            -maxfets  { set maxfets [lindex $argv [incr i]] }
            default {
                if {[string index $a 0] eq "-"} { fail "unknown option $a" }
                lappend args $a
            }
        }
    }
    if {[llength $args] != 2} {
        fail "usage: gates2spice.tcl ?-lib CELLS.spice? ?-maxcells N? ?-maxfets N? IN.v OUT.spice"
    }
    lassign $args vin sout
    if {$lib eq ""} { fail "no cell library: set PDK_ROOT or give -lib" }
    set cells [readlib $lib]
    lassign [parse [readfile $vin "gate netlist"]] module portorder insts assigns
    if {[llength $insts] == 0} { fail "gate netlist '$vin' has no cell instances" }

    # module ports, bit by bit
    set ports {}
    set node [dict create]
    foreach p $portorder {
        if {![dict exists $dirs $p]} { fail "port '$p' of $module has no direction" }
        foreach b [dict get $widths $p] {
            set bit [expr {$b eq "" ? $p : "$p\[$b\]"}]
            set sp [portname $bit]
            if {$sp in {VDD VSS}} { fail "port '$bit' clashes with the supply $sp" }
            if {$sp in $ports} { fail "ports map to the same SPICE name $sp" }
            lappend ports $sp
            dict set node $bit $sp
        }
    }
    # assign a = b: merge the two nets (one name for both); two ports cannot be merged
    foreach as $assigns {
        lassign $as l r
        set lp [dict exists $node $l]; set rp [dict exists $node $r]
        if {$lp && $rp} { fail "assign joins ports [dict get $node $l] and [dict get $node $r]: a subcircuit cannot short two ports" }
        if {$lp} { set alias($r) $l } elseif {$rp} { set alias($l) $r } else { set alias($l) $r }
    }
    # node name of any net
    set used [concat VDD VSS $ports]
    proc ::g2s::nodeof {net} {
        upvar 1 node node alias alias used used
        set seen {}
        while {[info exists alias($net)]} {
            if {$net in $seen} { ::g2s::fail "assign loop at '$net'" }
            lappend seen $net
            set net $alias($net)
        }
        if {[dict exists $node $net]} { return [dict get $node $net] }
        set n "n[regsub -all {[^A-Za-z0-9_]} $net _]"
        if {$n in $used} { ::g2s::fail "net '$net' maps to a node name already taken: $n" }
        lappend used $n
        dict set node $net $n
        return $n
    }

    set lines {}
    set nfet 0
    set count [dict create]
    set inames {}
    foreach inst $insts {
        lassign $inst type name conns
        if {![dict exists $cells $type]} { fail "cell '$type' (instance $name) is not in the cell library $lib" }
        lassign [dict get $cells $type] cports nt
        foreach pin [dict keys $conns] {
            if {$pin ni $cports} { fail "cell $type has no pin '$pin' (instance $name)" }
        }
        set iname "X[regsub -all {[^A-Za-z0-9_]} $name _]"
        if {$iname in $inames} { fail "instance names collide: $iname" }
        lappend inames $iname
        set nodes {}
        foreach cp $cports {
            if {[dict exists $railmap $cp]} {
                lappend nodes [dict get $railmap $cp]
            } elseif {[dict exists $conns $cp] && [dict get $conns $cp] ne ""} {
                lappend nodes [nodeof [dict get $conns $cp]]
            } elseif {$cp in $outpins} {
                lappend nodes [nodeof "nc_${name}_$cp"]
            } else {
                fail "input pin $cp of $type (instance $name) is not connected"
            }
        }
        lappend lines "$iname [join $nodes] $type"
        incr nfet $nt
        dict incr count $type
    }
    set ncell [llength $insts]
    if {$maxcells ne "" && $ncell > $maxcells} { fail "$module has $ncell cells, over the budget of $maxcells" }
    if {$maxfets ne "" && $nfet > $maxfets} { fail "$module has $nfet transistors, over the budget of $maxfets" }

    set hdr {}
    lappend hdr "* $module: gate netlist on kit standard cells, $ncell cells, $nfet transistors."
    lappend hdr "* Generated by tcl/gates2spice.tcl from [file tail $vin] (Yosys); do not edit."
    lappend hdr "* Cells from [file tail $lib]; VGND VNB to VSS, VPWR VPB to VDD."
    foreach t [lsort [dict keys $count]] { lappend hdr "*   [dict get $count $t] x $t" }
    set sub ".subckt $module VDD VSS"
    set out {}
    foreach p $ports {
        if {[string length "$sub $p"] > 78} { lappend out $sub; set sub "+" }
        append sub " $p"
    }
    lappend out $sub
    set f [open $sout.tmp w]
    puts $f [join [concat $hdr $out $lines [list ".ends $module"]] \n]
    close $f
    file rename -force $sout.tmp $sout
    puts "$module: $ncell cells, $nfet transistors"
}

g2s::main $argv
