# Crossing runs

The openloop and tran runs here are of the extracted core as it is drawn: Magic's
capacitance-only extraction of `build/layout/cabo_core.gds` with the fingers merged and the
couplings under 1 fF grounded (`make extracted`), the buffer's xschem netlist, the levels
above the core with the estimated wire loads of the coil feed and outputs, and the lumped
0.836 nH coil. The bias, stability, buffer and tank benches hold leaf cells, not the core, so
they simulate the leaves' xschem netlists. The runs were made outside CI with `signoff sim`,
on the circuits of commit 7746567.

## Runs

Each block's shortest bench (bias, stability, buffer, tank, openloop) and the whole VCO's tran
bench were run at the crossings that the specification's ranges allow. `make crossings` runs
the short benches at two of them from the locked corners:

    signoff sim signoff/cabo.toml bias stability buffer tank openloop --corner ss_cold --at temp=85 --samples 0 --out build/runs/ss_hot -j 8
    signoff sim signoff/cabo.toml bias stability buffer tank openloop --corner ff_hot --at temp=-40 --at vdd=1.08 --samples 0 --out build/runs/ff_cold -j 8
    signoff sim signoff/cabo.toml tran --corner ss_cold --at temp=85 --samples 0 --out runs/xt2_sshot -j 8
    signoff sim signoff/cabo.toml tran --corner ff_hot --at temp=-40 --at vdd=1.08 --samples 0 --out runs/xt2_ffcold -j 8

The locked corners fix res, cap and hbt with the process, so the passives opposite to the
transistors come from a scratch configuration kept outside the project. It holds the six
benches of `signoff/cabo.toml`, their rows without corner limits, and these corners in place
of the include; hbt follows the transistors.

| Corner | Process | Temp (C) | VDD (V) | res, cap | hbt |
|---|---|---|---|---|---|
| ss_bcs | ss | -40 | 1.08 | bcs | wcs |
| ff_wcs | ff | 85 | 1.32 | wcs | bcs |

    signoff sim crossings.toml bias stability buffer tank openloop --corner ss_bcs,ff_wcs --samples 0 --out runs/xc/out3 -j 6
    signoff sim crossings.toml tran --corner ss_bcs,ff_wcs --samples 0 --out runs/xc/tran2 -j 8

Apart from the corner header, the decks and cell netlists are those of `make crossings`.

## Results

Figures come from each run's `spec/table.md` and the benches' printed figures. The CT figure is
the stability bench's `vct_err_mv` at heavy load, the pass device's headroom its `vpass_mv`.
The tran rows give the worst of codes 0, 3 and 7. In the ff, -40 C run `--at vdd=1.08` also
holds the Vce case at 1.08 V instead of 1.32 V.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| openloop: f_low / f_high (GHz) | 4.683 / 5.938 | 5.067 / 6.374 | 5.043 / 6.291 | 4.694 / 6.021 |
| openloop: least gain (dB) | 6.40 | 10.5 | 9.57 | 7.50 |
| openloop: in-phase gain (dB) | -9.9 | -8.0 | -9.1 | -8.8 |
| openloop: least band overlap (MHz) | 102 | 159 | 141 | 123 |
| stability: phase margin (deg) | 99 | 85 | 89 | 72 |
| stability: CT against Vbe + 0.15 V (mV) / pass headroom (mV) | +89 / 64 | -37 / 98 | -39 / 84 | +95 / 320 |
| bias: IREF pin (V) / tail (mA) | 0.49 / 4.79 | 0.43 / 5.17 | 0.52 / 5.12 | 0.40 / 4.86 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 124 | 54.9 / 116 | 70.0 / 136 |
| buffer at 80 mV drive (dBm) | -16.9 | -14.8 | -15.6 | -15.6 |
| tran: code 3 frequency (GHz) | 5.196 | 5.597 | 5.599 | 5.200 |
| tran: start-up (ns) | 9.32 (code 0) | 6.42 (code 0) | 7.75 (code 0) | 7.50 (code 0) |
| tran: output of the weaker side (dBm) | -13.76 (code 0) | -10.51 (code 0) | -11.80 (code 0) | -11.48 (code 0) |
| tran: peak Vce (V) | 1.234 (1.32 V) | 1.006 (1.08 V) | 1.011 | 1.218 |
| tran: power (mW) | 17.8 | 19.1 | 18.1 | 24.1 |
| tran: against the zero-phase point (%) | 1.41 to 1.59 | 1.71 to 1.81 | 1.80 to 1.94 | 1.29 to 1.35 |

## Findings

- Every row these benches judge holds in all four cases: `coverage_low`, `coverage_high`,
  `overlap`, `loop_gain`, `common_mode`, `tap_stability`, `iref_pin`, `upper_half_tuning`,
  `function`, `startup`, `output` and `vce_peak`. The specification states `loop_gain` at ss
  and 1.08 V only, so the ff figures are given for comparison.
- The range's margins are the thinnest: the top leaves 0.47% at ss, 85 C (5.938 GHz) and the
  bottom 0.46% at ff, -40 C (5.067 GHz). With the 0.84 nH coil they were 0.23% and 0.69%;
  0.836 nH splits them (`drawn-core.md`). Next is the loop gain at ss, 85 C, code 0: 6.40 dB,
  0.40 dB over the row.
- `tran_agreement` misses in every case, as at the locked corners; the worst is 1.94% at ss
  with bcs passives, code 7. It is on the pending list.
- `power` is stated at typical only. At ff, 85 C, 1.32 V with wcs passives the VCO draws
  24.1 mW, over the typical row's 24 mW; at 1.08 V it is 17.8 to 19.1 mW.
- The buffer bench gives under -15 dBm in three cases. It drives the buffer with 80 mV, below
  the core's emitter swing, so its figure is a bound; the whole VCO's output in the tran rows
  above is -13.8 dBm at worst.
- No row covers CT. The tap's offset is across an rsil resistor and rises with temperature on
  purpose: CT sits 89 to 95 mV above Vbe + 0.15 V when hot and 37 to 39 mV below it when cold.
  The pass device has the least headroom at ss, 85 C, 1.08 V: 64 mV.

## Against the schematic runs

The same benches on the schematic with estimated wire loads and the 0.9 nH coil (commit
9b3aae7) gave f_low / f_high of 4.59 / 6.05 GHz at ss, 85 C and 4.97 / 6.50 GHz at ff,
-40 C. The drawn core narrowed the range by 5 to 6% at the top and 2% at the bottom, and the
smaller coil moved it back up. The least gain at ss, 85 C fell from 6.71 to 6.40 dB, and the
in-phase gain rose from -11 to -12 dB to -8 to -10 dB. The leaf benches' figures are the
same as then, since those leaves have not changed.
