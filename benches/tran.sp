CABO tran: whole VCO from its operating point, ENABLE rising at 1 ns, and the open-loop AC of the same code
.include ../spice/cabo.sp
.include openloop.inc
.param band=3 vtune=0.6 vsup=vdd enable_at=1n enable_held=0 open_on=0
.option method=gear
.include pins.inc

* Open-loop copy for the zero-phase frequency of the same code and tune. Its fixture is stiff
* in a transient and its two cores would triple the transient's work, so the copy enters the
* netlist only when the reset before the AC run re-reads it with open_on=1.
.if (open_on == 1)
vsup_open vdd_open 0 {vsup}
x2 vdd_open 0 b2 b1 b0 vtune cabo_openloop
.endif

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vsup) v(vdd) v(x1.emp) v(x1.emn) v(x1.tp) v(x1.tn)
save v(x1.xvco.xbuffer.cp) v(x1.xvco.xbuffer.ep) v(x1.xvco.xbuffer.cn) v(x1.xvco.xbuffer.en)

* run 1: ENABLE edge at 1 ns
tran 5p 30n
wrdata enable_edge.txt v(outp) v(outn)

* run 2: ENABLE high from the operating point, for the settled amplitude, frequency and power
alterparam enable_held=1
reset
tran 5p 30n
let vce_pair = max(v(vdd) - v(x1.emp), v(vdd) - v(x1.emn))
let vce_buffer = max(v(x1.xvco.xbuffer.cp) - v(x1.xvco.xbuffer.ep), v(x1.xvco.xbuffer.cn) - v(x1.xvco.xbuffer.en))
let base_over_vdd = max(v(x1.tp), v(x1.tn)) - v(vdd)
wrdata settled.txt v(outp) v(outn) i(vsup) v(vdd) vce_pair vce_buffer base_over_vdd

* open-loop response of the same code and tune
alterparam open_on=1
reset
save v(x2.tp) v(x2.tn) v(x2.emp) v(x2.emn)
ac lin 901 3.5g 8g
let loop = v(x2.tp) - v(x2.emp) - v(x2.tn) + v(x2.emn)
wrdata loop.txt loop
.endc
.end
