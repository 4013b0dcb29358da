# CABO core: pair, varactor, bank, bias and tap placed and wired into cabo_core.
# Run from the project's root (make gds does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cabo_core.tcl
# Writes build/layout/cabo_core.gds. Units are um; the differential axis is x = 0, the top edge y = 0.
#
# Floorplan, top down: row 1 (the bank on the axis between the two halves of the pair, whose
# tank ports, C1 and bases sit at the top edge), the pair's crossing under the bank (C2's
# return, rails, switches), channel B, varactor, channel C, tap, channel D, bias (flipped, so
# that its pins face the tap). TP and TN are short TopMetal2 bars at the top edge; the
# varactor's own feed (TVP, TVN) and the centre tap run on TopMetal2 down the axis.
# VSS and VDD spines on TopMetal1 run down the left and right sides; a second VDD spine on the
# left feeds side P of the pair, and the two sides' collector supplies meet on TopMetal1 under
# the bank.
#
# In the varactor, tap and bias each net has one vertical Metal4 spine in a channel. Device
# terminals reach it on horizontal Metal3 (caps on Metal5), each at a height of its own, so
# wires of different nets never share a layer where they cross.

# Sizes
set pair_nq 3        ;# npn13G2 Nx=10 a side in the pair
set re_w 400         ;# emitter degeneration rppd width (um): 0.4 ohm with its end resistance
set re_l 0.5         ;# emitter rppd length (um); the kit's minimum is 0.5 (Rppd.a, Rppd.e)
set re_seg 16        ;# emitter rppd drawn as two columns of this many stripes in parallel (12.5 um each)
set tail_nf 100      ;# tail fingers of 10 um (l 0.5), drawn as two devices; the floorplan has room for 120
set sw_nf 60         ;# enable switch fingers of 10 um (l 0.13): each mV it drops comes off the tail's headroom
set bank_sw_w 68     ;# bank switch width (um), eight fingers; 136 um put the range's top under 5.91 GHz at ss
# Tap: RREF rsil 0.5 x 236 (3.2 kohm) as 2 segments of 118 um. Each
# further segment adds two contact heads, +0.55 % of the value.
set rref_l 236
set rref_n 2
# Varactor channel resistors: rppd 0.5 x 12.5 (6.5 kohm), straight
set var_rch_kind rppd
set var_rch_w 0.5
set var_rch_l 12.5

# Drawing procs

# Grid of 5 nm
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# The caller's coordinate expressions, evaluated in its own scope
proc coords {args} { lmap v $args { uplevel 2 [list expr $v] } }

# Paint one rectangle; s = -1 mirrors it to side P. Coordinates may be expressions.
proc rect {layer x1 y1 x2 y2 {s 1}} {
    lassign [coords $x1 $y1 $x2 $y2 $s] x1 y1 x2 y2 s
    if {$s < 0} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# Via stack from metal lo up to metal hi over a rectangle (metal 6 and 7 are TopMetal1 and 2).
# Each metal overhangs its cuts by the kit's end-cap, and TopMetal1 by 0.42 around TopVia1.
proc via {lo hi x1 y1 x2 y2 {s 1}} {
    lassign [coords $x1 $y1 $x2 $y2 $s] x1 y1 x2 y2 s
    for {set k $lo} {$k < $hi} {incr k} {
        set c [expr {$k == 5 ? 0.45 : $k == 6 ? 0.05 : 0.06}]
        rect m$k {$x1 - $c} {$y1 - $c} {$x2 + $c} {$y2 + $c} $s
        rect m[expr {$k + 1}] {$x1 - $c} {$y1 - $c} {$x2 + $c} {$y2 + $c} $s
        rect via$k $x1 $y1 $x2 $y2 $s
    }
}

# Labelled port on metal
proc pin {name layer x1 y1 x2 y2 {s 1}} {
    lassign [coords $x1 $y1 $x2 $y2 $s] x1 y1 x2 y2 s
    rect $layer $x1 $y1 $x2 $y2 $s
    label $name c $layer
    select area label
    port make
    select clear
}

# One of the kit's Magic devices as a cell, made once for each set of sizes
proc device {type args} {
    global devices
    if {![info exists devices($type$args)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type devtmp {*}$args
        set devices($type$args) [instance list celldef devtmp]
        select cell devtmp
        delete
    }
    return $devices($type$args)
}

# npn13G2 with Nx emitters from the kit's KLayout PCell, read with its own layers kept.
# Magic's npn generator draws GDS that the kit's deck refuses.
proc npn {nx} {
    set cell npn13G2_nx$nx
    if {[cellname list exists $cell] ne "0"} { return $cell }
    file mkdir build/layout
    set gds build/layout/$cell.gds
    exec $::env(PYTHON_EXE) -c {
import os, sys
lib = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [lib, lib + "/pycell4klayout-api/source/python"]
import pya, sg13g2_pycell_lib
nx, name, out = int(sys.argv[1]), sys.argv[2], sys.argv[3]
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
} $nx $cell $gds
    gds readonly true
    gds read $gds
    return $cell
}

# Place a cell by its own origin; side P gets the mirror image
proc place {cell name x y {s 1}} {
    box values 0 0 0 0
    getcell $cell [expr {$s < 0 ? "h" : "0"}] child 0 0 parent [g [expr {$s * $x}]] [g $y]
    identify $name
}

# Source/drain stripes of a fingered MOS by the kit's generator, finger pitch l + 0.38:
# via2 onto the stripes of one kind (0 = drains, 1 = sources) under a Metal3 bar from y1 to y2.
proc mos_bar {x y nf l kind y1 y2 {s 1}} {
    set p [expr {$l + 0.38}]
    rect m3 {$x - $nf / 2.0 * $p - 0.1} $y1 {$x + $nf / 2.0 * $p + 0.1} $y2 $s
    for {set k $kind} {$k <= $nf} {incr k 2} {
        set xs [expr {$x + ($k - $nf / 2.0) * $p}]
        rect via2 {$xs - 0.1} {$y1 + 0.1} {$xs + 0.1} {$y2 - 0.1} $s
    }
}

# Gate bars of a fingered MOS (Metal2, w/2 + 0.075 to w/2 + 0.365 above and below the centre),
# carried on Metal2 from the first gate contact to a strap of width sw at x = xg that joins them
proc mos_gate {x y nf l w xg {s 1} {sw 1.2}} {
    set p [expr {$l + 0.38}]
    set d [expr {$x > $xg ? 1 : -1}]
    set e [expr {$x - $d * (($nf - 1) / 2.0 * $p - 0.1)}]
    foreach v {1 -1} {
        rect m2 $xg {$y + $v * ($w / 2.0 + 0.075)} $e {$y + $v * ($w / 2.0 + 0.365)} $s
    }
    rect m2 $xg {$y - $w / 2.0 - 0.365} {$xg + $d * $sw} {$y + $w / 2.0 + 0.365} $s
}

proc um {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc hwire {layer x0 x1 y {w 0.3}} {
    rect $layer $x0 {$y - $w / 2.0} $x1 {$y + $w / 2.0}
}

proc vwire {layer x y0 y1 {w 0.4}} {
    rect $layer {$x - $w / 2.0} $y0 {$x + $w / 2.0} $y1
}

# Via stack centred at x y from metal a up to metal b
proc vias {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        if {$k <= 4} {
            rect via$k {$x - 0.1} {$y - 0.1} {$x + 0.1} {$y + 0.1}
            foreach m [list $k [expr {$k + 1}]] {
                rect metal$m {$x - 0.2} {$y - 0.2} {$x + 0.2} {$y + 0.2}
            }
        } elseif {$k == 5} {
            rect via5 {$x - 0.31} {$y - 0.31} {$x + 0.31} {$y + 0.31}
            rect metal5 {$x - 0.41} {$y - 0.41} {$x + 0.41} {$y + 0.41}
            rect metal6 {$x - 1.0} {$y - 1.0} {$x + 1.0} {$y + 1.0}
        } else {
            rect via6 {$x - 0.95} {$y - 0.95} {$x + 0.95} {$y + 0.95}
            rect metal6 {$x - 1.0} {$y - 1.0} {$x + 1.0} {$y + 1.0}
            rect metal7 {$x - 1.0} {$y - 1.0} {$x + 1.0} {$y + 1.0}
        }
    }
}

# Metal3 rail at y over x0..x1, run on to the Metal4 spine at xs. Only
# the cut is added at the spine, so rails of other nets pass it 0.21 um
# away.
proc rail {x0 x1 y xs {h 0.3}} {
    hwire metal3 [expr {min($x0, $xs - 0.15)}] [expr {max($x1, $xs + 0.15)}] $y $h
    rect via3 {$xs - 0.1} {$y - 0.1} {$xs + 0.1} {$y + 0.1}
}

# Terminal t = {x y} on metal a, up to Metal3 and on to the spine at xs
proc tie {t a xs} {
    lassign $t x y
    vias $x $y $a 3
    rail $x $x $y $xs
}

# Cap end t = {x y} on Metal5, on Metal5 to the spine at xs
proc tie5 {t xs} {
    lassign $t x y
    hwire metal5 $x $xs $y 0.6
    vias $xs $y 4 5
}

# Metal4 spines of a leaf's channel, 1 um apart from x = 1, into the caller's sx
proc spines {names} {
    upvar sx sx
    set i 1
    foreach n $names { set sx($n) [expr {$i * 1.0}]; incr i }
}

# A leaf's spines from its bottom rail up to y = 2, its VDD rail on top and VSS rail below,
# spanning x1 to x2, and a stub with the port on each spine of `down` (bottom) and `up` (top)
proc leaf_rails {x1 x2 ymin down up} {
    upvar sx sx
    foreach n [array names sx] {
        vwire metal4 $sx($n) [expr {$ymin - 2.0}] 2.0
    }
    pin VDD metal3 $x1 2.0 $x2 5.0
    vwire metal4 $sx(VDD) 2.0 3.7
    vias $sx(VDD) 3.5 3 4
    pin VSS metal3 $x1 {$ymin - 5.0} $x2 {$ymin - 2.0}
    vwire metal4 $sx(VSS) [expr {$ymin - 3.7}] [expr {$ymin - 2.0}]
    vias $sx(VSS) [expr {$ymin - 3.5}] 3 4
    foreach n $down {
        vwire metal4 $sx($n) [expr {$ymin - 6.0}] [expr {$ymin - 2.0}]
        pin $n metal4 {$sx($n) - 0.2} {$ymin - 6.0} {$sx($n) + 0.2} {$ymin - 5.6}
    }
    foreach n $up {
        vwire metal4 $sx($n) 2.0 6.0
        pin $n metal4 {$sx($n) - 0.2} 5.6 {$sx($n) + 0.2} 6.0
    }
}

# Place one kit gencell with its origin at x y. The generators draw
# where the box stands, so the box goes to the origin first.
proc gen {name type x y o args} {
    box values 0 0 0 0
    set g [magic::gencell_makecell sg13g2::$type {*}$args]
    units microns
    box values 0 0 0 0
    getcell $g $o child 0 0 parent [um $x] [um $y]
    identify $name
}

# MOS with guard ring at centre x y, mirrored when o is h. Each net
# argument is the x of its spine. S and D fingers are tied on Metal3
# rails at +-wf/4 and the gates on a Metal3 rail over their top
# contacts; the generator's own gate strap is not used, since its
# Metal2 comes within 0.15 um of the drain strips (M2.b). Gate pads
# get Metal2 for area (M2.d). The ring is tied at its lower corner on
# the side of the body spine.
proc mos {name type w l nf x y o d g s b} {
    set wf [expr {double($w) / $nf}]
    set p [expr {$l + 0.38}]
    set sg [expr {$o eq "h" ? -1 : 1}]
    gen $name $type $x $y $o w [um $wf] l $l nf $nf guard 1
    # source and drain rails
    set yd [expr {$y + min($wf / 4.0, $wf / 2.0 - 0.3)}]
    set ys [expr {$y - $wf / 4.0}]
    set hr [expr {$wf < 2.0 ? 0.2 : 0.3}]
    set xd {}
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x + $sg * ($k - $nf / 2.0) * $p}]
        if {$k % 2} { lappend xs $xk; set yk $ys } else { lappend xd $xk; set yk $yd }
        rect via2 {$xk - 0.1} {$yk - 0.1} {$xk + 0.1} {$yk + 0.1}
    }
    rail [expr {[tcl::mathfunc::min {*}$xd] - 0.15}] [expr {[tcl::mathfunc::max {*}$xd] + 0.15}] $yd $d $hr
    rail [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ys $s $hr
    # gate rail
    set yg [expr {$y + $wf / 2.0 + 0.22}]
    set xe [expr {($nf - 1) / 2.0 * $p}]
    for {set k 0} {$k < $nf} {incr k} {
        set xk [expr {$x - $xe + $k * $p}]
        rect via2 {$xk - 0.1} {$yg - 0.1} {$xk + 0.1} {$yg + 0.1}
        rect metal2 {$xk - 0.1} {$yg - 0.1} {$xk + 0.1} {$yg + 0.65}
        rect metal2 {$xk - 0.1} {2 * $y - $yg + 0.1} {$xk + 0.1} {2 * $y - $yg - 0.65}
    }
    rail [expr {$x - $xe - 0.15}] [expr {$x + $xe + 0.15}] $yg $g
    # body tie
    set sb [expr {$b < $x ? -1 : 1}]
    set xr [expr {$x + $sb * ($nf / 2.0 * $p + 0.59)}]
    set yr [expr {$y - $wf / 2.0 - 0.67}]
    rect metal1 {$xr - $sb * 0.16} $yr {$xr + $sb * 0.6} {$yr + 0.5}
    tie [list [expr {$xr + $sb * 0.3}] [expr {$yr + 0.25}]] 1 $b
}

