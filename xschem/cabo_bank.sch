v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=B0}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=B1}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=B2}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} -600 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=VSS}
T {Binary switched-capacitor bank: a bit at 1 switches its capacitors out} -600 -420 0 0 0.2 0.2 {}
T {Bit 0, 1 unit(s)} -600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MP0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 0 {name=l9 lab=NG0}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 lab=B0}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -380 0 0 0 {name=l12 lab=VDD}
T {Gate driver, small: the band code is static} -420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 120 0 0 {name=l13 lab=NG0}
C {devices/lab_pin.sym} -420 150 0 0 {name=l14 lab=B0}
C {devices/lab_pin.sym} -380 180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 150 0 0 {name=l16 lab=VSS}
T {Gate driver pull-down} -420 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 lab=BIAS0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=NG0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l19 lab=VREF}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=VREF}
T {Off-node bias from VREF; works in subthreshold, well at VREF} 180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l21 lab=BIAS0}
C {devices/lab_pin.sym} 180 150 0 0 {name=l22 lab=NG0}
C {devices/lab_pin.sym} 220 180 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 0 {name=l24 lab=VSS}
T {Long channel: leaks far less than MP1 pulls} 180 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RA0 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 lab=BIAS0}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 lab=NA0}
T {97 kohm: off-state loss negligible next to the tank} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 150 0 0 {name=RB0 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 120 0 0 {name=l27 lab=BIAS0}
C {devices/lab_pin.sym} 800 180 0 0 {name=l28 lab=NB0}
T {as RA0} 780 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CA0 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l29 lab=TP}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l30 lab=NA0}
T {10.2x10.2 um, 158 fF: two in series give the 60 fF LSB} 1380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MS0 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l31 lab=NA0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l32 lab=NG0}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l33 lab=NB0}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l34 lab=VSS}
T {68/0.13 um: on-path Q 33 at ss_cold (limit 30), 17 fF off per unit} 1380 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CB0 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l35 lab=TN}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l36 lab=NB0}
T {as CA0} 1380 645 0 0 0.2 0.2 {}
T {Bit 1, 2 unit(s)} -600 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1200 0 0 {name=MP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1230 0 0 {name=l37 lab=NG1}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l38 lab=B1}
C {devices/lab_pin.sym} -380 1170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -380 1200 0 0 {name=l40 lab=VDD}
T {as MP0} -420 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1350 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1320 0 0 {name=l41 lab=NG1}
C {devices/lab_pin.sym} -420 1350 0 0 {name=l42 lab=B1}
C {devices/lab_pin.sym} -380 1380 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -380 1350 0 0 {name=l44 lab=VSS}
T {as MN0} -420 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l45 lab=BIAS1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l46 lab=NG1}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l47 lab=VREF}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l48 lab=VREF}
T {as MP1} 180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1350 0 0 {name=MN3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l49 lab=BIAS1}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l50 lab=NG1}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l52 lab=VSS}
T {as MN1} 180 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=RA1 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l53 lab=BIAS1}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l54 lab=NA1}
T {as RA0} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1350 0 0 {name=RB1 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l55 lab=BIAS1}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l56 lab=NB1}
T {as RA0} 780 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CA1 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l57 lab=TP}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l58 lab=NA1}
T {unit, as CA0} 1380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MS1 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l59 lab=NA1}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l60 lab=NG1}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l61 lab=NB1}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l62 lab=VSS}
T {unit, as MS0} 1380 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=CB1 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l63 lab=TN}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l64 lab=NB1}
T {as CA0} 1380 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CA2 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l65 lab=TP}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l66 lab=NA1}
T {unit, as CA0} 2380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MS2 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l67 lab=NA1}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l68 lab=NG1}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l69 lab=NB1}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l70 lab=VSS}
T {unit, as MS0} 2380 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=CB2 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l71 lab=TN}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l72 lab=NB1}
T {as CA0} 2380 1845 0 0 0.2 0.2 {}
T {Bit 2, 4 unit(s)} -600 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2400 0 0 {name=MP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 2430 0 0 {name=l73 lab=NG2}
C {devices/lab_pin.sym} -420 2400 0 0 {name=l74 lab=B2}
C {devices/lab_pin.sym} -380 2370 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} -380 2400 0 0 {name=l76 lab=VDD}
T {as MP0} -420 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2550 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 2520 0 0 {name=l77 lab=NG2}
C {devices/lab_pin.sym} -420 2550 0 0 {name=l78 lab=B2}
C {devices/lab_pin.sym} -380 2580 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -380 2550 0 0 {name=l80 lab=VSS}
T {as MN0} -420 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MP5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l81 lab=BIAS2}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l82 lab=NG2}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l83 lab=VREF}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l84 lab=VREF}
T {as MP1} 180 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2550 0 0 {name=MN5 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2520 0 0 {name=l85 lab=BIAS2}
C {devices/lab_pin.sym} 180 2550 0 0 {name=l86 lab=NG2}
C {devices/lab_pin.sym} 220 2580 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 220 2550 0 0 {name=l88 lab=VSS}
T {as MN1} 180 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 2400 0 0 {name=RA2 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l89 lab=BIAS2}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l90 lab=NA2}
T {as RA0} 780 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 2550 0 0 {name=RB2 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l91 lab=BIAS2}
C {devices/lab_pin.sym} 800 2580 0 0 {name=l92 lab=NB2}
T {as RA0} 780 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=CA3 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l93 lab=TP}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l94 lab=NA2}
T {unit, as CA0} 1380 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MS3 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l95 lab=NA2}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l96 lab=NG2}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l97 lab=NB2}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l98 lab=VSS}
T {unit, as MS0} 1380 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3000 0 0 {name=CB3 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2970 0 0 {name=l99 lab=TN}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l100 lab=NB2}
T {as CA0} 1380 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=CA4 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=l101 lab=TP}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=l102 lab=NA2}
T {unit, as CA0} 2380 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=MS4 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2670 0 0 {name=l103 lab=NA2}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l104 lab=NG2}
C {devices/lab_pin.sym} 2420 2730 0 0 {name=l105 lab=NB2}
C {devices/lab_pin.sym} 2420 2700 0 0 {name=l106 lab=VSS}
T {unit, as MS0} 2380 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3000 0 0 {name=CB4 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2970 0 0 {name=l107 lab=TN}
C {devices/lab_pin.sym} 2400 3030 0 0 {name=l108 lab=NB2}
T {as CA0} 2380 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 2400 0 0 {name=CA5 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 2370 0 0 {name=l109 lab=TP}
C {devices/lab_pin.sym} 3400 2430 0 0 {name=l110 lab=NA2}
T {unit, as CA0} 3380 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2700 0 0 {name=MS5 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 2670 0 0 {name=l111 lab=NA2}
C {devices/lab_pin.sym} 3380 2700 0 0 {name=l112 lab=NG2}
C {devices/lab_pin.sym} 3420 2730 0 0 {name=l113 lab=NB2}
C {devices/lab_pin.sym} 3420 2700 0 0 {name=l114 lab=VSS}
T {unit, as MS0} 3380 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 3000 0 0 {name=CB5 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 2970 0 0 {name=l115 lab=TN}
C {devices/lab_pin.sym} 3400 3030 0 0 {name=l116 lab=NB2}
T {as CA0} 3380 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 2400 0 0 {name=CA6 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 2370 0 0 {name=l117 lab=TP}
C {devices/lab_pin.sym} 4400 2430 0 0 {name=l118 lab=NA2}
T {unit, as CA0} 4380 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2700 0 0 {name=MS6 w=68u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 2670 0 0 {name=l119 lab=NA2}
C {devices/lab_pin.sym} 4380 2700 0 0 {name=l120 lab=NG2}
C {devices/lab_pin.sym} 4420 2730 0 0 {name=l121 lab=NB2}
C {devices/lab_pin.sym} 4420 2700 0 0 {name=l122 lab=VSS}
T {unit, as MS0} 4380 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 3000 0 0 {name=CB6 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 2970 0 0 {name=l123 lab=TN}
C {devices/lab_pin.sym} 4400 3030 0 0 {name=l124 lab=NB2}
T {as CA0} 4380 3045 0 0 0.2 0.2 {}
