CABO model: whole VCO from its operating point, the transient that the model is held to
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.option method=gear
.include pins.inc

.control
set wr_singlescale
set wr_vecnames
save v(x1.tp) v(x1.tn)
tran 5p 30n
wrdata tran.txt v(x1.tp) v(x1.tn)
.endc
.end
