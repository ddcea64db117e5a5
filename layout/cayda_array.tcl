# cayda_array.tcl -- draws cayda_array in Magic from the common-centroid table of the schematic
# assembly, into build/layout/ (.mag and .gds). Every layer is painted here in straight tracks; no
# router, no generator cells; Magic adds the implants, LVTN among them. Units are um.
#   make layout
# Ports are labelled at the left edge (GP, GN at the bottom), s0..s19 on their metal-3 buses.

# CAYDA_CC_TABLE and CAYDA_LAYOUT_DIR name another table and output folder. Any error, a bad
# table's included, exits 1 and leaves no GDS.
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
    # p-tap stripe (VSS) in the 1.38 um gap right of the column's well, 0.13 from both wells;
    # its top end reaches the VSS rail
    set px [expr {$x + 14.13}]
    r psd [expr {$x + 13.57}] $YA1 [expr {$x + 14.69}] 22.6
    r psc [expr {$px - 0.085}] [expr {$YA1 + 0.12}] [expr {$px + 0.085}] 22.48
    r li  [expr {$px - 0.165}] [expr {$YA1 + 0.04}] [expr {$px + 0.165}] 22.56
    r mcon [expr {$px - 0.085}] 22.36 [expr {$px + 0.085}] 22.53
    r m1  [expr {$px - 0.2}] 22.3 [expr {$px + 0.2}] 23.1
    v1 $px 22.85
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
            # dummy: drain to the next column's VDD rail
            r m1 [expr {$x + 12.64}] [expr {$yc - 0.13}] [expr {[X [expr {$gc + 1}]] + 0.35}] [expr {$yc + 0.13}]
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
# left p-tap stripe (left of grid column 0), and the right edge's VDD rail for column 17's dummies
set px -0.87
r psd -1.43 $YA1 -0.31 22.6
r psc [expr {$px - 0.085}] [expr {$YA1 + 0.12}] [expr {$px + 0.085}] 22.48
r li  [expr {$px - 0.165}] [expr {$YA1 + 0.04}] [expr {$px + 0.165}] 22.56
r mcon [expr {$px - 0.085}] 22.36 [expr {$px + 0.085}] 22.53
r m1  [expr {$px - 0.2}] 22.3 [expr {$px + 0.2}] 23.1
v1 $px 22.85
set XE [X $NG]
r m1 $XE $YA1 [expr {$XE + 0.41}] $YA2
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
# cells stay at least 7.5 apart (cascode pair and its gate contacts, +-3.4, and poly spacing).
set zones {}
for {set gc 1} {$gc <= 16} {incr gc} {
    set x1 [expr {[X $gc] + 12.3 - 0.4 * ($ntrack($gc) - 1) - 0.65}]
    set x2 [expr {[X $gc] + 12.3 + 0.65}]
    lappend zones [list $x1 $x2]
}
set prev -1e9
for {set i 0} {$i < 20} {incr i} {
    set xs [expr {max(6.75 + 13.5 * $i, $prev + 7.5)}]
    foreach z $zones {
        lassign $z z1 z2
        if {$xs > $z1 && $xs < $z2} { set xs [expr {$z2 + 0.05}] }
    }
    set xs [expr {round($xs * 20) / 20.0}]
    set cellx($i) $xs
    set prev $xs
}
set XR [expr {max($cellx(19) + 3.6, $XE + 0.5)}]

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
# vertical, in its own n-well tied to S by the n-tap above it. The output cascodes MCP/MCN
# (pfet_01v8_lvt W = N x 0.5, L 0.5) sit below in the common WOC well: two fingers of W/2 round a
# shared drain (half the drain junction of one finger) for N >= 2, one finger for N = 1.
# bottom of every cascode's diffusion: the switch wells, 1.27 of well spacing and the p-tap between,
# WOC's n-tap stripe, then an N = 16 cascode (4.0 tall) whose source bar stays 0.23 under its li
set YC0 [expr {$YSW0 - 7.2}]
# output buses 2.6 apart: 0.4 apart along the row they couple 27 fF
set YOUTP [expr {$YC0 - 3.1}]
set YOUTN [expr {$YC0 - 6.1}]
set YBOT [expr {$YC0 - 6.8}]

