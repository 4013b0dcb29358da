CABO model: open loop at one code and tune, for the loaded Q, the tank's loss and its noise
* The openloop bench's fixture. The loop gives the loaded Q; with the drives at zero, a test
* current into the tank gives the loaded tank's conductance; .noise of the loop's return,
* referred to a current across the tank, gives the whole noise that the tank sees.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.include openloop.inc
vsup vdd 0 {vsup}
vb2 b2_src 0 {vsup * floor(band / 4)}
vb1 b1_src 0 {vsup * (floor(band / 2) - 2 * floor(band / 4))}
vb0 b0_src 0 {vsup * (band - 2 * floor(band / 2))}
rb2 b2_src b2 200
rb1 b1_src b1 200
rb0 b0_src b0 200
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune 100
x1 vdd 0 b2 b1 b0 vtune cabo_openloop drive_p={drive_p} drive_n={drive_n}
itank x1.tn x1.tp dc 0 ac {probe}

* the loop's differential return, noiseless
eret_p ret_p 0 x1.tp x1.emp 1
eret ret ret_p x1.tn x1.emn -1

.control
set wr_singlescale
set wr_vecnames
noise v(ret) itank lin 73 4.4g 8g
setplot noise1
wrdata noise.txt inoise_spectrum
destroy all
save v(x1.tp) v(x1.tn) v(ret)
ac lin 361 4.4g 8g
let loop = v(ret)
wrdata loop.txt loop
alterparam drive_p=0
alterparam drive_n=0
alterparam probe=1
reset
ac lin 73 4.4g 8g
let z = v(x1.tp) - v(x1.tn)
wrdata tank.txt z
.endc
.end
