# CABO core: pair, varactor, bank, bias and tap placed and wired into cabo_core.
# Run from the project's root (make gds does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cabo_core.tcl
# Writes build/layout/cabo_core.gds. Units are um; the differential axis is x = 0.
#
# Floorplan, top down: bank, channel B, varactor, pair, channel C, tap, channel D, bias
# (flipped, so that its pins face the tap). The tank runs on TopMetal2 from the top edge
# down to the pair, the centre tap on TopMetal2 up the axis between the tank straps.
# VSS and VDD spines on TopMetal1 run down the left and right sides.
#
# In the varactor, tap and bias each net has one vertical Metal4 spine in a channel. Device
# terminals reach it on horizontal Metal3 (caps on Metal5), each at a height of its own, so
# wires of different nets never share a layer where they cross.

# Sizes
set pair_nq 3        ;# npn13G2 Nx=10 a side in the pair
set re_w 400         ;# emitter degeneration rppd width (um): 0.4 ohm with its end resistance
set re_l 0.5         ;# emitter rppd length (um); the kit's minimum is 0.5 (Rppd.a, Rppd.e)
set re_seg 16        ;# emitter rppd drawn as this many equal stripes in parallel (25 um each)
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

# Paint one rectangle; s = -1 mirrors it to side P
proc rect {layer x1 y1 x2 y2 {s 1}} {
    if {$s < 0} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# Via stack from metal lo up to metal hi over a rectangle (metal 6 and 7 are TopMetal1 and 2).
# Each metal overhangs its cuts by the kit's end-cap, and TopMetal1 by 0.42 around TopVia1.
proc via {lo hi x1 y1 x2 y2 {s 1}} {
    for {set k $lo} {$k < $hi} {incr k} {
        set c [expr {$k == 5 ? 0.45 : $k == 6 ? 0.05 : 0.06}]
        rect m$k [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}] $s
        rect m[expr {$k + 1}] [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}] $s
        rect via$k $x1 $y1 $x2 $y2 $s
    }
}

# Labelled port on metal
proc pin {name layer x1 y1 x2 y2 {s 1}} {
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
    rect m3 [expr {$x - $nf / 2.0 * $p - 0.1}] $y1 [expr {$x + $nf / 2.0 * $p + 0.1}] $y2 $s
    for {set k $kind} {$k <= $nf} {incr k 2} {
        set xs [expr {$x + ($k - $nf / 2.0) * $p}]
        rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.1}] [expr {$xs + 0.1}] [expr {$y2 - 0.1}] $s
    }
}

# Gate bars of a fingered MOS (Metal2, w/2 + 0.075 to w/2 + 0.365 above and below the centre),
# carried on Metal2 from the first gate contact to a strap of width sw at x = xg that joins them
proc mos_gate {x y nf l w xg {s 1} {sw 1.2}} {
    set p [expr {$l + 0.38}]
    set d [expr {$x > $xg ? 1 : -1}]
    set e [expr {$x - $d * (($nf - 1) / 2.0 * $p - 0.1)}]
    foreach v {1 -1} {
        rect m2 $xg [expr {$y + $v * ($w / 2.0 + 0.075)}] $e [expr {$y + $v * ($w / 2.0 + 0.365)}] $s
    }
    rect m2 $xg [expr {$y - $w / 2.0 - 0.365}] [expr {$xg + $d * $sw}] [expr {$y + $w / 2.0 + 0.365}] $s
}

