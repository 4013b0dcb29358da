# Crossing runs

The openloop and tran runs here are of the extracted core as it is drawn: Magic's
capacitance-only extraction of `build/layout/cabo_core.gds` with the fingers merged and the
couplings under 1 fF grounded (`make extracted`), the buffer's xschem netlist, the levels
above the core with the estimated wire loads of the coil feed and outputs and the varactor's
feed, and the lumped 0.855 nH coil. The bias, stability, buffer and tank benches hold leaf
cells, not the core, so they simulate the leaves' xschem netlists. The runs were made outside
CI with `signoff sim`, on the redrawn core with the open-loop fixture that returns the base
current (the circuits of the commit that brought `rebalance-after-the-redraw.md`).

## Runs

Each block's shortest bench (bias, stability, buffer, tank, openloop) and the whole VCO's tran
bench were run at the crossings that the specification's ranges allow. `make crossings` runs
the short benches at two of them from the locked corners:

    signoff sim signoff/cabo.toml bias stability buffer tank openloop --corner ss_cold --at temp=85 --samples 0 --out build/runs/ss_hot -j 8
    signoff sim signoff/cabo.toml bias stability buffer tank openloop --corner ff_hot --at temp=-40 --at vdd=1.08 --samples 0 --out build/runs/ff_cold -j 8
    signoff sim signoff/cabo.toml tran --corner ss_cold --at temp=85 --samples 0 --out build/runs/xt_sshot -j 4
    signoff sim signoff/cabo.toml tran --corner ff_hot --at temp=-40 --at vdd=1.08 --samples 0 --out build/runs/xt_ffcold -j 4

The locked corners fix res, cap and hbt with the process, so the passives opposite to the
transistors come from a scratch configuration kept outside the project. It holds the six
benches of `signoff/cabo.toml` with its library and cell entries, these corners in place of
the include, and one row that asks for the tran bench at codes 0, 3 and 7; hbt follows the
transistors.

| Corner | Process | Temp (C) | VDD (V) | res, cap | hbt |
|---|---|---|---|---|---|
| ss_bcs | ss | -40 | 1.08 | bcs | wcs |
| ff_wcs | ff | 85 | 1.32 | wcs | bcs |

    signoff sim crossings.toml bias stability buffer tank openloop tran --corner ss_bcs,ff_wcs --samples 0 --out build/runs/xc -j 4

Apart from the corner header, the decks and cell netlists are those of `make crossings`.

## Results

Figures come from each run's `spec/table.md` and the benches' printed figures. The CT figure is
the stability bench's `vct_err_mv` at heavy load, the pass device's headroom its `vpass_mv`.
The tran rows give the worst of codes 0, 3 and 7. In the ff, -40 C run `--at vdd=1.08` also
holds the Vce case at 1.08 V instead of 1.32 V.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| openloop: f_low / f_high (GHz) | 4.679 / 5.972 | 5.056 / 6.396 | 5.042 / 6.328 | 4.680 / 6.040 |
| openloop: least gain (dB) | 6.60 | 10.47 | 9.38 | 7.76 |
| openloop: in-phase gain (dB) | -9.3 | -8.3 | -8.7 | -8.9 |
| openloop: least band overlap (MHz) | 111 | 171 | 153 | 133 |
| openloop: closure residual (%) | 0.26 | 0.08 | 0.28 | 0.06 |
| stability: phase margin (deg) | 99 | 85 | 89 | 72 |
| stability: CT against Vbe + 0.15 V (mV) / pass headroom (mV) | +89 / 64 | -37 / 98 | -39 / 84 | +95 / 320 |
| bias: IREF pin (V) / tail (mA) | 0.50 / 5.34 | 0.44 / 5.85 | 0.53 / 5.82 | 0.41 / 5.40 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 124 | 54.9 / 116 | 70.0 / 136 |
| buffer at 80 mV drive (dBm) | -17.2 | -15.1 | -15.9 | -15.9 |
| tran: code 3 frequency (GHz) | 5.145 | 5.545 | 5.547 | 5.148 |
| tran: start-up (ns) | 8.75 (code 0) | 6.63 (code 0) | 7.97 (code 0) | 7.12 (code 0) |
| tran: output of the weaker side (dBm) | -12.90 (code 0) | -9.62 (code 0) | -10.89 (code 0) | -10.69 (code 0) |
| tran: peak Vce (V) | 1.242 (1.32 V) | 1.010 (1.08 V) | 1.016 | 1.226 |
| tran: power (mW) | 19.1 to 21.1 | 20.6 to 24.1 | 19.5 to 22.5 | 25.7 to 28.6 |
| tran: against the zero-phase point (%) | 0.17 to 0.46 | 0.80 to 0.97 | 0.57 to 0.79 | 0.27 to 0.56 |

## Findings

- Every row these benches judge holds in all four cases: `coverage_low`, `coverage_high`,
  `overlap`, `loop_gain`, `common_mode`, `openloop_closure`, `tap_stability`, `iref_pin`,
  `upper_half_tuning`, `function`, `tran_agreement`, `startup`, `output` and `vce_peak`. The
  specification states `loop_gain` at ss and 1.08 V only, so the ff figures are given for
  comparison.
- The range's margins: the top leaves 1.05% at ss, 85 C (5.972 GHz) and the bottom 0.66% at
  ff, -40 C, 1.08 V (5.056 GHz); with the estimated wiring put in (`drawn-core.md`) the top
  moves down 0.8% and the bottom 0.5%. Next is the loop gain at ss, 85 C, code 0: 6.60 dB,
  6.12 dB with the estimated wiring.
