# cayda_array.tcl -- draws cayda_array in Magic from the common-centroid table of the schematic
# assembly, into build/layout/ (.mag and .gds). Every layer is painted here in straight tracks; no
# router, no generator cells; Magic adds the implants, LVTN among them. Units are um. The steering
# cell's cascode and keep-alive sizes (wc, lc, lk) come from the template of its xschem symbol.
#   make layout
# Ports are labelled at the left edge (GP, GN at the bottom), s0..s19 on their metal-3 buses.

# CAYDA_CC_TABLE, CAYDA_STEER_SYM and CAYDA_LAYOUT_DIR name another table, symbol and output folder.
# Any error, a bad table's or template's included, exits 1 and leaves no GDS.
if {[catch {
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl gen_array.tcl]
set tablefile [file join $root spice cayda_cc_table.txt]
if {[info exists ::env(CAYDA_CC_TABLE)]} { set tablefile [file normalize $::env(CAYDA_CC_TABLE)] }
set out [file join $root build layout]
if {[info exists ::env(CAYDA_LAYOUT_DIR)]} { set out [file normalize $::env(CAYDA_LAYOUT_DIR)] }
file mkdir $out
cd $out
file delete -force cayda_array.mag cayda_array.gds
set table [ccarray::read_table $tablefile]
set symfile [file join $root xschem cayda_steer.sym]
if {[info exists ::env(CAYDA_STEER_SYM)]} { set symfile [file normalize $::env(CAYDA_STEER_SYM)] }

# wc, lc, lk from the symbol's template line, each positive and on the 0.005 um grid
proc steer_sizes {symfile} {
    set f [open $symfile]
    set text [read $f]
    close $f
    if {![regexp {(?n)^template="([^"]*)"} $text -> tmpl]} { error "$symfile: no template line" }
    set res {}
    foreach key {wc lc lk} {
        if {![regexp "(?:^|\\s)$key=(\\S+)" $tmpl -> v] || ![string is double -strict $v] || $v <= 0} {
            error "$symfile: template \"$tmpl\" gives no positive $key"
        }
        if {abs($v * 200 - round($v * 200)) > 1e-6} { error "$symfile: $key = $v is off the 0.005 um grid" }
        dict set res $key $v
    }
    return $res
}
foreach {key v} [steer_sizes $symfile] { set $key $v }

drc off
units internal
snap internal
load cayda_array

# ---- drawing primitives ------------------------------------------------------------------------
proc g {v} { return [expr {int(round($v * 200.0))}] }
# r LAYER x1 y1 x2 y2: paints a rectangle (um, any corner order)
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
# rc LAYER xc yc w h: a rectangle by its centre
proc rc {layer xc yc w h} {
    r $layer [expr {$xc - $w / 2.0}] [expr {$yc - $h / 2.0}] [expr {$xc + $w / 2.0}] [expr {$yc + $h / 2.0}]
}
# via1 and via2 as Magic draws them (0.26 and 0.28 um squares, the metal pads included)
proc v1 {x y} { rc via1 $x $y 0.26 0.26 }
proc v2 {x y} { rc via2 $x $y 0.28 0.28 }
proc lab {name layer x1 y1 x2 y2 {port ""}} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port ne ""} { port make $port }
}

# ---- the unit array: 18 x 18 grid = 16 x 16 units of the table inside a ring of dummies ---------
# Unit cayda_src: pfet_01v8 W 0.5 L 12. Its channel runs along x (12 um), so that a column of units
# shares one vertical poly band (the gate, VBP) and its drain tracks run only down the short
# column. Grid column gc (0..17) starts at x = gc * PC; grid row g (0 at the top, farthest from the
# steering row) has its diffusion at y = (17 - g) * PY .. + 0.5. Table row r, col c is grid r+1, c+1.
set NG 18
# column pitch: well 0.18 + n-tap 0.41 + 0.27 + diffusion 12.58 + well 0.18, then 1.38 (nwell.2a:
# 1.27) to the next column's well, with the p-tap stripe in it
set PC 15.0
set PY 1.2      ;# row pitch: diffusion 0.5 + gap 0.7 (a poly contact fits, 0.265 from each strip)
set XL -3.0     ;# the block's left edge: pins and the VSS spine
proc X {gc} { return [expr {$gc * $::PC}] }
proc Yr {g} { return [expr {(17 - $g) * $::PY}] }
set YA1 -1.1                     ;# bottom of the column taps and the bottom VDD rail
set YA2 22.0                     ;# top of the column taps and of the top VDD rail
set YTOPDIFF [expr {[Yr 0] + 0.5}]

# A column's p-tap stripe at x = px (diffusion x1 .. x2): contacted along its length, strapped in
# metal 1 between the VDD rails, and the strap taken over the top rail in metal 2 to the VSS rail
proc ptapcol {px x1 x2} {
    r psd $x1 $::YA1 $x2 22.6
    r psc [expr {$px - 0.085}] [expr {$::YA1 + 0.12}] [expr {$px + 0.085}] 22.48
    r li  [expr {$px - 0.165}] [expr {$::YA1 + 0.04}] [expr {$px + 0.165}] 22.56
    r mcon [expr {$px - 0.085}] -0.4 [expr {$px + 0.085}] 21.3
    r m1  [expr {$px - 0.2}] -0.46 [expr {$px + 0.2}] 21.36
    v1 $px 21.2
    r m2  [expr {$px - 0.13}] 21.04 [expr {$px + 0.13}] 22.6
    r mcon [expr {$px - 0.085}] 22.36 [expr {$px + 0.085}] 22.53
    r m1  [expr {$px - 0.2}] 22.3 [expr {$px + 0.2}] 23.1
    v1 $px 22.85
}

# cell index of grid (g, gc), or -1 for a dummy
proc unit_cell {g gc} {
    if {$g < 1 || $g > 16 || $gc < 1 || $gc > 16} { return -1 }
    return [lindex $::table [expr {($g - 1) * 16 + $gc - 1}]]
}

# Drain tracks: column gc gets one metal-2 track for each cell it holds, over the right part of the
# poly band next to the drains, at x = X + 12.3 - 0.4 k (pitch 0.4: a 0.26 via pad beside a 0.14
# track leaves 0.2). Track k is the k-th cell of the column in index order.
for {set gc 1} {$gc <= 16} {incr gc} {
    set cs {}
    for {set g 1} {$g <= 16} {incr g} { lappend cs [unit_cell $g $gc] }
    set cs [lsort -integer -unique $cs]
    set k 0
    foreach c $cs {
        set trackx($gc,$c) [expr {[X $gc] + 12.3 - 0.4 * $k}]
        incr k
    }
    set ntrack($gc) $k
}

# Source buses in the channel under the array: cell i's metal-3 bus at y = -2.0 - BP i, 0.4 wide,
# unary cells first, so their many tracks stay short. BP = 1.2 (0.8 apart): at the least spacing,
# 0.3, neighbouring buses side by side over the array's width couple 36 fF.
set BP 1.2
proc YB {i} { return [expr {-2.0 - $::BP * $i}] }

for {set gc 0} {$gc < $NG} {incr gc} {
    set x [X $gc]
    set dummycol [expr {$gc == 0 || $gc == 17}]
    # n-well of the column (VDD) around its n-tap stripe and diffusions
    r nwell [expr {$x - 0.18}] [expr {$YA1 - 0.18}] [expr {$x + 13.44}] [expr {$YA2 + 0.18}]
    # n-tap stripe, contacted along its length; li strap and the column's VDD rail on it
    r nsd $x $YA1 [expr {$x + 0.41}] $YA2
    r nsc [expr {$x + 0.12}] [expr {$YA1 + 0.12}] [expr {$x + 0.29}] [expr {$YA2 - 0.12}]
    r li  [expr {$x + 0.04}] [expr {$YA1 + 0.04}] [expr {$x + 0.37}] [expr {$YA2 - 0.04}]
    r mcon [expr {$x + 0.12}] [expr {$YA1 + 0.12}] [expr {$x + 0.29}] [expr {$YA2 - 0.12}]
    r m1  $x $YA1 [expr {$x + 0.41}] $YA2
    # p-tap stripe (VSS) in the 1.38 um gap right of the column's well, 0.13 from both wells
    ptapcol [expr {$x + 14.13}] [expr {$x + 13.57}] [expr {$x + 14.69}]
    # poly: one band over the active rows (gate VBP), separate pieces for the dummies (gate VDD)
    if {$dummycol} {
        r poly [expr {$x + 0.97}] [expr {[Yr 17] - 0.13}] [expr {$x + 12.97}] [expr {$YTOPDIFF + 0.13}]
    } else {
        r poly [expr {$x + 0.97}] [expr {[Yr 16] - 0.13}] [expr {$x + 12.97}] [expr {[Yr 1] + 0.63}]
        r poly [expr {$x + 0.97}] [expr {[Yr 0] - 0.13}] [expr {$x + 12.97}] [expr {$YTOPDIFF + 0.13}]
        r poly [expr {$x + 0.97}] [expr {[Yr 17] - 0.13}] [expr {$x + 12.97}] [expr {[Yr 17] + 0.63}]
        # the dummy row at the bottom: its gate to the bottom VDD rail
        r poly [expr {$x + 5.9}] -0.485 [expr {$x + 6.27}] 0
        r pc   [expr {$x + 6.0}] -0.405 [expr {$x + 6.17}] -0.235
        r li   [expr {$x + 5.92}] -1.0 [expr {$x + 6.25}] -0.235
        r mcon [expr {$x + 6.0}] -0.87 [expr {$x + 6.17}] -0.7
        # VBP: band contact in the gap between grid rows 8 and 9, stacked up to the metal-3 VBP line
        set yg [expr {[Yr 8] - 0.35}]
        r pc   [expr {$x + 1.5}] [expr {$yg - 0.085}] [expr {$x + 1.67}] [expr {$yg + 0.085}]
        r li   [expr {$x + 1.42}] [expr {$yg - 0.085}] [expr {$x + 2.3}] [expr {$yg + 0.085}]
        r mcon [expr {$x + 2.05}] [expr {$yg - 0.085}] [expr {$x + 2.22}] [expr {$yg + 0.085}]
        r m1   [expr {$x + 1.95}] [expr {$yg - 0.15}] [expr {$x + 2.6}] [expr {$yg + 0.15}]
        v1 [expr {$x + 2.43}] $yg
        r m2   [expr {$x + 2.25}] [expr {$yg - 0.15}] [expr {$x + 2.95}] [expr {$yg + 0.15}]
        v2 [expr {$x + 2.76}] $yg
    }
    # the top dummy row's gate (or the dummy column's band) to the top VDD rail
    r poly [expr {$x + 5.9}] $YTOPDIFF [expr {$x + 6.27}] [expr {$YTOPDIFF + 0.485}]
    r pc   [expr {$x + 6.0}] [expr {$YTOPDIFF + 0.235}] [expr {$x + 6.17}] [expr {$YTOPDIFF + 0.405}]
    r li   [expr {$x + 5.92}] [expr {$YTOPDIFF + 0.235}] [expr {$x + 6.25}] 21.8
    r mcon [expr {$x + 6.0}] 21.6 [expr {$x + 6.17}] 21.77
    # the units
    for {set g 0} {$g < $NG} {incr g} {
        set y [Yr $g]
        set yc [expr {$y + 0.25}]
        set c [unit_cell $g $gc]
        # diffusion S | 12 um channel | D; poly over it makes the pfet
        r pdiff [expr {$x + 0.68}] $y [expr {$x + 13.26}] [expr {$y + 0.5}]
        r pfet  [expr {$x + 0.97}] $y [expr {$x + 12.97}] [expr {$y + 0.5}]
        # source contact, strapped in li to the n-tap stripe (S = body = VDD)
        r pdc [expr {$x + 0.74}] [expr {$y + 0.165}] [expr {$x + 0.91}] [expr {$y + 0.335}]
        r li  [expr {$x + 0.04}] [expr {$y + 0.165}] [expr {$x + 0.99}] [expr {$y + 0.335}]
        # drain contact, li over the band to a metal-1 contact
        r pdc  [expr {$x + 13.03}] [expr {$y + 0.165}] [expr {$x + 13.20}] [expr {$y + 0.335}]
        r li   [expr {$x + 12.62}] [expr {$y + 0.165}] [expr {$x + 13.28}] [expr {$y + 0.335}]
        r mcon [expr {$x + 12.70}] [expr {$y + 0.165}] [expr {$x + 12.87}] [expr {$y + 0.335}]
        if {$c < 0} {
            # dummy: drain back over the band to the column's own VDD rail (the p-tap strap is in the gap)
            r m1 [expr {$x + 0.2}] [expr {$yc - 0.13}] [expr {$x + 12.93}] [expr {$yc + 0.13}]
        } else {
            # unit of cell c: metal-1 stub left to its cell's track, via up to the track
            set tx $trackx($gc,$c)
            r m1 [expr {$tx - 0.16}] [expr {$yc - 0.13}] [expr {$x + 12.93}] [expr {$yc + 0.13}]
            v1 $tx $yc
            r m2 [expr {$tx - 0.13}] [expr {$yc - 0.16}] [expr {$tx + 0.13}] [expr {$yc + 0.16}]
            if {![info exists tracktop($gc,$c)]} { set tracktop($gc,$c) [expr {$yc + 0.16}] }
        }
    }
}
# left p-tap stripe (left of grid column 0)
ptapcol -0.87 -1.43 -0.31
set XE [X $NG]
# VDD rails across the top and the bottom of the array, VSS rail (metal 2) above the top one,
# VBP line (metal 3) through the middle gap
r m1 $XL 21.5 [expr {$XE + 0.41}] $YA2
r m1 0 $YA1 [expr {$XE + 0.41}] -0.6
r m2 [expr {$XL + 0.2}] 22.6 [expr {$XE + 0.5}] 23.1
set yg [expr {[Yr 8] - 0.35}]
r m3 $XL [expr {$yg - 0.2}] [expr {$XE + 0.5}] [expr {$yg + 0.2}]

# ---- steering cells: positions ------------------------------------------------------------------
# Cell i sits below the array near x = 6.75 + 13.5 i (the array's width shared by 20), but its
# source drop must leave the channel clear of every column's drain tracks (0.65 of margin), and
# cells stay CSP apart: the cascode pair and its gate contacts span +-(2.41 + 2 lc), poly spacing
# 0.21, and 0.56 to spare (7.6 at lc = 0.5).
set CSP [expr {5.6 + 4 * $lc}]
set zones {}
for {set gc 1} {$gc <= 16} {incr gc} {
    set x1 [expr {[X $gc] + 12.3 - 0.4 * ($ntrack($gc) - 1) - 0.65}]
    set x2 [expr {[X $gc] + 12.3 + 0.65}]
    lappend zones [list $x1 $x2]
}
set prev -1e9
for {set i 0} {$i < 20} {incr i} {
    set xs [expr {max(6.75 + 13.5 * $i, $prev + $CSP)}]
    foreach z $zones {
        lassign $z z1 z2
        if {$xs > $z1 && $xs < $z2} { set xs [expr {$z2 + 0.05}] }
    }
    set xs [expr {round($xs * 20) / 20.0}]
    set cellx($i) $xs
    set prev $xs
}
set XR [expr {max($cellx(19) + 2.65 + 2 * $lc, $XE + 0.5)}]

# ---- source buses and drops ---------------------------------------------------------------------
# bottom of every switch pair's diffusion: its well (up to 7.58 above) stays 0.62 under the last bus
set YSW0 [expr {[YB 19] - 8.4}]
for {set i 0} {$i < 20} {incr i} {
    set yb [YB $i]
    set xs $cellx($i)
    set xmin $xs
    set xmax $xs
    for {set gc 1} {$gc <= 16} {incr gc} {
        if {![info exists trackx($gc,$i)]} continue
        set tx $trackx($gc,$i)
        # track from its topmost unit down to the bus
        r m2 [expr {$tx - 0.07}] [expr {$yb - 0.19}] [expr {$tx + 0.07}] $tracktop($gc,$i)
        v2 $tx $yb
        r m2 [expr {$tx - 0.14}] [expr {$yb - 0.19}] [expr {$tx + 0.14}] [expr {$yb + 0.19}]
        set xmin [expr {min($xmin, $tx)}]
        set xmax [expr {max($xmax, $tx)}]
    }
    r m3 [expr {$xmin - 0.3}] [expr {$yb - 0.2}] [expr {$xmax + 0.3}] [expr {$yb + 0.2}]
    lab s$i m3 [expr {$xmin - 0.3}] [expr {$yb - 0.2}] [expr {$xmin + 0.1}] [expr {$yb + 0.2}]
    # drop: bus -> metal 2 -> metal 1 down to the switch pair's n-tap (the cell's S)
    v2 $xs $yb
    r m2 [expr {$xs - 0.2}] [expr {$yb - 0.62}] [expr {$xs + 0.2}] [expr {$yb + 0.19}]
    v1 $xs [expr {$yb - 0.43}]
    set n $ccarray::count($i)
    set wsw [expr {$n * 0.42}]
    r m1 [expr {$xs - 0.18}] [expr {$YSW0 + $wsw + 0.33}] [expr {$xs + 0.18}] [expr {$yb - 0.26}]
}

# ---- steering cells ------------------------------------------------------------------------------
# Switch pair MSP/MSN (pfet_01v8_lvt W = N x 0.42, L 0.35) in one strip CP | GP | S | GN | CN, gates
# vertical, in its own n-well tied to S by the n-tap above it. Below it, in the common WOC well: the
# output cascodes MCP/MCN (pfet_01v8_lvt W = N x wc, L = lc) centred at xs -+ (1.44 + lc), two
# fingers of W/2 round a shared drain (half the drain junction of one finger) where a finger stays
# at least 0.42 wide, else one; and between them the keep-alives MKP/MKN (pfet_01v8 W = 0.42,
# L = lk), two vertical strips under one gate, each drain joined in diffusion to its cascode's
# inner source, so CP and CN get no wire for them. CP and CN run in li alone, from the switch down
# to the cascode's inner source, under the tap straps and the VBK and VDD lines.
# fingers and finger width of an N-unit cascode
proc nfing {n} { expr {$n * $::wc / 2.0 >= 0.42 ? 2 : 1} }
proc wfing {n} { expr {$n * $::wc / [nfing $n]} }
# under the kit's least lvt width (0.42) or length (0.35) a cascode still draws, but fails DRC and
# has no model: said on the log's summary lines
set hmax 0
set narrow {}
for {set i 0} {$i < 20} {incr i} {
    set n $ccarray::count($i)
    set hmax [expr {max($hmax, [wfing $n])}]
    if {abs([wfing $n] * 200 - round([wfing $n] * 200)) > 1e-6} {
        error "cascode finger of N = $n, [wfing $n] um, is off the 0.005 um grid (wc = $wc)"
    }
    if {[wfing $n] < 0.42 - 1e-9} { lappend narrow $i }
}
if {[llength $narrow]} {
    puts "cayda_array: warning: cascodes of cells $narrow are narrower than 0.42 um (wc = $wc)"
}
if {$lc < 0.35 - 1e-9} { puts "cayda_array: warning: cascode length lc = $lc is under 0.35 um" }
# The row, down from the switch pairs' diffusion (YSW0): p-tap stripe, WOC's n-tap stripe along
# the top of its well (1.95 under the switch wells), the VBK and VDD lines (m1), then the devices:
# the tallest cascode with its source bar, or a keep-alive (drain 0.5, gate lk, source 0.29).
set YP1  [expr {$YSW0 - 1.795}]
set YNT  [expr {$YSW0 - 2.515}]
set YVBK [expr {$YSW0 - 2.95}]
set YVDD [expr {$YSW0 - 3.39}]
set YC0  [expr {$YSW0 - 3.64 - max($hmax + 0.37, 0.79 + $lk)}]
# output buses 2.6 apart: 0.4 apart along the row they couple 27 fF
set YOUTP [expr {$YC0 - 3.1}]
set YOUTN [expr {$YC0 - 6.1}]
set YBOT [expr {$YC0 - 6.8}]

# cascode centred at xc, gate contact on the side -m (m = 1: MCP, m = -1: MCN, mirrored); draws
# diffusion, gates, contacts, the source bar (li) and the drain's drop to yout. Offsets along x, for
# m = 1: drain contact +-0.085, inner gate 0.14 .. 0.14 + lc, inner source contact 0.2 + lc ..
# 0.37 + lc (xs - 1.24 .. xs - 1.07 whatever lc), diffusion to 0.43 + lc (xs - 1.01).
proc cascode {xc m n yout} {
    set lc $::lc
    set yc0 $::YC0
    set nf [nfing $n]
    set yt [expr {$yc0 + [wfing $n]}]
    set g2 [expr {0.14 + $lc}]
    set s1 [expr {0.2 + $lc}]
    set s2 [expr {0.37 + $lc}]
    set de [expr {0.43 + $lc}]
    set X [list apply {{xc m d} { expr {$xc + $m * $d} }} $xc $m]
    if {$nf == 2} {
        r pdiff [{*}$X -$de] $yc0 [{*}$X $de] $yt
        r pfetlvt [{*}$X -$g2] $yc0 [{*}$X -0.14] $yt
        r poly [{*}$X -$g2] $yt [{*}$X -0.14] [expr {$yt + 0.13}]
        r poly [{*}$X -$g2] [expr {$yc0 - 0.13}] [{*}$X -0.14] $yc0
        r pdc [{*}$X -$s2] [expr {$yc0 + 0.06}] [{*}$X -$s1] [expr {$yt - 0.06}]
        r li  [{*}$X -$s2] [expr {$yc0 - 0.02}] [{*}$X -$s1] [expr {$yt + 0.37}]
        # source bar: outer source to inner source, where CP/CN land
        r li  [{*}$X -$s2] [expr {$yt + 0.2}] [{*}$X $s2] [expr {$yt + 0.37}]
    } else {
        r pdiff [{*}$X -0.2] $yc0 [{*}$X $de] $yt
    }
    r pfetlvt [{*}$X 0.14] $yc0 [{*}$X $g2] $yt
    r poly [{*}$X 0.14] $yt [{*}$X $g2] [expr {$yt + 0.13}]
    r poly [{*}$X 0.14] [expr {$yc0 - 0.13}] [{*}$X $g2] $yc0
    # gate bar under the drain and out to the gate contact on the outer side
    set p1 [expr {-0.97 - $lc}]
    set p2 [expr {-0.88 - $lc}]
    set p3 [expr {-0.71 - $lc}]
    r poly [{*}$X $p1] [expr {$yc0 - 0.45}] [{*}$X $g2] [expr {$yc0 - 0.13}]
    r pc   [{*}$X $p2] [expr {$yc0 - 0.375}] [{*}$X $p3] [expr {$yc0 - 0.205}]
    r li   [{*}$X [expr {$p1 + 0.01}]] [expr {$yc0 - 0.9}] [{*}$X [expr {$p3 + 0.08}]] [expr {$yc0 - 0.205}]
    r mcon [{*}$X $p2] [expr {$yc0 - 0.85}] [{*}$X $p3] [expr {$yc0 - 0.68}]
    # inner source: contact, li column up to the top, where CP/CN come down
    r pdc [{*}$X $s1] [expr {$yc0 + 0.06}] [{*}$X $s2] [expr {$yt - 0.06}]
    r li  [{*}$X $s1] [expr {$yc0 - 0.02}] [{*}$X $s2] [expr {$yt + 0.37}]
    # drain: contact, li down across the gate bar to metal 1, via, metal-2 drop to its output bus
    r pdc [expr {$xc - 0.085}] [expr {$yc0 + 0.06}] [expr {$xc + 0.085}] [expr {$yt - 0.06}]
    r li  [expr {$xc - 0.085}] [expr {$yc0 - 1.46}] [expr {$xc + 0.085}] [expr {$yt + 0.02}]
    r mcon [expr {$xc - 0.085}] [expr {$yc0 - 1.4}] [expr {$xc + 0.085}] [expr {$yc0 - 1.23}]
    r m1  [expr {$xc - 0.2}] [expr {$yc0 - 1.76}] [expr {$xc + 0.2}] [expr {$yc0 - 1.17}]
    v1 $xc [expr {$yc0 - 1.57}]
    r m2  [expr {$xc - 0.13}] [expr {$yc0 - 1.73}] [expr {$xc + 0.13}] [expr {$yc0 - 1.41}]
    r m2  [expr {$xc - 0.07}] [expr {$yout - 0.19}] [expr {$xc + 0.07}] [expr {$yc0 - 1.41}]
    r m2  [expr {$xc - 0.14}] [expr {$yout - 0.19}] [expr {$xc + 0.14}] [expr {$yout + 0.19}]
    v2 $xc $yout
}

# keep-alive pair of the cell at xs, between its cascodes: strips xs -+ (0.32 .. 0.74), 0.42 wide
# (the schematic's W whatever N) and 0.27 from the cascodes' inner sources; drain 0.5 long at the
# bottom, joined to its cascode by a 0.2 bridge of diffusion; one gate across both, contacted
# between the strips (0.235 from each) to VBK; sources at the top to VDD.
proc keepalive {xs n} {
    set yc0 $::YC0
    set yk1 [expr {$yc0 + 0.5}]
    set yk2 [expr {$yk1 + $::lk}]
    set bh [expr {min(0.2, [wfing $n])}]
    foreach s {-1 1} {
        set x1 [expr {$xs + $s * 0.32}]
        set x2 [expr {$xs + $s * 0.74}]
        set xm [expr {$xs + $s * 0.53}]
        r pdiff $x1 $yc0 $x2 [expr {$yk2 + 0.29}]
        r pdiff [expr {$xs + $s * 1.01}] $yc0 $x2 [expr {$yc0 + $bh}]
        r pfet $x1 $yk1 $x2 $yk2
        r poly $x2 $yk1 [expr {$xs + $s * 0.87}] $yk2
        # source contact, li up to the VDD line
        r pdc [expr {$xm - 0.085}] [expr {$yk2 + 0.06}] [expr {$xm + 0.085}] [expr {$yk2 + 0.23}]
        r li  [expr {$xm - 0.085}] [expr {$yk2 - 0.02}] [expr {$xm + 0.085}] [expr {$::YVDD + 0.085}]
        rc mcon $xm $::YVDD 0.17 0.17
    }
    r poly [expr {$xs - 0.32}] $yk1 [expr {$xs + 0.32}] $yk2
    set yg [expr {($yk1 + $yk2) / 2.0}]
    rc pc $xs $yg 0.17 0.17
    r li [expr {$xs - 0.085}] [expr {$yg - 0.165}] [expr {$xs + 0.085}] [expr {$::YVBK + 0.085}]
    rc mcon $xs $::YVBK 0.17 0.17
}

for {set i 0} {$i < 20} {incr i} {
    set xs $cellx($i)
    set n $ccarray::count($i)
    set wsw [expr {$n * 0.42}]
    set y0 $YSW0
    set yt [expr {$y0 + $wsw}]
    # switch pair's well, tied to S by its n-tap
    r nwell [expr {$xs - 0.97}] [expr {$y0 - 0.18}] [expr {$xs + 0.97}] [expr {$yt + 0.86}]
    r nsd  [expr {$xs - 0.79}] [expr {$yt + 0.27}] [expr {$xs + 0.79}] [expr {$yt + 0.68}]
    r nsc  [expr {$xs - 0.5}] [expr {$yt + 0.39}] [expr {$xs + 0.5}] [expr {$yt + 0.56}]
    r li   [expr {$xs - 0.58}] [expr {$yt + 0.39}] [expr {$xs + 0.58}] [expr {$yt + 0.56}]
    r mcon [expr {$xs - 0.085}] [expr {$yt + 0.39}] [expr {$xs + 0.085}] [expr {$yt + 0.56}]
    # strip CP | GP | S | GN | CN
    r pdiff [expr {$xs - 0.79}] $y0 [expr {$xs + 0.79}] $yt
    set ytc [expr {$YC0 + [wfing $n]}]
    foreach s {-1 1} {
        # gate (s = -1: GP, 1: GN), extended down to its contact, metal 1, via, metal-2 line to the pin
        set gx1 [expr {$xs + $s * 0.15}]
        set gx2 [expr {$xs + $s * 0.5}]
        r pfetlvt $gx1 $y0 $gx2 $yt
        r poly $gx1 $yt $gx2 [expr {$yt + 0.13}]
        r poly $gx1 [expr {$y0 - 0.485}] $gx2 $y0
        set gc [expr {$xs + $s * 0.325}]
        rc pc   $gc [expr {$y0 - 0.32}] 0.17 0.17
        r  li   [expr {$gc - 0.165}] [expr {$y0 - 0.9}] [expr {$gc + 0.165}] [expr {$y0 - 0.235}]
        rc mcon $gc [expr {$y0 - 0.765}] 0.17 0.17
        r  m1   [expr {$gc - 0.155}] [expr {$y0 - 1.3}] [expr {$gc + 0.155}] [expr {$y0 - 0.62}]
        v1 $gc [expr {$y0 - 1.11}]
        r  m2   [expr {$gc - 0.13}] [expr {$y0 - 1.27}] [expr {$gc + 0.13}] [expr {$y0 - 0.95}]
        r  m2   [expr {$gc - 0.07}] $YBOT [expr {$gc + 0.07}] [expr {$y0 - 0.95}]
        # drain contact (CP, CN), li out along the strip's foot and down to the cascode's inner source
        set dx1 [expr {$xs + $s * 0.56}]
        set dx2 [expr {$xs + $s * 0.73}]
        r pdc $dx1 [expr {$y0 + 0.06}] $dx2 [expr {$yt - 0.06}]
        r li  $dx1 [expr {$y0 - 0.02}] $dx2 [expr {$yt + 0.02}]
        r li  [expr {$xs + $s * 1.24}] [expr {$y0 + 0.06}] $dx1 [expr {$y0 + 0.23}]
        r li  [expr {$xs + $s * 1.24}] [expr {$ytc + 0.2}] [expr {$xs + $s * 1.07}] [expr {$y0 + 0.23}]
    }
    # source contact, li up to the n-tap
    r pdc [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$yt - 0.06}]
    r li  [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$yt + 0.39}]
    # output cascodes and keep-alives
    cascode [expr {$xs - 1.44 - $lc}] 1 $n $YOUTP
    cascode [expr {$xs + 1.44 + $lc}] -1 $n $YOUTN
    keepalive $xs $n
    # pins of the gate lines at the bottom edge
    lab GP$i m2 [expr {$xs - 0.395}] $YBOT [expr {$xs - 0.255}] [expr {$YBOT + 0.3}] [expr {6 + $i}]
    lab GN$i m2 [expr {$xs + 0.255}] $YBOT [expr {$xs + 0.395}] [expr {$YBOT + 0.3}] [expr {26 + $i}]
}

