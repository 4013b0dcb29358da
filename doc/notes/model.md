# The model and its bench

`cabo/model.py` holds the equations and `cabo/modelbench.py` the sign-off bench `model`,
which simulates its own block runs of the extracted core at each corner
(`benches/model/*.sp`) and fits the model to them. Nothing is read from the other benches.

## What the bench runs

| Run | Deck | At | Gives |
|---|---|---|---|
| Tank | `tank.sp` | every code, VTUNE 0 to 1.32 V in 0.12 V steps, at the corner, the supply ends other than its own, and the temperature end farthest from its own | the closed VCO's small-signal admittance at TP-TN, 4.4 to 8 GHz; the coil of `spice/cabo_coil.sp` is taken out, leaving the core's |
| Drive | `drive.sp` | code 3, VTUNE 0.6 V, 5.2 and 5.9 GHz, 0.35 to 1.85 V differential peak, at the same conditions | the admittance that a sine on TP-TN sees, less the small-signal one: the pair's describing function |
| Transient | `tran.sp` | code 3, VTUNE 0.6 V, the corner | frequency and amplitude at TP-TN, which the model is held to |
| Open loop | `fixture.sp` | each code and tune where the model puts 5.85 GHz | loaded Q, the loaded tank's conductance, the whole noise the tank sees |
| Low-frequency nodes | `lf.sp` | the same points | each node's noise, its DC sensitivity, and the taps' and VREF's transfer to the varactor at the offsets; the emitters' flicker corner |
| Drive with a DC step | `drive.sp` | the same points, at the model's frequency and amplitude | the large-signal sensitivity to VBT and CT |
| Frequency noise | `fmsum.sp` | the same points, with the sensitivities above | `.noise` of the sum of K v over the nodes that move the varactor or the pair directly |
| Settling | `settle.sp` | the worst point at 1 MHz, IREF rising from 0 over 100 ns, 1 ms | the gate, channel, CT, VBT and VREF voltages against time |

The oscillation is where the coil's, the core's and the pair's correction's admittances sum to
zero. Leeson's equation takes Q from the open loop, the tank power from the model's amplitude
and the loaded tank's conductance, the noise factor as the tank's whole noise current against
4kTG, and the flicker corner from a fit of white plus 1/f noise to the emitters' noise.

The low-frequency nodes add their frequency noise with its phase. A B source in `fmsum.sp`
sums K_i v_i over the varactor's gates, its ten channel nodes, CT and VBT, each K measured at
that node, and its `.noise` density S gives S^2 / (2 df^2). A divider tap's or VREF's noise
reaches the sum through the channel nodes, once and with its sign. VREF also biases the band
bank, a path that passes through none of these nodes: the part of VREF's DC sensitivity that
the channel nodes do not explain enters the sum as VREF's own entry, unfiltered. Each node's
own (K v_n)^2 / (2 df^2), with the taps' and VREF's K taken at each offset through the
divider, stays as the breakdown; their plain sum, which counts a tap twice and ignores signs,
is kept as `independent_total_dbc` for comparison.

The worst point is picked over every code and tune that reach 5.85 GHz, separately at 1 MHz
(`pn_1mhz_dbc`) and at 100 kHz (`pn_100k_dbc`).

The plain sum does not always err high. At tt, code 7, VTUNE 0.79 V (model, extracted core,
run `build/runs/model`):

| Offset | Leeson | FM with phase | Total with phase | Total as independent |
|---|---|---|---|---|
| 100 kHz | -90.6 | -78.0 | -77.7 | -76.7 |
| 1 MHz | -116.1 | -106.5 | -106.1 | -107.4 |

At 100 kHz the taps lead, and counting each tap at its own node and again at its two channel
nodes overstates it by 1 dB. At 1 MHz the two channel nodes of a segment, which share their
tap's noise, add in amplitude, and CT's noise reaches the channel nodes through the tank and
the varactor's series MIM capacitors, a path that CT's DC sensitivity cannot see, with the sign
of CT's own term (CT, VREF and the channel nodes alone: -107.5 with phase, -109.2 as
independent). The centre-tap regulator's amplifier leads the noise at both CT and segment 5's
channel nodes in `.noise`'s device list. The total is 1.3 dB worse than the plain sum.

| Corner | Worst at 1 MHz | With phase | As independent | Worst at 100 kHz | With phase | As independent | settle_us |
|---|---|---|---|---|---|---|---|
| tt | code 7, 0.791 V | -106.1 | -107.4 | code 7 | -77.7 | -76.7 | 45.0 |
| ss_cold | code 7, 0.553 V | -111.9 | -111.9 | code 7 | -82.7 | -82.7 | 69.1 |
| ff_hot | code 5, 0.497 V | -106.8 | -108.0 | code 5 | -77.1 | -75.4 | 30.8 |

