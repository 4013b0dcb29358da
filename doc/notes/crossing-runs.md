# Crossing runs

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow: `make crossings` (ss at 85 C and 1.08 V, ff at -40 C and 1.08 V, through
`signoff sim`), and by hand with the kit's corner libraries for the passives opposite to the
transistors (ss transistors with bcs resistors and capacitors at -40 C and 1.08 V, ff
transistors with wcs at 85 C and 1.32 V), since the locked corners fix res and cap. Figures
are from the schematic. The whole VCO's tran bench was also run at ss, 85 C, code 0.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| openloop: f_low / f_high (GHz) | 4.61 / 6.13 | 5.00 / 6.60 | 5.00 / 6.56 | 4.60 / 6.16 |
| openloop: least gain (dB) | 6.22 | 11.3 | 10.4 | 7.20 |
| openloop: in-phase gain (dB) | -4.0 | -2.7 | -2.2 | -4.7 |
| stability: phase margin (deg) | 85 | 89 | 92 | 75 |
| stability: CT against Vbe + 0.15 V (mV) | +15 | -21 | -22 | +17 |
| bias: IREF pin (V) / tail (mA) | 0.49 / 4.79 | 0.43 / 5.17 | 0.52 / 5.12 | 0.40 / 4.86 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 125 | 54.9 / 117 | 70.0 / 136 |
| buffer at 80 mV drive (dBm) | -19.0 | -17.0 | -17.8 | -17.7 |
| tran, code 0: output (dBm) / start-up (ns) | -15.8 / 12.0 | | | |

The buffer figures were taken before the second buffer fix and the tran row before it too.
The tran at ss, 85 C, code 0 missed the -15 dBm row, so the buffer was mended
(`buffer-rectification.md`) and gives -13.7 dBm there now. The buffer bench's 80 mV drive is
below the emitter swing the core gives, so its figure is a bound and not the output row.

These runs predate the move of the enable switch under the tail; the row `output_ss_hot`
repeats the ss, 85 C, code 0 case in every sign-off. Every other figure holds its row or
budget. The lowest frequency at ff, -40 C and ss with bcs
passives sits at 5.00 GHz, 1.7% under the 5.09 GHz limit, which is the smallest margin found.
