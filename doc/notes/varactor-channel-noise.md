# Varactor channel resistors frequency-modulated the carrier

Each of the ten varactor channel nodes was fed through 25 kohm rhigh and holds about 0.2 pF,
so the resistor's whole 20 nV/rtHz sat on the node at 1 MHz offset. The FM figure below is a
`.noise` run at 1 MHz of a noiseless sum of K times each channel node's voltage, where K is the
node's frequency sensitivity (open-loop zero-phase shift for a small DC step in series with its
resistor). That sum keeps every correlation: the taps and VREF move both sides of a segment, and
the tank's common mode reaches the channel nodes through the MIM caps. Phase noise is
S_f / (2 df^2) at df = 1 MHz, tt, at the tune voltage that puts the zero-phase point at 5.85 GHz.

| Case | 25 kohm rhigh, 3 pF taps | 6.5 kohm rppd, 10 pF taps, VB4 |
|---|---|---|
| Base-current-copy fixture, code 5 (VTUNE 0.39 V) | -103.8 dBc/Hz | -110.3 dBc/Hz |
| Base-current-copy fixture, code 6 (VTUNE 0.78 V) | -107.7 dBc/Hz | -113.9 dBc/Hz |
| Second-core base load, code 6 (VTUNE 0.49 V) | -106.3 dBc/Hz | -112.4 dBc/Hz |
| Second-core base load, code 7 (VTUNE 0.86 V) | -103.6 dBc/Hz | -110.1 dBc/Hz |
| Tune node alone (840 ohm and the 100 ohm drive), any of these | -115 to -117 dBc/Hz | unchanged |

With the second-core load, 5.85 GHz lies in codes 6 and 7; code 5 tops out at 5.80 GHz.

Per node at code 5, base-current-copy fixture (v_n is the node's whole density, K per node;
a tap's K is the sum of its segment's two sides):

| Node | v_n before (nV/rtHz) | K (MHz/V) | term (dBc/Hz) | v_n after | K | term |
|---|---|---|---|---|---|---|
| OP1, ON1 | 20.4 | 60 | -121.3 each | 10.4 | 56 | -127.8 each |
| OP2, ON2 | 21.9 | 271 | -107.5 each | 10.8 | 270 | -113.8 each |
| OP3, ON3 | 22.1 | 12 | -134.4 each | 10.8 | 15 | -139.0 each |
| OP4/ON4, OP5/ON5 | 21.5 to 22.1 | 2 | below -149 | 10.6 to 10.8 | 2 | below -155 |
| VB1 | 10.5 | 542 | -107.9 | 3.5 | 539 | -117.6 |
| VB2, VB3 | 10.7, 10.6 | 24, 5 | -134.7, -149.5 | 3.5, 3.5 | 29, 5 | -142.9, -159.1 |
| VREF (before) or VB4 (after), segment 5 | 7.4 | 4 | -153.3 | 2.9 | 4 | -161.5 |

Fix: the channel resistors are 6.5 kohm rppd (0.5 x 12.5 um), the three divider taps hold
10 pF instead of 3 pF, and segment 5 takes a filtered copy of VREF (VB4: 1 Mohm rhigh, 10 pF,
no DC current) instead of VREF itself. The 10 pF also returns the tank's common-mode noise that
the MIM caps couple onto the channel nodes; at 3 pF that path was the third-largest term.

Cost. The least open-loop gain at ss, 85 C, 1.08 V, code 0, VTUNE = VDD falls by 0.20 dB
(6.66 to 6.46 dB with the base-current copy, 6.90 to 6.71 dB with the second-core load).
The varactor's Q at 5.5 GHz (tank bench, tt) falls from 16.6 to 4.4 at 0 V, 57 to 16 at 0.6 V
and 115 to 40 at 1.08 V. Span (126.8 to 126.4 fF) and largest C-V slope (173.5 to 172.9 fF/V)
move by 0.3%. Four 82 x 82 um MIM caps replace three 45 x 45 um ones, about 0.021 mm2 more.

-119 dBc/Hz is not reached. With R and C alone the node's impedance cannot rise with frequency,
so the loss at 5.5 GHz and the noise at 1 MHz come from the same resistance. 1.1 kohm channel
resistors with a 2 Mohm divider give -118.9 and -116.8 dBc/Hz (codes 5 and 6) but lose 1.5 dB
of loop gain at code 0, VTUNE = VDD and 3.1 dB at VTUNE = 0, which fails the 6 dB row.

The figures come from hand-written ngspice decks in a scratch copy of the project (the
sensitivity steps and the weighted `.noise` sum), not from a sign-off bench. The model bench now
carries these terms, node by node (`doc/notes/model.md`); its figures are in the README. With this varactor the whole VCO is the kept design of
`transient-below-zero-phase.md`.
