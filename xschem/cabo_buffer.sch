v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=VBB}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=ENABLE}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 -260 0 0 {name=p7 lab=OUTN}
T {Each side's current is set by its NMOS source under an RF-grounded emitter node, so the mean
current holds against the drive and the stage limits instead of rectifying it.} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=BP}
T {0.6 pF: divides the drive with the base load} -80 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RBP w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 400 30 0 0 {name=l3 lab=BP}
T {5.2k from VDD: light load on the tank; the base needs only headroom} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l4 lab=CP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l5 lab=BP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l6 lab=EP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l7 lab=VSS}
T {1 of 3 x Nx=10, 67 uA per emitter} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l8 lab=CP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=BP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l10 lab=EP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 lab=VSS}
T {2 of 3 x Nx=10, 67 uA per emitter} 1120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l12 lab=CP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=BP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l14 lab=EP}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l15 lab=VSS}
T {3 of 3 x Nx=10, 67 uA per emitter} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=REP w=40u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l16 lab=EP}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l17 lab=SEP}
T {5 ohm RF degeneration} 1920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CEP model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l18 lab=SEP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l19 lab=VSS}
T {3 pF: RF ground under the degeneration} -80 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MCP w=270u l=0.5u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l20 lab=SEP}
C {devices/lab_pin.sym} 380 400 0 0 {name=l21 lab=VBB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l22 lab=XP}
C {devices/lab_pin.sym} 420 400 0 1 {name=l23 lab=VSS}
T {27 x MBR in cabo_bias: 2.0 mA a side} 320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MSP w=300u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l24 lab=XP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l25 lab=ENABLE}
C {devices/lab_pin.sym} 820 430 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l27 lab=VSS}
T {enable switch, 2 ohm} 720 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RLP w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l29 lab=CP}
T {50 ohm back-termination} 1120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=COP model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l30 lab=CP}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l31 lab=OUTP}
T {5.4 pF: 5 ohm at 5.5 GHz into 50 ohm} 1520 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CCN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l32 lab=INN}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l33 lab=BN}
T {0.6 pF: divides the drive with the base load} 1920 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RBN w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 0 830 0 0 {name=l35 lab=BN}
T {5.2k from VDD: light load on the tank; the base needs only headroom} -80 860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 420 770 0 1 {name=l36 lab=CN}
C {devices/lab_pin.sym} 380 800 0 0 {name=l37 lab=BN}
C {devices/lab_pin.sym} 420 830 0 1 {name=l38 lab=EN}
C {devices/lab_pin.sym} 420 800 0 1 {name=l39 lab=VSS}
T {1 of 3 x Nx=10, 67 uA per emitter} 320 860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 820 770 0 1 {name=l40 lab=CN}
C {devices/lab_pin.sym} 780 800 0 0 {name=l41 lab=BN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l42 lab=EN}
C {devices/lab_pin.sym} 820 800 0 1 {name=l43 lab=VSS}
T {2 of 3 x Nx=10, 67 uA per emitter} 720 860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l44 lab=CN}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l45 lab=BN}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l46 lab=EN}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l47 lab=VSS}
T {3 of 3 x Nx=10, 67 uA per emitter} 1120 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=REN w=40u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l49 lab=SEN}
T {5 ohm RF degeneration} 1520 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CEN model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l50 lab=SEN}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l51 lab=VSS}
T {3 pF: RF ground under the degeneration} 1920 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MCN w=270u l=0.5u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l52 lab=SEN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l53 lab=VBB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l54 lab=XN}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l55 lab=VSS}
T {27 x MBR in cabo_bias: 2.0 mA a side} -80 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MSN w=300u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l56 lab=XN}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l57 lab=ENABLE}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l59 lab=VSS}
T {enable switch, 2 ohm} 320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RLN w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l61 lab=CN}
T {50 ohm back-termination} 720 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CON model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l62 lab=CN}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l63 lab=OUTN}
T {5.4 pF: 5 ohm at 5.5 GHz into 50 ohm} 1120 1260 0 0 0.2 0.2 {}
