# Varactor bias: quiet taps and gates, slow to settle

## Design

The divider of VREF (four 1 Mohm rhigh) now has no capacitors on its taps VD1 to VD3. Each
level reaches its segment's channel resistors through a filter of its own: 12 Mohm of rhigh
(0.5 x 4017 um, no DC current) into 15 pF of cap_cmim, VD1 to VD3 into VB1 to VB3 and VREF into
VB4, a corner of 0.85 to 0.9 kHz. The gate resistor is 50 ohm of rppd (4 x 0.5 um) instead of
840 ohm; a damper of 840 ohm rppd and 0.86 pF cap_cmim from VG to VSS keeps the common mode's
loss at RF and makes no noise at 1 MHz, where the capacitor is 185 kohm. The channel resistors stay
6.5 kohm (below).

| Node | Before | After |
|---|---|---|
| VG | 840 ohm from VTUNE | 50 ohm from VTUNE, 840 ohm + 0.86 pF to VSS |
| VB1 to VB3 | divider taps, 10 pF each | VD1 to VD3 through 12 Mohm into 15 pF |
| VB4 | VREF through 1 Mohm into 10 pF | VREF through 12 Mohm into 15 pF |

The cell grew from 208.2 x 283.6 um to 230.2 x 433.4 um: the caps are 2 x 3 units of 41 um
(MIM.g) in two rows a side, and the four filter resistors lie in a row under them. The core grew
from 558 x 1116.6 um to 558 x 1266.4 um.

## Results

Phase noise terms from the model bench at tt on the extracted core (`signoff sim
signoff/cabo.toml model --corner tt -j 2`; `build/runs/model0` before, `build/runs/model3`
after), in dBc/Hz at the worst point (code 7, VTUNE 0.79 V) unless a code is named:

| Term | Before, 1 MHz | Before, 100 kHz | After, 1 MHz | After, 100 kHz | Target of step 5 |
|---|---|---|---|---|---|
| tune | -115.6 | -95.6 | -123.7 | -103.7 | -126 at 1 MHz |
| op5, on5 | -116.1, -116.0 | -88.0, -87.9 | -116.7, -116.6 | -96.1, -96.0 | -118 at 1 MHz |
| vb4 | -121.4 | -82.6 | -127.7 | -98.5 | -124 at 1 MHz, -95 at 100 kHz |
| vb2 (code 6) | -122.2 | -84.7 | -130.3 | -101.4 | as vb4 |
| vref | -133.6 | -81.9 | -133.6 | -89.8 | -95 at 100 kHz |
| total, worst point | -107.4 | -76.7 | -108.8 | -82.6 | |

The gates stay 2.3 dB short: K is 584 MHz/V there, and the pin's own 100 ohm alone gives
-125.5 dBc/Hz; the rest needs a lower peak Kvco at code 7. VREF stays short: of its 39 MHz/V at
100 kHz, 38 MHz/V is the bank's own dependence on VREF (the model's unfiltered part), which the
varactor's filters cannot reach; they leave 4.5 MHz/V. The channel nodes stay 1.3 dB short
(below, segment 5). The whole, -108.8 dBc/Hz at 1 MHz, now meets the -108 stretch at tt.

The model bench's DC test current into the taps was 10 nA, sized for the old 1 Mohm taps. Into
12 Mohm it stepped each tap by 130 mV, and the C-V's curvature over that step gave the taps'
unfiltered part errors of up to 170 MHz/V (`build/runs/model1`). It is 1 nA now (13 mV).

At ff_hot the model bench stops in one driven transient (1.32 V, -40 C, 5.2 GHz, 1.6 V):
"timestep too small" in the buffer's xqp1 at 1.05 ns, just after the drive's ramp
(`build/runs/model3_ff`). The same run converged with the earlier netlist of this note's
segment 5 failure; nothing in the varactor moves within that nanosecond. With `reltol=1e-4` beside
`method=gear` in `benches/model/drive.sp` that run converges (`build/runs/drive_try`), and the
deck now has it; the figures at tt above came from the deck before it. At ff_hot with it
(`build/runs/model5_ff`) the worst whole is -109.3 dBc/Hz at 1 MHz (-108.0 in the CI of 70b9aa2),
the taps' worst 100 kHz term -99.4 (vb3, code 5), VREF's -91.4 (code 6) and the gates' worst
1 MHz term -123.7 (code 5).

