CABO pushing: frequency of code 3 at mid-tune at both supply ends
.include ../spice/cabo.sp
.param band=3 vtune=0.6 vsup=vdd enable_at=1n enable_held=1
.option method=gear
.include pins.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd)
alterparam vsup=1.08
reset
tran 5p 30n
wrdata supply_low.txt v(outp) v(outn) v(vdd)
alterparam vsup=1.32
reset
tran 5p 30n
wrdata supply_high.txt v(outp) v(outn) v(vdd)
.endc
.end