# Column of MOS right-aligned to xe, top down from y; rows are
# {name type w l nf D G S B} and sxname names the caller's spine array.
# Returns the y below the last row.
proc mos_rows {rows xe y sxname} {
    upvar $sxname sx
    foreach dv $rows {
        lassign $dv nm ty w l nf d g s b
        set wf [expr {double($w) / $nf}]
        set yc [expr {$y - $wf / 2.0 - 1.3}]
        set xc [expr {$xe - $nf / 2.0 * ($l + 0.38) - 0.59}]
        mos $nm $ty $w $l $nf $xc $yc 0 $sx($d) $sx($g) $sx($s) $sx($b)
        set y [expr {$yc - $wf / 2.0 - 3.0}]
    }
    return $y
}

# Straight resistor centred at x y; returns its Metal2 ends {top bottom}
proc res {name type w l x y} {
    gen $name $type $x $y 0 w $w l $l bar 0 guard 0
    set dy [expr {$l / 2.0 + 0.28}]
    return [list [list $x [expr {$y + $dy}]] [list $x [expr {$y - $dy}]]]
}

# Bent resistor from the kit's KLayout PCell, one PCell per run, read
# into Magic as it is; Magic's own folded resistor extracts as no
# device. LVS measures a bent body as the PCell's l on each of the b+1
# legs plus 2w + 0.18 um (the poly space) for each bend, so the PCell
# gets the l that makes that sum the netlist's length. The rsil PCell
# has no bends: it folds as b+1 segments joined on Metal1, which LVS
# merges in series, so each segment gets l / (b+1). Origin at x y;
# returns the free Metal1 ends {A B}, lower first, then left first.
proc bent {name kind w l b x y} {
    if {$kind eq "rsil"} {
        set lp [expr {round(double($l) / ($b + 1) / 0.01) * 0.01}]
    } else {
        set lp [expr {round(($l - $b * (2.0 * $w + 0.18)) / ($b + 1) / 0.01) * 0.01}]
    }
    set cell [string map {. p} [format "pc_%s_w%s_l%s_b%d" $kind $w $lp $b]]
    if {[cellname list exists $cell] eq 0} {
        set f build/layout/pcells/$cell.gds
        file mkdir build/layout/pcells
        set py {
import sys, os
k = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [k, k + '/pycell4klayout-api/source/python']
import pya, sg13g2_pycell_lib
kind, w, l, b, name, out = sys.argv[1:]
p = {'w': w + 'u', 'l': l + 'u'}
if kind == 'rsil':
    p.update(NumberOfSegments=int(b) + 1, SegmentConnection='Serial')
else:
    p['b'] = int(b)
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(name)
pc = ly.create_cell(kind, 'SG13_dev', p)
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
ly.flatten(top.cell_index(), -1, True)
ly.write(out)
m1 = sorted(pya.Region(top.shapes(ly.layer(8, 0))).merged().each(), key=lambda p: p.area())[:2]
m1 = sorted((p.bbox().center() for p in m1), key=lambda c: (c.y, c.x))
print(' '.join('%.3f %.3f' % (c.x * 1e-3, c.y * 1e-3) for c in m1))
}
        set ::bent_ends($cell) [exec $::env(PYTHON_EXE) -c $py $kind $w $lp $b $cell $f]
        gds readonly true
        gds read $f
    }
    lassign $::bent_ends($cell) ax ay bx by
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [um $x] [um $y]
    identify $name
    return [list [list [expr {$x + $ax}] [expr {$y + $ay}]] [list [expr {$x + $bx}] [expr {$y + $by}]]]
}

# cap_cmim centred at x y, as nx by ny units of w x w on one Metal5
# bottom plate with their TopMetal1 top plates strapped; the kit allows
# at most 5625 um2 in one MIM (MIM.g). The top plate leaves upward on
# TopMetal1 at x + dt to (x + dt, top + 2.8), the bottom plate downward
# on Metal5 at x + db to (x + db, bottom - 1.8); returns those two ends.
proc mim {name w x y dt db {nx 1} {ny 1}} {
    set pu [expr {$w + 2.0}]
    set hx [expr {(($nx - 1) * $pu + $w) / 2.0}]
    set hy [expr {(($ny - 1) * $pu + $w) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set nm [expr {$nx * $ny > 1 ? "${name}_$i$j" : $name}]
            gen $nm cap_cmim [expr {$x - $hx + $w / 2.0 + $i * $pu}] \
                [expr {$y - $hy + $w / 2.0 + $j * $pu}] 0 w $w l $w wmax 0 lmax 0
        }
    }
    if {$nx * $ny > 1} {
        rect metal5 {$x - $hx - 0.6} {$y - $hy - 0.6} {$x + $hx + 0.6} {$y + $hy + 0.6}
        for {set i 0} {$i < $nx} {incr i} {
            set xi [expr {$x - $hx + $w / 2.0 + $i * $pu}]
            rect metal6 {$xi - 2.0} {$y - $hy + 1.0} {$xi + 2.0} {$y + $hy - 1.0}
        }
        for {set j 0} {$j < $ny} {incr j} {
            set yj [expr {$y - $hy + $w / 2.0 + $j * $pu}]
            rect metal6 {$x - $hx + 1.0} {$yj - 2.0} {$x + $hx - 1.0} {$yj + 2.0}
        }
    }
    set yt [expr {$y + $hy + 2.8}]
    rect metal6 {$x + $dt - 1.0} {$y + $hy - 1.0} {$x + $dt + 1.0} {$yt + 1.0}
    set yb [expr {$y - $hy - 1.8}]
    rect metal5 {$x + $db - 0.5} {$y - $hy} {$x + $db + 0.5} {$yb - 0.5}
    return [list [list [expr {$x + $dt}] $yt] [list [expr {$x + $db}] $yb]]
}