Open-loop rows on the extracted core (`signoff sim signoff/cabo.toml openloop --corner C
--samples 0 -j 1`; `build/runs/ol_ss3` and `ol_ff3`):

| Row | Limit | Before (CI of 70b9aa2) | After |
|---|---|---|---|
| coverage_low | at most 5.09 GHz | 5.049 (ff_hot) | 5.051 (ff_hot) |
| coverage_high | at least 5.91 GHz | 5.981 (ss_cold) | 5.981 (ss_cold) |
| overlap | at least 50 MHz | 113.4 (ss_cold) | 113.3 (ss_cold) |
| loop_gain, ss, 1.08 V, 85 C | at least 6 dB | 6.59 | 6.59 |
| upper_half_tuning | at least 100 MHz/V | 116.8 (ff_hot) | 113.7 (ff_hot) |
| common_mode | at most 0 dB | -7.33 (ss_cold) | -7.27 (ss_cold) |

The gates' common mode: the in-phase open loop at every code and both tune ends, ss_cold
(`python3 -m cabo.cmtune build/runs/ol_ss3/spec/openloop/ss_cold`; before, the same on the base's
extracted core), with VTUNE driven three ways: the bench's
100 ohm, a short (a loop filter's capacitor at RF), and 100 ohm behind 5 nH (a long wire to it).
Largest in-phase gain at zero phase:

| VTUNE drive | Before (840 ohm) | After (50 ohm, damper) |
|---|---|---|
| 100 ohm | -7.20 dB | -7.27 dB |
| short | -7.18 dB | -7.26 dB |
| 100 ohm + 5 nH | -7.21 dB | -7.06 dB |

Settling from IREF's step: a first script of this work ran the schematic cells of the bias,
varactor and bank and gave 0.77 ms at tt, 1.25 ms at ss_cold and 0.43 ms at ff_hot with fixed
sensitivities; it gave way to the model bench's own settling run of the whole VCO on the
extracted core, with each corner's measured sensitivities. In the CI run of 685d793 that gives
709 us at tt, 725 us at ss_cold and 377 us at ff_hot until the frequency stays within 10 MHz
of its final value. Before, the taps settled in 10 to 20 us. The calibration's settle count must
cover the datasheet's figure.

## Failures met

The chip's MIM area. 20 pF taps (2 x 4 units) put the core at 185829 um2 of MIM against the
kit's 174800 um2 for a whole chip (MIM.gR), which the DRC deck counts as an error. The taps are
15 pF and the resistors 12 Mohm instead of 9 Mohm, whose R C^2 is 1.4 dB less; the core now
uses 171805 um2, 3000 um2 under the limit, and the filters settle 1.3 times slower.

TopMetal1 width at the damper. C15's top-plate exit hung 1 um past the plate, and the step left
a 1.6 um wide piece (TM1.a, 1.64 um). The exit now starts inside the plate.

Fast charge. Switches across the four filter resistors, on until a 20 us RC copy of VREF turns an
NMOS on, were simulated on the schematic cells: VB4 came within 16 mV in 22 us, but VB1 to VB3
still took 0.5 ms at tt, since with the switches on the divider's 1 Mohm sections charge all
three 15 pF at once, a slowest mode of about 23 us. The switches would have to stay on for about
100 us, and a timer of that length from VREF needs about 7 pF of MIM, which MIM.gR does not
leave; a low-resistance divider switched on for the start would load VREF's 20.9 kohm source by
several per cent and leave VB4 off by as much when it turns off. Not built.

Segment 5's channel resistors at 3.5 kohm. Halving them brought op5 and on5 to -118.9 and
-118.8 dBc/Hz at tt (`build/runs/model2`) for 0.05 dB of loop gain at ss, 85 C, but the tank's
conductance then bent sharply at VTUNE 0.84 V at ff, -40 C, 1.32 V, and the model's C-V fit
missed it by 5.3 uS against the 3 uS it allows, at every code (`build/runs/model2_ff`): the model
bench stopped at ff_hot. They are back at 6.5 kohm. The channel nodes need either a fit whose
knees follow a sharper loss step or a flatter C-V at code 7.
