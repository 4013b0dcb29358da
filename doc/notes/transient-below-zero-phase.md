# Transient runs below the open-loop zero-phase frequency

At the top code the whole VCO oscillates 1.3 to 2.6% below the open-loop bench's zero-phase
frequency (code 7), against the 1% row; code 0 is within 0.3 to 0.8% and code 3 within 0.7
to 1.4%.

In the open-loop bench the loop is broken at the base-emitter junction and the tank is loaded
by a copy of the base current, so at small signal the return ratio is that of the pair's
transconductance. Its phase at the tank's own resonance is set by the tank loss against the
series C1-C2 capacitance, which by hand puts the zero-phase point about 2% above that
resonance. The oscillation settles where the large-signal loop has zero phase. What moves that
point further below the small-signal one at the top code has not been isolated; the swing
alone is not it, since a smaller swing made the error larger.

| Attempt | Code 7 at tt | Result |
|---|---|---|
| Varactor split into five segments (also brought ss_cold code 3 from 1.8 to 0.7%) | 1.33% | kept |
| Band bank's off nodes biased from VBB (about 0.85 V) instead of VREF | 1.32% | no change, reverted |
| Tail current 3.5 mA instead of 5 mA, for a smaller swing | 1.94% | worse, reverted |
| Enable switch moved under the tail (for supply pushing) | 2.11% (2.59% at ss_cold) | worse, kept for pushing |
| Pair's collectors on a separate 1.6 V rail, so no base-collector forward bias (diagnostic, ss_cold) | 2.52% at ss_cold | not the cause |

The row stays on the pending list with its figure.