proc um {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc hwire {layer x0 x1 y {w 0.3}} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 {w 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# Via stack centred at x y from metal a up to metal b
proc vias {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        if {$k <= 4} {
            rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            foreach m [list $k [expr {$k + 1}]] {
                rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        } elseif {$k == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        } else {
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
    }
}

# Metal3 rail at y over x0..x1, run on to the Metal4 spine at xs. Only
# the cut is added at the spine, so rails of other nets pass it 0.21 um
# away.
proc rail {x0 x1 y xs {h 0.3}} {
    hwire metal3 [expr {min($x0, $xs - 0.15)}] [expr {max($x1, $xs + 0.15)}] $y $h
    rect via3 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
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
        rect via2 [expr {$xk - 0.1}] [expr {$yk - 0.1}] [expr {$xk + 0.1}] [expr {$yk + 0.1}]
    }
    rail [expr {[tcl::mathfunc::min {*}$xd] - 0.15}] [expr {[tcl::mathfunc::max {*}$xd] + 0.15}] $yd $d $hr
    rail [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ys $s $hr
    # gate rail
    set yg [expr {$y + $wf / 2.0 + 0.22}]
    set xe [expr {($nf - 1) / 2.0 * $p}]
    for {set k 0} {$k < $nf} {incr k} {
        set xk [expr {$x - $xe + $k * $p}]
        rect via2 [expr {$xk - 0.1}] [expr {$yg - 0.1}] [expr {$xk + 0.1}] [expr {$yg + 0.1}]
        rect metal2 [expr {$xk - 0.1}] [expr {$yg - 0.1}] [expr {$xk + 0.1}] [expr {$yg + 0.65}]
        rect metal2 [expr {$xk - 0.1}] [expr {2 * $y - $yg + 0.1}] [expr {$xk + 0.1}] [expr {2 * $y - $yg - 0.65}]
    }
    rail [expr {$x - $xe - 0.15}] [expr {$x + $xe + 0.15}] $yg $g
    # body tie
    set sb [expr {$b < $x ? -1 : 1}]
    set xr [expr {$x + $sb * ($nf / 2.0 * $p + 0.59)}]
    set yr [expr {$y - $wf / 2.0 - 0.67}]
    rect metal1 [expr {$xr - $sb * 0.16}] $yr [expr {$xr + $sb * 0.6}] [expr {$yr + 0.5}]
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
        rect metal5 [expr {$x - $hx - 0.6}] [expr {$y - $hy - 0.6}] [expr {$x + $hx + 0.6}] [expr {$y + $hy + 0.6}]
        for {set i 0} {$i < $nx} {incr i} {
            set xi [expr {$x - $hx + $w / 2.0 + $i * $pu}]
            rect metal6 [expr {$xi - 2.0}] [expr {$y - $hy + 1.0}] [expr {$xi + 2.0}] [expr {$y + $hy - 1.0}]
        }
        for {set j 0} {$j < $ny} {incr j} {
            set yj [expr {$y - $hy + $w / 2.0 + $j * $pu}]
            rect metal6 [expr {$x - $hx + 1.0}] [expr {$yj - 2.0}] [expr {$x + $hx - 1.0}] [expr {$yj + 2.0}]
        }
    }
    set yt [expr {$y + $hy + 2.8}]
    rect metal6 [expr {$x + $dt - 1.0}] [expr {$y + $hy - 1.0}] [expr {$x + $dt + 1.0}] [expr {$yt + 1.0}]
    set yb [expr {$y - $hy - 1.8}]
    rect metal5 [expr {$x + $db - 0.5}] [expr {$y - $hy}] [expr {$x + $db + 0.5}] [expr {$yb - 0.5}]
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
    rect metal1 [expr {$x - 0.4}] [expr {$y + 1.0}] [expr {$x + 0.4}] [expr {$y + 4.5}]
    vias $x [expr {$y + 4.2}] 1 3
    rect metal1 [expr {$x - 0.4}] [expr {$y - 1.0}] [expr {$x + 0.4}] [expr {$y - 4.5}]
    vias $x [expr {$y - 4.2}] 1 3
    vias $x $y 2 3
    return [list [list $x [expr {$y + 4.2}]] [list $x [expr {$y - 4.2}]] [list $x $y]]
}

# Leaf cells

# cabo_pair: Colpitts pair, its emitter resistors, tails and enable switches, and CK on the axis
proc draw_cabo_pair {} {
    global pair_nq re_w re_l re_seg
    # Magic's generator would quietly draw 0.5 um and leave the straps off the resistor's ends
    if {$re_l < 0.5} { error "rppd length $re_l um is below the kit's 0.5 um" }
    cellname create cabo_pair
    load cabo_pair
    box values 0 0 0 0

    # Devices
    set q [npn 10]
    set c1 [device cap_cmim w 30 l 30]
    set c2 [device cap_cmim w 37 l 37 wmax 37 lmax 37]
    set ck [device cap_cmim w 26 l 26]
    set re [device rppd w [expr {$re_w / double($re_seg)}] l $re_l m $re_seg bar 0 guard 0]
    # Drain and source vias cover 90% of the finger, to clear the gate bar on Metal2
    set tail [device sg13_lv_nmos w 10 l 0.5 nf 100 conn_gates 1 guard 1 viasrc 90 viadrn 90]
    set sw [device sg13_lv_nmos w 10 l 0.13 nf 40 conn_gates 1 guard 1]

    # Floorplan of side N (x > 0), from the axis outwards and from the bottom up
    set xc1 17.6                          ;# C1
    set xbus [expr {$xc1 + 17.0}]         ;# base bus, Metal1
    set xq [expr {$xbus + 4.75}]          ;# npn origins (first emitter)
    set xvdd [expr {$xq + 20.4}]          ;# collector bus, Metal1 and Metal2
    set xc2 [expr {$xq + 42.5}]           ;# C2
    set xt [expr {17.0 + 50 * 0.88 + 0.69}]   ;# tail
    set xs [expr {17.0 + 20 * 0.51 + 0.69}]   ;# enable switch
    set xr [expr {$xq + 8.325}]           ;# emitter resistor, under the npn column
    set edge 109.5
    set ys 9.97
    set yt 23.01
    set rp [expr {$re_l + 1.38}]          ;# stripe pitch of the resistor
    set rh [expr {($re_seg - 1) * $rp / 2.0}]
    set yr [expr {$yt + 5.77 + 1.8 + $rh + 0.86}]
    set yq0 [expr {$yr + $rh + 1.86 + 3.33}]
    set yqn [expr {$yq0 + ($pair_nq - 1) * 6.71}]
    # The capacitors, the EM ports and the top edge stay where the core's top cell wires to them
    set yg 63.84
    set ytop [expr {max(87.44, $yqn + 3.78 + 4.5)}]
    set yck 29.9
    set hw [expr {$re_w / double($re_seg) / 2.0 - 0.07}]   ;# half length of a resistor end on Metal2
    set nj [expr {2 * int((2 * $hw + 1.25) / 4.5)}]           ;# straps across it, 2.25 apart

    foreach s {-1 1} {
        set sd [expr {$s < 0 ? "p" : "n"}]
        set SD [string toupper $sd]

        # Pair group: base bus, npn column, collector bus
        for {set k 0} {$k < $pair_nq} {incr k} {
            set y [expr {$yq0 + $k * 6.71}]
            place $q Q[expr {$s < 0 ? 1 : 2}][string index abcdefgh $k] $xq $y $s
            # emitter up to the Metal5 plane (EQ)
            via 2 5 [expr {$xq - 0.865}] [expr {$y - 0.725}] [expr {$xq + 17.515}] [expr {$y + 0.71}] $s
            # base and collector stubs
            rect m1 $xbus [expr {$y - 1.26}] [expr {$xq - 0.9}] [expr {$y - 1.02}] $s
            rect m1 [expr {$xq + 17.5}] [expr {$y + 1.02}] [expr {$xvdd + 1}] [expr {$y + 1.46}] $s
        }
        rect m1 $xbus [expr {$yq0 - 1.6}] [expr {$xbus + 1.0}] [expr {$yqn + 3.0}] $s
        via 1 2 [expr {$xbus + 0.06}] [expr {$yqn + 2.0}] [expr {$xbus + 0.94}] [expr {$yqn + 2.9}] $s
        pin B$SD m2 $xbus [expr {$yqn + 1.94}] [expr {$xbus + 1.0}] $ytop $s
        rect m1 $xvdd [expr {$yq0 - 1.6}] [expr {$xvdd + 2.0}] [expr {$ytop - 2.0}] $s
        via 1 2 [expr {$xvdd + 0.06}] [expr {$yq0 - 1.5}] [expr {$xvdd + 1.94}] [expr {$ytop - 2.06}] $s
        via 2 3 [expr {$xvdd + 0.06}] [expr {$ytop - 2.9}] [expr {$xvdd + 1.94}] [expr {$ytop - 0.1}] $s

        # EQ: Metal5 plane over the npn column and the resistor, clear of C1 and C2.
        # Keep TopVia1 off it: the TopMetal1 sheet above it is EM.
        rect m5 [expr {$xq - 3.35}] [expr {$yr - $rh - 0.7}] [expr {$xvdd + 2.0}] [expr {$yqn + 3.0}] $s

        # Tank: C1 from TopMetal2 at the top edge to EM, C2 from EM to VSS
        place $c1 C1$sd $xc1 $yg $s
        place $c2 C2$sd $xc2 $yg $s
        via 6 7 [expr {$xc1 - 2.0}] [expr {$yg + 6.0}] [expr {$xc1 + 2.0}] [expr {$yg + 13.0}] $s
        pin T$SD m7 [expr {$xc1 - 2.5}] [expr {$yg + 6.0}] [expr {$xc1 + 2.5}] $ytop $s

        # Emitter resistor: Metal3 straps, alternately onto the upper (EQ) and lower (EM) ends
        place $re RE$sd $xr $yr $s
        for {set j 0} {$j < $nj} {incr j} {
            set xj [expr {$xr + ($j - ($nj - 1) / 2.0) * 2.25}]
            set up [expr {$j % 2 == 0}]
            for {set k 0} {$k < $re_seg} {incr k} {
                set yk [expr {$yr - $rh + $k * $rp + ($up ? 1 : -1) * ($re_l / 2.0 + 0.24)}]
                rect via2 [expr {$xj - 0.4}] [expr {$yk - 0.135}] [expr {$xj + 0.4}] [expr {$yk + 0.135}] $s
            }
            if {$up} {
                via 3 5 [expr {$xj - 0.44}] [expr {$yr - $rh - 0.5}] [expr {$xj + 0.44}] [expr {$yr + $rh + 0.5}] $s
            } else {
                rect m3 [expr {$xj - 0.5}] [expr {$yt + 2.0}] [expr {$xj + 0.5}] [expr {$yr + $rh + 0.7}] $s
            }
        }

        # Tail: drain bar (EM) above, source bar (ET) below, gate bars to the VBT strap
        place $tail MT$sd $xt $yt $s
        mos_bar $xt $yt 100 0.5 0 [expr {$yt + 0.6}] [expr {$yt + 4.3}] $s
        mos_bar $xt $yt 100 0.5 1 [expr {$yt - 4.3}] [expr {$yt - 0.6}] $s
        mos_gate $xt $yt 100 0.5 10 14.0 $s

        # EM on TopMetal1: the drain bar stacked up, a sheet over the resistor and npn column to
        # C2's top plate and the port, and a strap with Metal5 beneath up to C1's bottom plate
        via 3 6 [expr {$xt - 44.0}] [expr {$yt + 0.7}] [expr {$xt + 44.0}] [expr {$yt + 4.2}] $s
        rect m6 [expr {$xq - 0.5}] [expr {$yt + 0.25}] $xc2 [expr {$yqn + 2.5}] $s
        pin EM$SD m6 $xc2 [expr {$yg - 3.0}] $edge [expr {$yg + 3.0}] $s
        via 5 6 [expr {$xc1 + 0.85}] [expr {$yt + 4.2}] [expr {$xc1 + 12.95}] [expr {$yg - 17.9}] $s
        rect m5 [expr {$xc1 + 0.4}] [expr {$yt + 4.2}] [expr {$xc1 + 13.4}] [expr {$yg - 15.0}] $s

        # Enable switch: drain bar (ET) joined to the tail's source bar, source bar down to VSS
        place $sw MS$sd $xs $ys $s
        mos_bar $xs $ys 40 0.13 0 [expr {$ys + 0.6}] [expr {$ys + 4.7}] $s
        mos_bar $xs $ys 40 0.13 1 [expr {$ys - 4.7}] [expr {$ys - 0.6}] $s
        mos_gate $xs $ys 40 0.13 10 14.0 $s
        rect m3 [expr {$xs - 10.3}] [expr {$ys + 0.6}] [expr {$xs + 10.3}] [expr {$yt - 0.6}] $s
        rect m3 [expr {$xs - 10.3}] 0 [expr {$xs + 10.3}] [expr {$ys - 0.6}] $s

        # Guard rings to VSS, from their outer sides: the gate bar runs close inside the lower side
        rect m1 [expr {$xs + 10.65}] 2.5 [expr {$xs + 12.65}] $ys $s
        rect m1 [expr {$xt + 44.45}] 2.5 [expr {$xt + 46.45}] $yt $s

        # VBT: tail gate strap up to CK's bottom plate (Metal5)
        via 2 5 14.06 [expr {$yt - 4.5}] 15.14 [expr {$yt + 4.5}] $s
        rect m5 13.0 [expr {$yt - 4.6}] 15.2 [expr {$yt + 4.6}] $s

        # ENABLE: switch gate strap up to TopMetal1, over to CK's top plate
        via 2 5 14.06 [expr {$ys + 1.3}] 15.14 [expr {$ys + 5.0}] $s
        via 5 6 14.0 [expr {$ys + 1.3}] 15.2 [expr {$ys + 5.0}] $s
        rect m6 10.0 [expr {$ys + 0.85}] 15.65 [expr {$yck - 10.0}] $s

        # C2's bottom plate down the outer edge to the VSS rail
        rect m5 [expr {$xc2 + 19.0}] [expr {$yg - 19.1}] $edge [expr {$yg - 15.0}] $s
        rect m5 [expr {$edge - 2.5}] 0 $edge [expr {$yg - 15.0}] $s
        via 1 5 [expr {$edge - 2.44}] 0.06 [expr {$edge - 0.06}] 2.94 $s
    }

    # CK on the axis: ENABLE to VBT
    place $ck CK 0 $yck
    rect m5 -1.0 [expr {$yck - 15.6}] 1.0 [expr {$yck - 13.0}]
    via 4 5 -0.94 [expr {$yck - 15.54}] 0.94 [expr {$yck - 14.6}]
    pin VBT m4 -1.0 0 1.0 [expr {$yck - 14.6}]
    pin ENABLE m4 14.0 0 15.2 [expr {$ys + 2.0}]

    # Rails
    rect m1 -$edge 0 $edge 3.0
    via 1 2 [expr {-$edge + 0.06}] 0.06 [expr {$edge - 0.06}] 2.94
    pin VSS m3 -$edge 0 $edge 3.0
    pin VDD m3 -$edge [expr {$ytop - 3.0}] $edge $ytop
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
            via 3 5 3.66 [expr {$ya + 0.2}] 4.34 [expr {$yb - 0.2}] $s
            rect m5 3.55 $ya 4.6 $yb $s
            # top plate to the tank's TopMetal2
            via 6 7 9.2 [expr {$y - 1.0}] 11.2 [expr {$y + 1.0}] $s
            if {$i < 6 && [lindex $bits [expr {$i + 1}]] == $b} {
                rect m5 4.5 [expr {$y + 5.6}] 15.9 [expr {$y + $pitch - 5.6}] $s
            }
            if {$i == [lindex $first $b]} {
                # the bit's rhigh, from the lower (BIAS) end up to its NA or NB strap
                set x [lindex $xr $b]
                set yt [expr {3.4 + 0.9 * $b + 30.48}]
                set ym [expr {$s < 0 ? $y + 1.1 : $y - 1.1}]
                rect m3 2.0 [expr {$ym - 0.5}] [expr {$x + 0.3}] [expr {$ym + 0.5}] $s
                rect m3 [expr {$x - 0.3}] [expr {min($yt, $ym) - 0.3}] [expr {$x + 0.3}] [expr {max($yt, $ym) + 0.3}] $s
                via 2 3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}] $s
            }
        }
    }
    # Switch guard rings: VSS spine on their side P
    rect m1 -3.3 13.0 -2.5 [expr {$y0 + 6 * $pitch + $wf / 2.0 + 0.75}]
    foreach s {-1 1} {
        rect m7 8.2 [expr {$y0 - 2.0}] 12.2 [expr {$ytop - 2.0}] $s
        pin T[expr {$s < 0 ? "P" : "N"}] m7 8.2 [expr {$ytop - 2.0}] 12.2 $ytop $s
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
            rect m1 [expr {$xc + 0.3}] [expr {$yp - 0.15}] [expr {$xc + 0.75}] [expr {$yp + 0.15}] $s
            rect m1 [expr {$xc + 0.7}] [expr {$s < 0 ? 1.9 : 1.5}] [expr {$xc + 1.1}] $yp $s
            rect m2 [expr {$xc - 0.1}] [expr {$yp + 1.075}] [expr {$xc + 0.1}] [expr {$yn - 0.6}] $s
            rect m2 [expr {$xc - 0.1}] [expr {$yp - 1.9}] [expr {$xc + 0.1}] [expr {$yp - 1.075}] $s
            place $rh R[expr {$s < 0 ? "A" : "B"}]$b $x [expr {$tb + 15.24}] $s
            via 2 4 [expr {$x - 0.15}] [expr {$tb - 0.15}] [expr {$x + 0.15}] [expr {$tb + 0.15}] $s
        }
        # inverter nmos: source and ring to VSS, idle gate pad to the minimum area
        rect m1 [expr {$xc + 0.3}] [expr {$yn - 0.15}] [expr {$xc + 0.75}] [expr {$yn + 0.15}]
        rect m1 [expr {$xc + 0.7}] $yn [expr {$xc + 1.1}] 11.6
        rect m2 [expr {$xc - 0.1}] [expr {$yn + 0.575}] [expr {$xc + 0.5}] [expr {$yn + 0.865}]
        # B in on Metal3 from the bottom edge
        rect m2 [expr {$xc + 0.1}] 7.05 [expr {$xc + 1.36}] 7.35
        via 2 3 [expr {$xc + 1.0}] 7.05 [expr {$xc + 1.3}] 7.35
        rect m3 [expr {$xc + 0.85}] 1.6 [expr {$xc + 1.45}] 7.41
        pin B$b m3 [expr {$xc + 0.85}] 0 [expr {$xc + 1.45}] 1.6
        # NG: drains on Metal3, the switches' gate lane down onto it, a Metal4 track to the bias pair
        rect m3 [expr {$xc - 0.405}] [expr {$yp - 0.7}] [expr {$xc - 0.105}] [expr {$yn + 1.55}]
        rect via2 [expr {$xc - 0.355}] [expr {$yp - 0.6}] [expr {$xc - 0.155}] [expr {$yp + 0.6}]
        rect via2 [expr {$xc - 0.355}] [expr {$yn - 0.2}] [expr {$xc - 0.155}] [expr {$yn + 0.2}]
        set ylane [expr {$y0 + [lindex $last $b] * $pitch + $wf / 2.0 + 0.365}]
        rect m2 [expr {$xc - 0.455}] 10.45 [expr {$xc - 0.055}] $ylane
        rect via2 [expr {$xc - 0.355}] 10.5 [expr {$xc - 0.155}] 10.8
        rect via3 [expr {$xc - 0.355}] [expr {$tg - 0.1}] [expr {$xc - 0.155}] [expr {$tg + 0.1}]
        rect m4 [expr {-$xc - 1.66}] [expr {$tg - 0.2}] [expr {$xc - 0.1}] [expr {$tg + 0.2}]
        # bias nmos: source and ring to VSS, drain and source pads to the minimum area
        rect m1 [expr {$xc + 0.8}] [expr {$yn - 0.15}] [expr {$xc + 1.18}] [expr {$yn + 0.15}] -1
        rect m1 [expr {$xc + 1.15}] $yn [expr {$xc + 1.55}] 11.6 -1
        rect m2 [expr {$xc + 0.59}] [expr {$yn - 0.22}] [expr {$xc + 1.09}] [expr {$yn + 0.22}] -1
        rect m2 [expr {$xc - 1.09}] [expr {$yn - 0.22}] [expr {$xc - 0.59}] [expr {$yn + 0.22}] -1
        # NG in to the bias pair's gates
        rect m2 [expr {$xc + 0.1}] [expr {$tg - 0.15}] [expr {$xc + 1.6}] [expr {$tg + 0.15}] -1
        via 2 4 [expr {$xc + 1.3}] [expr {$tg - 0.15}] [expr {$xc + 1.6}] [expr {$tg + 0.15}] -1
        # BIAS: drains on Metal3, a Metal4 track to both rhigh
        rect m3 [expr {$xc - 0.84}] [expr {$tb - 0.25}] [expr {$xc - 0.105}] [expr {$yn + 0.3}] -1
        rect via2 [expr {$xc - 0.355}] [expr {$yp - 0.6}] [expr {$xc - 0.155}] [expr {$yp + 0.6}] -1
        rect via2 [expr {$xc - 0.79}] [expr {$yn - 0.1}] [expr {$xc - 0.59}] [expr {$yn + 0.1}] -1
        rect via3 [expr {$xc - 0.355}] [expr {$tb - 0.1}] [expr {$xc - 0.155}] [expr {$tb + 0.1}] -1
        rect m4 [expr {-$x - 0.21}] [expr {$tb - 0.2}] [expr {$x + 0.21}] [expr {$tb + 0.2}]
    }
    # Wells of the two pmos groups (VDD on side N, VREF on side P)
    foreach s {-1 1} { rect nwell 2.375 [expr {$yp - 2.05}] 11.225 [expr {$yp + 2.05}] $s }

    # Rails and VREF
    rect m1 -$edge 0 $edge 1.6
    via 1 2 [expr {-$edge + 0.06}] 0.06 [expr {$edge - 0.06}] 1.54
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
        {MPP sg13_lv_pmos 120 0.3 24 CTR G VDD VDD}
        {MPD sg13_lv_pmos 1 4 1 PD PD VDD VDD}
        {MPE sg13_lv_pmos 1 4 1 X PD VDD VDD}
        {MP0 sg13_lv_pmos 2 2 1 PB PB VDD VDD}
        {MPT sg13_lv_pmos 4 2 2 TL PB VDD VDD}
        {MPA sg13_lv_pmos 10 1 2 NA VR TL VDD}
        {MPB sg13_lv_pmos 10 1 2 NB E TL VDD}
        {MNA sg13_lv_nmos 8 2 1 NA NA VSS VSS}
        {MNB sg13_lv_nmos 8 2 1 NB NB VSS VSS}
        {MNC sg13_lv_nmos 4 2 1 PD NA VSS VSS}
        {MNF sg13_lv_nmos 4 2 1 X NB VSS VSS}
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
    lassign [bent RREF rsil 0.5 $rref_l [expr {$rref_n - 1}] [expr {$xe - 22.5}] [expr {$ybot + 0.2}]] a bt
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
    lassign [res RS rppd 1 3 [expr {$xe - 2.0}] $y] t bt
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
    # filters
    set xc [expr {$sx(CT) + 23.5}]
    lassign [mim CX 40 $xc -26.0 -10.0 10.0] t bt
    vias {*}$t 5 6
    tie5 $t $sx(X)
    tie5 $bt $sx(VDD)
    for {set k 0} {$k < 4} {incr k} {
        lassign [mim CD$k 41 $xc [expr {-74.0 - $k * 48.0}] -10.0 10.0] t bt
        vias {*}$t 5 6
        tie5 $t $sx(CTR)
        tie5 $bt $sx(VSS)
    }
    # spines, rails and pins
    set ymin [expr {min($y - 7.0, -74.0 - 3 * 48.0 - 23.0)}]
    set xmax [expr {$xc + 22.0}]
    foreach n [array names sx] {
        vwire metal4 $sx($n) [expr {$ymin - 2.0}] 2.0
    }
    pin VDD metal3 -45.0 2.0 $xmax 5.0
    vwire metal4 $sx(VDD) 2.0 3.7
    vias $sx(VDD) 3.5 3 4
    pin VSS metal3 -45.0 [expr {$ymin - 5.0}] $xmax [expr {$ymin - 2.0}]
    vwire metal4 $sx(VSS) [expr {$ymin - 3.7}] [expr {$ymin - 2.0}]
    vias $sx(VSS) [expr {$ymin - 3.5}] 3 4
    vwire metal4 $sx(ITAP) [expr {$ymin - 6.0}] [expr {$ymin - 2.0}]
    pin ITAP metal4 [expr {$sx(ITAP) - 0.2}] [expr {$ymin - 6.0}] [expr {$sx(ITAP) + 0.2}] [expr {$ymin - 5.6}]
    vwire metal4 $sx(CT) 2.0 6.0
    pin CT metal4 [expr {$sx(CT) - 0.2}] 5.6 [expr {$sx(CT) + 0.2}] 6.0
}

