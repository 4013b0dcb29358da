CABO model: the closed VCO's tank driven by a differential sine, for the pair's describing function
* The drive holds TP - TN to a sine and leaves the common mode free. It rises over 1 ns so
* that the emitters' self-bias follows it; the fundamental of its current over the last
* periods, against the small-signal run of the same code and tune, is the pair's large-signal
* correction. The DC currents into VBT, CT and VBB are zero except in the sensitivity runs.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.option method=gear reltol=1e-4
.include pins.inc
bdrive x1.tp x1.tn v = {amp} * sin(2 * pi * {fdrive} * time) * min(1, time / 1n)
ipert_vbt 0 x1.xvco.xcore.vbt dc {ip_vbt}
ipert_ct 0 x1.xvco.ct dc {ip_ct}
ipert_vbb 0 x1.xvco.vbb dc {ip_vbb}

.control
set wr_singlescale
set wr_vecnames
op
print v(x1.xvco.xcore.vbt) v(x1.xvco.ct) v(x1.xvco.vbb) > op.txt
save v(x1.tp) v(x1.tn) i(bdrive)
tran 2p 6n
wrdata drive.txt v(x1.tp) v(x1.tn) i(bdrive)
.endc
.end
