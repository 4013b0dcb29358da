v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=TP}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=TN}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=BP}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=BN}
C {devices/iopin.sym} -300 -280 0 0 {name=p6 lab=EMP}
C {devices/iopin.sym} -300 -260 0 0 {name=p7 lab=EMN}
C {devices/ipin.sym} -300 -240 0 0 {name=p8 lab=VBT}
C {devices/ipin.sym} -300 -220 0 0 {name=p9 lab=ENABLE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 lab=BP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l103 lab=EQP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 180 0 0 0 {name=l105 lab=BP}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l107 lab=EQP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l108 lab=VSS}
T {3 x 10 emitters: fewer emitters put less base capacitance on the tank, which the transient sees only in part; 2 x 10 cost 0.9 dB of loop gain at ss, 85 C} -400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1p model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l109 lab=TP}
C {devices/lab_pin.sym} 400 30 0 0 {name=l110 lab=EMP}
T {C1 1.36 pF, n = C1/(C1+C2) near 1/3} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2p model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l111 lab=EMP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l112 lab=VSS}
T {C2 2.06 pF plus the tail's drain and the buffer input} 620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=REp w=400e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l113 lab=EQP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l114 lab=EMP}
T {0.4 ohm emitter degeneration: shrinks the base capacitance the tank sees, so the transient lies nearer the open-loop zero-phase point; more costs loop gain at ss, 85 C (see the note)} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSp l=0.13u w=600u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l115 lab=ETP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l116 lab=ENABLE}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l118 lab=VSS}
T {enable switch under the tail, about 1.3 ohm on: each mV it drops comes off the tail's headroom at ss, 85 C (600 um against 400 um gave 0.2 dB of loop gain; 800 um put the power at tt over 24 mW). Above the tail its on-resistance, which follows VDD, pushed 118 MHz/V} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTp l=0.5u w=1000u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l119 lab=EMP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l120 lab=VBT}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l121 lab=ETP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l122 lab=VSS}
T {tail, 1000 um against a 9 um bias unit: 5.56 mA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} -20 400 0 0 {name=l123 lab=BN}
C {devices/lab_pin.sym} 20 370 0 0 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l125 lab=EQN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 180 400 0 0 {name=l127 lab=BN}
C {devices/lab_pin.sym} 220 370 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 220 430 0 0 {name=l129 lab=EQN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l130 lab=VSS}
T {3 x 10 emitters: fewer emitters put less base capacitance on the tank, which the transient sees only in part; 2 x 10 cost 0.9 dB of loop gain at ss, 85 C} -400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1n model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l131 lab=TN}
C {devices/lab_pin.sym} 400 430 0 0 {name=l132 lab=EMN}
T {C1 1.36 pF, n = C1/(C1+C2) near 1/3} 420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2n model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l133 lab=EMN}
C {devices/lab_pin.sym} 600 430 0 0 {name=l134 lab=VSS}
T {C2 2.06 pF plus the tail's drain and the buffer input} 620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=REn w=400e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l135 lab=EQN}
C {devices/lab_pin.sym} 800 430 0 0 {name=l136 lab=EMN}
T {0.4 ohm emitter degeneration: shrinks the base capacitance the tank sees, so the transient lies nearer the open-loop zero-phase point; more costs loop gain at ss, 85 C (see the note)} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSn l=0.13u w=600u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l137 lab=ETN}
C {devices/lab_pin.sym} 980 400 0 0 {name=l138 lab=ENABLE}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l140 lab=VSS}
T {enable switch under the tail, about 1.3 ohm on: each mV it drops comes off the tail's headroom at ss, 85 C (600 um against 400 um gave 0.2 dB of loop gain; 800 um put the power at tt over 24 mW). Above the tail its on-resistance, which follows VDD, pushed 118 MHz/V} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MTn l=0.5u w=1000u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l141 lab=EMN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l142 lab=VBT}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l143 lab=ETN}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l144 lab=VSS}
T {tail, 1000 um against a 9 um bias unit: 5.56 mA} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} -420 0 0 0 {name=lpc0 lab=BP}
C {devices/lab_pin.sym} -380 -30 0 0 {name=lpc1 lab=VDD}
C {devices/lab_pin.sym} -380 30 0 0 {name=lpc2 lab=EQP}
C {devices/lab_pin.sym} -380 0 0 0 {name=lpc3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 400 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} -420 400 0 0 {name=lnc0 lab=BN}
C {devices/lab_pin.sym} -380 370 0 0 {name=lnc1 lab=VDD}
C {devices/lab_pin.sym} -380 430 0 0 {name=lnc2 lab=EQN}
C {devices/lab_pin.sym} -380 400 0 0 {name=lnc3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CK model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l160 lab=ENABLE}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l161 lab=VBT}
T {1 pF: at the enable edge it gives VBT back the charge that the tails' channels take from it} 1420 240 0 0 0.2 0.2 {}
