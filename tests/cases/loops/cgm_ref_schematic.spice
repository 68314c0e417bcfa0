* cgm_ref as netlisted from its schematic (make netlist), copied here so
* that the loop finder's test does not depend on a build
.subckt cgm_ref IREF VCAS VSTEER EN VDD VSS
*.PININFO IREF:O VCAS:O VDD:B VSS:B EN:I VSTEER:O
XRF VDD vddf VSS rppd w=8u l=2u m=1 b=0
XCF1 vddf VSS cap_cmim w=60u l=60u m=1
XCF2 vddf VSS cap_cmim w=60u l=60u m=1
XCF3 vddf VSS cap_cmim w=60u l=60u m=1
XMPA pa pgate vddf vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPCA ngate pcas pa vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPB pb pgate vddf vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPCB pgate pcas pb vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPO1 po pgate vddf vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPCO1 IREF pcas po vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPO2 po pgate vddf vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPCO2 IREF pcas po vddf sg13_lv_pmos w=64u l=0.5u ng=16 m=1
XMPN ncas pgate vddf vddf sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XMPV vin pgate vddf vddf sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XRPT vddf pt VSS rppd w=1u l=30u m=1 b=0
XMPD pcas pcas pt vddf sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XRPS pcas net1 VSS rppd w=0.5u l=40u m=1 b=0
XMCA ngate ncas sa VSS sg13_lv_nmos w=32u l=1u ng=16 m=1
XM_unit sa ngate VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMCB pgate ncas sb VSS sg13_lv_nmos w=32u l=1u ng=16 m=1
XMK sb ngate nr VSS sg13_lv_nmos w=128u l=0.13u ng=64 m=1
XR nr VSS VSS rppd w=2u l=7u m=1 b=0
XMCD ncas ncas sc VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
XRC sc VSS VSS rppd w=1u l=27u m=1 b=0
XMPU sg VSS vddf vddf sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMSENSE sg ngate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM_start pgate sg net2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMVD vin vin VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMFI fa vin VCAS VCAS sg13_lv_pmos w=24u l=0.5u ng=6 m=1
XMSC fa ncas fs VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XMSINK fs ngate VSS VSS sg13_lv_nmos w=6u l=4u ng=3 m=1
XMFP VCAS fa VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XCV1 VCAS VSS cap_cmim w=60u l=60u m=1
XCV2 VCAS VSS cap_cmim w=60u l=60u m=1
XCV3 VCAS VSS cap_cmim w=60u l=60u m=1
XCV4 VCAS VSS cap_cmim w=60u l=60u m=1
CW1 ngate VSS 5f m=1
CW2 pgate VSS 10f m=1
CW3 IREF VSS 3f m=1
CW4 VCAS VSS 5f m=1
XMBS net1 en_buf VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMARM net2 en_buf VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMPGU pgate en_buf vddf vddf sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNGD ngate en_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMNCD ncas en_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMFU fa en_buf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMEP1 en_n EN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMEN1 en_n EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMEP2 en_buf en_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMEN2 en_buf en_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMFP2 VSTEER fb VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMFI2 fb vin VSTEER VSTEER sg13_lv_pmos w=24u l=0.5u ng=6 m=1
XMSC2 fb ncas net3 VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XMSINK2 net3 ngate VSS VSS sg13_lv_nmos w=6u l=4u ng=3 m=1
XMFU2 fb en_buf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRCS VSTEER net4 VSS rppd w=4u l=4.4u m=1 b=0
XCS net4 VSS cap_cmim w=40u l=40u m=1
XCVIN vin VSS cap_cmim w=40u l=40u m=1
XRZ fa net5 VSS rppd w=1u l=38.5u m=1 b=0
XCZ net5 VDD cap_cmim w=36u l=36u m=1
.ends