# cabo_varactor: five segments top down, each a row whose halves mirror about the axis:
# cap under the tank bus, MOS, channel resistor, with VG on the axis
# and the bias levels on spine pairs beside it. Below them the divider
# in two columns beside the spines and the tap filters in two columns
# outside it; VTUNE and VREF at the top, VSS rail at the bottom.
proc draw_cabo_varactor {} {
    global var_rch_kind var_rch_w var_rch_l
    cellname create cabo_varactor
    load cabo_varactor
    units microns
    set lv {VSS VB1 VB2 VB3 VB4}
    array set sx {VSS 1.0 VB1 2.0 VB2 3.0 VB3 4.0 VREF 5.0 VB4 6.0}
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
            rect metal5 [expr {$sg * 16.2}] [expr {$y - 0.5}] $xo [expr {$y + 0.5}]
            vias $xo $y 4 5
            vwire metal4 $xo [expr {$y - 4.4}] [expr {$y + 1.4}]
        }
    }
    # tank buses on TopMetal2
    foreach sg {-1 1} tank {TP TN} {
        vwire metal7 [expr {$sg * $xt}] [expr {$y5 + 5.1}] -3.0 3.0
        pin $tank metal7 [expr {$sg * $xt - 1.5}] -3.0 [expr {$sg * $xt + 1.5}] 0.0
    }
    # tune input
    lassign [res R15 rppd 1 3 0 -4.0] t b
    vias {*}$t 2 4
    vwire metal4 0 [lindex $t 1] 0.0
    pin VTUNE metal4 -0.2 -0.4 0.2 0.0
    vias {*}$b 2 4
    vwire metal4 0 [lindex $b 1] [expr {$y5 + 1.9}]
    # spine pairs joined below the segments
    set yj [expr {$y5 - 8.0}]
    foreach n $lv {
        hwire metal3 [expr {-$sx($n) - 0.15}] [expr {$sx($n) + 0.15}] $yj
        foreach sg {-1 1} {
            rect via3 [expr {$sg * $sx($n) - 0.1}] [expr {$yj - 0.1}] [expr {$sg * $sx($n) + 0.1}] [expr {$yj + 0.1}]
        }
        set ylo($n) $yj
        set yj [expr {$yj - 1.0}]
    }
    # divider and R16, bent, in a column each side of the spines
    set yd [expr {$y5 - 44.0}]
    set ylo(VREF) 0.0
    foreach nm {R11 R12 R16 R13 R14} x0 {-17.2 -17.2 -17.2 8.5 8.5} dy {0 -28.0 -56.0 0 -28.0} \
        nets {{VREF VB3} {VB3 VB2} {VREF VB4} {VB2 VB1} {VB1 VSS}} sg {-1 -1 -1 1 1} {
        foreach t [bent $nm rhigh 0.5 309 12 $x0 [expr {$yd + $dy}]] n $nets {
            tie $t 1 [expr {$sg * $sx($n)}]
            set ylo($n) [expr {min($ylo($n), [lindex $t 1])}]
        }
    }
    # tap filters, 82 um as 2 x 2 units of 41 um (MIM.g), two rows a
    # side; the upper row's bottom plates go to VSS on Metal5 above the
    # lower row's top plate ties
    set yc [expr {$y5 - 58.3}]
    foreach nm {C14 C11 C13 C12} n {VB4 VB1 VB3 VB2} sg {-1 1 -1 1} dy {0 0 -92.0 -92.0} \
        dt {30.0 30.0 20.0 20.0} db {30.0 30.0 0 0} {
        set x [expr {$sg * 61.5}]
        lassign [mim $nm 41 $x [expr {$yc + $dy}] [expr {-$sg * $dt}] [expr {-$sg * $db}] 2 2] t b
        vias {*}$t 5 6
        tie5 $t [expr {$sg * $sx($n)}]
        set ylo($n) [expr {min($ylo($n), [lindex $t 1])}]
        if {$dy == 0} {
            tie5 $b [expr {$sg * $sx(VSS)}]
        } else {
            vias {*}$b 3 5
            set ybot [lindex $b 1]
        }
    }
    # spines, rail and pins
    set ymin [expr {$ybot - 1.5}]
    set ylo(VSS) [expr {$ymin + 0.5}]
    foreach n $lv {
        foreach sg {-1 1} { vwire metal4 [expr {$sg * $sx($n)}] [expr {$ylo($n) - 0.5}] $yhi($n) }
    }
    vwire metal4 -$sx(VREF) [expr {$ylo(VREF) - 0.5}] 0.0
    pin VREF metal4 [expr {-$sx(VREF) - 0.2}] -0.4 [expr {-$sx(VREF) + 0.2}] 0.0
    pin VSS metal3 -104.0 $ymin 104.0 [expr {$ybot + 1.5}]
    foreach sg {-1 1} { vias [expr {$sg * $sx(VSS)}] $ybot 3 4 }
}

