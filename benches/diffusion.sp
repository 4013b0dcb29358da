CABO diffusion: whole VCO with a strong seeded white current across the tank, for its phase diffusion
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.option method=gear
.include pins.inc

* The header carries the seed and params.inc inject_sigma. The injection is raised far over
* the tank's own noise (pins.inc's kick, which stays in) so that the timing error grows well
* past the crossings' interpolation error within the record. Steps of 5 ps, as the kick's.
iinject x1.tp x1.tn dc 0 trrandom(2 5p 0 {inject_sigma} 0)

.control
set wr_singlescale
set wr_vecnames
save v(x1.tp) v(x1.tn)
tran 5p 430n
let tank = v(x1.tp) - v(x1.tn)
wrdata diffusion.txt tank
.endc
.end