# ---- the steering row's taps, lines and buses ---------------------------------------------------
# A tap stripe along the row, centred at yc, diffusion x1 .. x2: contacts (licon, mcon) along its
# whole length at the rules' pitch, broken only where CP and CN cross in li (0.17 each side) if
# crossed, and a metal-1 strap from xm to x2, unbroken, 0.29 wide unless sy1 .. sy2 is given.
proc rowtap {kind yc x1 x2 xm crossed {sy1 {}} {sy2 {}}} {
    set sd [dict get {p psd n nsd} $kind]
    set sc [dict get {p psc n nsc} $kind]
    r $sd $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    set gaps {}
    foreach i [expr {$crossed ? [lsort -integer [array names ::cellx]] : {}}] {
        foreach s {-1 1} {
            set a [expr {$::cellx($i) + $s * 1.24}]
            set b [expr {$::cellx($i) + $s * 1.07}]
            lappend gaps [list [expr {min($a, $b) - 0.17}] [expr {max($a, $b) + 0.17}]]
        }
    }
    set a [expr {$x1 + 0.04}]
    foreach gap [concat $gaps [list [list [expr {$x2 - 0.04}] {}]]] {
        set b [lindex $gap 0]
        if {$b - $a >= 0.5} {
            r li $a [expr {$yc - 0.085}] $b [expr {$yc + 0.085}]
            r $sc [expr {$a + 0.08}] [expr {$yc - 0.085}] [expr {$b - 0.08}] [expr {$yc + 0.085}]
            r mcon [expr {$a + 0.08}] [expr {$yc - 0.085}] [expr {$b - 0.08}] [expr {$yc + 0.085}]
        }
        set a [lindex $gap 1]
    }
    if {$sy1 eq ""} { lassign [list [expr {$yc - 0.145}] [expr {$yc + 0.145}]] sy1 sy2 }
    r m1 $xm $sy1 $x2 $sy2
}
set xw1 [expr {$cellx(0) - 2.25 - 2 * $lc}]
set xw2 [expr {$cellx(19) + 2.25 + 2 * $lc}]
# WOC: the cascodes' and keep-alives' own well, its n-tap stripe along the top, strapped to its pin;
# the strap 0.58 wide, up to 0.14 under the p-tap's, as its resistance is in the substrate estimate
r nwell $xw1 [expr {$YC0 - 0.18}] $xw2 [expr {$YSW0 - 2.13}]
set YWS1 [expr {$YNT - 0.145}]
set YWS2 [expr {$YP1 - 0.285}]
rowtap n $YNT [expr {$xw1 + 0.2}] [expr {$xw2 - 0.2}] $XL 1 $YWS1 $YWS2
# p-tap stripes (VSS) under the switch pairs and under the cascodes, each tied to the VSS spine
foreach yp [list $YP1 [expr {$YC0 - 2.295}]] crossed {1 0} {
    rowtap p $yp [expr {$XL + 0.1}] $XR [expr {$XL + 0.1}] $crossed
    r m1  [expr {$XL + 0.2}] [expr {$yp - 0.145}] [expr {$XL + 0.6}] [expr {$yp + 0.5}]
    v1 [expr {$XL + 0.4}] [expr {$yp + 0.28}]
}
r m2 [expr {$XL + 0.2}] [expr {$YC0 - 2.5}] [expr {$XL + 0.6}] 23.1
# VBK and VDD (m1) over the devices; VDD goes up in metal 2 at the left edge to the bottom VDD rail
r m1 $XL [expr {$YVBK - 0.15}] $XR [expr {$YVBK + 0.15}]
r m1 0.1 [expr {$YVDD - 0.15}] $XR [expr {$YVDD + 0.15}]
r m1 0.1 [expr {$YVDD - 0.55}] 0.5 [expr {$YVDD + 0.15}]
v1 0.3 [expr {$YVDD - 0.3}]
r m2 0.17 [expr {$YVDD - 0.46}] 0.43 -0.69
v1 0.3 -0.85
# VBO (metal 1) under the cascodes' gate contacts; OUTP and OUTN (metal 3) under all
r m1 $XL [expr {$YC0 - 0.95}] $XR [expr {$YC0 - 0.6}]
r m3 $XL [expr {$YOUTP - 0.2}] $XR [expr {$YOUTP + 0.2}]
r m3 $XL [expr {$YOUTN - 0.2}] $XR [expr {$YOUTN + 0.2}]

