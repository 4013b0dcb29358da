# CABO core: pair, varactor, bank, bias and tap placed and wired into cabo_core.
# Run from the project's root (make gds does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cabo_core.tcl
# Writes build/layout/cabo_core.gds. Units are um; the differential axis is x = 0.
#
# Floorplan, top down: bank, channel B, varactor, pair, channel C, tap, channel D, bias
# (flipped, so that its pins face the tap). The tank runs on TopMetal2 from the top edge
# down to the pair, the centre tap on TopMetal2 up the axis between the tank straps.
# VSS and VDD spines on TopMetal1 run down the left and right sides.

set here [file dirname [file normalize [info script]]]

# Leaf cells
source $here/parts_pair_bank.tcl
draw_cabo_pair
draw_cabo_bank
source $here/parts_axis.tcl
draw_cabo_tap
draw_cabo_varactor
draw_cabo_bias

# Spaces between the cells
set gA 4.0      ;# pair top to varactor bottom
set gB 14.0     ;# channel B: VREF, VTUNE, B0 to B2
set gC 12.0     ;# channel C: CT, VBT, ENABLE
set gD 10.0     ;# channel D: bias pins
set xvss -124.0 ;# VSS spine centre
set xvdd 222.0  ;# VDD spine centre
set xl -130.0   ;# left port ends
set xr 228.0    ;# right port ends

# Top-level drawing

proc grid5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc tr {layer x1 y1 x2 y2} {
    box values [grid5 [expr {min($x1, $x2)}]] [grid5 [expr {min($y1, $y2)}]] \
        [grid5 [expr {max($x1, $x2)}]] [grid5 [expr {max($y1, $y2)}]]
    paint $layer
}

# Via stack from metal lo to hi over a rectangle, enclosures as in the pair's cell
proc tv {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k < $hi} {incr k} {
        set c [expr {$k == 5 ? 0.45 : $k == 6 ? 0.05 : 0.06}]
        tr m$k [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]
        tr m[expr {$k + 1}] [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]
        tr via$k $x1 $y1 $x2 $y2
    }
}

# Metal3 track at y from x1 to x2, and Metal4 track at x from y1 to y2, 0.6 um wide
proc h3 {x1 x2 y} { tr m3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
proc v4 {x y1 y2 {w 0.6}} { tr m4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc jog {x y} { tv 3 4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }

proc tpin {name layer x1 y1 x2 y2} {
    tr $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Instances: cell, x and y offsets, flipped upside down or not
proc inst {name cell dx dy {flip 0}} {
    global xf
    set xf($name) [list $cell $dx $dy $flip]
    load cabo_core
    box values 0 0 0 0
    getcell $cell [expr {$flip ? "v" : "0"}] child 0 0 parent [grid5 $dx] [grid5 $dy]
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
    if {$xs < $x1} { tr m$lo $xs [expr {$y - $h}] $x2 [expr {$y + $h}] } else { tr m$lo $x1 [expr {$y - $h}] $xs [expr {$y + $h}] }
    tr m$lo [expr {$xs - 3.0}] [expr {$y - 1.5}] [expr {$xs + 3.0}] [expr {$y + 1.5}]
    tv $lo 6 [expr {$xs - 2.4}] [expr {$y - 1.0}] [expr {$xs + 2.4}] [expr {$y + 1.0}]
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

# Top cell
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
    tr m7 $x1 [lindex [lindex $bs 0] 1] $x2 $ytop
    tpin T$side m7 $x1 [expr {$ytop - 2.0}] $x2 $ytop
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
tv 3 7 -0.95 [expr {$y_ct - 0.95}] 0.95 [expr {$y_ct + 0.95}]
tr m7 -1.0 [expr {$y_ct - 1.0}] 1.0 $ytop
tpin CT m7 -1.0 [expr {$ytop - 2.0}] 1.0 $ytop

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
tpin ENABLE m3 [expr {$xr - 2.0}] [expr {$y_en - 0.3}] $xr [expr {$y_en + 0.3}]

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
tv 3 4 [expr {[cx $bb] - 0.2}] [expr {[lindex $bb 1] + 0.3}] [expr {[cx $bb] + 0.2}] [expr {[lindex $bb 1] + 1.3}]

# VTUNE: the varactor's pin up into channel B, out to the left edge
set b [at XV VTUNE]
v4 [cx $b] [lindex $b 1] [expr {$yb_vt + 0.3}] 0.4
jog [cx $b] $yb_vt
h3 $xl [expr {[cx $b] + 0.2}] $yb_vt
tpin VTUNE m3 $xl [expr {$yb_vt - 0.3}] [expr {$xl + 2.0}] [expr {$yb_vt + 0.3}]

# B0 to B2: the bank's pins down into channel B, out to the right edge
foreach k {0 1 2} {
    set b [at XB B$k]
    set y [lindex $yb_b $k]
    tv 3 4 [expr {[cx $b] - 0.2}] [expr {[lindex $b 1] + 0.3}] [expr {[cx $b] + 0.2}] [expr {[lindex $b 1] + 1.3}]
    v4 [cx $b] [expr {$y - 0.3}] [expr {[lindex $b 1] + 1.3}] 0.52
    jog [cx $b] $y
    h3 [cx $b] $xr $y
    tpin B$k m3 [expr {$xr - 2.0}] [expr {$y - 0.3}] $xr [expr {$y + 0.3}]
}

# IREF and VBB: bias pins out to the left edge; ITAP up into the tap
foreach {n y} [list IREF $yd_iref VBB $yd_vbb] {
    set b [at XI $n]
    v4 [cx $b] [lindex $b 1] [expr {$y + 0.3}] 0.4
    jog [cx $b] $y
    h3 $xl [expr {[cx $b] + 0.2}] $y
    tpin $n m3 $xl [expr {$y - 0.3}] [expr {$xl + 2.0}] [expr {$y + 0.3}]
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
tr m6 [expr {$xvss - 3.0}] [lindex [at XI VSS] 1] [expr {$xvss + 3.0}] [expr {$yb + 14.0}]
tr m6 [expr {$xvdd - 3.0}] $ylo [expr {$xvdd + 3.0}] [expr {$yb + 3.0}]
foreach n {XI XT XP XV} { to_spine [at $n VSS] $xvss }
foreach n {XI XT XP} { to_spine [at $n VDD] $xvdd }
# The bank's VSS is a Metal1 rail inside it, and its VDD a Metal2 rail along its bottom
set b [at XB VSS]
tr m1 [expr {[lindex $b 0] - 8.0}] [lindex $b 1] [lindex $b 0] [lindex $b 3]
tv 1 3 [expr {[lindex $b 0] - 7.9}] [expr {[lindex $b 1] + 0.1}] [expr {[lindex $b 0] - 6.1}] [expr {[lindex $b 3] - 0.1}]
to_spine [list [expr {[lindex $b 0] - 8.0}] [lindex $b 1] [expr {[lindex $b 0] - 6.0}] [lindex $b 3]] $xvss
to_spine [at XB VDD] $xvdd 2
tpin VSS m6 [expr {$xvss - 3.0}] [expr {$py1}] [expr {$xvss + 3.0}] [expr {$py1 + 6.0}]
tpin VDD m6 [expr {$xvdd - 3.0}] [expr {$py2 - 6.0}] [expr {$xvdd + 3.0}] $py2

# Pair ports that leave the core for the buffer and the level above
foreach n {EMP EMN} { tpin $n m6 {*}[at XP $n] }
foreach n {BP BN} { tpin $n m2 {*}[at XP $n] }

write_core_gds
quit -noprompt
