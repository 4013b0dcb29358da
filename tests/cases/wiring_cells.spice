* a cut-down cells file: the extracted core's tank, emitter and bank devices
.subckt cabo_buffer INP INN
R1 INP INN 1k
.ends cabo_buffer
.subckt cabo_core VDD VSS TP TN EMP EMN
X1 TP xbank_na0 cap_cmim l=10.2u w=10.2u
X2 TN xbank_nb0 cap_cmim l=10.2u w=10.2u
X3 TP EMP cap_cmim l=30u w=30u
X4 EMP VSS cap_cmim l=37u w=37u
X5 xpair_eqp EMP VSS rppd l=0.5u w=12.5u
X6 xpair_eqp EMP VSS rppd l=0.5u w=12.5u
C1 TP VSS 2f
.ends cabo_core
