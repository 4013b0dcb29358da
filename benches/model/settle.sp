CABO model: the bias nodes that move the frequency, settling after IREF starts
* The whole VCO at one code and tune with IREF rising from 0 to 50 uA over 100 ns at t = 0,
* through the pin's 10 Mohm, for long enough that the varactor's tap filters (12 Mohm into
* 15 pF, behind the divider) settle: 8 ms. ENABLE is high from the start and there is no noise
* kick, so the pair stays at its operating point (only the bias nodes matter here) and the run
* takes 2 us steps, a few seconds; the settling is a fraction of a millisecond to over one. The nodes that touch the varactor
* or the pair directly are written, VREF for the band bank and VBB for the buffer.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.option method=gear

* pin drive of benches/pins.inc, IREF stepped and without the kick
vsup vdd 0 {vsup}
iref vdd iref pwl(0 0 100n 50u)
rref vdd iref 10meg
venable enable 0 {vsup}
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

* short names, as in lf.sp
vn_tune n_tune x1.xvco.xcore.xvaractor_vg 0
vn_op1 n_op1 x1.xvco.xcore.xvaractor_op1 0
vn_on1 n_on1 x1.xvco.xcore.xvaractor_on1 0
vn_op2 n_op2 x1.xvco.xcore.xvaractor_op2 0
vn_on2 n_on2 x1.xvco.xcore.xvaractor_on2 0
vn_op3 n_op3 x1.xvco.xcore.xvaractor_op3 0
vn_on3 n_on3 x1.xvco.xcore.xvaractor_on3 0
vn_op4 n_op4 x1.xvco.xcore.xvaractor_op4 0
vn_on4 n_on4 x1.xvco.xcore.xvaractor_on4 0
vn_op5 n_op5 x1.xvco.xcore.xvaractor_op5 0
vn_on5 n_on5 x1.xvco.xcore.xvaractor_on5 0
vn_vref n_vref x1.xvco.xcore.vref 0
vn_vbt n_vbt x1.xvco.xcore.vbt 0
vn_ct n_ct x1.xvco.ct 0
vn_vbb n_vbb x1.xvco.vbb 0

.control
set wr_singlescale
set wr_vecnames
save v(n_tune) v(n_op1) v(n_on1) v(n_op2) v(n_on2) v(n_op3) v(n_on3) v(n_op4) v(n_on4) v(n_op5) v(n_on5) v(n_vref) v(n_vbt) v(n_ct) v(n_vbb)
tran 2u 8m 0 2u
wrdata settle.txt v(n_tune) v(n_op1) v(n_on1) v(n_op2) v(n_on2) v(n_op3) v(n_on3) v(n_op4) v(n_on4) v(n_op5) v(n_on5) v(n_vref) v(n_vbt) v(n_ct) v(n_vbb)
.endc
.end
