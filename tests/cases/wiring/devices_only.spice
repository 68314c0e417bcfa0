* An extraction without capacitance
.subckt devices_only D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
.ends