The corners are from runs `build/runs/model`, `model_ss` and `model_ff` of the model bench
(model fitted to the extracted core), in dBc/Hz at 5.85 GHz.

## Settling after IREF starts

At the worst 1 MHz point `settle.sp` runs the whole VCO for 1 ms with IREF rising from 0 to
50 uA over 100 ns through the pin's 10 Mohm. ENABLE is high from the start and there is no
noise kick, so the pair stays at its operating point and the run takes 0.5 us steps. The
frequency error is the sum of K_i (v_i(t) - v_i(end)) over the summed nodes with the same K's
as the noise sum, and `settle_us` is the time from IREF's start after which it stays within
10 MHz. The error is taken against the run's last value, so the last tenth of the run must
move by less than 1 MHz, or the bench fails. At tt, code 7, the error starts at -416 MHz and
stays within 10 MHz after 45.0 us. VREF comes within 1 mV of its end after 41 us, segment 5's
channel nodes (210 MHz/V each) after 73 us and those of segments 2 to 4, whose K is small at
this point, after about 100 us. CT and VBT settle here as they do around the idle pair, with
the K's of the oscillating one, so their share of the error is an estimate. The stage and the
two sums' runs add about 10 s to the bench.

## Failures met on the way

**The small-signal tank is far from the oscillation.** At tt, code 3, VTUNE 0.6 V the closed
VCO's small-signal susceptance crosses zero at 5.80 GHz with -4.2 mS of conductance, while the
transient runs at 5.33 GHz. The pair's negative resistance in series with C1 and C2 hides most
of their capacitance at small signal. Driven at 0.80 V the whole admittance is -0.04 - 0.05j mS
at 5.33 GHz, which is the transient's point, so the model takes the pair from driven runs
(the describing function) and only the tank from AC runs.

**A polynomial C-V fit dipped at the tune ends.** A seventh-degree polynomial in VTUNE left
1 fF at the segments' knees and dipped 2 fF below the data between 0 and 0.12 V, which put a
10 MHz bump on the tuning curves. The fit is now a line plus logistic steps at seven fixed
knees 0.08 V wide, linear in its weights: 0.25 fF at most from the data and no bump.

**The first sensitivity runs moved the taps.** 1 uA into a channel node flows on through its
6.5 kohm into the divider tap, whose DC resistance is hundreds of kohm, so the node moved by
0.6 V and took its tap, its partner and the next taps with it. Each channel node's current now
returns from its own tap, so only its channel resistor carries it (6.5 mV), and the taps take
10 nA.

**A DC sensitivity overstated VREF at 1 MHz.** VREF moves every segment at DC (613 MHz/V at tt,
code 7), but only through the divider, whose taps hold 10 pF; at 1 MHz little of VREF's noise
reaches the channel nodes. Its term read -109.9 dBc/Hz and was the largest. The taps and VREF
now take their sensitivity at each offset from an AC run to the gate and channel nodes (40
MHz/V for VREF at 1 MHz), and the term reads -133.6 dBc/Hz.

**At ff_hot the small-signal resonance left the sweep.** At small amplitude the core's
capacitance is least, and at ff_hot, code 7, VTUNE 0 the resonance lay above 7 GHz. The sweeps
run to 8 GHz, and amplitudes whose resonance still lies above the sweep are left out of the
solution. The oscillation there reaches 1.35 V, so the drives run to 1.85 V.

## Agreement and limits

The model resolves frequency to about 0.1% (the C-V fit, the quadratic in amplitude, the
linear step between the two drive frequencies), so it cannot resolve pushing, which is
9 MHz/V or 2 MHz over the supply range; the pushing bench's transients judge that row.

## The planted fault that moves a model figure

`tests/faults/channel_resistors_rhigh.patch` draws and netlists the varactor's channel
resistors in rhigh, the first cut's kind, at the same size: about 34 kohm instead of 6.5 kohm.
In the model bench at tt the worst phase noise at 1 MHz from 5.85 GHz goes from -107.4 to
-97.8 dBc/Hz (code 7; both with the terms summed as independent, before the sum with phase): the channel nodes' terms rise by 8 dB and the large-signal sensitivity
to CT grows from 49 to 218 MHz/V. Three other slips were tried first, each in a scratch copy:

| Slip | Outcome |
|---|---|
| VREF filter capacitors drawn as one 63 um unit each | the layout's plate ties miss a smaller plate, so LVS fails; not a fault that the two views share |
| Channel resistors 125 um long instead of 12.5 um | they overlap the varactor's wiring and LVS fails |
| VBT filter capacitor drawn as one unit (6 pF) | VBT's term rose 10 dB, but the amplitude rose too and the total stayed at -105 dBc/Hz |
