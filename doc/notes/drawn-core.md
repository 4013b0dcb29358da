# Drawn core: what the extraction moved, and the fixes

`layout/cabo_core.tcl` draws the leaves and places them, top down: row 1 at the top edge (the
bank on the axis between the two halves of the pair), the pair's crossing under the bank,
channel B, varactor, channel C, tap, and the bias turned upside down so that its pins face the
tap. Each half of the pair has C1, its base port and its emitter group at the top edge beside
the bank, C2 beside the bank's lower half, and the tails below the emitter group. TP and TN
are short TopMetal2 bars at the top edge from the bank's straps to C1's plates; the varactor
has its own feed (TVP, TVN) on TopMetal2 beside the centre tap down the axis. VSS and VDD run
on TopMetal1 spines at the sides, with a second VDD spine on the left for side P of the pair.
Other signals between cells run in channels, Metal3 across and Metal4 up.

## Floorplan with the tank at the top edge

Magic extracts capacitance only, so the wiring below is seen by no simulation but the
varactor's feed; the figures are estimates from the kit's typical sheet and via resistances
(a side, in ohm), and `layout/wiring.py` holds the arithmetic of each loop that `make wiring`
puts in.

| Path | Drawn | Estimate |
|---|---|---|
| TP/TN bar | TopMetal2, 12 um tall, from the bank's strap (x = 8.2) to C1's plate (x = 25.3); over C1 29.6 x 31.8 um with 196 TopVia2 | 0.03 (centre to centre), 0.01 nH |
| Bank's strap | TopMetal2 12.8 um wide (x = 8.2 to 21) over the upper four rows (49.7 um), 9.8 um wide (x = 11.2 to 21) on down to the bottom row's plate (87.5 um) | 0.04 to the middle row, 0.08 to the bottom row |
| Bank capacitors' plates to the strap | TopVia2 over all of each TopMetal1 plate under the strap: 15 a unit in the upper four rows, 10 in the lower three (180; one a unit before) | 0.07 and 0.11 a unit |
| Varactor feed (simulated) | TopMetal2 3.2 um wide for 91 um (centres 9.2 um apart, CT between), 8 um wide for 64.5 um (centres 20 um apart), 9 um tall and 11.7 um out to the varactor's bus, then the bus (3 um) 52 um to its middle segment | 0.61, 0.148 nH a side with k = 0.395 |
| Emitters to the resistor's upper heads | Metal2 to Metal4 plane over the npns, bars 0.64 um tall over all 32 heads, 60 via2 a head; 30 via1 a head in the device. Column B's heads join on Metal3 and Metal4 alone, over the collector bus | 0.015 (0.024 with the device's via1) |
| Lower heads to C2's top plate | bars with 60 via2, via3 and via4 a head, Metal5 and TopMetal1 planes with 2686 TopVia1 | 0.03 (0.04) |
| Lower heads to C1's bottom plate | as above, Metal5 into the plate | 0.035 (0.045) |
| Lower heads to the tail drains | as above, then 3393 TopVia1, 1288 via4 and via3, 468 via2, one column a drain stripe | 0.07 with the device's via1 |
| C2's bottom plate to the axis | Metal5 125.4 x 28.9 um; TopMetal1 125.4 x 12.8 um, 27.2 um tall beyond 16 um from the axis; 3908 TopVia1; tapped to VSS at x = 0 alone | 0.03, 0.015 nH |
| Collectors to the top edge | each npn's collector bar 0.23 um into a bus of Metal1 (5.3 um wide) and Metal2 (4.7 um) with 432 via1, 28.6 um tall | 0.14 (the three npns in parallel) |
| Top edge to the outer edge | Metal1 to TopMetal2 stack, 4.4 to 6 um tall and 40 um long, with 756 via1 to via4 a layer, 196 TopVia1 and 41 TopVia2 | 0.05 |
| VDD spine to the outer edge | TopMetal2 arm 29 um tall from the riser (x = 157) to the spine (x = 225), over TopMetal1 from x = 146 with 560 TopVia2; side P has its own spine at x = -222 | 0.037 to the stack's outer end, each side from its own spine |
| Spine to the collector fingers | the three rows above | 0.23, both sides |
| Outer edge down to the band | TopMetal2 riser 29 um wide (x = 128 to 157) for 131 um | 0.04 |
| Band to the crossing | TopMetal2 28.9 um tall (y = -131.4 to -102.5) from x = 17.4 to the riser, TopMetal1 under it beyond C2's return (x = 64.4 to 134) with 490 TopVia2; a stub 7.1 x 13 um onto the crossing with 18 TopVia2 (3 x 6) | 0.055 + 0.06 |
| Crossing | TopMetal1 47.2 x 13.3 um under the bank's drivers (x = -23.6 to 23.6, y = -102.5 to -89.2), between C2's return and the bank's capacitors | 0.054 |
| Collector bus to collector bus | stacks, risers, bands and the crossing | 0.47; about 0.43 with the Metal3 VDD rail in parallel |
| Band onto the VDD rail | three stacks from Metal3 to TopMetal1, 7 um tall, 63 um long in all, beside the Metal4 tracks of CK and VBT: 1980 via3 and via4, 625 TopVia1 | |
| Tail sources to the switch drain (ET) | each tail device's source bar, Metal3 and Metal4 with via3 all along (44 um, 3.7 um tall), 8 um on to a Metal4 plate 28 um wide, which has Metal3 beneath it from the lower tail to the VDD rail (43.5 um) and runs 24 um alone to the switch's Metal3 drain bar (30.8 um, 4.1 um tall, Metal4 over it beyond 13.5 um from the axis) | 0.44 (0.81 before the Metal3 and Metal4 doubling) |
| Switch sources to the VSS rail | 60 fingers a side (600 um), via2 on every source stripe, the Metal3 source bar straight up 8.8 um over 30.8 um to the rail; the two bars 4.4 um apart across the axis | 0.06 |

The bank's strap keeps 5 um from the varactor's feed, the kit's space beside TopMetal2 over
5 um wide where the two run side by side for more than 50 um (TM2.bR). It comes out to 2 um
from the feed only over the upper four rows, a 49.7 um run.

The supply figures from the spine come from a finite-difference solution of the TopMetal1 and
TopMetal2 shapes with their TopVia2 cuts (a run outside the project), with the stack and the
collector bus added from the rows above. TopMetal2 cannot cross the axis, so each side is fed
from its own spine, the left one carried down to the pair's VDD rail and labelled VDD. The
level above must join both VDD pins: from the right spine alone side P sees about 0.6 ohm. The
crossing is the only TopMetal1 room under CT and the varactor's feed, and its TopVia2 fill the
stub. The new supply added 1.6 fF to TVP and TVN (4.1 fF to VDD, 2.4 fF less to VSS), 0.6 fF to
TP, TN and CT, and 2.2 fF to EMP and EMN.

The kit asks for a slit in any Metal5 or TopMetal1 plate over 30 um square (Slt.c), so the EM
planes stop 29.5 um tall above the tails and three 2 um holes cross them there, and the ET
plate is 28 um wide. The tail is two devices of `tail_nf / 2` fingers, with room for 60 each.

## What the benches see of the wiring

The varactor sits below the bank's drivers, 150 um from the top edge, because its bias
filters and divider hang below its RF segments. Its feed is therefore a port pair of its own,
and `spice/cabo.sp` puts the feed's estimate between TP, TN and TVP, TVN in every run:
0.1480 nH a side with k = 0.395 (0.090 nH a side differential) and 0.61 ohm a side, from
`layout/wiring.py`, which applies Grover's formulas for parallel bars and the kit's sheet and
cut resistances to the drawn geometry. Everything else in the table above stays one node to
the benches.

`make wiring CORNER=...` runs the openloop, tran and model benches at one corner, puts the estimates
of `layout/wiring.py` (the bank's strap to its middle row, both sides of the emitter leg, C2's
return with its inductance, the tails' and switches' sources and the collectors' supply) into
copies of each case's deck by hand-written netlist edits, runs them again and prints each
figure before and after; the model bench is run again whole, with the estimates in the
cells of every block run. Its `second_tone_dbc` is the strongest spectral line of the settled
transient apart from the carrier and its harmonics, against the carrier; a second mode, as the
first floorplan's straps gave, shows up there. The runs are in the table below (extracted core
with the 0.855 nH coil, outside CI).

| Figure (worst of the cases run) | Limit | ss_cold, extracted | ss_cold, with the estimates | ff_hot, extracted | ff_hot, with the estimates |
|---|---|---|---|---|---|
| Lowest zero-phase frequency (GHz) | at most 5.09 | 4.672 | 4.646 | 5.046 | 5.020 |
| Highest zero-phase frequency (GHz) | at least 5.91 | 5.960 (85 C) | 5.912 (85 C) | 6.389 (-40 C) | 6.343 (-40 C) |
| Least overlap (MHz) | at least 50 | 110.1 (85 C) | 104.0 (85 C) | 168.9 | 161.2 |
| Least loop gain (dB) | at least 6 | 6.64 (85 C) | 6.17 (85 C) | 8.74 | 8.27 |
| In-phase gain (dB) | at most 0 | -7.38 | -7.97 | -7.54 (-40 C) | -8.29 (-40 C) |
| Fixture closed on itself (%) | at most 1 | 0.24 (85 C) | 0.24 (85 C) | 0.12 (-40 C) | 0.11 |
| Transient against zero phase, codes 0, 3, 7 (%) | at most 1 | 0.57 (code 0) | 0.44 (code 0) | 0.80 (code 0) | 0.65 (code 0) |
| Strongest second tone, codes 0, 3, 7 (dBc) | | -51.3 (code 3) | -48.5 (code 0) | -51.2 (code 0) | -48.1 (code 3) |
| Start-up (ns) | at most 20 | 8.75 (code 0, 85 C) | 9.62 (code 0, 85 C) | 5.92 (code 0) | 6.15 (code 0) |
| Output of the weaker side (dBm) | at least -15 | -12.42 (code 0, 85 C) | -12.80 (code 0, 85 C) | -10.82 (code 0) | -11.09 (code 0) |
| Phase noise at 1 MHz from 5.85 GHz, model (dBc/Hz) | at most -100 | -112.1 | -112.8 | -111.2 | -109.7 |
| Phase noise at 100 kHz from 5.85 GHz, model (dBc/Hz) | at most -86 (own row) | -86.5 | -86.7 | -84.9 | -81.2 |
| Model against the transient, code 3 (%) | at most 1 | 0.043 | 0.045 | 0.041 | 0.037 |

These are `make wiring CORNER=ss_cold` and `make wiring CORNER=ff_hot` on the circuits of
commit 696a890, with the estimates of the table above (the tails' source wiring at 0.44 ohm);
the tables are written to `build/runs/wiring_*.md`. The wired copies run with
`.option itl1=1000 reltol=1e-4`: without it ngspice found some of the open-loop bench's
operating points only by its transient fallback, which left the closed fixture ringing (a 4.4% closure residual
at ss, -40 C), and the rerun now fails on that fallback. At tt, `make wiring CORNER=tt` on the
same circuits gives -110.0 dBc/Hz at 1 MHz with the estimates against -111.1 without (the
stretch row asks -108), -84.3 at 100 kHz with and without, supply power of at most 22.08 mW at
1.2 V (code 7, VTUNE 0) against 22.99, and the model's agreement 0.036% against 0.054%.

The geometry that the estimates were taken from is the drawing's. An XOR of every layer of
`build/layout/cabo_core.gds` against the GDS of commit f18f13b, from which the table was
measured, finds only one difference above y = -154.8 um (the pair, the bank, the top-level
straps and the varactor's feed down to the varactor's top edge at -153 um): the bank's two
Metal1 VSS straps, whose inner edges are at x = +-21.8 um instead of +-21.7 um (y = -118 to
-91 um) for M1.e. Neither strap is in any of the table's loops. It finds none in TopMetal2 and
TopVia2 down to -260 um, so the feed's lower end is unchanged too; the rest of the differences
lie in the varactor's filters, the tap and the bias cell. Against commit 38ce391 the drawing
differs only in those two straps.

Every row these benches judge stays met with the estimates, but two have little left: the
least loop gain at ss, 85 C falls 0.47 dB to 6.17 dB, and the top of the range 0.8% to
5.912 GHz, 2 MHz over the row. The model's 100 kHz figure, a row already missed, falls from
-84.9 to -81.2 dBc/Hz at ff_hot, because the straps pull every code down 0.7% and the worst
point moves to a steeper part of code 5's tuning curve; the circuits before the current-source
buffer gave -84.6 and -79.5 dBc/Hz in the same pair of model runs. Put in one group at a time,
on the layout before the collectors' supply and the tails' source wiring were redrawn, the
tails' source wiring (then 0.35 ohm) cost 0.13 dB and the bank's strap 0.15 dB, and C2's
return moved the top of the range 0.3% (`rebalance-after-the-redraw.md`). A first pair of
runs, with the tails' source wiring counted at 0.35 ohm where the drawing then had 0.81 ohm,
had overstated the margin; with 0.81 ohm the least loop gain fell to 6.01 dB, which is why
the source wiring was doubled in Metal3 and Metal4.

No code shows a second mode: the strongest line apart from the carrier's harmonics stays
47 dB down, at the level of the seeded noise kick. The figure reads -39.6 dBc at ss_cold,
code 6, and -39.2 dBc at tt, code 7, with the estimates, but those lines lie at 9.01 and 8.99
times the carrier: the figure places the harmonics at multiples of the FFT bin nearest the
carrier, and the ninth falls outside its 0.3 GHz window.

Inductance is estimated for the straps and bars alone, as partial inductance of straight bars:
the loops through the devices, the vias' own inductance and the coupling between different
loops are left out, and so is any current crowding at the cut arrays. The resistance figures
are at typical; the slow corner's metals are a few percent higher.

## Failures met

| Failure | Seen as | Cause | Fix |
|---|---|---|---|
| The bank's PMOS well on its own net | LVS: port VDD lacks 3 sg13_lv_pmos | the stack from the bank's 1.6 um VDD rail to the spine was 0.6 um tall, and Magic put no TopVia1 cut in it | every rail lands on the spine in a pad 3 um tall with a 2 um stack |
| EXTBlock notch between the pair's resistor stripes | DRC EXTB.b, 18 places | the marker that the GDS writer adds was grown from each stripe alone | the marker is grown from the merged bodies and its gaps under 0.31 um closed |
| Bank's VSS strap too near its VDD rail | M1.e (0.22 um beside a line wider than 0.3 um over a run above 1 um), 2 places at the bank's lower corners; the kit's KLayout deck here passes it, since its M1.e check does not compare two wide lines | the 1.8 um strap ran 0.2 um from the end of the 1.6 um rail | the strap's inner edge is 0.3 um from the rail |
| Benches ten times slower | openloop at one corner: 14 min against about 1 | Magic writes every MOS finger as a device, 645 PSP instances for 54 | `layout/merge_fingers.py` merges each device's fingers again, with Magic's summed junction areas, before the benches read it (`make extracted`) |
| Transients ten times slower again, fingers merged | 3 ns of the tran deck: 214 s with Magic's 920 capacitors, 16 s with none, 21 s without those under 1 fF | the many coupling capacitors under 1 fF (632 of them, 133 fF of 5.58 pF) | `merge_fingers.py` moves each coupling under 1 fF to ground at both ends, one capacitor a net: 23 s; a CI run with them all was stopped after 35 min, its transients unfinished |
| Range low on the extracted core | openloop, ss 85 C: top of the range 5.58 GHz (fingers apart) and 5.73 GHz (merged), against 5.91 GHz; it was 6.05 GHz on the schematic | the extracted wiring and junctions add to the tank, most where the bank is switched out: 98 fF a side on TP and TN against the 40 fF estimate, 12 fF of it to CT, and about 260 fF to AC ground on each emitter node against 20 fF | the coil is 0.836 nH instead of 0.9 nH at the same Q |

The finger-by-finger netlist also added the model's edge effects to each finger, which is
part of the 5.58 against 5.73 GHz.

## Re-centring runs (extracted core, openloop bench, `signoff sim` outside CI)

| Coil | Lowest, ff_hot (at most 5.09 GHz) | Highest, ss_cold (at least 5.91 GHz) | Least gain, ss 85 C (at least 6 dB) |
|---|---|---|---|
| 0.9 nH | 4.886 GHz | 5.746 GHz (missed) | 6.42 dB |
| 0.84 nH | 5.052 GHz | 5.945 GHz | 6.42 dB |
| 0.836 nH | 5.062 GHz | 5.956 GHz | 6.40 dB |

With 0.84 nH the crossings left 0.23% at the top (5.924 GHz at ss, 85 C, 1.08 V) and 0.69%
at the bottom (5.055 GHz at ff, -40 C, 1.08 V). 0.836 nH splits that evenly: 5.938 and
5.067 GHz, 0.47% and 0.46% (`crossing-runs.md`); the locked corners keep 0.55% at the
bottom and 0.77% at the top. More room needs less fixed capacitance on the tank: the
TopMetal2 straps of the earlier floorplan were 15 um wide over the bank's switch nodes and the varactor's filter
plates, and the CT line ran 300 um beside them. The extraction also puts 45 fF between
NA2 and NB2, across bit 2's four switches (11 fF a unit, 23 and 11 fF for bits 1 and 0), in
parallel with their off capacitance, where it narrows the range most.

On the redrawn core, with the open-loop fixture that returns the base current (which reads
about 0.9% higher) and the varactor's feed in the level above, 0.836 nH put the bottom at
ff_hot at 5.113 GHz, over the limit. 0.86 nH gave 5.043 GHz at ff, -40 C, 1.08 V and
5.963 GHz at ss, 85 C, 1.08 V; with the estimated wiring of `make wiring` the top fell to
5.905 GHz before the bank's straps, C2's return and the collectors' supply were widened. The
coil is now 0.855 nH, which splits the margin between the extracted figures and those with
the estimates in (the table above and `crossing-runs.md`).

## Grounded couplings against Magic's netlist

The couplings under 1 fF that `merge_fingers.py` grounds were compared with the netlist that
keeps all 920 of Magic's capacitors (fingers merged alike), at tt on the 0.836 nH coil: one
`signoff sim` of the tran bench at code 3 and one of the openloop bench, each on both
netlists, from a scratch configuration outside the project that differs from
`signoff/cabo.toml` in its `extracted` path alone.

| Figure | Grounded couplings | All couplings |
|---|---|---|
| tran: frequency, code 3 (GHz) | 5.3851 | 5.3872 |
| tran: start-up (ns) | 5.248 | 5.246 |
| tran: output of the weaker side (dBm) | -10.556 | -10.511 |
| tran: power (mW) | 21.124 | 21.153 |
| tran: against the zero-phase point (%) | 1.524 | 1.526 |
| openloop: f_low / f_high (GHz) | 4.8566 / 6.1516 | 4.8577 / 6.1553 |
| openloop: least overlap (MHz) | 132.2 | 132.7 |
| openloop: least gain (dB) | 8.650 | 8.664 |
| openloop: in-phase gain (dB) | -8.56 | -9.29 |
| openloop: upper-half tuning (MHz/V) | 219.3 | 219.8 |

Grounding them lowers the frequency by 0.02 to 0.06% and narrows the range, and it raises the
in-phase gain by 0.7 dB; each figure moves towards its limit, not away. With all couplings
the tran run took 4.5 minutes against 1.4, and the openloop run about 4.6 minutes against
half a minute, each on a machine shared with other runs. Only tt was compared.

## One script

The leaves were first drawn in two files that the core's script sourced. They are now part of
`layout/cabo_core.tcl`, with one set of drawing procs; the GDS it writes is XOR-identical to
the earlier one, and the extracted netlist is the same byte for byte.

## Planted layout fault

`tests/faults/tank_strap_misses_varactor.patch` keeps the varactor's feed the TopMetal2 space
(2 um) away from the varactor's tank buses, as if they were another net's, so each feed stops
short of its bus in channel B; LVS finds the five varactor capacitors on each side cut off
TVP and TVN (run outside CI on a copy of the project).
