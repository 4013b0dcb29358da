CABO core: the drawn core with the coil and the buffer as its load, code 3, mid-tune, ENABLE high from the operating point
.include ../spice/cabo.sp
.include ../build/xschem/cabo_buffer.spice
.param band=3 vtune=0.6 vsup=vdd enable_at=1n enable_held=1
.option method=gear
.include pins.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 5p 30n
wrdata core.txt v(outp) v(outn)
.endc
.end
