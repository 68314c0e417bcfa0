v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IREF}
C {opin.sym} -200 -270 0 0 {name=p2 lab=G}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -160 0 0 {name=M2R
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 60 -190 0 1 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -160 0 0 {name=l7 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 60 -130 0 1 {name=l8 sig_type=std_logic lab=xr}
C {lab_pin.sym} 60 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {1/16 of M2: 8 fingers of 2 um} -20 -115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MR
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l10 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 60 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {8 of M1's fingers: N = 16} -20 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RB
w=0.5u
l=19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 300 -70 0 0 {name=l15 sig_type=std_logic lab=G}
T {RB about 10 kohm, isolates bias from RF} 240 -55 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 460 -100 0 0 {name=CG
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -130 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 460 -70 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {2.4 pF bias filter} 400 -55 0 0 0.16 0.16 {}
T {VDD is unused} -200 -120 0 0 0.2 0.2 {}
C {capa.sym} 620 -100 0 0 {name=CW1
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 -70 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {wire estimate} 560 -55 0 0 0.16 0.16 {}
C {capa.sym} 740 -100 0 0 {name=CW2
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 740 -130 0 0 {name=l20 sig_type=std_logic lab=G}
C {lab_pin.sym} 740 -70 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {wire estimate} 680 -55 0 0 0.16 0.16 {}
C {capa.sym} 860 -100 0 0 {name=CW3
m=1
value=2f
lvs_ignore=open}
C {lab_pin.sym} 860 -130 0 0 {name=l22 sig_type=std_logic lab=xr}
C {lab_pin.sym} 860 -70 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {wire estimate} 800 -55 0 0 0.16 0.16 {}
T {Written by xschem/gen/bias_sheets.py. Edit the script, not this sheet.} -200 -400 0 0 0.3 0.3 {}
