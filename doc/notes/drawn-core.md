# Drawn core: what the extraction moved, and the fixes

`layout/cabo_core.tcl` draws the leaves and places them, top down: bank, varactor, pair, tap, and the bias turned upside down so that
its pins face the tap. The tank runs on TopMetal2 straps from the top edge to the pair, the
centre tap on TopMetal2 up the axis between them, VSS and VDD on TopMetal1 spines at the sides.
Each signal between cells runs in a channel between two cells, Metal3 across and Metal4 up.

## Failures met

| Failure | Seen as | Cause | Fix |
|---|---|---|---|
| The bank's PMOS well on its own net | LVS: port VDD lacks 3 sg13_lv_pmos | the stack from the bank's 1.6 um VDD rail to the spine was 0.6 um tall, and Magic put no TopVia1 cut in it | every rail lands on the spine in a pad 3 um tall with a 2 um stack |
| EXTBlock notch between the pair's resistor stripes | DRC EXTB.b, 18 places | the marker that the GDS writer adds was grown from each stripe alone | the marker is grown from the merged bodies and its gaps under 0.31 um closed |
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
TopMetal2 straps are 15 um wide over the bank's switch nodes and the varactor's filter
plates, and the CT line runs 300 um beside them. The extraction also puts 45 fF between
NA2 and NB2, across bit 2's four switches (11 fF a unit, 23 and 11 fF for bits 1 and 0), in
parallel with their off capacitance, where it narrows the range most.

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

`tests/faults/tank_strap_misses_varactor.patch` sizes the tank straps from the pair's and the
bank's pins alone, so each strap stops 0.1 um short of the varactor's pin; LVS finds the five
varactor capacitors on each side cut off the tank (run outside CI on a copy of the project).
