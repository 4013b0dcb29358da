* Open-loop fixture: the whole VCO with the loop broken at both pairs' base-emitter junctions.
* Each pair's bases take their DC from the tank through 10 uH and their AC from the emitter
* plus a test source through 10 nF, so the drive is v(be) itself. The differential return is
* (v(TP) - v(EMP)) - (v(TN) - v(EMN)) for a unit differential drive.
.subckt cabo_openloop VDD VSS B2 B1 B0 VTUNE drive_p=0.5 drive_n=-0.5
iref VDD IREF 50u
rref VDD IREF 10meg
ren VDD ENABLE 200
rload_p OUTP VSS 50
rload_n OUTN VSS 50
xvco VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN TP TN BP BN EMP EMN cabo_vco

* side P
lbias_p TP BP 10u
cdrive_p DRC BP 10n
rdrive_p DRP DRC 1m
vdrive_p DRP EMP dc 0 ac {drive_p}

* side N
lbias_n TN BN 10u
cdrive_n DRD BN 10n
rdrive_n DRN DRD 1m
vdrive_n DRN EMN dc 0 ac {drive_n}

* Base load. A second core has its bases on the tank and every other pair terminal held at
* the first core's voltages, so its bases draw what the closed loop's bases would draw from
* the returned voltage, at every frequency and with the base wiring of the same netlist.
* The sources absorb the copy's own tank, emitter and tail currents.
iref_load VDD IREFL 50u
rref_load VDD IREFL 10meg
xload VDD VSS IREFL ENABLE B2 B1 B0 VTUNE TPL TNL BPL BNL EML ENL CTL VBBL cabo_core
rbase_p TP BPL 1m
rbase_n TN BNL 1m
etp_load TPS VSS TP VSS 1
etn_load TNS VSS TN VSS 1
eemp_load EMS VSS EMP VSS 1
eemn_load ENS VSS EMN VSS 1
rtp_load TPS TPL 1m
rtn_load TNS TNL 1m
remp_load EMS EML 1m
remn_load ENS ENL 1m
.ends cabo_openloop
