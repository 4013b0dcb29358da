# Re-balance after the fixture fix and the redraw

The open-loop fixture that returns the load core's base current to the emitter node
(`openloop-base-load.md`) reads the zero-phase point about 0.9% higher and the loop gain about
0.5 dB lower than the fixture before it. On the core as drawn at 9a3a32e that left the least
loop gain at ss, 85 C, 1.08 V at 5.89 dB against 6, and the bottom of the range at ff_hot at
5.106 GHz against at most 5.09. The transient now lies 0.3 to 0.8% above the zero-phase point,
so `tran_agreement` is met without further change.

## Attempts

Each row is one `signoff sim` of the openloop bench at ss_cold with `--at temp=85` (least loop
gain, code 0 at VTUNE = VDD is the worst case), and where power is given one of the tran bench
at tt. Rows 1 to 7 ran on the drawn core of 9a3a32e from scratch copies of the project, with
the changed device edited alike in the xschem schematic and in the extracted netlist, so that
sign-off still took the netlist as this circuit's; rows 8 on ran on the redrawn core.

| # | Change | Least gain, ss, 85 C | Power, tt | Other |
|---|---|---|---|---|
| 0 | fixed fixture alone | 5.89 dB | 21.1 mW | bottom at ff_hot 5.106 GHz (missed) |
| 1 | tails 1100/0.5 um, 10% more current | 6.32 dB | not run | |
| 2 | tails 1200/0.5 um, 20% more current | 6.69 dB | 24.17 mW (missed) | transient 0.40 to 0.68% above zero phase at tt |
| 3 | tails 1200/0.5 um at the same 5 mA (mirror unit 12 um) | 5.37 dB | not run | the wider tail's drain capacitance costs more than its knee gains |
| 4 | mirror unit M0 8.5 um (tails 18% up) | 6.94 dB | 25.93 mW (missed) | M1 shares M0's gate, so the buffer, VREF and the tap's current rose 18% too |
| 5 | mirror unit M0 8 um | 7.29 dB | not run | as row 4 |
| 6 | M0 and M1 9 um (tails 5.56 mA, the rest unchanged) | 6.48 dB | 23.14 mW | kept |
| 7 | M0 and M1 8.5 um | 6.78 dB | 24.35 mW (missed) | |
| 8 | redrawn core, row 6, coil 0.836 nH | 6.41 dB | | bottom at ff_hot 5.113 GHz (missed) |
| 9 | coil 0.86 nH | 6.42 dB | 23.08 mW | range 5.043 (ff, -40 C, 1.08 V) to 5.963 GHz (ss, 85 C) |
| 10 | row 9 with the estimated wiring put in (`make wiring`) | 5.89 dB | | top 5.905 GHz (missed); the bank's strap, C2's return, the tail's source and the collectors' supply each cost 0.1 to 0.3 dB |
| 11 | wider bank straps and C2 return (layout) | 6.40 dB | | with the wiring: about 0.43 dB less, of which 0.13 dB the tail's source resistance |
| 12 | varactor feed at 0.2 ohm instead of 0.61 ohm a side | 6.45 dB | | not worth the floorplan |
| 13 | enable switches 600/0.13 um instead of 400 | 6.61 dB | | no change to the range |
| 14 | enable switches 800/0.13 um, coil 0.855 nH | 6.71 dB | 24.20 mW (missed) | the tails take more current at tt once they have the headroom |
| 15 | enable switches 800/0.13 um, M0 and M1 9.5 um | 6.41 dB | not run | |
| 16 | enable switches 600/0.13 um | 6.60 dB | 23.75 mW | |
| 17 | row 16 with the buffer's replica source 240 um instead of 260 um (2.0 mA a side instead of 2.2) | 6.60 dB | 23.40 mW | output at ss_cold, code 0, -11.1 dBm (CI run of ff6f584); with the estimated wiring 6.01 dB, once the tails' source wiring was counted as drawn (0.81 ohm) |
| 18 | row 17 with the tails' source bars, the ET plate and the switch's drain bar doubled in Metal3 and Metal4 (0.44 ohm) | 6.59 dB | 23.37 mW | kept (CI run of d67f478); with the estimated wiring 6.12 dB |

Rows 3, 13 and 14 show where the gain goes at ss, 85 C: the tail sits at the knee of
saturation, so each mV of headroom taken by the switch or the wiring under it costs loop gain
(0.35 ohm of the tail's source wiring, as first estimated, 2 mV, cost 0.13 dB; the estimate from the final drawing is 0.81 ohm, `drawn-core.md`). The switch is out of
the RF path, so widening it costs no range; it costs power at tt, where the tails then take
more of their mirrored current in the settled oscillation.
