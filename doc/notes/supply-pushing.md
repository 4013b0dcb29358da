# Supply pushing of 120 MHz/V

The pushing bench first gave 120 MHz/V at tt and 180 MHz/V at ss_cold, against the 20 MHz/V
limit.

| Step | Pushing at tt | What it showed |
|---|---|---|
| VREF followed VDD at 63 mV/V through the NMOS copy under the PMOS mirror; long cascode on the copy, cascoded PMOS outputs for VREF and ITAP | 121 MHz/V | VREF now 21 mV/V, but it was not the main cause |
| Tail current 3.5 mA instead of 5 mA, for a smaller swing | 54 MHz/V | a smaller swing helps, at the cost of the loop-gain row |
| ENABLE held at 1.2 V while VDD moves (a diagnostic run, not a fix) | 3.1 MHz/V | almost all of it comes from the ENABLE level |
| Only the core's ENABLE held at 1.2 V | 2.9 MHz/V | it is the pair's enable switch |

Cause: the enable switch sat between the emitter resistor and the tail, in the RF path to the
tail's drain capacitance, and its gate is at VDD, so its on-resistance and with it the
emitter node's capacitance and loss follow the supply. An earlier guess, that the
base-collector junction conducting at the swing's peaks at 1.08 V caused most of it, was
wrong: with ENABLE held, the swing and that forward bias are unchanged and the pushing is gone.

Fix: the switch sits under the tail, where the tail's output resistance isolates it from the
emitter. That brings back the kick on VBT at the enable edge (`enable-kick-on-vbt.md`), which
a 1 pF cap_cmim from ENABLE to VBT cancels. In the sign-off run pushing is now 4.4 MHz/V at
tt, 4.7 MHz/V at ss_cold and 15.0 MHz/V at ff_hot, so the row is met and the 10 MHz/V stretch
row is missed at ff_hot only.
