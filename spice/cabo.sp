* cabo: 5 GHz LC VCO, core, coil and output buffer
.include cabo_coil.sp
.include cabo_core.sp

* cabo_vco keeps the tank nodes, the pair's bases and the emitters as ports, so that
* the open-loop bench breaks the same netlist that the top level closes.
.subckt cabo_vco VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN TP TN BP BN EMP EMN
xcore VDD VSS IREF ENABLE B2 B1 B0 VTUNE TP TN TVP TVN BP BN EMP EMN CT VBB cabo_core
xcoil TP TN CT cabo_coil
xbuffer VDD VSS EMP EMN VBB ENABLE OUTP OUTN cabo_buffer

* Varactor feed: the TopMetal2 straps from the core's top edge to the varactor, which the
* capacitance-only extraction sees as one node each. Self inductance, coupling and
* resistance a side are the estimate of layout/wiring.py from the drawn geometry.
lfeed_p TP FVP 0.1480n
rfeed_p FVP TVP 0.606
lfeed_n TN FVN 0.1480n
rfeed_n FVN TVN 0.606
kfeed lfeed_p lfeed_n 0.3949

* estimated wire loads, coil feed and output routing
cw_coilp TP VSS 30f
cw_coiln TN VSS 30f
cw_outp OUTP VSS 50f
cw_outn OUTN VSS 50f
.ends cabo_vco

.subckt cabo VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN
xvco VDD VSS ENABLE B2 B1 B0 VTUNE IREF OUTP OUTN TP TN TP TN EMP EMN cabo_vco
.ends cabo
