* cgm_ref renumbered: instances X0 on, inner nets n1 on, pass devices
* split into single fingers, the K device merged with m
.subckt cgm_ref IREF VCAS VSTEER EN VDD VSS
X0 n8 n3 n1 n1 sg13_lv_pmos w=16u l=0.5u ng=4 m=1
X1 n4 n21 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
X2 n7 n3 n1 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X3 n22 n9 VSTEER VSTEER sg13_lv_pmos w=24u l=0.5u ng=6 m=1
X4 n20 n21 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
X5 VSTEER n22 n1 n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X6 n19 n4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
X7 n5 n11 VSS rppd w=0.5u l=40u m=1 b=0
X8 VDD n1 VSS rppd w=8u l=2u m=1 b=0
X9 n3 n8 n13 VSS sg13_lv_nmos w=32u l=1u ng=16 m=1
X10 n16 VSS n1 n1 sg13_lv_pmos w=0.3u l=10u ng=1 m=1
X11 IREF n5 n7 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X12 n7 n3 n1 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X13 n18 n8 n19 VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
X14 VSTEER VSS cap_cmim w=40u l=40u m=1
X15 n1 n22 VSTEER n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X16 n14 VSS VSS rppd w=2u l=7u m=1 b=0
C17 n3 VSS 10f m=1
X18 n8 n8 n15 VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
X19 n18 n20 n1 n1 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X20 n12 n4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
X21 VCAS n18 n1 n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X22 n18 n9 VCAS VCAS sg13_lv_pmos w=24u l=0.5u ng=6 m=1
X23 n11 n20 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
X24 n8 n21 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
X25 n23 n4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
C26 VCAS VSS 5f m=1
X27 VCAS VSS cap_cmim w=60u l=60u m=1
X28 n4 n8 n12 VSS sg13_lv_nmos w=32u l=1u ng=16 m=1
X29 n1 VSS cap_cmim w=60u l=60u m=1
C30 n4 VSS 5f m=1
X31 VCAS n18 n1 n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X32 n22 n8 n23 VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
X33 n21 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X34 n1 n10 VSS rppd w=1u l=30u m=1 b=0
X35 n3 n5 n6 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X36 VCAS VSS cap_cmim w=60u l=60u m=1
X37 n21 EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
X38 n17 n20 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
X39 VCAS VSS cap_cmim w=60u l=60u m=1
X40 n3 n20 n1 n1 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
X41 n5 n5 n10 n1 sg13_lv_pmos w=8u l=0.5u ng=2 m=1
X42 VSTEER n22 n1 n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X43 n3 n16 n17 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
X44 n9 n9 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
X45 n4 n5 n2 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X46 n1 VSS cap_cmim w=60u l=60u m=1
X47 n9 n3 n1 n1 sg13_lv_pmos w=8u l=0.5u ng=2 m=1
X48 n1 n18 VCAS n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X49 n1 n22 VSTEER n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X50 VCAS VSS cap_cmim w=60u l=60u m=1
X51 n15 VSS VSS rppd w=1u l=27u m=1 b=0
X52 n6 n3 n1 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X53 n1 n18 VCAS n1 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X54 n20 n21 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X55 n2 n3 n1 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X56 n1 VSS cap_cmim w=60u l=60u m=1
C57 IREF VSS 3f m=1
X58 n16 n4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
X59 IREF n5 n7 n1 sg13_lv_pmos w=64u l=0.5u ng=16 m=1
X60 n22 n20 n1 n1 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X61 n13 n4 n14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=64
.ends
