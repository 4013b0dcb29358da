# Centre-tap noise

## Design

`cabo_tap` regulates CTR to one Vbe of the replica QR plus VR = ITAP x RREF. A symmetric OTA
(input pair MPA, MPB on PMOS mirrors MNA, MNB; output branches MNC, MPD, MPE, MNF) drives the
pass device MPP through RS. Since this change a 20 pF Miller cap CM runs from the amplifier's
output X to CTR, over the pass device, and the output branches carry 0.6 uA against 20 uA in
each input branch.

| Device | Before | Now | Why |
|---|---|---|---|
| MPT | 4/2 um, 10 uA | 16/2 um, 40 uA | input pair's current |
| MPA, MPB | 10/1 um | 40/1 um | thermal and flicker noise of the pair |
| MNA, MNB | 8/2 um | 32/2 um | same density, so NA keeps the pair saturated at ff_hot |
| MNC, MNF | 4/2 um, 2.5 uA | 1/2 um, 0.6 uA | less noise current into X |
| MPD, MPE | 1/4 um | 1/20 um | PD stays below X, which keeps the offset and CT's level |
| RS | 850 ohm | about 30 ohm | its noise reaches CT unattenuated |
| MPP | 120/0.3 um | 240/0.6 um | flicker; same headroom at ss_cold |
| CM | none | 20 pF, X to CTR | see below |

## Cause

At tt, code 7, VTUNE 0.79 V, CT carried 71 nV/rtHz at 1 MHz (the ct term -112.2 dBc/Hz). The
tap's `.noise` with the bias cell's ITAP copy as its source and the stability bench's loads
(a deck under `build/tapnoise`, not part of the project) gave 70 nV/rtHz, of which the
amplifier was 60 nV/rtHz and ITAP's mirror 36 nV/rtHz. The loop crossed at 2.9 MHz, so CT
followed the amplifier's input noise at 1 MHz. Most of it came from the output branches: at
half the input branch's current, their noise referred to the input is four times their share
in power.

Filtering VR (0.55 Mohm rhigh into 10 pF) removed the mirror's part and left 60 nV/rtHz. No
sizing of that amplifier within 0.1 mW reached 11 nV/rtHz while the loop crossed above
1 MHz: eight devices in weak inversion need about 37 uA in each branch.

## Fix

Above the main loop's crossing, CT's noise is the noise current into X integrated on X's
capacitance and amplified by the pass stage. A small output current and a large capacitance
at X both lower it. A 38 pF CX to VDD gave 10 nV/rtHz at 1 MHz, but with it the core broke
the kit's MIM.gR rule (at most 174800 um2 of MIM per chip; 188505 um2). The Miller cap over
the pass device counts about 3.5 times (1 + the pass stage's gain) for the same area, and its
local loop also holds CT against the pass device's own noise. CM is sized to what MIM.gR
leaves: the core now has 171229 um2.

The RC filter on VR was dropped with the large CX: with CM, ITAP's mirror reaches CT at
about 20 nV/rtHz at 100 kHz and under 1 nV/rtHz at 1 MHz, and its 10 pF did more as part of
CM.

## Results

Model bench on the extracted core (`signoff sim signoff/cabo.toml model --corner C`), the ct
term at the worst point of each corner, in dBc/Hz; before is the CI run of 70b9aa2:

| Corner | ct, 100 kHz | ct, 1 MHz | whole, 1 MHz before | whole, 1 MHz now |
|---|---|---|---|---|
| tt (code 7, 0.79 V) | -93.4 (was -87.7) | -133.3 (was -112.2) | -107.4 | -109.5 |
| ss_cold (code 7, 0.55 V) | -113.2 | -145.4 | -111.9 | -112.0 |
| ff_hot (code 5, 0.50 V) | -95.0 | -135.1 | -108.0 | -109.3 |

The bench now gives CT a sensitivity of 75.5 MHz/V at tt against 49 before. It divides the
frequency step of its 6 ns driven runs by CT's step at the operating point (22.8 mV for
+-300 uA); in those runs CT's mean moves by 39.8 mV, so the figure is high, and the ct terms
above err high with it. CT's noise itself is 4.0 nV/rtHz at 1 MHz.

Tap deck (schematic, stand-in loads), CT noise in nV/rtHz:

| Corner | 100 kHz before | 100 kHz now | 1 MHz before | 1 MHz now |
|---|---|---|---|---|
| tt | 118 | 40 | 70 | 4.0 |
| ss_cold | 88 | 7.3 | 17 | 1.8 |
| ff_hot | 121 | 48 | 76 | 4.8 |

At 100 kHz the output branches' thermal and flicker noise (MNF, MNC, MPE, MPD, 31 nV/rtHz
together at tt) and ITAP's mirror (21 nV/rtHz) remain; both fall with more CM, which MIM.gR
does not allow.

Stability bench (schematic): phase margin 120.7, 112.6 and 120.6 deg at tt, ss_cold and
ff_hot (76.3 at worst before), with one crossing at 22 to 26 MHz at tt and ff_hot (the local
loop) and 8 kHz at ss_cold, where the pass device is in triode. CT moves by -0.9 mV at tt,
-0.5 mV at ss_cold and +1.1 mV at ff_hot, and the pass device keeps 49 mV at ss_cold.

The cell draws 24 uA more (stability bench, tt). The tran bench's power at tt reads
23.54 mW against 23.36 mW, 0.17 mW more: in its 30 ns window the supply current is still
settling, and of the difference about 90 uA is the buffer's and 20 uA the core's
(a rerun of the settled transient with the buffer's supply on its own ammeter).

Tran bench on the extracted core: every row holds at tt (`--corner tt`, 10 mismatch
samples) and at ss_cold (`--samples 0`). Start-up at ss_cold, code 3 is 14.1 ns against
12.9 ns before: the amplitude jumps to about 0.18 V right after the enable edge and then
grows slowly, and 90% of the final amplitude lies just above that step, which is 7 mV lower than
before, so a small change of the step moves the figure by a nanosecond.

## Drawing

The mirror devices' rails in `proc mos` collide for fingers narrower than 1 um, so MPD and
MPE are 1 um wide and 20 um long rather than 0.5 by 12. RREF moved 10 um left to clear them.
