v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain step} 80 -620 0 0 0.4 0.4 {}
T {M3: 320 fingers of M2's 2 um x 0.13 um, W3/W2 = 2.5, set on
the sp bench for a 10 dB step. In low gain X's impedance falls,
and M1's RF current rises by about 1.7 dB (its ro is near 320 ohm),
so M3 must take about 74% of it rather than 68%.} 620 -470 0 0 0.2 0.2 {}
T {MP, MN: the inverter runs from VCAS, so M3 on sees
M2's gate voltage. Sized to settle M3's gate within
about 5 ns at slow_cold.} 80 -230 0 0 0.2 0.2 {}
T {CG: 5 pF RF ground for M3's gate,
about 6 times M3's own Cgs} 500 -150 0 0 0.2 0.2 {}
T {wire estimate} 900 -320 0 0 0.2 0.2 {}
C {iopin.sym} 100 -540 0 0 {name=p1 lab=X}
C {ipin.sym} 100 -510 0 0 {name=p2 lab=GAIN_HI}
C {ipin.sym} 100 -480 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 100 -450 0 0 {name=p4 lab=VDDS}
C {iopin.sym} 100 -420 0 0 {name=p5 lab=VSS}
C {iopin.sym} 100 -390 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -460 0 0 {name=M3
l=0.13u
w=640u
ng=320
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -490 0 1 {name=l1 lab=VDDS}
C {lab_pin.sym} 480 -460 0 0 {name=l2 lab=NG}
C {lab_pin.sym} 520 -430 0 1 {name=l3 lab=X}
C {lab_pin.sym} 520 -460 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=MP
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -390 0 1 {name=l5 lab=VCAS}
C {lab_pin.sym} 280 -360 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=NG}
C {lab_pin.sym} 320 -360 0 1 {name=l8 lab=VCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -270 0 0 {name=MN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -300 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 280 -270 0 0 {name=l10 lab=G2}
C {lab_pin.sym} 320 -240 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -270 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CG
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -230 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 500 -170 0 0 {name=l14 lab=VSS}
C {capa.sym} 900 -240 0 0 {name=CWX value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 900 -270 0 0 {name=l15 lab=X}
C {lab_pin.sym} 900 -210 0 0 {name=l16 lab=VSS}
C {capa.sym} 980 -240 0 0 {name=CWN value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 -270 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 980 -210 0 0 {name=l18 lab=VSS}
T {MPI, MNI: input stage from VDD, PMOS 3 times the NMOS
so GAIN_HI switches near VDD/2 at every corner} -300 -330 0 0 0.2 0.2 {}
T {MPB, MNB: buffer from VDD, drives the VCAS inverter's gates} -300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -360 0 0 {name=MPI
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -390 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -220 -360 0 0 {name=l20 lab=GAIN_HI}
C {lab_pin.sym} -180 -330 0 1 {name=l21 lab=GB}
C {lab_pin.sym} -180 -360 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -270 0 0 {name=MNI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -300 0 1 {name=l23 lab=GB}
C {lab_pin.sym} -220 -270 0 0 {name=l24 lab=GAIN_HI}
C {lab_pin.sym} -180 -240 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -180 -270 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -360 0 0 {name=MPB
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 70 -390 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 30 -360 0 0 {name=l28 lab=GB}
C {lab_pin.sym} 70 -330 0 1 {name=l29 lab=G2}
C {lab_pin.sym} 70 -360 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -270 0 0 {name=MNB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 70 -300 0 1 {name=l31 lab=G2}
C {lab_pin.sym} 30 -270 0 0 {name=l32 lab=GB}
C {lab_pin.sym} 70 -240 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 70 -270 0 1 {name=l34 lab=VSS}