# The kit's fixed npn13G2 (Nx=1) from sg13g2_pr.gds, unrotated, origin
# at x y; Magic's npn generator gives GDS that the deck refuses. C and
# B leave on Metal1 up and down, E is the Metal2 emitter strap; returns
# their Metal3 pads {C B E}.
proc npn1 {name x y} {
    if {[cellname list exists npn13G2] eq 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    box values 0 0 0 0
    getcell npn13G2 0 child 0 0 parent [um $x] [um $y]
    identify $name
    rect metal1 {$x - 0.4} {$y + 1.0} {$x + 0.4} {$y + 4.5}
    vias $x [expr {$y + 4.2}] 1 3
    rect metal1 {$x - 0.4} {$y - 1.0} {$x + 0.4} {$y - 4.5}
    vias $x [expr {$y - 4.2}] 1 3
    vias $x $y 2 3
    return [list [list $x [expr {$y + 4.2}]] [list $x [expr {$y - 4.2}]] [list $x $y]]
}

# Leaf cells

# cabo_pair: the two halves of the Colpitts pair flank the bank at the top edge (y = 0; the
# bank's outline is x = +-21.5 down to y = -102.5), and everything that crosses the axis runs
# below the bank: C2's return, the VDD and VSS rails, the enable switches, VBT and ENABLE.
# Side N (x > 0) is given; side P is its mirror image.
proc draw_cabo_pair {} {
    global pair_nq re_w re_l re_seg tail_nf sw_nf
    # Magic's generator would quietly draw 0.5 um and leave the straps off the resistor's ends
    if {$re_l < 0.5} { error "rppd length $re_l um is below the kit's 0.5 um" }
    if {$tail_nf % 2} { error "tail_nf $tail_nf is drawn as two equal devices and must be even" }
    cellname create cabo_pair
    load cabo_pair
    box values 0 0 0 0

    # Devices
    set q [npn 10]
    set c1 [device cap_cmim w 30 l 30]
    set c2 [device cap_cmim w 37 l 37 wmax 37 lmax 37]
    # CK as two halves of half its area, one a side; LVS adds them
    set ck [device cap_cmim w 18.385 l 18.385]
    set wr [expr {$re_w / 2.0 / $re_seg}]
    set re [device rppd w $wr l $re_l m $re_seg bar 0 guard 0]
    # Drain and source vias cover 90% of the finger, to clear the gate bar on Metal2
    set nt [expr {$tail_nf / 2}]
    set tail [device sg13_lv_nmos w 10 l 0.5 nf $nt conn_gates 1 guard 1 viasrc 90 viadrn 90]
    set sw [device sg13_lv_nmos w 10 l 0.13 nf $sw_nf conn_gates 1 guard 1]

    # Floorplan of side N. Row 1, beside the bank: C1 at the top edge and C2 at the bank's
    # bottom; beside them the emitter group (resistor column A, npns, resistor column B) at the
    # top, the two tail devices and CK below it. Below the bank: C2's return, the rails, the switches.
    set edge 134.0
    set xc1 40.1                          ;# C1: Metal5 3 um outside the bank, 1.4 um below the edge
    set yc1 -17.0
    set xc2 43.6                          ;# C2: Metal5 from x = 24.5 down to the bank's bottom
    set yc2 -83.4
    set hw [expr {$wr / 2.0 - 0.07}]      ;# half length of a resistor head on Metal2
    set xra [expr {58.0 + $wr / 2.0}]     ;# resistor column A
    set xq [expr {$xra + $wr / 2.0 + 5.75}]    ;# npn origins, base bus 1 um beside column A
    set xrb [expr {$xq + 23.4 + $wr / 2.0}]    ;# resistor column B, 1 um beside the collector bus
    set rp [expr {$re_l + 1.38}]          ;# stripe pitch of the resistor
    set rh [expr {($re_seg - 1) * $rp / 2.0}]
    set yr [expr {-6.18 - $rh}]           ;# top stripe's poly 5.5 um below the edge
    set ylo [expr {$yr - $rh - 0.81}]     ;# bars over the heads, lowest and highest edge
    set yhi [expr {$yr + $rh + 0.81}]
    set xe1 [expr {$xra + $hw + 0.3}]     ;# EQ plane between the columns
    set xe2 [expr {$xrb - $hw - 0.3}]
    set xt 93.0                           ;# tails, room for 60 fingers each
    set yt1 -42.5
    set yt2 -56.5
    set xg [expr {$xt + 60 * 0.44 + 1.6}]    ;# tail gate strap (VBT), x - 1.2 to x
    set xck 100.0
    set yck -84.0
    set hs [expr {$sw_nf * 0.255 + 0.1}]  ;# enable switch: half width of its bars
    set xs [expr {2.2 + $hs}]             ;# inner edge 2.2 um from the axis
    set ysw -127.4

    foreach s {-1 1} {
        set sd [expr {$s < 0 ? "p" : "n"}]
        set SD [string toupper $sd]

        # Pair group: npn column between the resistor columns, base bus on its inner side
        for {set k 0} {$k < $pair_nq} {incr k} {
            set y [expr {$yr + ($k - ($pair_nq - 1) / 2.0) * 6.71}]
            place $q Q[expr {$s < 0 ? 1 : 2}][string index abcdefgh $k] $xq $y $s
            rect m1 {$xq - 4.75} {$y - 1.26} {$xq - 0.9} {$y - 1.02} $s
            rect m1 {$xq + 17.5} {$y + 1.02} {$xq + 21.4} {$y + 1.46} $s
        }
        set yq0 [expr {$yr - ($pair_nq - 1) / 2.0 * 6.71}]
        rect m1 {$xq - 4.75} {$yq0 - 1.6} {$xq - 3.75} -3.0 $s
        via 1 2 {$xq - 4.69} -4.0 {$xq - 3.81} -3.06 $s
        pin B$SD m2 {$xq - 4.75} -4.06 {$xq - 3.75} 0 $s

        # Collector bus on Metal1 and Metal2 from the npns' ends to resistor column B, the EQ
        # plane's Metal2 0.6 um away (M2.f); a VDD stack from Metal1 to TopMetal2 along the top
        # edge out to TopMetal2 down the outer edge.
        set xb0 [expr {$xq + 17.85}]
        set xb1 [expr {$xrb - $wr / 2.0 - 0.48}]
        rect m1 $xb0 {$yq0 - 1.6} {$xb1 + 0.25} 0 $s
        via 1 2 {$xb0 + 0.41} {$yq0 - 1.54} {$xb1 - 0.06} -0.06 $s
        rect m1 $xb0 -5.25 $edge 0 $s
        via 1 5 {$xb0 + 0.41} -4.69 {$edge - 0.06} -0.06 $s
        via 5 7 {$xb0 + 0.9} -3.9 {$edge - 0.5} -0.5 $s
        # TopVia2 over all of the TopMetal1 strip: the stack's own area leaves room for one row
        rect via6 {$xb0 + 0.45} -4.35 {$edge - 0.05} 0 $s
        rect m7 $xb0 -6.0 $edge 0 $s
        via 2 7 {$edge - 5.5} -12.5 {$edge - 0.5} -0.6 $s
        # VDD riser, band and stub onto the crossing, each 29 um at most (Slt.c). The stub's
        # 3 x 6 TopVia2 fill all the room that C2's and the bank's TopMetal1 leave the crossing.
        rect m7 {$edge - 6.0} -131.4 {$edge + 23.0} 0 $s
        rect m7 17.4 -131.4 $edge -102.5 $s
        rect m7 17.4 -102.5 24.5 -89.5 $s
        rect via6 17.4 -102.5 23.6 -89.5 $s
        # Foot: TopMetal1 under the band beyond C2's return, down to the VDD rail beside the
        # Metal4 tracks of CK and VBT
        rect m6 64.4 -131.4 $edge -102.5 $s
        rect via6 64.4 -131.4 $edge -102.5 $s
        foreach {x1 x2} {66.0 98.9 101.1 119.3 121.5 133.5} {
            via 3 6 $x1 -112.5 $x2 -105.5 $s
        }

        # Emitter resistor: two columns of stripes. Each head gets a bar on Metal2 to Metal4
        # with two rows of cuts along it; upper heads (EQ) run on into the plane over the npns,
        # lower heads (EM) stack up to the Metal5 plane.
        foreach xc [list $xra $xrb] nm {a b} xo [list $xe1 $xe2] {
            place $re RE$sd$nm $xc $yr $s
            set xa [expr {$xc - $hw}]
            set xb [expr {$xc + $hw}]
            for {set k 0} {$k < $re_seg} {incr k} {
                set yk [expr {$yr - $rh + $k * $rp}]
                foreach m {m2 m3 m4} {
                    # column B's upper heads join EQ on Metal3 and Metal4, over the collector bus
                    set xi [expr {$nm eq "b" && $m eq "m2" ? $xa : min($xa, $xo)}]
                    rect $m $xi {$yk + 0.17} {max($xb, $xo)} {$yk + 0.81} $s
                    rect $m $xa {$yk - 0.81} $xb {$yk - 0.17} $s
                }
                foreach v {via2 via3} {
                    rect $v {$xa + 0.06} {$yk + 0.175} {$xb - 0.06} {$yk + 0.805} $s
                }
                foreach v {via2 via3 via4} {
                    rect $v {$xa + 0.06} {$yk - 0.805} {$xb - 0.06} {$yk - 0.175} $s
                }
            }
        }
        # EQ: Metal2 to Metal4 over the npn column, joined by cuts all over
        rect m2 $xe1 $ylo {$xq + 17.55} $yhi $s
        rect via2 {$xe1 + 0.06} {$ylo + 0.06} {$xq + 17.49} {$yhi - 0.06} $s
        foreach m {m3 m4} { rect $m $xe1 $ylo $xe2 $yhi $s }
        foreach v {via3} {
            rect $v {$xe1 + 0.06} {$ylo + 0.06} {$xe2 - 0.06} {$yhi - 0.06} $s
        }

        # Tank capacitors: C1's top plate up to TopMetal2 over all of it
        place $c1 C1$sd $xc1 $yc1 $s
        place $c2 C2$sd $xc2 $yc2 $s
        rect m7 {$xc1 - 14.8} {$yc1 - 14.8} {$xc1 + 14.8} 0 $s
        rect via6 {$xc1 - 14.3} {$yc1 - 14.3} {$xc1 + 14.3} {$yc1 + 14.3} $s
        pin T$SD m7 {$xc1 - 14.8} -2.0 {$xc1 + 14.8} 0 $s

        # EM: Metal5 from C1's bottom plate over the emitter group and the tails, TopMetal1
        # above it down onto C2's top plate, TopVia1 wherever both are. The kit wants a slit in
        # any plate over 30 um square (Slt.c): the plates stop under 30 um tall above the
        # tails, and holes between the tails and the emitter group leave bridges of 26 um.
        rect m5 {$xc1 + 15.2} -63.6 124.0 -6.0 $s
        rect m5 24.5 -63.6 {$xc1 + 15.6} {$yc1 - 15.2} $s
        rect m6 56.55 -65.3 124.0 -6.0 $s
        rect m6 24.5 -65.3 124.0 -33.45 $s
        rect via5 57.1 -35.0 123.4 -6.5 $s
        rect via5 25.0 -63.0 123.4 -38.5 $s
        foreach x {51.0 79.0 107.0} {
            box values [g [expr {min($s * $x, $s * ($x + 2.0))}]] -38.0 [g [expr {max($s * $x, $s * ($x + 2.0))}]] -35.5
            erase m5
            erase m6
        }
        pin EM$SD m6 124.0 -62.0 $edge -40.0 $s

        # Tail: two devices of half the fingers; drains (EM) up to Metal5, sources (ET) to the ET track
        foreach yt [list $yt1 $yt2] nm {a b} {
            set xh [expr {$nt * 0.44}]
            place $tail MT$sd$nm $xt $yt $s
            mos_bar $xt $yt $nt 0.5 0 [expr {$yt + 0.6}] [expr {$yt + 4.3}] $s
            mos_bar $xt $yt $nt 0.5 1 [expr {$yt - 4.3}] [expr {$yt - 0.6}] $s
            mos_gate $xt $yt $nt 0.5 10 $xg $s
            via 3 5 {$xt - $xh + 0.06} {$yt + 0.7} {$xt + $xh - 0.06} {$yt + 4.2} $s
            rect m3 35.0 {$yt - 4.3} {$xt - $xh} {$yt - 0.6} $s
            # Metal4 doubles the source bar from the ET plate to the device's far end
            rect m4 35.0 {$yt - 4.3} {$xt + $xh} {$yt - 0.6} $s
            rect via3 35.2 {$yt - 4.1} {$xt + $xh - 0.2} {$yt - 0.8} $s
            rect m1 {$xt + $xh + 0.45} {$yt - 1.0} 124.0 {$yt + 1.0} $s
        }
        # tail guard rings down to the VSS rail
        rect m1 123.0 -118.5 124.0 {$yt1 + 1.0} $s
        # VBT: the gate straps joined, Metal4 down to the VBT line
        set xv [expr {$xg - 1.2}]
        rect m2 $xv {$yt2 - 5.365} $xg {$yt1 + 5.365} $s
        via 2 4 {$xv + 0.06} {$yt2 - 5.3} {$xg - 0.06} {$yt2 - 1.0} $s
        rect m4 $xv -139.0 $xg {$yt2 - 1.0} $s
        via 2 4 {$xv + 0.06} -138.94 {$xg - 0.06} -138.06 $s

        # CK's half: bottom plate (VBT) out to the VBT track, top plate (ENABLE) down a Metal4 track
        place $ck CK$sd $xck $yck $s
        rect m5 {$xck + 9.7} {$yck - 1.0} $xg {$yck + 1.0} $s
        rect via4 {$xv + 0.1} {$yck - 0.9} {$xg - 0.1} {$yck + 0.9} $s
        rect m6 {$xck - 2.0} {$yck - 15.0} {$xck + 2.0} {$yck - 8.0} $s
        via 4 6 {$xck - 1.5} {$yck - 14.5} {$xck + 1.5} {$yck - 12.5} $s
        rect m4 {$xck - 0.6} -136.0 {$xck + 0.6} {$yck - 12.5} $s
        via 2 4 {$xck - 0.5} -135.9 {$xck + 0.5} -135.1 $s

        # Enable switch beside the axis: sources (upper half) straight up to the VSS rail,
        # drains (ET) out to the ET track, gate strap down to the ENABLE line
        place $sw MS$sd $xs $ysw $s
        mos_bar $xs $ysw $sw_nf 0.13 1 [expr {$ysw + 0.6}] [expr {$ysw + 4.7}] $s
        mos_bar $xs $ysw $sw_nf 0.13 0 [expr {$ysw - 4.7}] [expr {$ysw - 0.6}] $s
        mos_gate $xs $ysw $sw_nf 0.13 10 [expr {$xs + $hs + 1.7}] $s
        rect m3 {$xs - $hs} {$ysw + 0.6} {$xs + $hs} -118.0 $s
        rect m2 {$xs + $hs + 0.5} -136.0 {$xs + $hs + 1.7} {$ysw - 5.0} $s
        rect m1 {$xs + $hs + 0.35} $ysw {$xs + $hs + 1.05} -118.5 $s
        # ET: the switch's drain bar out to a Metal4 plate under C2, 28 um wide (Slt.c),
        # up to the tails' source bars
        rect m3 {$xs + $hs} {$ysw - 4.7} 63.0 {$ysw - 0.6} $s
        rect m4 35.0 {$ysw - 4.7} 63.0 {$yt1 - 0.6} $s
        # Metal4 over the switch's drain bar (clear of the band code and VREF tracks within
        # 13 um of the axis), and Metal3 under the plate down to the VDD rail, halve the
        # resistance under the tails: each mV there comes off their headroom
        rect m4 13.5 {$ysw - 4.7} 35.0 {$ysw - 0.6} $s
        rect via3 13.7 {$ysw - 4.5} 62.8 {$ysw - 0.8} $s
        rect m3 35.0 -104.3 63.0 {$yt2 - 4.3} $s
        rect via3 35.2 -104.1 62.8 {$yt2 - 4.5} $s

        # C2's bottom plate into the return bar
        rect m5 24.5 -102.5 62.7 -102.0 $s
    }

    # C2's return: Metal5 and TopMetal1 under the bank from one C2 to the other. Metal5 stops
    # 28.9 um below C2's plates, whose 0.6 um edge makes it 29.5 (Slt.c). Below its first
    # 12.8 um TopMetal1 keeps 2 um outside the varactor's feed, to add no tank capacitance.
    rect m5 -62.7 -131.4 62.7 -102.5
    rect m6 -62.7 -117.0 62.7 -104.2
    rect via5 -62.2 -116.5 62.2 -104.7
    foreach s {-1 1} {
        rect m6 16.0 -131.4 62.7 -117.0 $s
        rect via5 16.5 -130.9 62.2 -116.5 $s
    }

    # Collector supplies' crossing: TopMetal1 under the bank's drivers, the only TopMetal1
    # room under CT and the varactor's feed
    rect m6 -23.6 -102.5 23.6 -89.2

    # VDD rail under it, VSS rail below, tapped to the return bar at the axis alone
    pin VDD m3 -$edge -113.0 $edge -105.0
    rect m1 -$edge -121.0 $edge -118.0
    rect m2 -$edge -121.0 $edge -118.0
    via 1 3 {-$edge + 0.06} -120.94 {$edge - 0.06} -118.06
    pin VSS m3 -$edge -121.0 $edge -118.0
    via 3 5 -0.9 -120.5 0.9 -117.6
    rect m5 -1.0 -121.0 1.0 -116.5

    # ENABLE and VBT lines
    rect m2 {-$xck - 0.6} -136.0 $edge -135.0
    pin ENABLE m2 {$edge - 2.0} -136.0 $edge -135.0
    rect m2 -$edge -139.0 $xg -138.0
    via 2 3 {-$edge + 0.06} -138.94 {-$edge + 1.4} -138.06
    pin VBT m3 -$edge -139.0 {-$edge + 1.46} -138.0
}

# cabo_bank: three bits of 1, 2 and 4 units; a unit is CA (side P), the switch across the axis and CB (side N)
proc draw_cabo_bank {} {
    global bank_sw_w
    cellname create cabo_bank
    load cabo_bank
    box values 0 0 0 0

    # Devices
    set wf [expr {$bank_sw_w / 8.0}]
    set cap [device cap_cmim w 10.2 l 10.2]
    # Drain vias on the upper half of each finger and source vias on the lower, so that the
    # drain and source stripes on Metal2 do not run side by side: they would add to the off capacitance
    set sw [device sg13_lv_nmos w $wf l 0.13 nf 8 conn_gates 1 guard 1 viadrn -45 viasrc +45]
    set rh [device rhigh w 0.5 l 30 bar 0 guard 0]
    set pmos [device sg13_lv_pmos w 2 l 0.13 nf 1 guard 1]
    set ninv [device sg13_lv_nmos w 1 l 0.13 nf 1 guard 1]
    set nbias [device sg13_lv_nmos w 0.5 l 1 nf 1 guard 1]

    # Floorplan: VDD rail, drivers and VSS rail at the bottom, then the unit rows (bit 0, bit 1, bit 2 upwards)
    set edge 21.5
    set pitch [expr {max(12.6, $wf + 4.1)}]
    set y0 [expr {13.6 + $pitch / 2.0}]
    set ytop [expr {$y0 + 6 * $pitch + 7.0}]
    set bits {0 1 1 2 2 2 2}
    set first {0 1 3}
    set last {0 2 6}
    set xr {18.6 17.0 20.2}    ;# rhigh columns; bit 1's innermost, so that no NA or NB strap crosses another's
    set h [expr {$wf / 2.0 - 0.135}]
    set yp 5.0
    set yn 9.3
    # Tank strap on TopMetal2, x = 11.2 to 21, 5 um from the varactor's feed (TM2.bR). It
    # steps out to x = 8.2 over the upper four rows alone (49.7 um): a run beside the feed
    # over 50 um would need the 5 um there too.
    set ystep [expr {$y0 + 3 * $pitch - 4.9}]

    # Units
    for {set i 0} {$i < 7} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        set b [lindex $bits $i]
        set xc [expr {3.6 + 3.2 * $b}]
        place $sw MS$i 0 $y
        mos_bar 0 $y 8 0.13 0 [expr {$y + 0.6}] [expr {$y + $h - 0.2}] -1
        mos_bar 0 $y 8 0.13 1 [expr {$y - $h + 0.2}] [expr {$y - 0.6}]
        mos_gate 0 $y 8 0.13 $wf [expr {$xc - 0.055}] 1 0.4
        foreach s {-1 1} {
            set ya [expr {$s < 0 ? $y + 0.6 : $y - $h + 0.2}]
            set yb [expr {$s < 0 ? $y + $h - 0.2 : $y - 0.6}]
            place $cap C[expr {$s < 0 ? "A" : "B"}]$i 10.2 $y $s
            # drain (NA) or source (NB) bar to the bottom plate
            rect m3 2.0 $ya 4.4 $yb $s
            via 3 5 3.66 {$ya + 0.2} 4.34 {$yb - 0.2} $s
            rect m5 3.55 $ya 4.6 $yb $s
            # top plate up to the strap: TopVia2 over all of the plate under it, the area drawn
            # as the plate itself, since the kit's cuts keep 0.5 um inside it (TV2.c, TV2.d)
            rect via6 {$y > $ystep ? 8.2 : 11.2} {$y - 4.9} 15.1 {$y + 4.9} $s
            if {$i < 6 && [lindex $bits [expr {$i + 1}]] == $b} {
                rect m5 4.5 {$y + 5.6} 15.9 {$y + $pitch - 5.6} $s
            }
            if {$i == [lindex $first $b]} {
                # the bit's rhigh, from the lower (BIAS) end up to its NA or NB strap
                set x [lindex $xr $b]
                set yt [expr {3.4 + 0.9 * $b + 30.48}]
                set ym [expr {$s < 0 ? $y + 1.1 : $y - 1.1}]
                rect m3 2.0 {$ym - 0.5} {$x + 0.3} {$ym + 0.5} $s
                rect m3 {$x - 0.3} {min($yt, $ym) - 0.3} {$x + 0.3} {max($yt, $ym) + 0.3} $s
                via 2 3 {$x - 0.15} {$yt - 0.15} {$x + 0.15} {$yt + 0.15} $s
            }
        }
    }
    # Switch guard rings: VSS spine on their side P
    rect m1 -3.3 13.0 -2.5 {$y0 + 6 * $pitch + $wf / 2.0 + 0.75}
    foreach s {-1 1} {
        rect m7 11.2 {$y0 - 4.9} 21.0 $ytop $s
        rect m7 8.2 $ystep 11.2 $ytop $s
        pin T[expr {$s < 0 ? "P" : "N"}] m7 8.2 {$ytop - 2.0} 21.0 $ytop $s
    }

    # Drivers: inverter B to NG on side N, off-node bias pair NG to BIAS (VREF) mirrored on side P
    foreach b {0 1 2} {
        set xc [expr {3.6 + 3.2 * $b}]
        set tb [expr {3.4 + 0.9 * $b}]
        set tg [expr {6.4 + 0.8 * $b}]
        set x [lindex $xr $b]
        place $pmos MP[expr {2 * $b}] $xc $yp
        place $ninv MN[expr {2 * $b}] $xc $yn
        place $pmos MP[expr {2 * $b + 1}] $xc $yp -1
        place $nbias MN[expr {2 * $b + 1}] $xc $yn -1
        foreach s {-1 1} {
            # pmos: source to its well ring, ring to VDD (N) or VREF (P), gate line to the nmos
            rect m1 {$xc + 0.3} {$yp - 0.15} {$xc + 0.75} {$yp + 0.15} $s
            rect m1 {$xc + 0.7} {$s < 0 ? 1.9 : 1.5} {$xc + 1.1} $yp $s
            rect m2 {$xc - 0.1} {$yp + 1.075} {$xc + 0.1} {$yn - 0.6} $s
            rect m2 {$xc - 0.1} {$yp - 1.9} {$xc + 0.1} {$yp - 1.075} $s
            place $rh R[expr {$s < 0 ? "A" : "B"}]$b $x [expr {$tb + 15.24}] $s
            via 2 4 {$x - 0.15} {$tb - 0.15} {$x + 0.15} {$tb + 0.15} $s
        }
        # inverter nmos: source and ring to VSS, idle gate pad to the minimum area
        rect m1 {$xc + 0.3} {$yn - 0.15} {$xc + 0.75} {$yn + 0.15}
        rect m1 {$xc + 0.7} $yn {$xc + 1.1} 11.6
        rect m2 {$xc - 0.1} {$yn + 0.575} {$xc + 0.5} {$yn + 0.865}
        # B in on Metal3 from the bottom edge
        rect m2 {$xc + 0.1} 7.05 {$xc + 1.36} 7.35
        via 2 3 {$xc + 1.0} 7.05 {$xc + 1.3} 7.35
        rect m3 {$xc + 0.85} 1.6 {$xc + 1.45} 7.41
        pin B$b m3 {$xc + 0.85} 0 {$xc + 1.45} 1.6
        # NG: drains on Metal3, the switches' gate lane down onto it, a Metal4 track to the bias pair
        rect m3 {$xc - 0.405} {$yp - 0.7} {$xc - 0.105} {$yn + 1.55}
        rect via2 {$xc - 0.355} {$yp - 0.6} {$xc - 0.155} {$yp + 0.6}
        rect via2 {$xc - 0.355} {$yn - 0.2} {$xc - 0.155} {$yn + 0.2}
        set ylane [expr {$y0 + [lindex $last $b] * $pitch + $wf / 2.0 + 0.365}]
        rect m2 {$xc - 0.455} 10.45 {$xc - 0.055} $ylane
        rect via2 {$xc - 0.355} 10.5 {$xc - 0.155} 10.8
        rect via3 {$xc - 0.355} {$tg - 0.1} {$xc - 0.155} {$tg + 0.1}
        rect m4 {-$xc - 1.66} {$tg - 0.2} {$xc - 0.1} {$tg + 0.2}
        # bias nmos: source and ring to VSS, drain and source pads to the minimum area
        rect m1 {$xc + 0.8} {$yn - 0.15} {$xc + 1.18} {$yn + 0.15} -1
        rect m1 {$xc + 1.15} $yn {$xc + 1.55} 11.6 -1
        rect m2 {$xc + 0.59} {$yn - 0.22} {$xc + 1.09} {$yn + 0.22} -1
        rect m2 {$xc - 1.09} {$yn - 0.22} {$xc - 0.59} {$yn + 0.22} -1
        # NG in to the bias pair's gates
        rect m2 {$xc + 0.1} {$tg - 0.15} {$xc + 1.6} {$tg + 0.15} -1
        via 2 4 {$xc + 1.3} {$tg - 0.15} {$xc + 1.6} {$tg + 0.15} -1
        # BIAS: drains on Metal3, a Metal4 track to both rhigh
        rect m3 {$xc - 0.84} {$tb - 0.25} {$xc - 0.105} {$yn + 0.3} -1
        rect via2 {$xc - 0.355} {$yp - 0.6} {$xc - 0.155} {$yp + 0.6} -1
        rect via2 {$xc - 0.79} {$yn - 0.1} {$xc - 0.59} {$yn + 0.1} -1
        rect via3 {$xc - 0.355} {$tb - 0.1} {$xc - 0.155} {$tb + 0.1} -1
        rect m4 {-$x - 0.21} {$tb - 0.2} {$x + 0.21} {$tb + 0.2}
    }
    # Wells of the two pmos groups (VDD on side N, VREF on side P)
    foreach s {-1 1} { rect nwell 2.375 [expr {$yp - 2.05}] 11.225 [expr {$yp + 2.05}] $s }

    # Rails and VREF
    rect m1 -$edge 0 $edge 1.6
    via 1 2 {-$edge + 0.06} 0.06 {$edge - 0.06} 1.54
    pin VDD m2 -$edge 0 $edge 1.6
    pin VSS m1 -$edge 11.5 $edge 13.0
    rect m1 -12.6 1.9 -3.5 2.5
    via 1 3 -12.5 1.96 -12.1 2.44
    pin VREF m3 -12.56 0 -12.04 1.6
    rect m3 -12.56 1.6 -12.04 2.5
}

