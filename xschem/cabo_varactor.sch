v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VSS}
T {channels at 0 to 1 of VREF in quarters, so the C-V steps fall at staggered tune voltages} -400 -380 0 0 0.2 0.2 {}
T {Segment 1, channels at VSS} -20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l6 lab=TP}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l7 lab=OP1}
T {10.2x10.2 um, 0.16 pF, 1.3 times the segment top C: sets 123 fF of span at ff_hot} -20 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C2 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l8 lab=TN}
C {devices/lab_pin.sym} 0 130 0 0 {name=l9 lab=ON1}
T {as C1} -20 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M1 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l10 lab=OP1}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l11 lab=VG}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l12 lab=OP1}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l13 lab=VSS}
T {12/0.7 um, 4 um fingers: a fifth of the span; l=0.7 um for C ratio 4.3 (3.8 at 0.5 um)} 480 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l14 lab=ON1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l15 lab=VG}
C {devices/lab_pin.sym} 520 130 0 0 {name=l16 lab=ON1}
C {devices/lab_pin.sym} 520 100 0 0 {name=l17 lab=VSS}
T {as M1, separate instance for matching} 480 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=R1 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l19 lab=OP1}
T {6.5 kohm, the least that the loop gain allows: 0.2 dB at ss, 85 C, code 0, tune high. rppd for its
flat TC. Its noise still sets most of the varactor's FM, -110 dBc/Hz at 1 MHz from 5.85 GHz (-104 at 25 kohm)} 980 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R2 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l21 lab=ON1}
T {as R1} 980 145 0 0 0.2 0.2 {}
T {Segment 2, channels at VB1} 1580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C3 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l22 lab=TP}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l23 lab=OP2}
T {as C1} 1580 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=C4 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l24 lab=TN}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l25 lab=ON2}
T {as C1} 1580 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M3 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l26 lab=OP2}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l27 lab=VG}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l28 lab=OP2}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l29 lab=VSS}
T {as M1} 2080 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M4 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l30 lab=ON2}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l31 lab=VG}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l32 lab=ON2}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l33 lab=VSS}
T {as M3, separate instance for matching} 2080 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=R3 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l34 lab=VB1}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l35 lab=OP2}
T {as R1} 2580 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 100 0 0 {name=R4 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l36 lab=VB1}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l37 lab=ON2}
T {as R1} 2580 145 0 0 0.2 0.2 {}
T {Segment 3, channels at VB2} 3180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -200 0 0 {name=C5 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -230 0 0 {name=l38 lab=TP}
C {devices/lab_pin.sym} 3200 -170 0 0 {name=l39 lab=OP3}
T {as C1} 3180 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 100 0 0 {name=C6 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 70 0 0 {name=l40 lab=TN}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l41 lab=ON3}
T {as C1} 3180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -200 0 0 {name=M5 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -230 0 0 {name=l42 lab=OP3}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l43 lab=VG}
C {devices/lab_pin.sym} 3720 -170 0 0 {name=l44 lab=OP3}
C {devices/lab_pin.sym} 3720 -200 0 0 {name=l45 lab=VSS}
T {as M1} 3680 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=M6 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l46 lab=ON3}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l47 lab=VG}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l48 lab=ON3}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l49 lab=VSS}
T {as M5, separate instance for matching} 3680 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -200 0 0 {name=R5 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 -230 0 0 {name=l50 lab=VB2}
C {devices/lab_pin.sym} 4200 -170 0 0 {name=l51 lab=OP3}
T {as R1} 4180 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 100 0 0 {name=R6 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 70 0 0 {name=l52 lab=VB2}
C {devices/lab_pin.sym} 4200 130 0 0 {name=l53 lab=ON3}
T {as R1} 4180 145 0 0 0.2 0.2 {}
T {Segment 4, channels at VB3} 4780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 -200 0 0 {name=C7 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 -230 0 0 {name=l54 lab=TP}
C {devices/lab_pin.sym} 4800 -170 0 0 {name=l55 lab=OP4}
T {as C1} 4780 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 100 0 0 {name=C8 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 70 0 0 {name=l56 lab=TN}
C {devices/lab_pin.sym} 4800 130 0 0 {name=l57 lab=ON4}
T {as C1} 4780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -200 0 0 {name=M7 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5320 -230 0 0 {name=l58 lab=OP4}
C {devices/lab_pin.sym} 5280 -200 0 0 {name=l59 lab=VG}
C {devices/lab_pin.sym} 5320 -170 0 0 {name=l60 lab=OP4}
C {devices/lab_pin.sym} 5320 -200 0 0 {name=l61 lab=VSS}
T {as M1} 5280 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 100 0 0 {name=M8 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5320 70 0 0 {name=l62 lab=ON4}
C {devices/lab_pin.sym} 5280 100 0 0 {name=l63 lab=VG}
C {devices/lab_pin.sym} 5320 130 0 0 {name=l64 lab=ON4}
C {devices/lab_pin.sym} 5320 100 0 0 {name=l65 lab=VSS}
T {as M7, separate instance for matching} 5280 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 -200 0 0 {name=R7 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5800 -230 0 0 {name=l66 lab=VB3}
C {devices/lab_pin.sym} 5800 -170 0 0 {name=l67 lab=OP4}
T {as R1} 5780 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 100 0 0 {name=R8 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5800 70 0 0 {name=l68 lab=VB3}
C {devices/lab_pin.sym} 5800 130 0 0 {name=l69 lab=ON4}
T {as R1} 5780 145 0 0 0.2 0.2 {}
T {Segment 5, channels at VB4, a filtered copy of VREF} 6380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 -200 0 0 {name=C9 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 -230 0 0 {name=l70 lab=TP}
C {devices/lab_pin.sym} 6400 -170 0 0 {name=l71 lab=OP5}
T {as C1} 6380 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 100 0 0 {name=C10 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 70 0 0 {name=l72 lab=TN}
C {devices/lab_pin.sym} 6400 130 0 0 {name=l73 lab=ON5}
T {as C1} 6380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -200 0 0 {name=M9 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6920 -230 0 0 {name=l74 lab=OP5}
C {devices/lab_pin.sym} 6880 -200 0 0 {name=l75 lab=VG}
C {devices/lab_pin.sym} 6920 -170 0 0 {name=l76 lab=OP5}
C {devices/lab_pin.sym} 6920 -200 0 0 {name=l77 lab=VSS}
T {as M1} 6880 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 100 0 0 {name=M10 w=12u l=0.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6920 70 0 0 {name=l78 lab=ON5}
C {devices/lab_pin.sym} 6880 100 0 0 {name=l79 lab=VG}
C {devices/lab_pin.sym} 6920 130 0 0 {name=l80 lab=ON5}
C {devices/lab_pin.sym} 6920 100 0 0 {name=l81 lab=VSS}
T {as M9, separate instance for matching} 6880 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7400 -200 0 0 {name=R9 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7400 -230 0 0 {name=l82 lab=VB4}
C {devices/lab_pin.sym} 7400 -170 0 0 {name=l83 lab=OP5}
T {as R1} 7380 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7400 100 0 0 {name=R10 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7400 70 0 0 {name=l84 lab=VB4}
C {devices/lab_pin.sym} 7400 130 0 0 {name=l85 lab=ON5}
T {as R1} 7380 145 0 0 0.2 0.2 {}
T {Tap divider from VREF, four equal resistors for ratio matching; each tap filtered into VBk} -20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R11 w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l86 lab=VREF}
C {devices/lab_pin.sym} 0 730 0 0 {name=l87 lab=VD3}
T {1 Mohm: 0.14 uA, 3 mV drop on VREF from its 20 kohm source. No caps on the taps: the filters below do it} -20 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 700 0 0 {name=R12 w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l88 lab=VD3}
C {devices/lab_pin.sym} 400 730 0 0 {name=l89 lab=VD2}
T {as R11} 380 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 700 0 0 {name=R13 w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l90 lab=VD2}
C {devices/lab_pin.sym} 800 730 0 0 {name=l91 lab=VD1}
T {as R11} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 700 0 0 {name=R14 w=0.5e-6 l=309e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l92 lab=VD1}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l93 lab=VSS}
T {as R11} 1180 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=C11 model=cap_cmim w=82e-6 l=123e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l94 lab=VB1}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l95 lab=VSS}
T {15 pF with R17: tap noise moves both sides of a segment at once, so its own R C^2 is 28 times the
1 Mohm into 10 pF that gave -83 dBc/Hz at 100 kHz. 15 pF is what the chip's MIM area (MIM.gR) leaves.
Also the return of the tank's common-mode noise that the MIM caps put on the channel nodes} 1780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 700 0 0 {name=C12 model=cap_cmim w=82e-6 l=123e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l96 lab=VB2}
C {devices/lab_pin.sym} 2600 730 0 0 {name=l97 lab=VSS}
T {as C11} 2580 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 700 0 0 {name=C13 model=cap_cmim w=82e-6 l=123e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 670 0 0 {name=l98 lab=VB3}
C {devices/lab_pin.sym} 3400 730 0 0 {name=l99 lab=VSS}
T {as C11} 3380 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 700 0 0 {name=R15 w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 670 0 0 {name=l100 lab=VTUNE}
C {devices/lab_pin.sym} 4200 730 0 0 {name=l101 lab=VG}
T {50 ohm: its noise with the pin's 100 ohm drive is the gates' FM term (840 ohm gave -115.6 dBc/Hz).
VG is a virtual ground for the differential mode; R20 and C15 damp the common mode} 4180 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5000 700 0 0 {name=R16 w=0.5e-6 l=4017e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5000 670 0 0 {name=l102 lab=VREF}
C {devices/lab_pin.sym} 5000 730 0 0 {name=l103 lab=VB4}
T {12 Mohm into C14, 0.9 kHz, as R17 but from VREF itself. No DC current, so VB4 = VREF} 4980 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 700 0 0 {name=C14 model=cap_cmim w=82e-6 l=123e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 670 0 0 {name=l104 lab=VB4}
C {devices/lab_pin.sym} 5600 730 0 0 {name=l105 lab=VSS}
T {as C11} 5580 745 0 0 0.2 0.2 {}
T {Tap filters, VDk to VBk} -20 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R17 w=0.5e-6 l=4017e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l106 lab=VD1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l107 lab=VB1}
T {12 Mohm into C11: corner 0.85 kHz with the divider; no DC current, so VB1 = VD1} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=R18 w=0.5e-6 l=4017e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l108 lab=VD2}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l109 lab=VB2}
T {as R17, into C12} 380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=R19 w=0.5e-6 l=4017e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l110 lab=VD3}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l111 lab=VB3}
T {as R17, into C13} 780 1245 0 0 0.2 0.2 {}
T {Common-mode damper on the gates} 1580 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R20 w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l112 lab=VG}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l113 lab=VGD}
T {840 ohm, the old gate resistor's value, now to VSS through C15 so that it makes no noise at 1 MHz} 1580 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=C15 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l114 lab=VGD}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l115 lab=VSS}
T {0.86 pF: 13 ohm at 14 GHz, the common-mode resonance, against R20; 185 kohm at 1 MHz} 2180 1245 0 0 0.2 0.2 {}
