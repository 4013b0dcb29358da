# Supply pushing of 120 MHz/V

The pushing bench gave 120 MHz/V at tt and 180 MHz/V at ss_cold, against the 20 MHz/V limit.
Three causes were found and each was measured on its own.

| Cause | Measured | State |
|---|---|---|
| VREF followed VDD at 63 mV/V, through the output conductance of the NMOS copy under the PMOS mirror, and moved the varactor's C-V | VREF now 21 mV/V | fixed: long cascode on the copy, cascoded PMOS outputs for VREF and ITAP |
| The enable switch's on-resistance follows VDD, and sits in series with the tail's drain capacitance at the emitter | 35 MHz/V in the open-loop bench | open: the switch under the tail removes it (4 MHz/V) but kicks VBT by 20 mV at enable |
| At 1.08 V the base peaks reach 0.3 V above the collector, so the base-collector junction is forward-biased at the top of each cycle | about 85 MHz/V at 5 mA, 18 MHz/V at 3.5 mA | open: needs less swing at low supply |

Attempts recorded: the cascode (VREF), the switch under the tail (kick), and 3.5 mA of tail
(53 MHz/V, and the loop-gain row at ss, 85 C fails). The row stays on the pending list. The
next step is an amplitude loop that sets the tail current from the emitter swing, which would
also hold the loop gain at hot and the power at tt.
