* parallel fingers that differ in one size, gate or junction, and shorted dummies
.subckt groups A B G H VSS
X1 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 A H B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X6 A H B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.26u pre_layout=0
X7 A A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X8 A A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X9 A A A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
X10 A A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X11 A G B VSS sg13_lv_nmos ad=0 pd=0 as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
.ends groups