# ---- ports (the schematic's order) ---------------------------------------------------------------
lab VDD  m1 $XL 21.5 [expr {$XL + 0.4}] $YA2 1
lab VSS  m2 [expr {$XL + 0.2}] 22.6 [expr {$XL + 0.6}] 23.1 2
lab VBP  m3 $XL [expr {$yg - 0.2}] [expr {$XL + 0.4}] [expr {$yg + 0.2}] 3
lab VBO  m1 $XL [expr {$YC0 - 0.95}] [expr {$XL + 0.4}] [expr {$YC0 - 0.6}] 4
lab VBK  m1 $XL [expr {$YVBK - 0.15}] [expr {$XL + 0.4}] [expr {$YVBK + 0.15}] 5
lab OUTP m3 $XL [expr {$YOUTP - 0.2}] [expr {$XL + 0.4}] [expr {$YOUTP + 0.2}] 46
lab OUTN m3 $XL [expr {$YOUTN - 0.2}] [expr {$XL + 0.4}] [expr {$YOUTN + 0.2}] 47
lab WOC  m1 $XL $YWS1 [expr {$XL + 0.3}] $YWS2 48

select top cell
puts "cayda_array: [join [lmap v [box values] {format %.2f [expr {$v / 200.0}]}] { }] um;\
 wc $wc lc $lc lk $lk from [file tail $symfile];\
 steering cells at x = [join [lmap i [lsort -integer [array names cellx]] {set cellx($i)}] { }]"
save cayda_array.mag
gds write cayda_array.gds
} msg]} {
    puts stderr "error: cayda_array.tcl: $msg"
    exit 1
}
quit -noprompt
