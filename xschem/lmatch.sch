v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output L-match} 80 -620 0 0 0.4 0.4 {}
T {LD: tunes the drain with M2's own capacitance and
CM's series branch, centred between the two modes} 360 -470 0 0 0.2 0.2 {}
T {RP: 683 ohm. With LD's loss and M2 the drain sits at about
340 ohm in high gain and 280 ohm in low gain at tt, for a match
Q near 2.5. Set for the worst S22 over the cap and MOS corners.} 560 -330 0 0 0.2 0.2 {}
T {CM: 0.55 pF, the series arm into 50 ohm} 760 -470 0 0 0.2 0.2 {}
T {RO: 1 kohm keeps |S22| near 0.9 far from the band,
where the match alone is lossless and mu would sit at 1} 900 -200 0 0 0.2 0.2 {}
T {wire estimate} 1100 -420 0 0 0.2 0.2 {}
C {iopin.sym} 100 -540 0 0 {name=p1 lab=D}
C {iopin.sym} 100 -510 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 100 -480 0 0 {name=p3 lab=VDD}
C {iopin.sym} 100 -450 0 0 {name=p4 lab=VSS}
C {inductor_q10.sym} 300 -420 0 0 {name=XLD l=6.2n}
C {lab_pin.sym} 300 -450 0 0 {name=l1 lab=D}
C {lab_pin.sym} 300 -390 0 0 {name=l2 lab=VDD}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=RP
w=2e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -450 0 0 {name=l3 lab=D}
C {lab_pin.sym} 500 -390 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 -420 0 0 {name=CM
model=cap_cmim
w=19.2e-6
l=19.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -450 0 0 {name=l5 lab=D}
C {lab_pin.sym} 700 -390 0 0 {name=l6 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 840 -240 0 0 {name=RO
w=2e-6
l=7.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -270 0 0 {name=l7 lab=RFOUT}
C {lab_pin.sym} 840 -210 0 0 {name=l8 lab=VSS}
C {capa.sym} 1100 -340 0 0 {name=CWD value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 1100 -370 0 0 {name=l9 lab=D}
C {lab_pin.sym} 1100 -310 0 0 {name=l10 lab=VSS}
C {capa.sym} 1180 -340 0 0 {name=CWO value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 1180 -370 0 0 {name=l11 lab=RFOUT}
C {lab_pin.sym} 1180 -310 0 0 {name=l12 lab=VSS}
