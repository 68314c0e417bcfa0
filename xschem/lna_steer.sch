v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain step} -300 -740 0 0 0.3 0.3 {}
T {MPI, MNI: input stage from VDD, PMOS
3 times the NMOS so GAIN_HI switches
near VDD/2 at every corner} -60 -240 0 0 0.16 0.16 {}
T {MPB, MNB: buffer from VDD,
drives the VSTEER inverter's gates} 300 -240 0 0 0.16 0.16 {}
T {MP, MN: the inverter runs from VSTEER,
a copy of VCAS from its own follower, so
M3 on sees M2's gate voltage and its gate
charge never dips VCAS. Sized
to settle M3's gate within about 5 ns
at slow_cold.} 660 -240 0 0 0.16 0.16 {}
T {M3: 320 fingers of M2's 2 um x 0.13 um,
W3/W2 = 2.5, set on the sp bench for a
10 dB step. In low gain X's impedance
falls and M1's RF current rises by about
1.7 dB (its ro is near 320 ohm), so M3
must take about 74% of it, not 68%.} 1340 -520 0 0 0.16 0.16 {}
T {CG: 5 pF RF ground for M3's
gate, about 6 times M3's Cgs} 980 -240 0 0 0.16 0.16 {}
T {wiring as extracted} 1115 -305 0 0 0.16 0.16 {}
T {wiring as extracted,
M3's half of X} 1450 -145 0 0 0.16 0.16 {}
N -300 -180 -240 -180 {lab=VSS}
N 20 -460 28 -460 {lab=VDD}
N 28 -460 28 -500 {lab=VDD}
N 28 -500 20 -500 {lab=VDD}
N 20 -290 20 -280 {lab=VSS}
N 20 -280 20 -260 {lab=VSS}
N 20 -320 28 -320 {lab=VSS}
N 28 -320 28 -280 {lab=VSS}
N 28 -280 20 -280 {lab=VSS}
N 20 -430 20 -390 {lab=GB}
N 20 -390 20 -350 {lab=GB}
N -20 -460 -60 -460 {lab=GAIN_HI}
N -60 -460 -60 -390 {lab=GAIN_HI}
N -60 -390 -60 -320 {lab=GAIN_HI}
N -60 -320 -20 -320 {lab=GAIN_HI}
N 380 -460 388 -460 {lab=VDD}
N 388 -460 388 -500 {lab=VDD}
N 388 -500 380 -500 {lab=VDD}
N 380 -290 380 -280 {lab=VSS}
N 380 -280 380 -260 {lab=VSS}
N 380 -320 388 -320 {lab=VSS}
N 388 -320 388 -280 {lab=VSS}
N 388 -280 380 -280 {lab=VSS}
N 380 -430 380 -390 {lab=G2}
N 380 -390 380 -350 {lab=G2}
N 340 -460 300 -460 {lab=GB}
N 300 -460 300 -390 {lab=GB}
N 300 -390 300 -320 {lab=GB}
N 300 -320 340 -320 {lab=GB}
N 740 -460 748 -460 {lab=VSTEER}
N 748 -460 748 -500 {lab=VSTEER}
N 748 -500 740 -500 {lab=VSTEER}
N 740 -290 740 -280 {lab=VSS}
N 740 -280 740 -260 {lab=VSS}
N 740 -320 748 -320 {lab=VSS}
N 748 -320 748 -280 {lab=VSS}
N 748 -280 740 -280 {lab=VSS}
N 740 -430 740 -390 {lab=NG}
N 740 -390 740 -350 {lab=NG}
N 700 -460 660 -460 {lab=G2}
N 660 -460 660 -390 {lab=G2}
N 660 -390 660 -320 {lab=G2}
N 660 -320 700 -320 {lab=G2}
N -300 -560 20 -560 {lab=VDD}
N 20 -560 380 -560 {lab=VDD}
N 20 -490 20 -500 {lab=VDD}
N 20 -500 20 -560 {lab=VDD}
N 380 -490 380 -500 {lab=VDD}
N 380 -500 380 -560 {lab=VDD}
N -300 -600 740 -600 {lab=VSTEER}
N 740 -600 740 -500 {lab=VSTEER}
N 740 -500 740 -490 {lab=VSTEER}
N -300 -390 -60 -390 {lab=GAIN_HI}
N 20 -390 200 -390 {lab=GB}
N 200 -390 300 -390 {lab=GB}
N 380 -390 560 -390 {lab=G2}
N 560 -390 660 -390 {lab=G2}
N 740 -390 880 -390 {lab=NG}
N 880 -390 960 -390 {lab=NG}
N 960 -390 1100 -390 {lab=NG}
N 1100 -390 1180 -390 {lab=NG}
N 1220 -420 1220 -600 {lab=VDDS}
N 1220 -600 1500 -600 {lab=VDDS}
N 1220 -360 1220 -200 {lab=X}
N 1220 -200 1400 -200 {lab=X}
N 1400 -200 1500 -200 {lab=X}
N 1220 -390 1228 -390 {lab=VSS}
N 1228 -390 1228 -340 {lab=VSS}
N 1228 -340 1252 -340 {lab=VSS}
N 960 -390 960 -360 {lab=NG}
N 960 -300 960 -280 {lab=VSS}
N 1100 -390 1100 -360 {lab=NG}
N 1100 -300 1100 -280 {lab=VSS}
N 1400 -200 1400 -170 {lab=X}
N 1400 -110 1400 -90 {lab=VSS}
C {iopin.sym} 1500 -200 0 0 {name=p1 lab=X}
C {ipin.sym} -300 -390 0 0 {name=p2 lab=GAIN_HI}
C {ipin.sym} -300 -600 0 0 {name=p3 lab=VSTEER}
C {iopin.sym} 1500 -600 0 0 {name=p4 lab=VDDS}
C {iopin.sym} -300 -180 2 0 {name=p5 lab=VSS}
C {iopin.sym} -300 -560 2 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -390 0 0 {name=M3
l=0.13u
w=640u
ng=320
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 0 {name=MP
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {gnd.sym} -240 -180 0 0 {name=l7 lab=VSS global=false}
C {gnd.sym} 20 -260 0 0 {name=l8 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -320 0 0 {name=MN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {gnd.sym} 380 -260 0 0 {name=l9 lab=VSS global=false}
C {gnd.sym} 740 -260 0 0 {name=l10 lab=VSS global=false}
C {lab_wire.sym} 200 -390 0 0 {name=l11 lab=GB}
C {lab_wire.sym} 560 -390 0 0 {name=l12 lab=G2}
C {sg13g2_pr/cap_cmim.sym} 960 -330 0 0 {name=CG
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {gnd.sym} 1252 -340 0 0 {name=l13 lab=VSS global=false}
C {lab_wire.sym} 880 -390 0 0 {name=l14 lab=NG}
C {capa.sym} 1400 -140 0 0 {name=CWX value=144f m=1 lvs_ignore=open}
C {gnd.sym} 960 -280 0 0 {name=l15 lab=VSS global=false}
C {gnd.sym} 1100 -280 0 0 {name=l16 lab=VSS global=false}
C {capa.sym} 1100 -330 0 0 {name=CWN value=224f m=1 lvs_ignore=open}
C {gnd.sym} 1400 -90 0 0 {name=l17 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPI
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MNI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -460 0 0 {name=MPB
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -320 0 0 {name=MNB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
