* Pin drive of the whole VCO: IREF as 50 uA with 10 Mohm in parallel, the band code and
* ENABLE from the supply through 200 ohm, VTUNE through 100 ohm, 50 ohm loads.
* Parameters: band (0 to 7), vtune, vsup, enable_at (ENABLE's 50 ps rising edge) and
* enable_held (1 holds ENABLE high from the operating point).
vsup vdd 0 {vsup}
iref vdd iref 50u
rref vdd iref 10meg
venable enable_src 0 pwl(0 {enable_held * vsup} {enable_at} {enable_held * vsup} {enable_at + 50p} {vsup})
renable enable_src enable 200
vb2 b2_src 0 {vsup * floor(band / 4)}
vb1 b1_src 0 {vsup * (floor(band / 2) - 2 * floor(band / 4))}
vb0 b0_src 0 {vsup * (band - 2 * floor(band / 2))}
rb2 b2_src b2 200
rb1 b1_src b1 200
rb0 b0_src b0 200
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune 100
x1 vdd 0 enable b2 b1 b0 vtune iref outp outn cabo
rload_p outp 0 50
rload_n outn 0 50

* ngspice's devices are silent in transient, so the symmetric VCO would never start. A seeded
* Gaussian current across the tank stands in for its noise: 15 pA/rtHz differential, the
* openloop bench's .noise figure (tank_noise_pa) at tt, sampled every 5 ps (sigma 4.7 uA).
ikick x1.tp x1.tn dc 0 trrandom(2 5p 0 4.7u 0)