# cabo_bias: devices in a column left of the channel; CV1 and CV2 left of them, CT
# and CBB right of the channel. VDD rail on top, VSS rail and the bias
# pins at the bottom.
proc draw_cabo_bias {} {
    cellname create cabo_bias
    load cabo_bias
    units microns
    spines {VSS VDD IREF VBT VREF VBB ITAP GB D0 PC D1 X0 XT XV PG BR ER SR}
    set xe -2.5
    # MOS column
    set y [mos_rows {
        {MPB sg13_lv_pmos 260 2 52 VBB PG VDD VDD}
        {MP0 sg13_lv_pmos 160 2 32 X0 PG VDD VDD}
        {MPT sg13_lv_pmos 160 2 32 XT PG VDD VDD}
        {MPV sg13_lv_pmos 80 2 16 XV PG VDD VDD}
        {MP0C sg13_lv_pmos 160 0.5 32 PG PC X0 VDD}
        {MPTC sg13_lv_pmos 160 0.5 32 ITAP PC XT VDD}
        {MPVC sg13_lv_pmos 80 0.5 16 VREF PC XV VDD}
        {M0C sg13_lv_nmos 20 0.5 2 GB IREF D0 VSS}
        {M0 sg13_lv_nmos 10 0.5 1 D0 GB VSS VSS}
        {M1C sg13_lv_nmos 64 2 8 PC IREF D1 VSS}
        {M1 sg13_lv_nmos 10 0.5 1 D1 GB VSS VSS}
        {MSR sg13_lv_nmos 10 0.13 1 SR VDD VSS VSS}
    } $xe 0.0 sx]
    # short resistors side by side, ends at distinct heights; RER's
    # 0.666 um goes to the 5 nm grid as 0.665 um
    set y [expr {$y - 6.0}]
    foreach {nm w l x a b} {RC 1 5.5 -12.0 IREF GB RPC 0.5 7.5 -8.0 PG PC RER 0.666 0.9 -4.0 ER SR} {
        lassign [res $nm rppd [um $w] $l $x $y] t bt
        tie $t 2 $sx($a)
        tie $bt 2 $sx($b)
    }
    set y [expr {$y - 8.0}]
    # long resistors, bent
    foreach {nm w l b h x a c} {RV 1 80 4 17.0 -10.0 VREF VSS RFT 0.5 77 4 17.0 -10.0 GB VBT RBR 0.5 304 12 25.0 -12.0 VBB BR} {
        set y [expr {$y - $h}]
        lassign [bent $nm rppd $w $l $b $x $y] t bt
        tie $t 1 $sx($a)
        tie $bt 1 $sx($c)
        set y [expr {$y - 3.0}]
    }
    # buffer replica
    lassign [npn1 QR -8.0 [expr {$y - 6.0}]] c b e
    tie $c 3 $sx(VBB)
    tie $b 3 $sx(BR)
    tie $e 3 $sx(ER)
    # filters: 190 um squares as 3 x 3 units of 63.33 um, 81 um as 2 x 2
    # of 40.5 um; the right-hand ones sit 4 um lower so that no two cap
    # ties share a height
    foreach {nm w n x yc net} {CV1 63.33 3 -230.0 -100.0 VREF CV2 63.33 3 -230.0 -300.0 VREF
                                CT 63.33 3 118.0 -104.0 VBT CBB 40.5 2 63.5 -254.0 VBB} {
        set dx [expr {$x < 0 ? 80.0 : 5.0 - $n * ($w + 2.0) / 2.0}]
        lassign [mim $nm $w $x $yc $dx $dx $n $n] t bt
        vias {*}$t 5 6
        tie5 $t $sx($net)
        tie5 $bt $sx(VSS)
    }
    # spines, rails and pins
    set ymin -400.0
    foreach n [array names sx] {
        vwire metal4 $sx($n) [expr {$ymin - 2.0}] 2.0
    }
    pin VDD metal3 -330.0 2.0 217.0 5.0
    vwire metal4 $sx(VDD) 2.0 3.7
    vias $sx(VDD) 3.5 3 4
    pin VSS metal3 -330.0 [expr {$ymin - 5.0}] 217.0 [expr {$ymin - 2.0}]
    vwire metal4 $sx(VSS) [expr {$ymin - 3.7}] [expr {$ymin - 2.0}]
    vias $sx(VSS) [expr {$ymin - 3.5}] 3 4
    foreach n {IREF VBT VREF VBB ITAP} {
        vwire metal4 $sx($n) [expr {$ymin - 6.0}] [expr {$ymin - 2.0}]
        pin $n metal4 [expr {$sx($n) - 0.2}] [expr {$ymin - 6.0}] [expr {$sx($n) + 0.2}] [expr {$ymin - 5.6}]
    }
}

