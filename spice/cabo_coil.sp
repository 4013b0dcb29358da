* cabo_coil: lumped differential coil, 0.9 nH across LP-LN, Q 10 at 5.5 GHz, centre tap CT
* The kit has no inductor model, so this is the one element that is not the kit's.
* Two halves of 0.28125 nH with k = 0.6 give 2 x 0.28125n x 1.6 = 0.9 nH differential.
* Series loss of 1.555 ohm a half gives Q = w L / R = 2 pi 5.5G x 0.9n / 3.11 = 10 at 5.5 GHz.
.subckt cabo_coil LP LN CT
lhalf_p LP np 0.28125n
rloss_p np CT 1.555
rloss_n CT nn 1.555
lhalf_n nn LN 0.28125n
kcoil lhalf_p lhalf_n 0.6
.ends cabo_coil
