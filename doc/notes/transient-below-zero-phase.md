# Transient away from the open-loop zero-phase frequency

With the open-loop bench loading the tank by a second core's bases (`openloop-base-load.md`),
the whole VCO at tt oscillates about 2.1% above the small-signal zero-phase frequency at codes
0 and 3, against the 1% row. The oscillation is class C: the emitters self-bias upwards, the
base-emitter junction is reverse biased for most of the cycle, and the tank sees only part of
the base's small-signal capacitance (junction and diffusion, about 0.23 pF a side with
4 x 10 emitters). The excess is nearly the same at codes 0, 3 and 7.

The levers that shrink the base's share of the tank are fewer emitters and emitter
degeneration. Both raise the emitter resistance in series with the transconductance, which
is what sets the loop gain at ss, 85 C, 1.08 V, code 0, VTUNE = VDD. The attempts, all on the
schematic with the corrected bench (`signoff sim ... tran --corner tt --at band=0,3,7` and
`openloop --corner ss_cold --at temp=85`):

| Attempt | Transient above zero phase, tt, codes 0 / 3 / 7 | Least loop gain, ss, 85 C | Other finding |
|---|---|---|---|
| First cut: 4 x Nx=10, tap offset 0.137 V (rppd RREF 10.4 um) | 2.10 / 2.11 / not run | 7.35 dB | |
| 2 x Nx=10, RREF 18 um, bank switches 136 um | 1.36 / 1.32 / 1.35% | 7.14 dB | top of the range at ss 5.86 GHz, under 5.91: the wide switches' off capacitance |
| 3 x Nx=10, RREF 18 um, bank switches 136 um | 1.77 / 1.73 / not run | 8.07 dB | top 5.78 GHz at ss |
| 2 x Nx=10, RREF 18 um | 1.35 / 1.30 / 1.37% | 6.62 dB | bases peak 0.63 V above VDD at code 7 |
| 2 x Nx=10, RREF 14 um | not run | 6.40 dB | at ss, -40 C, 1.08 V the pass device keeps 16 mV and the tap loop has no unity-gain point, so any fixed rise of the offset fails tap_stability |
| 2 x Nx=10, RREF 18 um, 1.4 ohm degeneration | not run / 0.92 / not run | 4.98 dB | |
| 2 x Nx=10, RREF 18 um, 2.8 ohm degeneration | not run / 0.69 / not run | 3.55 dB | the row met, the gain row far missed |
| 1 x Nx=10, RREF 18 um | not run / 0.78 / not run | 4.39 dB | the emitters' own resistance is degeneration too |
| 2 x Nx=10, RREF 18 um, 4 mA tails | not run / 1.21 / not run | 5.62 dB | a smaller swing helps only a little |
| 2 x Nx=10, RREF in rsil (offset rises with temperature) | 1.35 / 1.35 / 1.48% | 6.49 dB | tap phase margin 97 deg and 48 mV on the pass device at ss, -40 C |
| 3 x Nx=10, rsil RREF | 1.75 / 1.73 / 1.87% | 7.44 dB | |
| 2 x Nx=10, rsil RREF, varactor channels at 6.5 kohm | 1.38 / 1.37 / 1.49% | 6.29 dB | |
| Kept: 3 x Nx=10, rsil RREF, 0.4 ohm degeneration, varactor channels at 6.5 kohm | 1.56 / 1.55 / 1.68% | 6.71 dB | |

Every step that brings the transient nearer the zero-phase point costs loop gain, 1 to 1.6 dB
for each 0.4%, because both go through the emitter resistance. Meeting 1%
with 0.5 dB of gain in hand needs about 3 dB more gain from elsewhere, and the power row
leaves no room for more tail current (21.6 mW at tt, code 3, of 24 mW). The design kept holds
the loop-gain row with 0.7 dB before drawing, and `tran_agreement` stayed on the pending list
with these figures. (Later, the open-loop fixture that returns the load core's base current
put the zero-phase point within 0.81% of the transient, and the row is met:
`rebalance-after-the-redraw.md`.) The next lever is an amplitude control that lowers the tail current once
the oscillation has started, which would shrink the class-C bias shift at every code and the
base's forward bias at the top codes.

Earlier attempts, made with the first bench (which read the zero-phase point too high), are
kept for the record: five varactor segments, the bank's off nodes at VBB, 3.5 mA tails, the
enable switch under the tail and collectors on a separate 1.6 V rail moved code 7 between
1.3 and 2.6% below that bench's figure.