# Top cell

# Spaces between the cells
set gA 4.0      ;# pair top to varactor bottom
set gB 14.0     ;# channel B: VREF, VTUNE, B0 to B2
set gC 12.0     ;# channel C: CT, VBT, ENABLE
set gD 10.0     ;# channel D: bias pins
set xvss -124.0 ;# VSS spine centre
set xvdd 222.0  ;# VDD spine centre
set xl -130.0   ;# left port ends
set xr 228.0    ;# right port ends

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
    v4 [cx $b] [lindex $b 1] [expr {$yd + 0.3}] 0.4
    jog [cx $b] $yd
    h3 [expr {$x - 0.3}] [expr {[cx $b] + 0.2}] $yd
    jog $x $yd
    v4 $x [expr {$yd - 0.3}] [expr {$y + 0.3}]
    jog $x $y
}

# Rail of a cell (a port's box) carried on its metal out to a spine at xs, with a pad 3 um
# tall there and a stack onto TopMetal1. A thinner stack leaves TopVia1 with no cut.
proc to_spine {b xs {lo 3}} {
    lassign $b x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set h [expr {min(1.5, ($y2 - $y1) / 2.0)}]
    if {$xs < $x1} { rect m$lo $xs [expr {$y - $h}] $x2 [expr {$y + $h}] } else { rect m$lo $x1 [expr {$y - $h}] $xs [expr {$y + $h}] }
    rect m$lo [expr {$xs - 3.0}] [expr {$y - 1.5}] [expr {$xs + 3.0}] [expr {$y + 1.5}]
    via $lo 6 [expr {$xs - 2.4}] [expr {$y - 1.0}] [expr {$xs + 2.4}] [expr {$y + 1.0}]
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

# Placement
cellname create cabo_core
lassign [outline cabo_pair] px1 py1 px2 py2
lassign [outline cabo_varactor] vx1 vy1 vx2 vy2
lassign [outline cabo_bank] bx1 by1 bx2 by2
lassign [outline cabo_tap] tx1 ty1 tx2 ty2
lassign [outline cabo_bias] ix1 iy1 ix2 iy2
set yv [expr {$py2 + $gA - $vy1}]
set yb [expr {$yv + $vy2 + $gB - $by1}]
set ytop [expr {$yb + $by2}]
set yt [expr {$py1 - $gC - $ty2}]
set ybt [expr {$yt + $ty1 - $gD}]
set yo [expr {$ybt + $iy1}]
inst XP cabo_pair 0 0
inst XV cabo_varactor 0 $yv
inst XB cabo_bank 0 $yb
inst XT cabo_tap 0 $yt
inst XI cabo_bias 0 $yo 1
load cabo_core

# Tank: one TopMetal2 strap a side from the pair up over the varactor and bank to the top edge
foreach side {P N} {
    set bs [list [at XP T$side] [at XV T$side] [at XB T$side]]
    set x1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 2}]]
    rect m7 $x1 [lindex [lindex $bs 0] 1] $x2 $ytop
    pin T$side m7 $x1 [expr {$ytop - 2.0}] $x2 $ytop
}

