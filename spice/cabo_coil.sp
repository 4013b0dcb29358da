* cabo_coil: lumped differential coil, 0.836 nH across LP-LN, Q 10 at 5.5 GHz, centre tap CT
* The kit has no inductor model, so this is the one element that is not the kit's.
* Two halves of 0.26125 nH with k = 0.6 give 2 x 0.26125n x 1.6 = 0.836 nH differential.
* 0.836 nH rather than 0.9 nH re-centres the range on the extracted core, whose wiring and
* device junctions lowered the frequency 2% at code 0 and 5% at code 7, and splits the range's
* margin evenly between its top at ss, 85 C and its bottom at ff, -40 C (doc/notes/drawn-core.md).
* Series loss of 1.4446 ohm a half gives Q = w L / R = 2 pi 5.5G x 0.836n / 2.889 = 10 at 5.5 GHz.
.subckt cabo_coil LP LN CT
lhalf_p LP np 0.26125n
rloss_p np CT 1.4446
rloss_n CT nn 1.4446
lhalf_n nn LN 0.26125n
kcoil lhalf_p lhalf_n 0.6
.ends cabo_coil
