# Leeson's constant, checked by phase diffusion, and where the estimate holds

The model's Leeson term is (2 F k T / P)(1 + (f0 / (2 Q df))^2)(1 + fc / df), with F the
loaded tank's whole noise current against 4 k T G and P = G A^2 / 2. That constant is four
times (6.0 dB above) Leeson's original form as Anderson writes it in equation (10) of
"Design of a Low-Voltage 5 to 6 GHz Voltage-Controlled Oscillator for 802.11 Applications",
0.5 F k T / P. For a white current of density S_i across a tank of capacitance C, the
2 F k T / P form reduces to S_i / (4 C^2 A^2 (2 pi df)^2), the phase part of the noise of a
sine, so the two forms differ in what they call F and P, and a run of the transistors decides.

## The run

`make diffusion` runs the whole VCO (extracted core) at tt, code 7, VTUNE 0.791 V, the model's
worst 5.85 GHz point, with a seeded white current of 300 pA/rtHz across TP-TN (26 dB over the
tank's own 15 pA/rtHz, which the bench's kick still injects) for 430 ns, six seeds. From 30 ns
on, the rising zero crossings of TP - TN are taken (a cubic through four samples), the seeds'
mean is taken off each seed's crossing times, and the variance of the timing error's increments
is fitted as a + s tau over lags of 1 to 20 ns. The phase then walks with c = w0^2 s, and
L(df) = c / (4 pi^2 df^2), whatever the convention. The model's figure for the same current
uses the point's Q, conductance and amplitude from the model bench's record at tt.

Recorded on the circuits of commit 3842cb6 (the model bench run at tt that gave -107.4 dBc/Hz
at 1 MHz with the independent sum), 6 seeds, 39 minutes on 6 cores of a loaded machine:

| Figure | Value |
|---|---|
| Frequency in the run | 5.8696 GHz |
| Timing-error growth | 0.0193 fs^2/ns |
| Run, L(1 MHz) | -91.77 dBc/Hz (jackknife standard error over seeds: -92.27 to -91.32) |
| Model, 2 F k T / P form | -92.21 dBc/Hz |
| Model, 0.5 F k T / P form | -98.23 dBc/Hz |

The run lies 0.44 dB above the model's form and 6.5 dB above the original one, so the model
keeps 2 F k T / P. The aim of -113 dBc/Hz at 1 MHz at tt rested on the lower constant and is
out of reach by this route.

## Failures on the way

**Every seed ran the same noise.** sign-off's header carries `.option seed=1`, and ngspice keeps
the first seed it reads, so a second `.options seed=N` in the parameters changed nothing: the six
records were identical and the jackknife's spread was zero. The run now rewrites the header's
seed line in each seed's folder and fails if that line is not there exactly once.

**The bias was still settling.** With the seeds' records fitted one by one, the growth rose
faster than the lag (0.022 fs^2/ns at 0.2 ns, 0.23 at 40 ns) and read -83.6 dBc/Hz, 8.6 dB
over the model. The seeds shared a bend of about 12 ps in their timing over the record: the
bias nodes still moving after the start at 1 ns, the same in every seed. Taking the seeds'
mean off each record (scaled by sqrt(N / (N - 1)) for the share of each walk that the mean
holds) left a growth flat within 10% from 0.2 to 40 ns. The synthetic test
`test_a_drift_common_to_every_seed_is_taken_off` keeps this.

## Where the estimate holds

L(df) read as S_phi / 2 is a small-angle reading. Where the frequency noise is large against
the offset it stops describing a spectrum: there the noise sets the carrier's linewidth. The
rule used is the beta separation line of Di Domenico, Schilt and Thomann, "Simple approach to
the relation between laser frequency noise and laser line shape" (Applied Optics 49, 2010):
frequency noise above S_nu(f) = 8 ln 2 f / pi^2 widens the line, which in phase-noise terms is
L(df) = 4 ln 2 / (pi^2 df), -55.5 dBc/Hz at 100 kHz and -45.5 at 10 kHz. The datasheet draws that
line and shades the offsets below the highest one at which a corner's total lies above it. The
model bench at 3842cb6 with the correlated sum crossed it at 20 kHz at tt and 16 kHz at ff_hot.
