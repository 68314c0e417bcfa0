* fingers written both ways round, with unequal junctions on each side
.subckt pair A B G H VSS
X1 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.6p ps=3.6u w=2u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=1.0p pd=5.0u as=0.4p ps=2.2u w=2u l=0.13u pre_layout=0
XC1 A VSS cap_cmim w=10u l=10u
X3 A G B VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.8p ps=4.4u w=2u l=0.13u pre_layout=0
C1 A B 1.5f
X4 B H A VSS sg13_lv_nmos ad=0.9p pd=5.2u as=0.1p ps=0.7u w=2u l=0.13u pre_layout=0
X5 A H B VSS sg13_lv_nmos ad=0.3p pd=1.9u
+ as=0.5p ps=3.0u w=2u l=0.13u pre_layout=0
.ends pair