# Channel C heights, from the tap up
set yc0 [expr {$py1 - $gC}]
set y_ct [expr {$yc0 + 2.0}]
set y_vbt [expr {$yc0 + 5.5}]
set y_en [expr {$yc0 + 9.0}]

# Channel D heights, from the bias up
set yd_iref [expr {$ybt + 1.5}]
set yd_vbt [expr {$ybt + 3.0}]
set yd_vref [expr {$ybt + 4.5}]
set yd_vbb [expr {$ybt + 6.0}]
set yd_itap [expr {$ybt + 7.5}]

# Channel B heights, from the varactor up
set yc [expr {$yv + $vy2}]
set yb_vref [expr {$yc + 2.0}]
set yb_vt [expr {$yc + 5.0}]
set yb_b {}
foreach k {0 1 2} { lappend yb_b [expr {$yc + 8.0 + 2.0 * $k}] }

# CT: tap pin up to channel C, over to the axis, TopMetal2 up between the tank straps
set b [at XT CT]
set x [cx $b]
v4 $x [lindex $b 1] [expr {$y_ct + 0.3}] 0.4
jog $x $y_ct
h3 -1.0 $x $y_ct
via 3 7 -0.95 [expr {$y_ct - 0.95}] 0.95 [expr {$y_ct + 0.95}]
rect m7 -1.0 [expr {$y_ct - 1.0}] 1.0 $ytop
pin CT m7 -1.0 [expr {$ytop - 2.0}] 1.0 $ytop

