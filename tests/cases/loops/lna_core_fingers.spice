* lna_core as extracted, finger by finger: M1, M2 and M3 two fingers each,
* Mr four fingers with drain and source either way round, M2r two, and
* shorted dummies
.subckt lna_core G S D VCAS VSTEER IREF GAIN_HI EN VDDS VDD VSS
X0 x xsteer_ng VDDS VSS sg13_lv_nmos w=2u l=0.13u
X1 VDDS xsteer_ng x VSS sg13_lv_nmos w=2u l=0.13u
X2 S G x VSS sg13_lv_nmos w=2u l=0.13u
X3 x G S VSS sg13_lv_nmos w=2u l=0.13u
X4 x VCAS D VSS sg13_lv_nmos w=2u l=0.13u
X5 D VCAS x VSS sg13_lv_nmos w=2u l=0.13u
X6 x x x VSS sg13_lv_nmos w=2u l=0.13u
X7 IREF VSS cap_cmim l=40u w=40u
X8 VSS IREF xreplica_xr VSS sg13_lv_nmos w=2u l=0.13u
X9 xreplica_xr IREF VSS VSS sg13_lv_nmos w=2u l=0.13u
X10 xreplica_xr VCAS IREF VSS sg13_lv_nmos w=2u l=0.13u
X11 xreplica_xr xreplica_xr xreplica_xr VSS sg13_lv_nmos w=2u l=0.13u
X12 VSS IREF xreplica_xr VSS sg13_lv_nmos w=2u l=0.13u
X13 IREF VCAS xreplica_xr VSS sg13_lv_nmos w=2u l=0.13u
X14 xreplica_xr IREF VSS VSS sg13_lv_nmos w=2u l=0.13u
X15 G IREF VSS rppd l=19u w=0.5u
X16 VSS xreplica_net1 IREF VSS sg13_lv_nmos w=1u l=0.5u
X17 VDD EN xreplica_net1 VDD sg13_lv_pmos w=3u l=0.13u
X18 VSS EN xreplica_net1 VSS sg13_lv_nmos w=1u l=0.13u
X19 VSTEER xsteer_g2 xsteer_ng VSTEER sg13_lv_pmos w=4u l=0.13u
X20 VSS xsteer_g2 xsteer_ng VSS sg13_lv_nmos w=4u l=0.13u
Cw0 IREF xreplica_xr 4.03753e-15
.ends lna_core
