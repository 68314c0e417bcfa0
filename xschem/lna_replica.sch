v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited as a schematic; no script writes this sheet.} -300 -520 0 0 0.2 0.2 {}
T {Replica of M1 under its cascode} -300 -470 0 0 0.3 0.3 {}
T {MENP, MENN: EN's inverter from VDD,
PMOS 3 times the NMOS for a trip
near VDD/2, as GAIN_HI's first stage} 100 -520 0 0 0.16 0.16 {}
T {MSW: parks Mr's gate, and M1's
through RB, at VSS while EN is low.
Long for little leakage into IREF;
about 10 ns to empty CG} 600 -430 0 0 0.16 0.16 {}
T {1/16 of M2:
8 fingers of 2 um} 460 -245 0 0 0.16 0.16 {}
T {8 of M1's fingers:
N = 16} 460 -85 0 0 0.16 0.16 {}
T {2.4 pF
bias filter} 170 -270 0 0 0.16 0.16 {}
T {about 10 kohm,
isolates bias from RF} 850 -285 0 0 0.16 0.16 {}
T {wiring as extracted} 640 -215 0 0 0.16 0.16 {}
T {RB's end of G; the rest
of G's 91 fF is in lna_cascode} 1010 -75 0 0 0.16 0.16 {}
T {wiring as extracted} 60 -25 0 0 0.16 0.16 {}
N -160 60 -100 60 {lab=VSS}
N -160 -300 80 -300 {lab=IREF}
N 80 -300 320 -300 {lab=IREF}
N 320 -300 440 -300 {lab=IREF}
N 440 -300 560 -300 {lab=IREF}
N 560 -300 620 -300 {lab=IREF}
N 620 -300 760 -300 {lab=IREF}
N 320 -300 320 -230 {lab=IREF}
N 440 -300 440 -60 {lab=IREF}
N 440 -60 360 -60 {lab=IREF}
N -160 -160 200 -160 {lab=VCAS}
N 200 -160 200 -200 {lab=VCAS}
N 200 -200 280 -200 {lab=VCAS}
N 320 -170 320 -130 {lab=xr}
N 320 -130 320 -90 {lab=xr}
N 320 -200 328 -200 {lab=VSS}
N 328 -200 328 -150 {lab=VSS}
N 328 -150 352 -150 {lab=VSS}
N 320 -30 320 -20 {lab=VSS}
N 320 -20 320 0 {lab=VSS}
N 320 -60 312 -60 {lab=VSS}
N 312 -60 312 -20 {lab=VSS}
N 312 -20 320 -20 {lab=VSS}
N 80 -300 80 -270 {lab=IREF}
N 80 -210 80 -190 {lab=VSS}
N 760 -300 760 -270 {lab=IREF}
N 760 -210 760 -150 {lab=G}
N 760 -150 960 -150 {lab=G}
N 960 -150 1100 -150 {lab=G}
N 620 -300 620 -270 {lab=IREF}
N 620 -210 620 -190 {lab=VSS}
N 960 -150 960 -120 {lab=G}
N 960 -60 960 -40 {lab=VSS}
N 320 -130 260 -130 {lab=xr}
N 260 -130 160 -130 {lab=xr}
N 160 -130 160 -100 {lab=xr}
N 160 -40 160 -20 {lab=VSS}
N -160 -580 60 -580 {lab=VDD}
N 60 -580 80 -580 {lab=VDD}
N 60 -580 60 -530 {lab=VDD}
N 60 -500 80 -500 {lab=VDD}
N 80 -500 80 -580 {lab=VDD}
N -160 -460 0 -460 {lab=EN}
N 0 -500 0 -460 {lab=EN}
N 0 -460 0 -420 {lab=EN}
N 0 -500 20 -500 {lab=EN}
N 0 -420 20 -420 {lab=EN}
N 60 -470 60 -460 {lab=enb}
N 60 -460 60 -450 {lab=enb}
N 60 -460 500 -460 {lab=enb}
N 500 -460 500 -240 {lab=enb}
N 500 -240 520 -240 {lab=enb}
N 60 -390 60 -380 {lab=VSS}
N 60 -420 80 -420 {lab=VSS}
N 80 -420 80 -380 {lab=VSS}
N 80 -380 60 -380 {lab=VSS}
N 560 -300 560 -270 {lab=IREF}
N 560 -210 560 -190 {lab=VSS}
N 560 -240 580 -240 {lab=VSS}
N 580 -240 580 -190 {lab=VSS}
N 580 -190 560 -190 {lab=VSS}
C {ipin.sym} -160 -300 0 0 {name=p1 lab=IREF}
C {opin.sym} 1100 -150 0 0 {name=p2 lab=G}
C {ipin.sym} -160 -160 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -160 -580 2 0 {name=p4 lab=VDD}
C {iopin.sym} -160 60 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2R
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} -100 60 0 0 {name=l6 lab=VSS global=false}
C {gnd.sym} 352 -150 0 0 {name=l7 lab=VSS global=false}
C {gnd.sym} 320 0 0 0 {name=l8 lab=VSS global=false}
C {gnd.sym} 80 -190 0 0 {name=l9 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 1 {name=MR
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} 620 -190 0 0 {name=l10 lab=VSS global=false}
C {gnd.sym} 960 -40 0 0 {name=l11 lab=VSS global=false}
C {gnd.sym} 160 -20 0 0 {name=l12 lab=VSS global=false}
C {lab_wire.sym} 260 -130 0 0 {name=l13 lab=xr}
C {sg13g2_pr/rppd.sym} 760 -240 0 0 {name=RB
w=0.5u
l=19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 80 -240 0 0 {name=CG
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {capa.sym} 620 -240 0 0 {name=CW1
m=1
value=28f
lvs_ignore=open}
C {capa.sym} 960 -90 0 0 {name=CW2
m=1
value=5f
lvs_ignore=open}
C {capa.sym} 160 -70 0 0 {name=CW3
m=1
value=9f
lvs_ignore=open}
C {ipin.sym} -160 -460 0 0 {name=p6 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -500 0 0 {name=MENP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -420 0 0 {name=MENN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} 60 -380 0 0 {name=l14 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -240 0 0 {name=MSW
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} 560 -190 0 0 {name=l15 lab=VSS global=false}
