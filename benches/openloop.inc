* Open-loop fixture: the whole VCO with the loop broken at both pairs' base-emitter junctions.
* Each pair's bases take their DC from the tank through 10 uH and their AC from the emitter
* plus a test source through 10 nF, so the drive is v(be) itself. The differential return is
* (v(TP) - v(EMP)) - (v(TN) - v(EMN)) for a unit differential drive.
* With closed=1 and no test drive, the return itself drives the base (the E source in series
* with the test source), and the fixture must give the closed loop's node voltages; the
* openloop bench prints how far it misses.
.subckt cabo_openloop VDD VSS B2 B1 B0 VTUNE drive_p=0.5 drive_n=-0.5 closed=0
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
eclose_p DRP DQP TP EMP {closed}
vdrive_p DQP EMP dc 0 ac {drive_p}

* side N
lbias_n TN BN 10u
cdrive_n DRD BN 10n
rdrive_n DRN DRD 1m
eclose_n DRN DQN TN EMN {closed}
vdrive_n DQN EMN dc 0 ac {drive_n}

* Base load. A second core has its bases on the tank and every other pair terminal held at
* the first core's voltages, so its bases draw what the closed loop's bases would draw from
* the returned voltage, at every frequency and with the base wiring of the same netlist.
* The sources absorb the copy's own tank, emitter and tail currents; its varactor sits on
* the held tank nodes too.
iref_load VDD IREFL 50u
rref_load VDD IREFL 10meg
xload VDD VSS IREFL ENABLE B2 B1 B0 VTUNE TPL TNL TPL TNL BPL BNL EML ENL CTL VBBL cabo_core
vbase_p TP BPL 0
vbase_n TN BNL 0
etp_load TPS VSS TP VSS 1
etn_load TNS VSS TN VSS 1
eemp_load EMS VSS EMP VSS 1
eemn_load ENS VSS EMN VSS 1
rtp_load TPS TPL 1m
rtn_load TNS TNL 1m
remp_load EMS EML 1m
remn_load ENS ENL 1m

* Base current into the emitter node. The floating drive returns the driven base's AC
* current to EMP, base-collector part included, so the closed loop's base current into EMP
* is missing. The load core's whole base current is copied into EMP through a DC block: at
* DC the driven base already feeds EMP through its junction.
fcopy_p VSS CPP vbase_p 1
ccopy_p CPP EMP 10n
lcopy_p CPP VSS 10u
fcopy_n VSS CPN vbase_n 1
ccopy_n CPN EMN 10n
lcopy_n CPN VSS 10u
.ends cabo_openloop
