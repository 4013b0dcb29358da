* Open-loop fixture: the whole VCO with the loop broken at both pairs' base-emitter junctions.
* Each pair's bases take their DC from the tank through 1 H and their AC from the emitter
* plus a test source through 1 F, so the drive is v(be) itself. The tank is then loaded by
* a copy of the base current (F source), which is the base impedance at every frequency.
* The differential return is (v(TP) - v(EMP)) - (v(TN) - v(EMN)) for a unit differential drive.
.subckt cabo_openloop VDD VSS B2 B1 B0 VTUNE drive_p=0.5 drive_n=-0.5
iref VDD IREF 50u
rref VDD IREF 10meg
ren VDD ENABLE 200
rload_p OUTP VSS 50
rload_n OUTN VSS 50
xvco VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN TP TN BP BN EMP EMN cabo_vco

* side P
lbias_p TP BP 10u
cdrive_p DRP BP 10n
vdrive_p DRP EMP dc 0 ac {drive_p}
fbase_p TP EMP vdrive_p -1

* side N
lbias_n TN BN 10u
cdrive_n DRN BN 10n
vdrive_n DRN EMN dc 0 ac {drive_n}
fbase_n TN EMN vdrive_n -1
.ends cabo_openloop
