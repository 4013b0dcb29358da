# Crossing runs

These runs are of the re-balanced core: three npn13G2 (Nx=10) a side, 0.4 ohm of rppd
degeneration between the emitters and the emitter node, the centre tap's offset set by an rsil
RREF in the tap, and 6.5 kohm rppd on the varactor channel nodes. They use the circuits of
commit 9b3aae7 on the schematic: the leaf cells' xschem netlists, `spice/cabo_core.sp` with its
estimated wire loads (40 fF on TP and TN, 20 fF on EMP and EMN), the levels above it and the
lumped coil. Nothing here is drawn or extracted. The core has since been drawn and the coil
re-centred to 0.84 nH for the extracted core (`drawn-core.md`); these runs have not been made
again on that, which stays on the pending list.

## Runs

Each block's shortest bench (bias, stability, buffer, tank, openloop) was run outside CI at the
crossings that the specification's ranges allow. `make crossings` runs two of them from the
locked corners:

    signoff sim signoff/cabo.toml bias stability buffer tank openloop --corner ss_cold --at temp=85 --samples 0 --out build/runs/ss_hot -j 8
    signoff sim signoff/cabo.toml bias stability buffer tank openloop --corner ff_hot --at temp=-40 --at vdd=1.08 --samples 0 --out build/runs/ff_cold -j 8

The locked corners fix res, cap and hbt with the process, so the passives opposite to the
transistors come from a scratch configuration kept outside the project. It holds the five
benches of `signoff/cabo.toml`, its rows for them, rows that print the other figures below, and
these corners in place of the include. hbt follows the transistors.

| Corner | Process | Temp (C) | VDD (V) | res, cap | hbt |
|---|---|---|---|---|---|
| ss_bcs | ss | -40 | 1.08 | bcs | wcs |
| ff_wcs | ff | 85 | 1.32 | wcs | bcs |

    signoff sim crossings.toml bias stability buffer tank openloop --corner ss_bcs --schematic --samples 0 --out runs/ss_bcs -j 2
    signoff sim crossings.toml bias stability buffer tank openloop --corner ff_wcs --schematic --samples 0 --out runs/ff_wcs -j 2

Apart from the corner header, the decks and cell netlists of these two runs are the same as
those of `make crossings`.

## Results

Figures are from the schematic. They come from each run's `spec/table.md`, the benches' `run.log`
and the openloop `post.log`. The CT figure is the stability bench's `vct_err_mv` at heavy load.
Every figure below was printed by its bench. None is estimated.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| openloop: f_low / f_high (GHz) | 4.59 / 6.05 | 4.97 / 6.50 | 4.95 / 6.41 | 4.60 / 6.13 |
| openloop: least gain (dB) | 6.71 | 10.8 | 9.86 | 7.79 |
| openloop: in-phase gain (dB) | -12.0 | -11.0 | -11.3 | -11.7 |
| openloop: least band overlap (MHz) | 106 | 168 | 150 | 129 |
| stability: phase margin (deg) | 99 | 85 | 89 | 72 |
| stability: CT against Vbe + 0.15 V (mV) | +89 | -37 | -39 | +95 |
| bias: IREF pin (V) / tail (mA) | 0.49 / 4.79 | 0.43 / 5.17 | 0.52 / 5.12 | 0.40 / 4.86 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 124 | 54.9 / 116 | 70.0 / 136 |
| buffer at 80 mV drive (dBm) | -16.9 | -14.8 | -15.6 | -15.6 |

## Findings

- Every row that these benches judge holds in all four cases: `coverage_low`, `coverage_high`,
  `overlap`, `loop_gain`, `common_mode`, `tap_stability` and `iref_pin`. The specification states
  `loop_gain` at ss and 1.08 V only, so the two ff figures are given for comparison.
- The smallest margin is the loop gain at ss, 85 C, code 0: 6.71 dB, 0.71 dB over the row. Next
  is the top of the range at ss, 85 C: 6.05 GHz, 2.3% over 5.91 GHz. The bottom of the range
  leaves 2.4% at ff, -40 C (4.97 GHz) and 2.8% at ss with bcs passives (4.95 GHz).
- In three cases the buffer bench gives less than the -15 dBm of row `output`: -16.9 dBm at
  ss, 85 C and -15.6 dBm in both opposite-passive cases. The bench drives the buffer with 80 mV,
  which is below the emitter swing of the core, so its figure is a bound and not the row.
  The row is judged on the whole VCO by the tran bench, and these runs did not include it. Its
  last figure at ss, 85 C, code 0 is -12.9 dBm, with a start-up of 9.2 ns, from the local
  sign-off of c61c493 in the README. The whole VCO was not run again at the two opposite-passive
  crossings.
- No row covers CT. The tap's offset is across an rsil resistor and rises with temperature on
  purpose. CT sits 89 to 95 mV above Vbe + 0.15 V when hot and 37 to 39 mV below it when cold.
  The pass device has the least headroom at ss, 85 C, 1.08 V: 64 mV (`vpass_mv`).

## Against the first cut

The first cut had four npn13G2 a side and was run before the open-loop bench was corrected.

- **Range:** it now sits 1 to 4% lower: 4.59 to 4.97 GHz at the bottom (was 4.65 to 5.06)
  and 6.05 to 6.50 GHz at the top (was 6.24 to 6.74). The bottom's least margin grew from 0.55%
  to 2.4%, and the top's at ss, 85 C shrank from 5.6% to 2.3%.
- **Loop gain:** the least loop gain at ss, 85 C is 6.71 dB (was 6.66). At ff, -40 C and with
  bcs passives it fell by 1.0 dB, to 10.8 and 9.86 dB.
- **In-phase gain:** it is -11 to -12 dB (was -1.9 to -5.3).
- **Stability:** the phase margin is 72 to 99 deg (was 75 to 92). CT moved from +15 to +17 and
  -21 to -22 mV to the figures above.
- **Bias, tank and buffer:** these are the same to the first cut's digits, except for a span
  1 fF lower at ff, -40 C and with bcs passives.