- These runs are of the circuits of ff6f584. The next commit doubled the tails' source wiring
  in Metal3 and Metal4 and moved the varactor feed's estimate; at the locked corners that moved
  the least loop gain at ss, 85 C from 6.60 to 6.59 dB and the range's ends by under 0.1%, and
  the crossings were not run again.
- `tran_agreement` holds everywhere, with least room at ff, -40 C, 1.08 V, code 0: 0.97%.
- `power` is stated at typical only. At ff, 85 C, 1.32 V with wcs passives the VCO draws up to
  28.6 mW at code 7; at 1.08 V it is 19.1 to 24.1 mW.
- The buffer bench gives under -15 dBm in three cases. It drives the buffer with 80 mV, below
  the core's emitter swing, so its figure is a bound; the whole VCO's output in the tran rows
  above is -12.9 dBm at worst.
- No row covers CT. The tap's offset is across an rsil resistor and rises with temperature on
  purpose: CT sits 89 to 95 mV above Vbe + 0.15 V when hot and 37 to 39 mV below it when cold.
  The pass device has the least headroom at ss, 85 C, 1.08 V: 64 mV.

## Against the schematic runs

The same benches on the schematic with estimated wire loads and the 0.9 nH coil (commit
9b3aae7) gave f_low / f_high of 4.59 / 6.05 GHz at ss, 85 C and 4.97 / 6.50 GHz at ff,
-40 C. The first drawn core narrowed the range by 5 to 6% at the top and 2% at the bottom,
and a smaller coil moved it back up. Since then the bias cell's mirror unit and the buffer's
replica source changed (`rebalance-after-the-redraw.md`), so the bias bench now gives tails of
5.3 to 5.9 mA against 4.8 to 5.2 mA; the tap and the tank's leaves are as they were.

## The quiet bias, rerun

The tap, the varactor and the bias changed for phase noise (`centre-tap-noise.md`,
`varactor-bias-filters.md`, and VBT's filter at 2 Mohm into 36 pF), so their shortest benches
were run again with `make crossings CORES=2` on the circuits of commit 685d793 (extracted core
for openloop, the leaves' netlists for the rest), outside CI, in 6 minutes. The passives
opposite to the transistors were not rerun.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V |
|---|---|---|
| openloop: f_low / f_high (GHz) | 4.677 / 5.968 | 5.055 / 6.393 |
| openloop: least gain (dB) | 6.55 | 10.34 |
| openloop: in-phase gain (dB) | -9.3 | -7.7 |
| openloop: least band overlap (MHz) | 110 | 170 |
| openloop: closure residual (%) | 0.25 | 0.07 |
| openloop: code 3 upper-half tuning (MHz/V) | 279 | 290 |
| stability: phase margin (deg) | 113 | 156 |
| stability: CT against Vbe + 0.15 V (mV) / pass headroom (mV) | +88 / 65 | -37 / 98 |
| bias: IREF pin (V) / tail (mA) / VBT corner (kHz) | 0.50 / 5.29 / 1.5 | 0.44 / 5.62 / 2.3 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 124 |
| buffer at 80 mV drive (dBm) | -17.2 | -15.1 |

Every row that these benches judge holds at both crossings. The tap's loop is now slow (its
light-load unity gain is 7.7 kHz at ss, 85 C and 11 MHz at ff, -40 C, 1.08 V), which its phase
margin shows but which also means CT answers a step in the pair's base current slowly; the
tran bench's start-up row holds at every locked corner.

## The current-source buffer, rerun

The buffer and the bias cell changed for supply power (`supply-power-at-the-upper-codes.md`),
so `make crossings` and the tran bench at both crossings (the last two commands of the first
list) were run again outside CI on the circuits of the commit that brought that note. The
passives opposite to the transistors were not rerun. The tran rows give the worst of codes 0,
3 and 7 at mid-tune, and power the span over every code at VTUNE 0.6 V and 0.

| Bench | ss, 85 C, 1.08 V | ff, -40 C, 1.08 V |
|---|---|---|
| openloop: f_low / f_high (GHz) | 4.671 / 5.960 | 5.049 / 6.386 |
| openloop: least gain (dB) | 6.64 | 10.47 |
| openloop: in-phase gain (dB) | -8.6 | -7.7 |
| openloop: least band overlap (MHz) | 110 | 170 |
| openloop: closure residual (%) | 0.24 | 0.07 |
| openloop: code 3 upper-half tuning (MHz/V) | 279 | 290 |
| stability: phase margin (deg) | 113 | 156 |
| bias: IREF pin (V) / tail (mA) / VBT corner (kHz) | 0.50 / 5.29 / 1.5 | 0.44 / 5.62 / 2.3 |
| tank: step / span (fF) | 69.7 / 128 | 55.1 / 124 |
| buffer at 80 mV drive (dBm) | -15.6 | -14.7 |
| tran: start-up (ns) | 8.75 (code 0) | 5.86 (code 0) |
| tran: output of the weaker side (dBm) | -12.42 (code 0) | -11.86 (code 0) |
| tran: peak Vce (V) | 1.100 (1.32 V) | 0.994 (1.08 V) |
| tran: power (mW) | 18.4 to 19.8 | 17.9 to 20.2 |
| tran: against the zero-phase point (%) | 0.20 to 0.46 | 0.79 to 0.96 |

Every row that these benches judge holds at both crossings. The least room is still
`tran_agreement` at ff, -40 C, 1.08 V, code 0 (0.96%) and the bottom of the range there
(5.049 GHz). The buffer bench's fixed 80 mV drive now gives -15.6 and -14.7 dBm, against
-17.2 and -15.1 before. At ff, -40 C, 1.32 V, mid-tune, the transient lies 0.95% (code 0) and
0.79% (code 7) above the zero-phase point.