# cascode centred at xc, gate contact on the side -m (m = 1: MCP, m = -1: MCN, mirrored);
# returns nothing; draws diffusion, gates, contacts, the source bar (li) and the drain's drop to yout
proc cascode {xc m n yout} {
    set yc0 $::YC0
    set nf [expr {$n >= 2 ? 2 : 1}]
    set wc [expr {$n * 0.5 / $nf}]
    set yt [expr {$yc0 + $wc}]
    # x offsets are written for m = 1 and mirrored by m
    set X [list apply {{xc m d} { expr {$xc + $m * $d} }} $xc $m]
    if {$nf == 2} {
        r pdiff [{*}$X -0.93] $yc0 [{*}$X 0.93] $yt
        r pfetlvt [{*}$X -0.64] $yc0 [{*}$X -0.14] $yt
        r poly [{*}$X -0.64] $yt [{*}$X -0.14] [expr {$yt + 0.13}]
        r poly [{*}$X -0.64] [expr {$yc0 - 0.13}] [{*}$X -0.14] $yc0
        r pdc [{*}$X -0.87] [expr {$yc0 + 0.06}] [{*}$X -0.70] [expr {$yt - 0.06}]
        r li  [{*}$X -0.87] [expr {$yc0 - 0.02}] [{*}$X -0.70] [expr {$yt + 0.37}]
        set barx -0.87
    } else {
        r pdiff [{*}$X -0.2] $yc0 [{*}$X 0.93] $yt
        set barx 0.55
    }
    r pfetlvt [{*}$X 0.14] $yc0 [{*}$X 0.64] $yt
    r poly [{*}$X 0.14] $yt [{*}$X 0.64] [expr {$yt + 0.13}]
    r poly [{*}$X 0.14] [expr {$yc0 - 0.13}] [{*}$X 0.64] $yc0
    # gate bar under the drain and out to the gate contact on the outer side
    r poly [{*}$X -1.47] [expr {$yc0 - 0.45}] [{*}$X 0.64] [expr {$yc0 - 0.13}]
    r pc   [{*}$X -1.38] [expr {$yc0 - 0.375}] [{*}$X -1.21] [expr {$yc0 - 0.205}]
    r li   [{*}$X -1.46] [expr {$yc0 - 0.9}] [{*}$X -1.13] [expr {$yc0 - 0.205}]
    r mcon [{*}$X -1.38] [expr {$yc0 - 0.85}] [{*}$X -1.21] [expr {$yc0 - 0.68}]
    # source(s): contact, li up to the bar that takes CP/CN from the switch
    r pdc [{*}$X 0.70] [expr {$yc0 + 0.06}] [{*}$X 0.87] [expr {$yt - 0.06}]
    r li  [{*}$X 0.70] [expr {$yc0 - 0.02}] [{*}$X 0.87] [expr {$yt + 0.37}]
    r li  [{*}$X $barx] [expr {$yt + 0.2}] [{*}$X 0.87] [expr {$yt + 0.37}]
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
        # drain contact (CP, CN), li out to a metal-1 line down to the cascode's source bar
        set dx1 [expr {$xs + $s * 0.56}]
        set dx2 [expr {$xs + $s * 0.73}]
        r pdc $dx1 [expr {$y0 + 0.06}] $dx2 [expr {$yt - 0.06}]
        r li  $dx1 [expr {$y0 - 0.02}] $dx2 [expr {$yt + 0.02}]
        r li  [expr {$xs + $s * 1.37}] [expr {$y0 + 0.06}] $dx1 [expr {$y0 + 0.23}]
        r mcon [expr {$xs + $s * 1.29}] [expr {$y0 + 0.06}] [expr {$xs + $s * 1.12}] [expr {$y0 + 0.23}]
        set nf [expr {$n >= 2 ? 2 : 1}]
        set ybar [expr {$YC0 + $n * 0.5 / $nf + 0.2}]
        r mcon [expr {$xs + $s * 1.29}] $ybar [expr {$xs + $s * 1.12}] [expr {$ybar + 0.17}]
        r m1  [expr {$xs + $s * 1.38}] [expr {$ybar - 0.06}] [expr {$xs + $s * 1.03}] [expr {$y0 + 0.29}]
    }
    # source contact, li up to the n-tap
    r pdc [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$yt - 0.06}]
    r li  [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$yt + 0.39}]
    # output cascodes
    cascode [expr {$xs - 1.9}] 1 $n $YOUTP
    cascode [expr {$xs + 1.9}] -1 $n $YOUTN
    # pins of the gate lines at the bottom edge
    lab GP$i m2 [expr {$xs - 0.395}] $YBOT [expr {$xs - 0.255}] [expr {$YBOT + 0.3}] [expr {5 + $i}]
    lab GN$i m2 [expr {$xs + 0.255}] $YBOT [expr {$xs + 0.395}] [expr {$YBOT + 0.3}] [expr {25 + $i}]
}

