# Loop gain at ss, 85 C was 3 dB

The first cut (2 x 10 emitters a side, 4.4 ohm emitter resistor, 1000 um tail) gave 3.1 dB of
open-loop gain at code 0, VTUNE = VDD, ss and 85 C, against the 6 dB row. An ideal 5 mA tail
in its place gave 6.0 dB, so the tail cost 2.9 dB.

Cause: at 0.11 V the tail sits at the knee of saturation, where the kit's lv NMOS shows
10 to 16 mS of output conductance whatever its length (tried 0.13 to 2 um, and 8 mm wide).
Its drain node also carries about 1.5 pF of junction and switch capacitance, and the emitter
resistor and switch in series with that capacitance make a lossy branch at the emitter.

Fix: the emitter resistor went to 0.9 ohm (rppd 200/0.4 um), and the pair to 4 x 10 emitters
a side, which lowers Vbe by 13 mV at the same centre-tap level and gives the tail that much
more drain voltage. C1 and C2 were then cut to 1.36 and 2.06 pF to restore the tuning range.
Gain at ss, 85 C, code 0 was then 6.2 dB in the schematic, and 6.7 dB after the enable
switch moved under the tail (`supply-pushing.md`).

Not taken: 7.5 mA of tail (gain rose only with an ideal tail, and power would pass 24 mW).
