# Open-loop bench under-loaded the tank

The open-loop fixture loaded each broken base by a copy of the base current that the unit test
drive draws (an F source from TP to EMP). At zero phase the returned voltage is several times
the drive, so the tank saw a quarter to a fifth of the real base load, and the copy also put
the base current into the emitter node a second time, where the driven transistor already
delivers it.

Fix: a second cabo_core in the fixture (`benches/openloop.inc`) has its bases on the tank and
its tank, emitter and tail terminals held at the first core's voltages by unit voltage
sources. Its bases then draw from the tank what the closed loop's bases would draw from the
returned voltage, at every frequency, with the base wiring of the same netlist, and nothing
returns to the emitter. The tran bench's open-loop copy uses the same fixture.

| Case, first-cut circuit, schematic | Copy of the drive's base current | Base load by a second core |
|---|---|---|
| tt, code 3, VTUNE 0.6 V, zero phase | 5.378 GHz | 5.209 GHz |
| tt, code 0, VTUNE 0.6 V, zero phase | not run | 4.830 GHz |
| tt, coverage over codes and tune | 4.838 to 6.483 GHz | 4.719 to 6.174 GHz |
| ss, -40 C, coverage | 5.04 to 6.28 GHz worst (sign-off run) | 4.549 to 5.967 GHz |
| ss, 85 C, 1.08 V, least loop gain | 6.66 dB | 7.35 dB |
| tt transient against zero phase, codes 0 and 3 | 1.11% below (code 3) | 2.10% and 2.11% above |

Runs: `signoff sim signoff/cabo.toml openloop --corner tt` and `--corner ss_cold`, and
`tran --corner tt`, on the first-cut schematics, before and after the fixture change.

With the load right, the loop gain is higher than with the copy (the zero-phase point moves
to where the tank's own phase is steeper), and the transient runs above the small-signal
zero-phase point instead of below it. The re-balance of the core that followed is in
`transient-below-zero-phase.md`.

## Base current into the emitter node

The second core still left one current out. The floating drive sits across the driven base's
junction, so the driven base's AC current, base-collector part included, flows out of EMP
into the drive and back, and never reaches EMP from the tank as it does in the closed loop.
The load core's bases draw that current from the tank, but the source that holds the load's
emitter absorbed it. The fixture now copies the load core's whole base current (a zero-volt
sense source at its bases and an F source) into EMP through 10 nF, with 10 uH to ground for
the DC, which the driven base already delivers through its junction.

The bench also closes the fixture on itself: the return drives the base (an E source in
series with the test source, whose AC is then zero), a 1 mA differential current is injected
at the tank, and the node voltages at TP, TN, EMP and EMN are compared from 4 to 7 GHz with
those of the closed loop under the same injection. `closure_residual_pct` is the largest
difference as a share of the closed loop's largest node voltage at the same frequency.

| Fixture, drawn core of 9a3a32e, tt | Lowest (code 0, VTUNE = VDD) | Code 3, VTUNE = VDD to 0 | Least gain | Closure residual |
|---|---|---|---|---|
| Load core, its base current absorbed (before) | 4.8567 GHz | 5.1727 to 5.4585 GHz | 8.65 dB | 9.35% |
| Drive from a grounded copy of EMP, no copy | 4.8774 GHz | 5.1943 to 5.4827 GHz | 8.50 dB | 0.08% |
| Load core, whole base current copied into EMP (kept) | 4.9009 GHz | 5.2251 to 5.5198 GHz | 8.14 dB | 0.08% |

At ss, 85 C, 1.08 V the kept fixture gives 5.89 dB of least gain (8.65 dB before at tt,
6.40 dB before at this corner), a range of 4.729 to 6.028 GHz and a residual of 0.21%.

Runs: `signoff sim signoff/cabo.toml openloop --corner tt` (and `--corner ss_cold --at
temp=85`) on the extracted core of 9a3a32e, with `benches/openloop.inc` as kept, and twice
more at tt from scratch copies of the project with the copy's gain at 0 and, for the second,
the drive's reference moved from EMP to an E-source copy of EMP at ground. Both exact
fixtures close on themselves; away from unity gain they differ, the grounded drive reading
0.5% lower and 0.4 dB higher. The kept fixture is the break across the junction that
the specification's open-loop command and Anderson's paper (section "Open loop oscillator
design") describe.
