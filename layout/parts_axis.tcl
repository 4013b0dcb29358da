# CABO core: cabo_varactor, cabo_bias and cabo_tap, drawn in Magic with
# the kit's generators for layout/cabo_core.tcl, which sources this file.
# All sizes are in um; the axis is x = 0.
#
# Wiring scheme: each net has one vertical Metal4 spine in a channel;
# device terminals reach it on horizontal Metal3 (caps on Metal5), each
# at a height of its own, so wires of different nets never share a layer
# where they cross.

# Tap: RREF rsil 0.5 x 236 (3.2 kohm) as 2 segments of 118 um. Each
# further segment adds two contact heads, +0.55 % of the value.
set rref_l 236
set rref_n 2
# Varactor channel resistors: rppd 0.5 x 12.5 (6.5 kohm), straight
set var_rch_kind rppd
set var_rch_w 0.5
set var_rch_l 12.5

# --- shared device and wire procs -----------------------------------

proc um {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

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

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Place one kit gencell with its origin at x y. The generators draw
# where the box stands, so the box goes to the origin first.
proc place {name type x y o args} {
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
    place $name $type $x $y $o w [um $wf] l $l nf $nf guard 1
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
    place $name $type $x $y 0 w $w l $l bar 0 guard 0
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
            place $nm cap_cmim [expr {$x - $hx + $w / 2.0 + $i * $pu}] \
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
proc npn {name x y} {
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

# --- cabo_tap ---------------------------------------------------------

# Devices in a column left of the channel, filters right of it; VDD
# rail on top, VSS rail below, ITAP at the bottom, CT at the top.
proc draw_cabo_tap {} {
    global rref_l rref_n
    cellname create cabo_tap
    load cabo_tap
    units microns
    # spines
    set i 1
    foreach n {VSS VDD ITAP VR N1 PB TL CTR E NA NB PD X G CT} {
        set sx($n) [expr {$i * 1.0}]
        incr i
    }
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
    lassign [npn QR [expr {$xe - 5.0}] $y] c b e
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

# --- cabo_varactor ----------------------------------------------------

# Five segments top down, each a row whose halves mirror about the axis:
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

# --- cabo_bias --------------------------------------------------------

# Devices in a column left of the channel; CV1 and CV2 left of them, CT
# and CBB right of the channel. VDD rail on top, VSS rail and the bias
# pins at the bottom.
proc draw_cabo_bias {} {
    cellname create cabo_bias
    load cabo_bias
    units microns
    # spines
    set i 1
    foreach n {VSS VDD IREF VBT VREF VBB ITAP GB D0 PC D1 X0 XT XV PG BR ER SR} {
        set sx($n) [expr {$i * 1.0}]
        incr i
    }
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
    lassign [npn QR -8.0 [expr {$y - 6.0}]] c b e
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