# ---- the steering row's wells, taps and buses ---------------------------------------------------
set xw1 [expr {$cellx(0) - 3.2}]
set xw2 [expr {$cellx(19) + 3.2}]
# WOC: the cascodes' own well (1.95 below the switch wells), its n-tap stripe along the top
r nwell $xw1 [expr {$YC0 - 0.18}] $xw2 [expr {$YSW0 - 2.13}]
r nsd [expr {$xw1 + 0.2}] [expr {$YSW0 - 2.72}] [expr {$xw2 - 0.2}] [expr {$YSW0 - 2.31}]
r nsc [expr {$xw1 + 0.3}] [expr {$YSW0 - 2.6}] [expr {$xw2 - 0.3}] [expr {$YSW0 - 2.43}]
r li  [expr {$XL + 0.8}] [expr {$YSW0 - 2.6}] [expr {$xw2 - 0.22}] [expr {$YSW0 - 2.43}]
r mcon [expr {$XL + 0.9}] [expr {$YSW0 - 2.6}] [expr {$XL + 1.07}] [expr {$YSW0 - 2.43}]
r m1  $XL [expr {$YSW0 - 2.66}] [expr {$XL + 1.13}] [expr {$YSW0 - 2.37}]
# p-tap stripes (VSS) under the switch pairs and under the cascodes, each tied to the VSS spine
foreach yp [list [expr {$YSW0 - 1.795}] [expr {$YC0 - 2.295}]] {
    r psd [expr {$XL + 0.1}] [expr {$yp - 0.205}] $XR [expr {$yp + 0.205}]
    r psc [expr {$XL + 0.315}] [expr {$yp - 0.085}] [expr {$XR - 0.12}] [expr {$yp + 0.085}]
    r li  [expr {$XL + 0.235}] [expr {$yp - 0.085}] [expr {$XR - 0.04}] [expr {$yp + 0.085}]
    r mcon [expr {$XL + 0.315}] [expr {$yp - 0.085}] [expr {$XL + 0.485}] [expr {$yp + 0.085}]
    r m1  [expr {$XL + 0.2}] [expr {$yp - 0.2}] [expr {$XL + 0.6}] [expr {$yp + 0.5}]
    v1 [expr {$XL + 0.4}] [expr {$yp + 0.28}]
}
r m2 [expr {$XL + 0.2}] [expr {$YC0 - 2.5}] [expr {$XL + 0.6}] 23.1
# VBO (metal 1) under the cascodes' gate contacts; OUTP and OUTN (metal 3) under all
r m1 $XL [expr {$YC0 - 0.95}] $XR [expr {$YC0 - 0.6}]
r m3 $XL [expr {$YOUTP - 0.2}] $XR [expr {$YOUTP + 0.2}]
r m3 $XL [expr {$YOUTN - 0.2}] $XR [expr {$YOUTN + 0.2}]

# ---- ports (the schematic's order) ---------------------------------------------------------------
lab VDD  m1 $XL 21.5 [expr {$XL + 0.4}] $YA2 1
lab VSS  m2 [expr {$XL + 0.2}] 22.6 [expr {$XL + 0.6}] 23.1 2
lab VBP  m3 $XL [expr {$yg - 0.2}] [expr {$XL + 0.4}] [expr {$yg + 0.2}] 3
lab VBO  m1 $XL [expr {$YC0 - 0.95}] [expr {$XL + 0.4}] [expr {$YC0 - 0.6}] 4
lab OUTP m3 $XL [expr {$YOUTP - 0.2}] [expr {$XL + 0.4}] [expr {$YOUTP + 0.2}] 45
lab OUTN m3 $XL [expr {$YOUTN - 0.2}] [expr {$XL + 0.4}] [expr {$YOUTN + 0.2}] 46
lab WOC  m1 $XL [expr {$YSW0 - 2.66}] [expr {$XL + 0.3}] [expr {$YSW0 - 2.37}] 47

select top cell
puts "cayda_array: [join [lmap v [box values] {format %.2f [expr {$v / 200.0}]}] { }] um;\
 steering cells at x = [join [lmap i [lsort -integer [array names cellx]] {set cellx($i)}] { }]"
save cayda_array.mag
gds write cayda_array.gds
} msg]} {
    puts stderr "error: cayda_array.tcl: $msg"
    exit 1
}
quit -noprompt
