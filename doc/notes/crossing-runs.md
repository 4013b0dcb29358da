# Crossing runs (first cut)

These runs were made on the first cut, before the open-loop bench was corrected and the core
re-balanced; they have not been made again since (see the pending list).

Each block's shortest bench was run outside CI at the crossings that the specification's
ranges allow: `make crossings` (ss at 85 C and 1.08 V, ff at -40 C and 1.08 V, through
`signoff sim`), and by hand with the kit's corner libraries for the passives opposite to the
transistors (ss transistors with bcs resistors and capacitors at -40 C and 1.08 V, ff
transistors with wcs at 85 C and 1.32 V), since the locked corners fix res and cap. Figures
are from the schematic, with the enable switch under the tail.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| openloop: f_low / f_high (GHz) | 4.66 / 6.24 | 5.06 / 6.74 | 5.06 / 6.70 | 4.65 / 6.29 |
| openloop: least gain (dB) | 6.66 | 11.8 | 10.9 | 7.66 |
| openloop: in-phase gain (dB) | -3.9 | -2.4 | -1.9 | -5.3 |
| stability: phase margin (deg) | 85 | 89 | 92 | 75 |
| stability: CT against Vbe + 0.15 V (mV) | +15 | -21 | -22 | +17 |
| bias: IREF pin (V) / tail (mA) | 0.49 / 4.79 | 0.43 / 5.17 | 0.52 / 5.12 | 0.40 / 4.86 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 125 | 54.9 / 117 | 70.0 / 136 |
| buffer at 80 mV drive (dBm) | -16.9 | -14.8 | -15.6 | -15.6 |

The whole VCO at ss, 85 C, code 0 is the row `output_ss_hot` of every sign-off: -12.8 dBm and
a start-up of 10.1 ns. An earlier run of that case, before the buffer was mended, gave
-15.8 dBm (`buffer-rectification.md`), which is why the case is a row. The buffer bench's
80 mV drive is below the emitter swing the core gives, so its figure is a bound, not the
output row.

Every figure holds its row or budget. The smallest margin is the bottom of the range: 5.06 GHz
at ff, -40 C and with bcs passives, 0.55 to 0.7% under the 5.09 GHz limit. It shrank from 1.7%
when the enable switch moved under the tail and took its capacitance off the emitter node.