# cabo_tap: devices in a column left of the channel, filters right of it; VDD
# rail on top, VSS rail below, ITAP at the bottom, CT at the top.
proc draw_cabo_tap {} {
    global rref_l rref_n
    cellname create cabo_tap
    load cabo_tap
    units microns
    spines {VSS VDD ITAP VR N1 PB TL CTR E NA NB PD X G CT}
    set xe -2.5
    # MOS column
    set y [mos_rows {
        {MPP sg13_lv_pmos 240 0.6 16 CTR G VDD VDD}
        {MPD sg13_lv_pmos 1 20 1 PD PD VDD VDD}
        {MPE sg13_lv_pmos 1 20 1 X PD VDD VDD}
        {MP0 sg13_lv_pmos 2 2 1 PB PB VDD VDD}
        {MPT sg13_lv_pmos 16 2 4 TL PB VDD VDD}
        {MPA sg13_lv_pmos 40 1 8 NA VR TL VDD}
        {MPB sg13_lv_pmos 40 1 8 NB E TL VDD}
        {MNA sg13_lv_nmos 32 2 4 NA NA VSS VSS}
        {MNB sg13_lv_nmos 32 2 4 NB NB VSS VSS}
        {MNC sg13_lv_nmos 1 2 1 PD NA VSS VSS}
        {MNF sg13_lv_nmos 1 2 1 X NB VSS VSS}
        {M0 sg13_lv_nmos 20 2 4 ITAP ITAP VR VSS}
        {M1 sg13_lv_nmos 2 2 1 PB ITAP N1 VSS}
    } $xe 0.0 sx]
    # five RE units with their tops strapped above them, RREF left of
    # them, rising beside the MOS column; both bottoms on the VSS rail
    set ybot [expr {$y - 3.5 - 10.4 - 0.28}]
    set tops {}
    for {set k 0} {$k < 5} {incr k} {
        lassign [res RE$k rppd 1 10.4 [expr {$xe - 11.0 + $k * 2.0}] [expr {$ybot + 5.48}]] t bt
        lappend tops $t
        vias {*}$bt 2 3
    }
    set yre [expr {[lindex $tops 0 1] + 1.0}]
    foreach t $tops {
        vwire metal2 [lindex $t 0] [lindex $t 1] $yre 0.3
        vias [lindex $t 0] $yre 2 3
    }
    rail [lindex $tops 0 0] [lindex $tops 4 0] $yre $sx(E)
    # RREF's ends both lie at its bottom: the VR end drops 1.5 um on
    # Metal2 so that its rail passes under the VSS end
    lassign [bent RREF rsil 0.5 $rref_l [expr {$rref_n - 1}] [expr {$xe - 32.5}] [expr {$ybot + 0.2}]] a bt
    vias {*}$bt 1 3
    rail [expr {[lindex $bt 0] - 0.2}] [expr {$xe - 0.8}] $ybot $sx(VSS)
    vias {*}$a 1 2
    vwire metal2 [lindex $a 0] $ybot [expr {$ybot - 1.5}] 0.4
    tie [list [lindex $a 0] [expr {$ybot - 1.5}]] 2 $sx(VR)
    # R1, bent
    set y [expr {$ybot - 25.0}]
    lassign [bent R1 rppd 1 104 4 [expr {$xe - 8.0}] $y] a bt
    tie $a 1 $sx(N1)
    tie $bt 1 $sx(VSS)
    # RS and RCM
    set y [expr {$y - 5.5}]
    lassign [res RS rppd 10 1 [expr {$xe - 6.0}] $y] t bt
    tie $t 2 $sx(X)
    tie $bt 2 $sx(G)
    set y [expr {$y - 5.5}]
    lassign [res RCM rppd 10 0.7 [expr {$xe - 6.0}] $y] t bt
    tie $t 2 $sx(CTR)
    tie $bt 2 $sx(CT)
    # replica, unrotated like the pair's transistors
    set y [expr {$y - 10.0}]
    lassign [npn1 QR [expr {$xe - 5.0}] $y] c b e
    tie $c 3 $sx(CTR)
    tie $b 3 $sx(CTR)
    tie $e 3 $sx(E)
    # filters, top down: CX, CM (8 units) and CD (4) in two columns
    set xc [expr {$sx(CT) + 44.5}]
    set yc -6.0
    foreach {nm w nx ny top bot} {CX 40 1 1 X VDD CM 41 2 4 X CTR CD 41 2 2 CTR VSS} {
        set h [expr {(($ny - 1) * ($w + 2.0) + $w) / 2.0}]
        lassign [mim $nm $w $xc [expr {$yc - $h}] -10.0 10.0 $nx $ny] t bt
        vias {*}$t 5 6
        tie5 $t $sx($top)
        tie5 $bt $sx($bot)
        set yc [expr {$yc - 2.0 * $h - 8.0}]
    }
    # spines, rails and pins
    set ymin [expr {min($y - 7.0, $yc - 15.0)}]
    leaf_rails -45.0 [expr {$xc + 43.0}] $ymin ITAP CT
}