# VBT: bias pin, channel D, up the left of the tap, channel C, into the pair's pin
set xd [expr {$tx1 - 7.0}]
bias_up VBT $yd_vbt $xd $y_vbt
set b [at XP VBT]
h3 [expr {$xd - 0.3}] [cx $b] $y_vbt
jog [cx $b] $y_vbt
v4 [cx $b] [expr {$y_vbt - 0.3}] [expr {[lindex $b 1] + 1.0}]

# ENABLE: the pair's pin down to channel C, out to the right edge
set b [at XP ENABLE]
v4 [cx $b] [expr {$y_en - 0.3}] [expr {[lindex $b 1] + 1.0}]
jog [cx $b] $y_en
h3 [cx $b] $xr $y_en
pin ENABLE m3 [expr {$xr - 2.0}] [expr {$y_en - 0.3}] $xr [expr {$y_en + 0.3}]

# VREF: bias pin, channel D, up the left side to channel B, to the varactor and the bank
set xs [expr {$xvss + 6.0}]
bias_up VREF $yd_vref $xs $yb_vref
set bv [at XV VREF]
set bb [at XB VREF]
h3 [expr {$xs - 0.3}] [expr {[cx $bv] + 0.2}] $yb_vref
v4 [cx $bv] [lindex $bv 1] [expr {$yb_vref + 0.3}] 0.4
jog [cx $bv] $yb_vref
jog [cx $bb] $yb_vref
v4 [cx $bb] [expr {$yb_vref - 0.3}] [expr {[lindex $bb 1] + 1.3}] 0.52
via 3 4 [expr {[cx $bb] - 0.2}] [expr {[lindex $bb 1] + 0.3}] [expr {[cx $bb] + 0.2}] [expr {[lindex $bb 1] + 1.3}]

