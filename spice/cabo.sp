* cabo: 5 GHz LC VCO, core, coil and output buffer
.include cabo_coil.sp
.include cabo_core.sp

* cabo_vco keeps the tank nodes, the pair's bases and the emitters as ports, so that
* the open-loop bench breaks the same netlist that the top level closes.
.subckt cabo_vco VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN TP TN BP BN EMP EMN
xcore VDD VSS IREF ENABLE B2 B1 B0 VTUNE TP TN BP BN EMP EMN CT VBB cabo_core
xcoil TP TN CT cabo_coil
xbuffer VDD VSS EMP EMN VBB ENABLE OUTP OUTN cabo_buffer

* estimated wire loads, coil feed and output routing
cw_coilp TP VSS 30f
cw_coiln TN VSS 30f
cw_outp OUTP VSS 50f
cw_outn OUTN VSS 50f
.ends cabo_vco

.subckt cabo VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN
xvco VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN TP TN TP TN EMP EMN cabo_vco
.ends cabo