# cabo_varactor: five segments top down, each a row whose halves mirror about the axis:
# cap under the tank bus, MOS, channel resistor, with VG on the axis
# and the bias levels on spine pairs beside it. Below them the divider
# in two columns beside the spines, the tap filters' caps in two columns
# outside it and their resistors in a row under the caps; VTUNE and VREF
# at the top, the gates' damper right of the segments, VSS rail at the
# bottom.
proc draw_cabo_varactor {} {
    global var_rch_kind var_rch_w var_rch_l
    cellname create cabo_varactor
    load cabo_varactor
    units microns
    set lv {VSS VB1 VB2 VB3 VB4 VD1 VD2 VD3}
    array set sx {VSS 1.0 VB1 2.0 VB2 3.0 VB3 4.0 VREF 5.0 VB4 6.0 VD1 7.0 VD2 8.0 VD3 9.0}
    set xt 21.7
    set y1 -16.0
    set y5 [expr {$y1 - 72.0}]
    # segments
    for {set k 1} {$k <= 5} {incr k} {
        set y [expr {$y1 - ($k - 1) * 18.0}]
        set lvl $sx([lindex $lv [expr {$k - 1}]])
        foreach sg {-1 1} o {0 h} nm [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
            set xo [expr {$sg * 15.0}]
            mos M$nm sg13_lv_nmos 12 0.7 3 [expr {$sg * 11.5}] $y $o $xo 0 $xo [expr {$sg * $sx(VSS)}]
            # channel resistor: foot fixed below the MOS, head riser on
            # Metal2 to clear the gate rail whatever its length
            set yr [expr {$y - 3.8 + $var_rch_l / 2.0}]
            lassign [res R$nm $var_rch_kind $var_rch_w $var_rch_l [expr {$sg * 7.5}] $yr] t b
            set yl [expr {max([lindex $t 1], $y + 3.0)}]
            vwire metal2 [lindex $t 0] [lindex $t 1] $yl 0.3
            tie [list [lindex $t 0] $yl] 2 [expr {$sg * $lvl}]
            set yhi([lindex $lv [expr {$k - 1}]]) [expr {$yl + 0.5}]
            tie $b 2 $xo
            lassign [mim C$nm 10.2 [expr {$sg * $xt}] $y 0 0] t b
            vias {*}$t 6 7
            rect metal5 {$sg * 16.2} {$y - 0.5} $xo {$y + 0.5}
            vias $xo $y 4 5
            vwire metal4 $xo [expr {$y - 4.4}] [expr {$y + 1.4}]
        }
    }
    # tank buses on TopMetal2
    foreach sg {-1 1} tank {TP TN} {
        vwire metal7 [expr {$sg * $xt}] [expr {$y5 + 5.1}] -3.0 3.0
        pin $tank metal7 {$sg * $xt - 1.5} -3.0 {$sg * $xt + 1.5} 0.0
    }
    # tune input
    lassign [res R15 rppd 4 0.5 0 -4.0] t b
    vias {*}$t 2 4
    vwire metal4 0 [lindex $t 1] 0.0
    pin VTUNE metal4 -0.2 -0.4 0.2 0.0
    vias {*}$b 2 4
    vwire metal4 0 [lindex $b 1] [expr {$y5 + 1.9}]
    # gate damper right of the segments: R20 from VG on a Metal3 rail
    # above segment 1, C15's bottom plate on Metal5 down to C11's
    lassign [res R20 rppd 1 3 38.0 -7.42] t b
    tie $t 2 0
    vias {*}$b 2 6
    lassign [mim C15 24 48.0 -24.0 -10.0 0] t b
    set yc15 [lindex $b 1]
    # spine pairs joined below the segments
    set yj [expr {$y5 - 8.0}]
    foreach n $lv {
        hwire metal3 [expr {-$sx($n) - 0.15}] [expr {$sx($n) + 0.15}] $yj
        foreach sg {-1 1} {
            rect via3 {$sg * $sx($n) - 0.1} {$yj - 0.1} {$sg * $sx($n) + 0.1} {$yj + 0.1}
        }
        set ylo($n) $yj
        if {![info exists yhi($n)]} { set yhi($n) [expr {$yj + 0.5}] }
        set yj [expr {$yj - 1.0}]
    }
    # divider, bent, in a column each side of the spines
    set yd [expr {$y5 - 44.0}]
    set ylo(VREF) 0.0
    foreach nm {R11 R12 R13 R14} x0 {-17.2 -17.2 8.5 8.5} dy {0 -28.0 0 -28.0} \
        nets {{VREF VD3} {VD3 VD2} {VD2 VD1} {VD1 VSS}} sg {-1 -1 1 1} {
        foreach t [bent $nm rhigh 0.5 309 12 $x0 [expr {$yd + $dy}]] n $nets {
            tie $t 1 [expr {$sg * $sx($n)}]
            set ylo($n) [expr {min($ylo($n), [lindex $t 1])}]
        }
    }
    # tap filter caps, 15 pF as 2 x 3 units of 41 um (MIM.g), two rows
    # a side; the upper row's bottom plates go to VSS on Metal5 above
    # the lower row's top plate ties
    set yc [expr {$y5 - 16.3 - 63.5}]
    foreach nm {C14 C11 C13 C12} n {VB4 VB1 VB3 VB2} sg {-1 1 -1 1} dy {0 0 -135.0 -135.0} \
        dt {30.0 30.0 20.0 20.0} db {30.0 30.0 0 0} {
        set x [expr {$sg * 72.5}]
        lassign [mim $nm 41 $x [expr {$yc + $dy}] [expr {-$sg * $dt}] [expr {-$sg * $db}] 2 3] t b
        vias {*}$t 5 6
        tie5 $t [expr {$sg * $sx($n)}]
        set ylo($n) [expr {min($ylo($n), [lindex $t 1])}]
        tie5 $b [expr {$sg * $sx(VSS)}]
        set yr [lindex $b 1]
    }
    set yc11 [expr {$yc + 63.5}]
    # tap filters' resistors in a row under the caps, 73 legs of 54 um;
    # the inner two sit 1.5 um lower so that no two rails share a height
    set yf [expr {$yr - 3.0 - 55.8}]
    foreach nm {R16 R19 R17 R18} x0 {-114.0 -62.0 11.0 63.0} dy {0 -1.5 -1.5 0} \
        nets {{VREF VB4} {VD3 VB3} {VD1 VB1} {VD2 VB2}} sg {-1 -1 1 1} {
        foreach t [bent $nm rhigh 0.5 4017 72 $x0 [expr {$yf + $dy}]] n $nets {
            tie $t 1 [expr {$sg * $sx($n)}]
            set ylo($n) [expr {min($ylo($n), [lindex $t 1])}]
        }
    }
    set ybot [expr {$yf - 5.0}]
    # C15's VSS plate onto C11's
    rect metal5 47.5 $yc11 48.5 $yc15
    # spines, rail and pins
    set ymin [expr {$ybot - 1.5}]
    set ylo(VSS) [expr {$ymin + 0.5}]
    foreach n $lv {
        foreach sg {-1 1} { vwire metal4 [expr {$sg * $sx($n)}] [expr {$ylo($n) - 0.5}] $yhi($n) }
    }
    vwire metal4 -$sx(VREF) [expr {$ylo(VREF) - 0.5}] 0.0
    pin VREF metal4 {-$sx(VREF) - 0.2} -0.4 {-$sx(VREF) + 0.2} 0.0
    pin VSS metal3 -115.0 $ymin 115.0 {$ybot + 1.5}
    foreach sg {-1 1} { vias [expr {$sg * $sx(VSS)}] $ybot 3 4 }
}

