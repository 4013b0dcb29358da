# Layout of the leaf cells: kit traps met

The leaf cells were drawn one at a time in Magic, each checked alone by signoff against its
own netlist before the core's top cell existed (`drawn-core.md` has the top cell's). These traps each cost a failed DRC or LVS run.

| Trap | Seen as | Fix |
|---|---|---|
| rppd shorter than 0.5 um | the pair's 200 x 0.4 um emitter resistor came out as 230 x 0.5 um from Magic's generator, and LVS failed on its size | the emitter resistor is sized at the kit's 0.5 um least length (now 400 x 0.5 um) |
| One MIM larger than 5625 um2 (rule MIM.g) | the 190 x 190 um and 81 x 81 um filter capacitors of cabo_bias failed DRC as single devices | each is an array of equal units (3 x 3 of 63.3 um, 2 x 2 of 40.5 um); LVS compares their total area |
| Magic's folded resistor | extracted as no device, or with its ends shorted | long resistors are the kit's KLayout PCell, read after `gds readonly true`, with the PCell's l chosen so that LVS's bent length equals the netlist's |
| The MOS generator's own gate strap | its Metal2 comes within 0.15 um of the drain strips (M2.b) | gates are tied on Metal3 above their contacts |
| 0.666 um rppd width | off the 5 nm grid | drawn 0.665 um (0.15% off) |
| The kit's rsil PCell has no bends | the tap's 236 um RREF can't be folded as one device | two straight 118 um segments joined on Metal1; LVS adds them into one length, and the extracted netlist carries the second pair of heads, 0.55% more resistance |

The varactor's 15 pF tap filters (82 x 123 um) are over the MIM.g area too and are drawn as
2 x 3 units of 41 um. The whole chip's MIM area has a limit of its own (MIM.gR, 174800 um2),
which the core now uses to within 3000 um2 (`varactor-bias-filters.md`).
