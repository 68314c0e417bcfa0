v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 -700 0 0 {name=p1 lab=IREF}
C {opin.sym} -200 -670 0 0 {name=p2 lab=VCAS}
C {iopin.sym} -200 -640 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -610 0 0 {name=p4 lab=VSS}
T {Supply filter} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 40 -680 0 0 {name=RF
w=8u
l=2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 40 -710 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -650 0 0 {name=l6 sig_type=std_logic lab=vddf}
T {about 75 ohm, 55 mV drop at 0.75 mA} -20 -635 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 200 -680 0 0 {name=CF1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -710 0 0 {name=l7 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 200 -650 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {5.4 pF each, 65 MHz corner} 140 -635 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 360 -680 0 0 {name=CF2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -710 0 0 {name=l9 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 360 -650 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {5.4 pF each, 65 MHz corner} 300 -635 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 520 -680 0 0 {name=CF3
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 -710 0 0 {name=l11 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 520 -650 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {5.4 pF each, 65 MHz corner} 460 -635 0 0 0.16 0.16 {}
T {PMOS mirror, cascoded legs} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -480 0 0 {name=MPA
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 -450 0 1 {name=l13 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 -480 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 60 -510 0 1 {name=l15 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 60 -480 0 1 {name=l16 sig_type=std_logic lab=vddf}
T {mirror unit, wide for headroom at 1.08 V} -20 -435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -340 0 0 {name=MPCA
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 -310 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -340 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 60 -370 0 1 {name=l19 sig_type=std_logic lab=pa}
C {lab_pin.sym} 60 -340 0 1 {name=l20 sig_type=std_logic lab=vddf}
T {cascode holds both mirror Vsd equal} -20 -295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -480 0 0 {name=MPB
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 -450 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -480 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 260 -510 0 1 {name=l23 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 260 -480 0 1 {name=l24 sig_type=std_logic lab=vddf}
T {mirror unit, wide for headroom at 1.08 V} 180 -435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -340 0 0 {name=MPCB
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 -310 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -340 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 260 -370 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 -340 0 1 {name=l28 sig_type=std_logic lab=vddf}
T {cascode holds both mirror Vsd equal} 180 -295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -480 0 0 {name=MPO1
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 -450 0 1 {name=l29 sig_type=std_logic lab=po}
C {lab_pin.sym} 420 -480 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 460 -510 0 1 {name=l31 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 460 -480 0 1 {name=l32 sig_type=std_logic lab=vddf}
T {output leg 1 of 2: IREF = 2 x I} 380 -435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -340 0 0 {name=MPCO1
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 -310 0 1 {name=l33 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 -340 0 0 {name=l34 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 460 -370 0 1 {name=l35 sig_type=std_logic lab=po}
C {lab_pin.sym} 460 -340 0 1 {name=l36 sig_type=std_logic lab=vddf}
T {output cascode 1 of 2} 380 -295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=MPO2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -450 0 1 {name=l37 sig_type=std_logic lab=po}
C {lab_pin.sym} 620 -480 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 660 -510 0 1 {name=l39 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 660 -480 0 1 {name=l40 sig_type=std_logic lab=vddf}
T {output leg 2 of 2: IREF = 2 x I} 580 -435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=MPCO2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -310 0 1 {name=l41 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 -340 0 0 {name=l42 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 660 -370 0 1 {name=l43 sig_type=std_logic lab=po}
C {lab_pin.sym} 660 -340 0 1 {name=l44 sig_type=std_logic lab=vddf}
T {output cascode 2 of 2} 580 -295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -480 0 0 {name=MPN
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 -450 0 1 {name=l45 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 -480 0 0 {name=l46 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 -510 0 1 {name=l47 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 860 -480 0 1 {name=l48 sig_type=std_logic lab=vddf}
T {ncas feed, I/4, no cascode needed} 780 -435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -480 0 0 {name=MPV
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 -450 0 1 {name=l49 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 -480 0 0 {name=l50 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -510 0 1 {name=l51 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1060 -480 0 1 {name=l52 sig_type=std_logic lab=vddf}
T {clamp input feed, I/8} 980 -435 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1240 -500 0 0 {name=RPT
w=1u
l=30u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -530 0 0 {name=l53 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1240 -470 0 0 {name=l54 sig_type=std_logic lab=pt}
T {about 8 kohm: mirror Vsd near 0.2 V} 1180 -455 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -380 0 0 {name=MPD
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -350 0 1 {name=l55 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1220 -380 0 0 {name=l56 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1260 -410 0 1 {name=l57 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1260 -380 0 1 {name=l58 sig_type=std_logic lab=vddf}
T {cascode bias diode} 1180 -335 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1240 -260 0 0 {name=RPS
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -290 0 0 {name=l59 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1240 -230 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {about 21 kohm: 20 uA, present at zero state} 1180 -215 0 0 0.16 0.16 {}
T {Constant-gm core, K = 16} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -120 0 0 {name=MCA
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 60 -150 0 1 {name=l61 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -120 0 0 {name=l62 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 60 -90 0 1 {name=l63 sig_type=std_logic lab=sa}
C {lab_pin.sym} 60 -120 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {core cascode, long for gain} -20 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 40 0 0 {name=M_unit
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l65 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 40 0 0 {name=l66 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 60 70 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 40 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {unit: 4 M1 fingers, area for matching} -20 85 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -120 0 0 {name=MCB
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 -150 0 1 {name=l69 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -120 0 0 {name=l70 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 260 -90 0 1 {name=l71 sig_type=std_logic lab=sb}
C {lab_pin.sym} 260 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {core cascode, long for gain} 180 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=MK
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l73 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 40 0 0 {name=l74 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 260 70 0 1 {name=l75 sig_type=std_logic lab=nr}
C {lab_pin.sym} 260 40 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {K = 16: 150 mV across R} 180 85 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=R
w=2u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 130 0 0 {name=l77 sig_type=std_logic lab=nr}
C {lab_pin.sym} 260 190 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {R sets gm1, M1 near 5 mA} 200 205 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -120 0 0 {name=MCD
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 460 -150 0 1 {name=l79 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 420 -120 0 0 {name=l80 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 460 -90 0 1 {name=l81 sig_type=std_logic lab=sc}
C {lab_pin.sym} 460 -120 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {ncas diode, core cascode density} 380 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RC
w=1u
l=27u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -30 0 0 {name=l83 sig_type=std_logic lab=sc}
C {lab_pin.sym} 460 30 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {about 5.5 kohm: core Vds near 0.23 V} 400 45 0 0 0.16 0.16 {}
T {Start-up} 640 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -120 0 0 {name=MPU
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 680 -90 0 1 {name=l85 sig_type=std_logic lab=sg}
C {lab_pin.sym} 640 -120 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -150 0 1 {name=l87 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 680 -120 0 1 {name=l88 sig_type=std_logic lab=vddf}
T {weak pull-up, a few uA} 600 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 40 0 0 {name=MSENSE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l89 sig_type=std_logic lab=sg}
C {lab_pin.sym} 640 40 0 0 {name=l90 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 680 70 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 40 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {trip near 0.3 V, below ngate at ff 85 C} 600 85 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 40 0 0 {name=M_start
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 10 0 1 {name=l93 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 840 40 0 0 {name=l94 sig_type=std_logic lab=sg}
C {lab_pin.sym} 880 70 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 40 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {injection, off once ngate runs} 800 85 0 0 0.16 0.16 {}
T {VCAS clamp, flipped follower} 1060 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 40 0 0 {name=MVD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1100 10 0 1 {name=l97 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1060 40 0 0 {name=l98 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1100 70 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 40 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {input level, Vgs of one M1 finger} 1020 85 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -120 0 0 {name=MFI
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1300 -90 0 1 {name=l101 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1260 -120 0 0 {name=l102 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1300 -150 0 1 {name=l103 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1300 -120 0 1 {name=l104 sig_type=std_logic lab=VCAS}
T {adds a PMOS Vsg: VCAS near 1.03 V} 1220 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MSC
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1300 10 0 1 {name=l105 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1260 40 0 0 {name=l106 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1300 70 0 1 {name=l107 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1300 40 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {sink cascode keeps fa high impedance} 1220 85 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 180 0 0 {name=MSINK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l109 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1260 180 0 0 {name=l110 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1300 210 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 180 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {follower bias, 1 x I} 1220 225 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -120 0 0 {name=MFP
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1500 -90 0 1 {name=l113 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1460 -120 0 0 {name=l114 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1500 -150 0 1 {name=l115 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1500 -120 0 1 {name=l116 sig_type=std_logic lab=vddf}
T {pass device, mA peak, small for fa headroom at ff} 1420 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -80 0 0 {name=CV1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 1660 -110 0 0 {name=l117 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1660 -50 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {VCAS decap, 22 pF total} 1600 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -80 0 0 {name=CV2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 0 {name=l119 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1820 -50 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {VCAS decap, 22 pF total} 1760 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1980 -80 0 0 {name=CV3
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 1980 -110 0 0 {name=l121 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1980 -50 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {VCAS decap, 22 pF total} 1920 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2140 -80 0 0 {name=CV4
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 2140 -110 0 0 {name=l123 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2140 -50 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {VCAS decap, 22 pF total} 2080 -35 0 0 0.16 0.16 {}
T {Wire estimates} 1060 200 0 0 0.3 0.3 {}
C {capa.sym} 1700 260 0 0 {name=CW1
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 1700 230 0 0 {name=l125 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1700 290 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire estimate} 1640 305 0 0 0.16 0.16 {}
C {capa.sym} 1820 260 0 0 {name=CW2
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 1820 230 0 0 {name=l127 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 290 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire estimate} 1760 305 0 0 0.16 0.16 {}
C {capa.sym} 1940 260 0 0 {name=CW3
m=1
value=3f
lvs_ignore=open}
C {lab_pin.sym} 1940 230 0 0 {name=l129 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1940 290 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire estimate} 1880 305 0 0 0.16 0.16 {}
C {capa.sym} 2060 260 0 0 {name=CW4
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 2060 230 0 0 {name=l131 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2060 290 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire estimate} 2000 305 0 0 0.16 0.16 {}
T {Written by xschem/gen/bias_sheets.py. Edit the script, not this sheet.} -200 -400 0 0 0.3 0.3 {}
