* lna_core with its fingers merged into m and its inner nets renumbered
.subckt lna_core G S D VCAS VSTEER IREF GAIN_HI EN VDDS VDD VSS
X0 x n2 VDDS VSS sg13_lv_nmos w=2u l=0.13u m=2
X1 S G x VSS sg13_lv_nmos w=2u l=0.13u m=2
X2 x VCAS D VSS sg13_lv_nmos w=2u l=0.13u m=2
X3 x x x VSS sg13_lv_nmos w=2u l=0.13u m=1
X4 IREF VSS cap_cmim l=40u w=40u
X5 n7 IREF VSS VSS sg13_lv_nmos w=2u l=0.13u m=4
X6 n7 VCAS IREF VSS sg13_lv_nmos w=2u l=0.13u m=2
X7 n7 n7 n7 VSS sg13_lv_nmos w=2u l=0.13u m=1
X8 G IREF VSS rppd l=19u w=0.5u
X9 VSS n5 IREF VSS sg13_lv_nmos w=1u l=0.5u m=1
X10 VDD EN n5 VDD sg13_lv_pmos w=3u l=0.13u m=1
X11 VSS EN n5 VSS sg13_lv_nmos w=1u l=0.13u m=1
X12 VSTEER n3 n2 VSTEER sg13_lv_pmos w=4u l=0.13u m=1
X13 VSS n3 n2 VSS sg13_lv_nmos w=4u l=0.13u m=1
.ends lna_core
