* cabo_core: Colpitts pair, varactor, band bank, bias and centre-tap regulator (drawn by layout/cabo_core.tcl)
* BP and BN are the pair's bases. The top level ties them to TP and TN, and the open-loop
* bench drives them instead, so the loop can be broken without a second copy of the core.
* TVP and TVN are the varactor's own feed to the top edge, so that the level above can put
* the feed's estimated inductance in front of the varactor alone.
.subckt cabo_core VDD VSS IREF ENABLE B2 B1 B0 VTUNE TP TN TVP TVN BP BN EMP EMN CT VBB
xpair VDD VSS TP TN BP BN EMP EMN VBT ENABLE cabo_pair
xvaractor TVP TVN VTUNE VREF VSS cabo_varactor
xbank TP TN B0 B1 B2 VREF VDD VSS cabo_bank
xbias VDD VSS IREF VBT VREF VBB ITAP cabo_bias
xtap VDD VSS ITAP CT cabo_tap
.ends cabo_core