# cabo_bias: devices in a column left of the channel; CV1 and CV2 left of them, CT
# and CBB right of the channel. VDD rail on top, VSS rail and the bias
# pins at the bottom.
proc draw_cabo_bias {} {
    cellname create cabo_bias
    load cabo_bias
    units microns
    spines {VSS VDD IREF VBT VREF VBB ITAP GB D0 PC D1 X0 XT XV PG}
    set xe -2.5
    # MOS column
    set y [mos_rows {
        {MPB sg13_lv_pmos 240 2 48 VBB PG VDD VDD}
        {MP0 sg13_lv_pmos 160 2 32 X0 PG VDD VDD}
        {MPT sg13_lv_pmos 160 2 32 XT PG VDD VDD}
        {MPV sg13_lv_pmos 80 2 16 XV PG VDD VDD}
        {MP0C sg13_lv_pmos 160 0.5 32 PG PC X0 VDD}
        {MPTC sg13_lv_pmos 160 0.5 32 ITAP PC XT VDD}
        {MPVC sg13_lv_pmos 80 0.5 16 VREF PC XV VDD}
        {M0C sg13_lv_nmos 20 0.5 2 GB IREF D0 VSS}
        {M0 sg13_lv_nmos 9 0.5 1 D0 GB VSS VSS}
        {M1C sg13_lv_nmos 64 2 8 PC IREF D1 VSS}
        {M1 sg13_lv_nmos 9 0.5 1 D1 GB VSS VSS}
        {MBR sg13_lv_nmos 10 0.5 1 VBB VBB VSS VSS}
    } $xe 0.0 sx]
    # short resistors side by side, ends at distinct heights
    set y [expr {$y - 6.0}]
    foreach {nm w l x a b} {RC 1 5.5 -12.0 IREF GB RPC 0.5 7.5 -8.0 PG PC} {
        lassign [res $nm rppd [um $w] $l $x $y] t bt
        tie $t 2 $sx($a)
        tie $bt 2 $sx($b)
    }
    set y [expr {$y - 8.0}]
    # long resistors, bent
    foreach {nm kind w l b h x a c} {RV rppd 1 80 4 17.0 -10.0 VREF VSS RFT rhigh 0.5 618 24 26.0 -12.0 GB VBT} {
        set y [expr {$y - $h}]
        lassign [bent $nm $kind $w $l $b $x $y] t bt
        tie $t 1 $sx($a)
        tie $bt 1 $sx($c)
        set y [expr {$y - 3.0}]
    }
    # filters: 190 um squares as 3 x 3 units of 63.33 um (CT 3 x 2), 81 um as 2 x 2
    # of 40.5 um; the right-hand ones sit 4 um lower so that no two cap
    # ties share a height
    foreach {nm w n m x yc net} {CV1 63.33 3 3 -230.0 -100.0 VREF CV2 63.33 3 3 -230.0 -300.0 VREF
                                  CT 63.33 3 2 118.0 -104.0 VBT CBB 40.5 2 2 63.5 -254.0 VBB} {
        set dx [expr {$x < 0 ? 80.0 : 5.0 - $n * ($w + 2.0) / 2.0}]
        lassign [mim $nm $w $x $yc $dx $dx $n $m] t bt
        vias {*}$t 5 6
        tie5 $t $sx($net)
        tie5 $bt $sx(VSS)
    }
    # spines, rails and pins
    leaf_rails -330.0 217.0 -400.0 {IREF VBT VREF VBB ITAP} {}
}

