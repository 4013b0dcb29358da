# Varactor channel resistors frequency-modulated the carrier

Each of the ten varactor channel nodes was fed through 25 kohm rhigh and holds about 0.2 pF,
so the resistor's whole 20 nV/rtHz sat on the node at 1 MHz offset. The estimate below is each
node's `.noise` density at 1 MHz times its measured frequency sensitivity K (the open loop's
zero-phase shift for a small DC step in series with the node's resistor), as
(K v_n)^2 / (2 df^2), the P and N sides uncorrelated. It was made at tt on the first-cut core
with the corrected open-loop fixture, at code 5 and the tune voltage that puts the zero-phase
point at 5.85 GHz (0.39 to 0.40 V), by hand-written decks in a scratch copy of the project.

| Node | 25 kohm rhigh: v_n (nV/rtHz) | K (MHz/V) | term (dBc/Hz) | 6.5 kohm rppd: v_n | K | term |
|---|---|---|---|---|---|---|
| OP1, ON1 | 20.4 | 60 | -121.3 | 10.4 | 56 | -127.8 |
| OP2, ON2 | 21.9 | 271 | -107.5 | 10.8 | 270 | -113.8 |
| OP3, ON3 | 22.1 | 12 | -134.4 | 10.8 | 15 | -139.0 |
| VB1 (divider tap, both sides) | 10.5 | 542 | -107.9 | 3.5 | 539 | -117.6 |
| VG (tune node, 840 ohm and the 100 ohm drive) | 4.0 | -605 | -115.4 | 4.0 | -600 | -115.5 |
| Sum of the channel nodes and taps, all correlations | | | -103.8 | | | -110.3 |

Fix: the channel resistors are 6.5 kohm rppd (0.5 x 12.5 um), the three divider taps hold
10 pF instead of 3 pF, and segment 5 takes a filtered copy of VREF (VB4, 1 Mohm rhigh with
10 pF) instead of VREF itself. The varactor's worst Q at 5.5 GHz (tank bench, `q_var_min`)
falls from 16.6 to 4.4, and the least open-loop gain at ss, 85 C, code 0, VTUNE = VDD by
0.2 dB; span (126 fF) and C-V slope (173 fF/V) are unchanged. At code 6 the channel sum is
-113.9 dBc/Hz. With the tune node the total is -109.2 dBc/Hz at code 5, about 3 dB above the
Leeson term of -112 dBc/Hz, so the -108 dBc/Hz stretch row is not yet in reach; lower
resistors cost more loop gain than the row at ss, 85 C allows. The model takes every node as
its own term when it is built.
