* three fingers of one switch, the middle one turned round, and a capacitor
.subckt sw A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8.5u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=8.5u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8.5u l=0.13u pre_layout=0
C0 A VSS 1.5f
.ends sw
