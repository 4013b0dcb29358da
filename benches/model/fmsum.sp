CABO model: the frequency noise of every node that moves the varactor, the pair or the buffer, summed with its phase
* A noiseless B source sums K_i v_i over the nodes that touch the varactor, the pair or the
* buffer directly, each K_i in MHz/V as measured at this code and tune, so its output is the
* frequency in MHz and its .noise density the carrier's frequency noise. A divider tap's or
* VREF's noise reaches this sum through the channel nodes with its true phase, so nothing is
* counted twice. VREF's entry is the part of its DC sensitivity that does not pass through
* these nodes (it biases the band bank), taken as unfiltered as before.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.include pins.inc
iprobe x1.tn x1.tp dc 0 ac 1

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

* the frequency in MHz
bfm fm 0 v = k_tune * v(n_tune)
+ + k_op1 * v(n_op1) + k_on1 * v(n_on1) + k_op2 * v(n_op2) + k_on2 * v(n_on2)
+ + k_op3 * v(n_op3) + k_on3 * v(n_on3) + k_op4 * v(n_op4) + k_on4 * v(n_on4)
+ + k_op5 * v(n_op5) + k_on5 * v(n_on5)
+ + k_vref * v(n_vref) + k_vbt * v(n_vbt) + k_ct * v(n_ct) + k_vbb * v(n_vbb)

.control
set wr_singlescale
set wr_vecnames
noise v(fm) iprobe dec 10 10k 10meg
setplot noise1
wrdata noise_fm.txt onoise_spectrum
.endc
.end
