v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output L-match} 100 -720 0 0 0.3 0.3 {}
T {Ld (5.7 nH, from VDD to D) sits outside the macro} 100 -680 0 0 0.16 0.16 {}
T {RP: 683 ohm. With Ld's loss and M2 the drain
sits at about 340 ohm in high gain and 280 ohm
in low gain at tt, for a match Q near 2.5. Set
for the worst S22 over the cap and MOS corners.} 640 -580 0 0 0.16 0.16 {}
T {CM: 0.55 pF, the series
arm into 50 ohm} 900 -350 0 0 0.16 0.16 {}
T {RO: 1 kohm keeps |S22| near 0.9
far from the band, where the match
alone is lossless and mu would sit at 1} 1100 -110 0 0 0.16 0.16 {}
N 100 -100 160 -100 {lab=VSS}
N 100 -600 340 -600 {lab=VDD}
N 340 -600 560 -600 {lab=VDD}
N 560 -600 560 -490 {lab=VDD}
N 100 -380 340 -380 {lab=D}
N 340 -380 560 -380 {lab=D}
N 560 -380 800 -380 {lab=D}
N 800 -380 800 -350 {lab=D}
N 560 -380 560 -430 {lab=D}
N 800 -290 800 -240 {lab=RFOUT}
N 800 -240 1080 -240 {lab=RFOUT}
N 1080 -240 1300 -240 {lab=RFOUT}
N 1080 -240 1080 -210 {lab=RFOUT}
N 1080 -150 1080 -130 {lab=VSS}
C {iopin.sym} 100 -380 2 0 {name=p1 lab=D}
C {iopin.sym} 1300 -240 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 100 -600 2 0 {name=p3 lab=VDD}
C {iopin.sym} 100 -100 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 560 -460 2 1 {name=RP
w=2e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 800 -320 0 0 {name=CM
model=cap_cmim
w=19.2e-6
l=19.2e-6
m=1
spiceprefix=X
}
C {gnd.sym} 160 -100 0 0 {name=l5 lab=VSS global=false}
C {gnd.sym} 1080 -130 0 0 {name=l6 lab=VSS global=false}
C {sg13g2_pr/rppd.sym} 1080 -180 0 0 {name=RO
w=2e-6
l=7.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
