v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input device and main cascode} 100 -700 0 0 0.3 0.3 {}
T {M2: same fingers and length as M1,
so X sits where the replica cascode
puts its own node} 640 -520 0 0 0.16 0.16 {}
T {M1: 128 fingers of 2 um for about
5 mA at tt (5.0 mA with the replica
bias, review op listing), the geometry
the replica copies at N = 16} 640 -330 0 0 0.16 0.16 {}
T {CGS: 0.32 pF, so that with M1's own
gate capacitance and the drawn gate wiring
(91 fF extracted; the finger-by-finger
model adds only about 13 fF) the gate
holds about 0.7 pF and Lg stays near
5.3 nH. Drawn beside M1's source and
gate buses. Its share moves with the
cap corner.} 180 -130 0 0 0.16 0.16 {}
T {wiring as extracted} 70 -215 0 0 0.16 0.16 {}
T {wiring as extracted} 1050 -105 0 0 0.16 0.16 {}
T {wiring as extracted,
M1 and M2's half of X} 1050 -315 0 0 0.16 0.16 {}
T {wiring as extracted} 1050 -505 0 0 0.16 0.16 {}
N 100 -60 160 -60 {lab=VSS}
N 520 -490 520 -560 {lab=D}
N 520 -560 1000 -560 {lab=D}
N 1000 -560 1100 -560 {lab=D}
N 100 -460 480 -460 {lab=VCAS}
N 520 -430 520 -370 {lab=X}
N 520 -370 520 -310 {lab=X}
N 520 -370 1000 -370 {lab=X}
N 1000 -370 1100 -370 {lab=X}
N 100 -280 160 -280 {lab=G}
N 160 -280 300 -280 {lab=G}
N 300 -280 480 -280 {lab=G}
N 520 -250 520 -160 {lab=S}
N 520 -160 1000 -160 {lab=S}
N 1000 -160 1100 -160 {lab=S}
N 520 -460 528 -460 {lab=VSS}
N 528 -460 528 -410 {lab=VSS}
N 528 -410 552 -410 {lab=VSS}
N 520 -280 528 -280 {lab=VSS}
N 528 -280 528 -230 {lab=VSS}
N 528 -230 552 -230 {lab=VSS}
N 300 -280 300 -250 {lab=G}
N 300 -190 300 -160 {lab=S}
N 300 -160 520 -160 {lab=S}
N 160 -280 160 -250 {lab=G}
N 160 -190 160 -170 {lab=VSS}
N 1000 -160 1000 -130 {lab=S}
N 1000 -70 1000 -50 {lab=VSS}
N 1000 -370 1000 -340 {lab=X}
N 1000 -280 1000 -260 {lab=VSS}
N 1000 -560 1000 -530 {lab=D}
N 1000 -470 1000 -450 {lab=VSS}
C {ipin.sym} 100 -280 0 0 {name=p1 lab=G}
C {iopin.sym} 1100 -160 0 0 {name=p2 lab=S}
C {iopin.sym} 1100 -370 0 0 {name=p3 lab=X}
C {iopin.sym} 1100 -560 0 0 {name=p4 lab=D}
C {ipin.sym} 100 -460 0 0 {name=p5 lab=VCAS}
C {iopin.sym} 100 -60 2 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -460 0 0 {name=M2
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M1
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {gnd.sym} 160 -60 0 0 {name=l7 lab=VSS global=false}
C {gnd.sym} 552 -410 0 0 {name=l8 lab=VSS global=false}
C {sg13g2_pr/cap_cmim.sym} 300 -220 0 0 {name=CGS
model=cap_cmim
w=14.6e-6
l=14.6e-6
m=1
spiceprefix=X
}
C {gnd.sym} 552 -230 0 0 {name=l9 lab=VSS global=false}
C {gnd.sym} 160 -170 0 0 {name=l10 lab=VSS global=false}
C {capa.sym} 160 -220 0 0 {name=CWG value=86f m=1 lvs_ignore=open}
C {gnd.sym} 1000 -50 0 0 {name=l11 lab=VSS global=false}
C {gnd.sym} 1000 -260 0 0 {name=l12 lab=VSS global=false}
C {capa.sym} 1000 -100 0 0 {name=CWS value=85f m=1 lvs_ignore=open}
C {gnd.sym} 1000 -450 0 0 {name=l13 lab=VSS global=false}
C {capa.sym} 1000 -310 0 0 {name=CWX value=150f m=1 lvs_ignore=open}
C {capa.sym} 1000 -500 0 0 {name=CWD value=69f m=1 lvs_ignore=open}
