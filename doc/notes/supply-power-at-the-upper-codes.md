# Supply power above 24 mW at the upper codes

The power row was first judged at code 3, VTUNE 0.6 V alone (23.40 mW at tt). Run at every
code, the tran bench at tt gave 24.31 to 25.63 mW at codes 5 to 7 and VTUNE 0.6 V, and 26.01 mW
at code 7, VTUNE 0, against 24 mW.

## Cause

The supply current follows the tank's swing, which grows with the code. Ammeters in a copy of
the tran deck at tt, code 7, VTUNE 0 showed each tail at 7.03 mA in the oscillation against
5.69 mA at the operating point, and the buffer at 6.94 mA against 4.47 mA.

- The pair's emitters ride up with the base swing: their mean goes from 0.20 V at the
  operating point to 0.49 V at code 7. The tails' lv NMOS sit at the knee, and a DC sweep of
  the 1000/0.5 um tail at its gate voltage gives 20% more current from 0.19 to 0.49 V. A
  2000/1 um or 3000/1.5 um tail at the same W/L still gains 14% and 12%, which is the output
  conductance that `tail-loss-at-the-emitter.md` found at every length.
- The buffer's bases sat at the replica's voltage behind 5.3 kohm, with 15 ohm of emitter
  degeneration, so the stage rectified the drive (`buffer-rectification.md`).

## Attempts

Runs on copies of the tran decks with the cells edited by hand: power at tt, code 7, VTUNE 0;
output of the weaker side at ss, 85 C, 1.08 V, code 0, where the output row has least room.

| # | Change | Power (mW) | Output (dBm) | Note |
|---|---|---|---|---|
| 0 | as built | 26.02 | -12.76 | |
| 1 | ideal 5.69 mA sources in place of the tails | 22.86 | | the swing at TP falls only from 1.23 to 1.18 V peak to peak, so the tank is voltage-limited at code 7 |
| 2 | buffer: 40 ohm of DC degeneration under the 15 ohm, bypassed by 10 pF, the replica's emitter resistor to match | 25.06 | -12.75 | the buffer still rose from 4.40 to 6.12 mA |
| 3 | as 2 with 60 ohm, 5 ohm at RF and 0.6 of the current | 23.97 | -13.51 | VBB 45 mV higher, near the PMOS source's headroom at ss, -40 C |
| 4 | NMOS current source under each side's emitter node, that node at RF ground by 3 pF, 5 ohm rppd degeneration, base from VDD, 2.0 mA a side | 23.00 | -12.42 | kept |

Attempt 1 shows what holding the tails would give, but a tail that holds its current needs a
cascode or a source resistor, and at ss, 85 C the tails have no headroom to give: each mV
under them costs loop gain there. The tails were left as they are.

## Fix

Each side of the buffer now draws its current from an NMOS source (270/0.5 um) under its
emitter node, which 3 pF of cap_cmim holds at RF ground below 5 ohm of rppd degeneration. The
source's gate is VBB, which cabo_bias now makes with a 10/0.5 um NMOS diode on the 75 uA
source that fed the replica, and the replica is gone. The bases sit on VDD through 5.2 kohm,
since the source sets the current and the bases need only headroom: the sources keep 0.20 V
at ss, -40 C, 1.08 V. The mean current now holds against the drive (4.20 mA at the operating
point, 4.29 mA at code 0 and 4.39 mA at code 7, VTUNE 0), so the output limits at the upper
codes instead.

The emitter capacitance makes the buffer's input show a negative resistance, which adds to
the core's loop gain (6.64 dB at ss, 85 C, code 0, against 6.55) and leaves the in-phase
gain at -7.4 dB or less. The buffer's current, and with it its load on the emitters, now
follows VBB: 47 MHz/V at tt, code 7, which the model counts as the FM node `vbb`
(-98.2 dBc/Hz at 100 kHz and -125.7 at 1 MHz there). The worst 100 kHz figure at tt went from
-84.1 to -84.3 dBc/Hz and the 1 MHz figure from -110.9 to -111.2.

The two bypass capacitors add 4,050 um2 of MIM to the buffer, which is not drawn yet. With the
core's 173,221 um2 the buffer's MIM was already past the kit's 174,800 um2 for a chip
(MIM.gR) before this change.

## Results

`signoff sim` of the tran, openloop and pushing benches at tt, ss_cold and ff_hot and of the
model at tt, on the extracted core with the new bias; the CI run of aefc5d0 gave the same
figures:

| Row | Before | After |
|---|---|---|
| power, every code, VTUNE 0.6 V (tt) | 25.63 mW, code 7 | 22.83 mW, code 7 |
| power_tune_low, every code, VTUNE 0 (tt) | 26.01 mW, code 7 | 22.99 mW, code 7 |
| output, codes 0, 3, 7 | -11.24 dBm, ss_cold, code 0 | -12.23 dBm, ss_cold, code 0 |
| output_ss_hot | -12.98 dBm | -12.42 dBm |
| loop_gain, ss, 85 C | 6.55 dB | 6.64 dB |
| pushing | 10.05 MHz/V | 7.65 MHz/V |
| tran_agreement | 0.79%, ff_hot, code 0 | 0.80%, ff_hot, code 0 |
| coverage_high, ss_cold | 5.981 GHz | 5.973 GHz |

At ff, -40 C, 1.32 V, which no locked corner covers, the transient lies 0.95% (code 0) and
0.79% (code 7) above the open-loop zero-phase point at mid-tune, against 0.93% and 0.74%
before (tran bench, `--corner ff_hot --at temp=-40`). With the estimated wiring that no bench
simulates (`make wiring`, `drawn-core.md`), the least loop gain at ss, 85 C is 6.17 dB and
the top of the range 5.912 GHz.
