v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input device and main cascode} 80 -620 0 0 0.4 0.4 {}
T {M1: fixed at 128 fingers of 2 um for about 5 mA at tt (4.8 mA with the replica bias),
the geometry the replica copies at N = 32} 620 -290 0 0 0.2 0.2 {}
T {M2: same fingers and length as M1, so X sits
where the replica cascode puts its own node} 620 -470 0 0 0.2 0.2 {}
T {CGS: 0.40 pF beside M1's own 0.31 pF, for about
0.7 pF at the gate so that Lg stays near 5.5 nH.
Its share moves with the cap corner.} 140 -170 0 0 0.2 0.2 {}
T {wire estimate} 900 -380 0 0 0.2 0.2 {}
C {ipin.sym} 100 -540 0 0 {name=p1 lab=G}
C {iopin.sym} 100 -510 0 0 {name=p2 lab=S}
C {iopin.sym} 100 -480 0 0 {name=p3 lab=X}
C {iopin.sym} 100 -450 0 0 {name=p4 lab=D}
C {ipin.sym} 100 -420 0 0 {name=p5 lab=VCAS}
C {iopin.sym} 100 -390 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -460 0 0 {name=M2
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -490 0 1 {name=l1 lab=D}
C {lab_pin.sym} 480 -460 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 520 -430 0 1 {name=l3 lab=X}
C {lab_pin.sym} 520 -460 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M1
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -310 0 1 {name=l5 lab=X}
C {lab_pin.sym} 480 -280 0 0 {name=l6 lab=G}
C {lab_pin.sym} 520 -250 0 1 {name=l7 lab=S}
C {lab_pin.sym} 520 -280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=CGS
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -280 0 0 {name=l9 lab=G}
C {lab_pin.sym} 300 -220 0 0 {name=l10 lab=S}
C {capa.sym} 900 -300 0 0 {name=CWG value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 900 -330 0 0 {name=l11 lab=G}
C {lab_pin.sym} 900 -270 0 0 {name=l12 lab=VSS}
C {capa.sym} 980 -300 0 0 {name=CWS value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 -330 0 0 {name=l13 lab=S}
C {lab_pin.sym} 980 -270 0 0 {name=l14 lab=VSS}
C {capa.sym} 1060 -300 0 0 {name=CWX value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 1060 -330 0 0 {name=l15 lab=X}
C {lab_pin.sym} 1060 -270 0 0 {name=l16 lab=VSS}
C {capa.sym} 1140 -300 0 0 {name=CWD value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 1140 -330 0 0 {name=l17 lab=D}
C {lab_pin.sym} 1140 -270 0 0 {name=l18 lab=VSS}