# Top cell

# Spaces between the cells
set gB 14.0     ;# channel B: VREF, VTUNE, B0 to B2, and the varactor's feed
set gC 6.0      ;# channel C: CT
set gD 10.0     ;# channel D: bias pins
set xvss -140.0 ;# VSS spine centre
set xvdd 222.0  ;# VDD spine centre
set xl -146.0   ;# left port ends
set xr 228.0    ;# right port ends
set ytop 0.0    ;# top edge

# Metal3 track at y from x1 to x2, and Metal4 track at x from y1 to y2, 0.6 um wide
proc h3 {x1 x2 y} { rect m3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
proc v4 {x y1 y2 {w 0.6}} { rect m4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc jog {x y} { via 3 4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }

# Instances: cell, x and y offsets, flipped upside down or not
proc inst {name cell dx dy {flip 0}} {
    global xf
    set xf($name) [list $cell $dx $dy $flip]
    load cabo_core
    box values 0 0 0 0
    getcell $cell [expr {$flip ? "v" : "0"}] child 0 0 parent [g $dx] [g $dy]
    identify $name
}

# Outline of a cell, and a port's box in the top cell's coordinates
proc outline {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    set b [box values]
    select clear
    return $b
}

proc at {name port} {
    global xf
    lassign $xf($name) cell dx dy flip
    load $cell
    box values 0 0 0 0
    findlabel $port
    lassign [box values] x1 y1 x2 y2
    # findlabel leaves the box where it was when the label is missing
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} { error "no port $port in $cell" }
    load cabo_core
    if {$flip} { return [list [expr {$x1 + $dx}] [expr {$dy - $y2}] [expr {$x2 + $dx}] [expr {$dy - $y1}]] }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc cx {b} { return [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] }
proc cy {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}] }

# A bias pin up to its track in channel D, left along it to column x, up that column to y
proc bias_up {port yd x y} {
    set b [at XI $port]
    rise $b $yd
    h3 [expr {$x - 0.3}] [expr {[cx $b] + 0.2}] $yd
    jog $x $yd
    v4 $x [expr {$yd - 0.3}] [expr {$y + 0.3}]
    jog $x $y
}

# A port's Metal4 riser from its lower edge up to the Metal3 track at y, or down from its
# upper edge (fall), with the cut onto the track
proc rise {b y} {
    v4 [cx $b] [lindex $b 1] [expr {$y + 0.3}] 0.4
    jog [cx $b] $y
}
proc fall {b y} {
    jog [cx $b] $y
    v4 [cx $b] [expr {$y - 0.3}] [lindex $b 3] 0.4
}

# A bank pin's Metal3 foot down on Metal4 to the track at y
proc drop {b y} {
    via 3 4 {[cx $b] - 0.2} {[lindex $b 1] + 0.3} {[cx $b] + 0.2} {[lindex $b 1] + 1.3}
    v4 [cx $b] [expr {$y - 0.3}] [expr {[lindex $b 1] + 1.3}] 0.52
    jog [cx $b] $y
}

# The Metal3 track at y from a port out to the edge at xe, labelled there
proc edge_pin {name b xe y} {
    if {$xe < [cx $b]} {
        h3 $xe [expr {[cx $b] + 0.2}] $y
        pin $name m3 $xe {$y - 0.3} {$xe + 2.0} {$y + 0.3}
    } else {
        h3 [cx $b] $xe $y
        pin $name m3 {$xe - 2.0} {$y - 0.3} $xe {$y + 0.3}
    }
}

