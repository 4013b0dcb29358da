v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=VBT}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=VBB}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=ITAP}
T {VREF moves 22 mV per uA of load: RV is the source resistance of the filter.} -400 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RC w=1u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=IREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=GB}
T {1.5k: cascode gate 74 mV over GB puts D0 at 0.12 V} -80 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0C w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l2 lab=GB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=D0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l5 lab=VSS}
T {input cascode; same length as M0 so D0 tracks} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M0 w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l6 lab=D0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 lab=GB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 lab=VSS}
T {9 um against each 1000 um tail: 5.56 mA a tail, for loop gain at ss, 85 C} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1C w=64u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=PC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 lab=D1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l13 lab=VSS}
T {long cascode: D1 moves 2 mV over the supply range, where M1 copies 1% a mV} 1120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l14 lab=D1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=GB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l17 lab=VSS}
T {as M0: 50 uA into the PMOS diode} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP0 w=160u l=2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=PG}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l20 lab=X0}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l21 lab=VDD}
T {PMOS diode through MP0C and RPC, 50 uA, weak inversion for headroom} 1920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPT w=160u l=2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 lab=PG}
C {devices/lab_pin.sym} 20 430 0 1 {name=l24 lab=XT}
C {devices/lab_pin.sym} 20 400 0 1 {name=l25 lab=VDD}
T {50 uA tap current; l=2u holds 5% to VDD-0.25 V} -80 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPB w=240u l=2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l27 lab=PG}
C {devices/lab_pin.sym} 420 430 0 1 {name=l28 lab=VBB}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=VDD}
T {75 uA into MBR, 2.0 mA a side in the buffer} 320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPV w=80u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l31 lab=PG}
C {devices/lab_pin.sym} 820 430 0 1 {name=l32 lab=XV}
C {devices/lab_pin.sym} 820 400 0 1 {name=l33 lab=VDD}
T {25 uA into RV} 720 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RV w=1u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l34 lab=VREF}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l35 lab=VSS}
T {20.9k: the copy gives 0.55 V} 1120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CV1 model=cap_cmim w=190u l=190u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l36 lab=VREF}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l37 lab=VSS}
T {54 pF; 2 x with RV: 70 kHz} 1520 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CV2 model=cap_cmim w=190u l=190u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l38 lab=VREF}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l39 lab=VSS}
T {as CV1} 1920 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=RFT w=0.5e-6 l=618e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l44 lab=GB}
C {devices/lab_pin.sym} 800 830 0 0 {name=l45 lab=VBT}
T {2 Mohm rhigh: 1.8 kHz with CT and 8 pF of tail gates. Its own noise on VBT falls as 1/(sqrt(R) C):
4.9 nV/rtHz at 100 kHz at ff_hot (19.5 at 40 kohm and 54 pF); gate leakage drops about 4 mV on it} 720 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CT model=cap_cmim w=190u l=126.66u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l46 lab=VBT}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l47 lab=VSS}
T {36 pF VBT filter, 3 x 2 units: the core's MIM is near the kit's 174800 um2 a chip (MIM.gR), so RFT
gives the filter its R C^2; charge that reaches VBT at enable stays for microseconds} 1120 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MBR w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l48 lab=VBB}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l49 lab=VBB}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l51 lab=VSS}
T {reference of the buffer's current sources, 1:27} 1520 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CBB model=cap_cmim w=81u l=81u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l60 lab=VBB}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l61 lab=VSS}
T {10 pF: holds the current sources' gates} 720 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP0C w=160u l=0.5u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l80 lab=X0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l81 lab=PC}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l82 lab=PG}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l83 lab=VDD}
T {cascode of the PMOS diode} -80 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=RPC w=0.5u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l84 lab=PG}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l85 lab=PC}
T {4k: cascode gates 0.2 V below PG, so the mirror sees 0.2 V} 320 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPTC w=160u l=0.5u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l86 lab=XT}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l87 lab=PC}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l88 lab=ITAP}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l89 lab=VDD}
T {cascode: ITAP, and so the centre tap, does not follow VDD} 720 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPVC w=80u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l90 lab=XV}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l91 lab=PC}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l92 lab=VREF}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l93 lab=VDD}
T {cascode: VREF sets the varactor, so it must not follow VDD} 1120 1660 0 0 0.2 0.2 {}
