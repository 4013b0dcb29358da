CABO model: small-signal admittance of the closed VCO at its tank, every band code and tune step
* The whole VCO with the pair biased; a differential test current into TP and out of TN gives
* the tank's impedance, coil included. The model subtracts the coil it knows from spice/.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.include pins.inc
iprobe x1.tn x1.tp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(x1.tp) v(x1.tn)
foreach code 0 1 2 3 4 5 6 7
  alterparam band=$code
  foreach tune 0 0.12 0.24 0.36 0.48 0.6 0.72 0.84 0.96 1.08 1.2 1.32
    alterparam vtune=$tune
    reset
    ac lin 73 4.4g 8g
    let z = v(x1.tp) - v(x1.tn)
    wrdata tank_{$code}_{$tune}.txt z
  end
end
.endc
.end
