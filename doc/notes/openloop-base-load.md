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
