# CABO core: cabo_pair and cabo_bank, drawn for layout/cabo_core.tcl, which sources this file.
# Units are um. The differential axis is x = 0; side P is left, side N its mirror on the right.

# Sizes still being tuned
set pair_nq 3        ;# npn13G2 Nx=10 a side in the pair
set re_w 400         ;# emitter degeneration rppd width (um): 0.4 ohm with its end resistance
set re_l 0.5         ;# emitter rppd length (um); the kit's minimum is 0.5 (Rppd.a, Rppd.e)
set re_seg 16        ;# emitter rppd drawn as this many equal stripes in parallel (25 um each)
set bank_sw_w 68     ;# bank switch width (um), eight fingers (may become up to 136)

# Shared device and wire procs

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
