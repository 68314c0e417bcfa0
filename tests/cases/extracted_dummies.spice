* two rows as Magic extracts them, the first dummy on x with the lumped area
.subckt row G S X VSS
X0 x x x VSS sg13_lv_nmos ad=0.68p pd=4.68u as=4.11p ps=25.1u w=2u l=0.13u pre_layout=0
X1 x G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 S G x VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 x x x VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
C0 x VSS 1.5f
.ends