# VTUNE: the varactor's pin up into channel B, out to the left edge
set b [at XV VTUNE]
v4 [cx $b] [lindex $b 1] [expr {$yb_vt + 0.3}] 0.4
jog [cx $b] $yb_vt
h3 $xl [expr {[cx $b] + 0.2}] $yb_vt
pin VTUNE m3 $xl [expr {$yb_vt - 0.3}] [expr {$xl + 2.0}] [expr {$yb_vt + 0.3}]

# B0 to B2: the bank's pins down into channel B, out to the right edge
foreach k {0 1 2} {
    set b [at XB B$k]
    set y [lindex $yb_b $k]
    via 3 4 [expr {[cx $b] - 0.2}] [expr {[lindex $b 1] + 0.3}] [expr {[cx $b] + 0.2}] [expr {[lindex $b 1] + 1.3}]
    v4 [cx $b] [expr {$y - 0.3}] [expr {[lindex $b 1] + 1.3}] 0.52
    jog [cx $b] $y
    h3 [cx $b] $xr $y
    pin B$k m3 [expr {$xr - 2.0}] [expr {$y - 0.3}] $xr [expr {$y + 0.3}]
}

# IREF and VBB: bias pins out to the left edge; ITAP up into the tap
foreach {n y} [list IREF $yd_iref VBB $yd_vbb] {
    set b [at XI $n]
    v4 [cx $b] [lindex $b 1] [expr {$y + 0.3}] 0.4
    jog [cx $b] $y
    h3 $xl [expr {[cx $b] + 0.2}] $y
    pin $n m3 $xl [expr {$y - 0.3}] [expr {$xl + 2.0}] [expr {$y + 0.3}]
}
set b [at XI ITAP]
set bt [at XT ITAP]
v4 [cx $b] [lindex $b 1] [expr {$yd_itap + 0.3}] 0.4
jog [cx $b] $yd_itap
h3 [cx $bt] [cx $b] $yd_itap
jog [cx $bt] $yd_itap
v4 [cx $bt] [expr {$yd_itap - 0.3}] [lindex $bt 3] 0.4

# Spines, from the bias's rails to the bank's
set ylo [expr {$yo - $iy2}]
rect m6 [expr {$xvss - 3.0}] [lindex [at XI VSS] 1] [expr {$xvss + 3.0}] [expr {$yb + 14.0}]
rect m6 [expr {$xvdd - 3.0}] $ylo [expr {$xvdd + 3.0}] [expr {$yb + 3.0}]
foreach n {XI XT XP XV} { to_spine [at $n VSS] $xvss }
foreach n {XI XT XP} { to_spine [at $n VDD] $xvdd }
# The bank's VSS is a Metal1 rail inside it, and its VDD a Metal2 rail along its bottom
set b [at XB VSS]
rect m1 [expr {[lindex $b 0] - 8.0}] [lindex $b 1] [lindex $b 0] [lindex $b 3]
via 1 3 [expr {[lindex $b 0] - 7.9}] [expr {[lindex $b 1] + 0.1}] [expr {[lindex $b 0] - 6.1}] [expr {[lindex $b 3] - 0.1}]
to_spine [list [expr {[lindex $b 0] - 8.0}] [lindex $b 1] [expr {[lindex $b 0] - 6.0}] [lindex $b 3]] $xvss
to_spine [at XB VDD] $xvdd 2
pin VSS m6 [expr {$xvss - 3.0}] [expr {$py1}] [expr {$xvss + 3.0}] [expr {$py1 + 6.0}]
pin VDD m6 [expr {$xvdd - 3.0}] [expr {$py2 - 6.0}] [expr {$xvdd + 3.0}] $py2

# Pair ports that leave the core for the buffer and the level above
foreach n {EMP EMN} { pin $n m6 {*}[at XP $n] }
foreach n {BP BN} { pin $n m2 {*}[at XP $n] }

write_core_gds
quit -noprompt