# Rail of a cell (a port's box) carried on its metal out to a spine at xs, with a pad 3 um
# tall there and a stack onto TopMetal1. A thinner stack leaves TopVia1 with no cut.
proc to_spine {b xs {lo 3}} {
    lassign $b x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set h [expr {min(1.5, ($y2 - $y1) / 2.0)}]
    if {$xs < $x1} { rect m$lo $xs [expr {$y - $h}] $x2 [expr {$y + $h}] } else { rect m$lo $x1 [expr {$y - $h}] $xs [expr {$y + $h}] }
    rect m$lo {$xs - 3.0} {$y - 1.5} {$xs + 3.0} {$y + 1.5}
    via $lo 6 {$xs - 2.4} {$y - 1.0} {$xs + 2.4} {$y + 1.0}
}

# Magic leaves EXTBlock (111/0) off rppd and rhigh and nSD (7/0) off rhigh: add them to the
# GDS, 0.18 um around the body as in the kit's PCells, with gaps under 0.31 um closed (EXTB.b)
# between the pair's parallel resistor stripes.
proc write_core_gds {} {
    file mkdir build/layout
    load cabo_core
    gds write build/layout/cabo_core.gds
    exec $::env(PYTHON_EXE) -c {
import sys, klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
for c in ly.each_cell():
    kind = c.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = db.Region(c.shapes(ly.layer(5, 0))) + db.Region(c.shapes(ly.layer(128, 0)))
    block = body.merged().sized(180).sized(155).sized(-155)
    c.shapes(ly.layer(111, 0)).insert(block)
    if kind == "rhigh":
        c.shapes(ly.layer(7, 0)).insert(block)
ly.write(sys.argv[1])
} build/layout/cabo_core.gds
}

draw_cabo_pair
draw_cabo_bank
draw_cabo_tap
draw_cabo_varactor
draw_cabo_bias

# Placement: the pair's cell holds the top edge at y = 0 with the bank between its halves
cellname create cabo_core
lassign [outline cabo_pair] px1 py1 px2 py2
lassign [outline cabo_varactor] vx1 vy1 vx2 vy2
lassign [outline cabo_bank] bx1 by1 bx2 by2
lassign [outline cabo_tap] tx1 ty1 tx2 ty2
lassign [outline cabo_bias] ix1 iy1 ix2 iy2
set yb [expr {$ytop - $by2}]
set yv [expr {$py1 - $gB - $vy2}]
set yt [expr {$yv + $vy1 - $gC - $ty2}]
set ybt [expr {$yt + $ty1 - $gD}]
set yo [expr {$ybt + $iy1}]
inst XP cabo_pair 0 0
inst XB cabo_bank 0 $yb
inst XV cabo_varactor 0 $yv
inst XT cabo_tap 0 $yt
inst XI cabo_bias 0 $yo 1
load cabo_core

# Tank: TopMetal2 bars along the top edge from the bank's straps to C1's plates
foreach side {P N} {
    set bs [list [at XB T$side] [at XP T$side]]
    set x1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 2}]]
    rect m7 $x1 {$ytop - 12.0} $x2 $ytop
    pin T$side m7 $x1 {$ytop - 2.0} $x2 $ytop
}

# Varactor feed: TopMetal2 between CT and the bank's straps from the top edge down to
# channel B, then out to the varactor's tank buses. Below the straps (they end 15 um above
# the bank's bottom) it widens to 8 um, 5 um from CT, the kit's space beside wide TopMetal2 (TM2.bR).
set yc [expr {$yv + $vy2}]
set xv [lindex [at XV TN] 2]
foreach side {P N} s {-1 1} {
    rect m7 3.0 {$yb + 10.0} 6.2 $ytop $s
    rect m7 6.0 {$yc - 1.0} 14.0 {$yb + 13.0} $s
    rect m7 3.0 {$yc - 1.0} $xv {$yc + 8.0} $s
    pin TV$side m7 3.0 {$ytop - 2.0} 6.2 $ytop $s
}

# Channel C height, above the tap
set y_ct [expr {$yt + $ty2 + 2.0}]

# Channel D heights, from the bias up
set yd_iref [expr {$ybt + 1.5}]
set yd_vbt [expr {$ybt + 3.0}]
set yd_vref [expr {$ybt + 4.5}]
set yd_vbb [expr {$ybt + 6.0}]
set yd_itap [expr {$ybt + 7.5}]

# Channel B heights, from the varactor up
set yb_vref [expr {$yc + 4.0}]
set yb_vt [expr {$yc + 6.0}]
set yb_b {}
foreach k {0 1 2} { lappend yb_b [expr {$yc + 8.0 + 2.0 * $k}] }

# CT: tap pin up to channel C, over to the axis, TopMetal2 up the axis to the top edge
set b [at XT CT]
rise $b $y_ct
h3 -1.0 [cx $b] $y_ct
via 3 7 -0.95 {$y_ct - 0.95} 0.95 {$y_ct + 0.95}
rect m7 -1.0 {$y_ct - 1.0} 1.0 $ytop
pin CT m7 -1.0 {$ytop - 2.0} 1.0 $ytop

# VBT: bias pin, channel D, up the left side to the pair's line under the bank
set b [at XP VBT]
set x [expr {$xvss + 9.0}]
bias_up VBT $yd_vbt $x [cy $b]
h3 [lindex $b 0] [expr {$x + 0.3}] [cy $b]

# ENABLE: the pair's line out to the right edge
set b [at XP ENABLE]
rect m2 [lindex $b 0] [lindex $b 1] $xr [lindex $b 3]
pin ENABLE m2 {$xr - 2.0} [lindex $b 1] $xr [lindex $b 3]

# VREF: bias pin, channel D, up the left side to channel B, to the varactor and the bank
set xs [expr {$xvss + 6.0}]
bias_up VREF $yd_vref $xs $yb_vref
set bv [at XV VREF]
h3 [expr {$xs - 0.3}] [expr {[cx $bv] + 0.2}] $yb_vref
rise $bv $yb_vref
drop [at XB VREF] $yb_vref

# VTUNE: the varactor's pin up into channel B, out to the left edge
set b [at XV VTUNE]
rise $b $yb_vt
edge_pin VTUNE $b $xl $yb_vt

# B0 to B2: the bank's pins down past the pair into channel B, out to the right edge
foreach k {0 1 2} {
    set b [at XB B$k]
    drop $b [lindex $yb_b $k]
    edge_pin B$k $b $xr [lindex $yb_b $k]
}

# IREF and VBB: bias pins out to the left edge; ITAP up into the tap
foreach {n y} [list IREF $yd_iref VBB $yd_vbb] {
    set b [at XI $n]
    rise $b $y
    edge_pin $n $b $xl $y
}
set b [at XI ITAP]
set bt [at XT ITAP]
rise $b $yd_itap
h3 [cx $bt] [cx $b] $yd_itap
fall $bt $yd_itap

# Spines, from the bias's rails to the top edge
set ylo [expr {$yo - $iy2}]
rect m6 {$xvss - 3.0} [lindex [at XI VSS] 1] {$xvss + 3.0} $ytop
rect m6 {$xvdd - 3.0} $ylo {$xvdd + 3.0} $ytop
foreach n {XI XT XV XP} { to_spine [at $n VSS] $xvss }
foreach n {XI XT XP} { to_spine [at $n VDD] $xvdd }
pin VSS m6 {$xvss - 3.0} {$ytop - 6.0} {$xvss + 3.0} $ytop
pin VDD m6 {$xvdd - 3.0} {$ytop - 6.0} {$xvdd + 3.0} $ytop

# Left VDD spine, down to the pair's VDD rail. It feeds side P as the right one feeds side N;
# the level above must join both VDD pins, since side P reaches the right spine only through
# the crossing, about 0.4 ohm more.
rect m6 {-$xvdd - 3.0} [expr {[lindex [at XP VDD] 1] - 1.0}] {-$xvdd + 3.0} $ytop
to_spine [at XP VDD] -$xvdd
pin VDD m6 {-$xvdd - 3.0} {$ytop - 6.0} {-$xvdd + 3.0} $ytop
# Arms from the spines to the pair's risers (outer edge x = 157)
foreach s {-1 1} {
    rect m7 157.0 {$ytop - 29.0} {$xvdd + 3.0} $ytop $s
    rect m6 146.0 {$ytop - 29.0} {$xvdd + 3.0} $ytop $s
    rect via6 146.0 {$ytop - 29.0} {$xvdd + 3.0} $ytop $s
}

# The bank's rails into the pair's: VSS (Metal1, inside the bank) out at its sides and down,
# VDD (Metal2, along its bottom) down on Metal3. The VSS strap keeps 0.3 um from the bank's
# VDD rail: it is over 0.3 um wide and runs 1.6 um beside the rail, so M1.e asks 0.22 um.
set b [at XB VSS]
set bd [at XB VDD]
foreach s {-1 1} {
    rect m1 21.0 [lindex $b 1] 23.5 [lindex $b 3] $s
    rect m1 21.8 -118.5 23.5 [lindex $b 3] $s
    via 2 3 15.1 [expr {[lindex $bd 1] + 0.1}] 19.9 [expr {[lindex $bd 3] - 0.1}] $s
    rect m3 15.0 -106.0 20.0 [expr {[lindex $bd 3] - 0.04}] $s
}

# Pair ports that leave the core for the buffer and the level above
foreach n {EMP EMN} { pin $n m6 {*}[at XP $n] }
foreach n {BP BN} { pin $n m2 {*}[at XP $n] }

write_core_gds
quit -noprompt
