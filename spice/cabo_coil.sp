* cabo_coil: lumped differential coil, 0.855 nH across LP-LN, Q 10 at 5.5 GHz, centre tap CT
* The kit has no inductor model, so this is the one element that is not the kit's.
* Two halves of 0.2671875 nH with k = 0.6 give 2 x 0.2671875n x 1.6 = 0.855 nH differential.
* 0.855 nH centres the range on the core as drawn, with the varactor's feed inductance and the
* open-loop fixture that returns the base current, between the extracted figures and those
* with the estimated wiring put in (doc/notes/drawn-core.md).
* Series loss of 1.4773 ohm a half gives Q = w L / R = 2 pi 5.5G x 0.855n / 2.955 = 10 at 5.5 GHz.
.subckt cabo_coil LP LN CT
lhalf_p LP np 0.2671875n
rloss_p np CT 1.4773
rloss_n CT nn 1.4773
lhalf_n nn LN 0.2671875n
kcoil lhalf_p lhalf_n 0.6
.ends cabo_coil
