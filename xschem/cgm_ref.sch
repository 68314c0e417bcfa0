v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited as a schematic; no script writes this sheet.} -1380 -920 0 0 0.2 0.2 {}
T {Supply filter} -1380 -840 0 0 0.3 0.3 {}
T {about 75 ohm,
55 mV drop at 0.75 mA} -1150 -740 0 0 0.16 0.16 {}
T {5.4 pF each,
65 MHz corner} -1005 -470 0 0 0.16 0.16 {}
T {PMOS mirror, cascoded legs} 0 -720 0 0 0.3 0.3 {}
T {mirror unit, wide for
headroom at 1.08 V} 115 -525 0 0 0.16 0.16 {}
T {cascode holds both
mirror Vsd equal} 115 -385 0 0 0.16 0.16 {}
T {mirror unit, wide for
headroom at 1.08 V} 475 -525 0 0 0.16 0.16 {}
T {cascode holds both
mirror Vsd equal} 475 -385 0 0 0.16 0.16 {}
T {ncas feed, I/4,
no cascode needed} 835 -525 0 0 0.16 0.16 {}
T {weak pull-up,
a few uA} 1195 -525 0 0 0.16 0.16 {}
T {clamp input
feed, I/8} 1795 -525 0 0 0.16 0.16 {}
T {output leg 1 of 2:
IREF = 2 x I} 2495 -525 0 0 0.16 0.16 {}
T {output cascode
1 of 2} 2495 -385 0 0 0.16 0.16 {}
T {output leg 2 of 2:
IREF = 2 x I} 2795 -525 0 0 0.16 0.16 {}
T {output cascode
2 of 2} 2795 -385 0 0 0.16 0.16 {}
T {about 8 kohm: mirror
Vsd near 0.2 V} 3170 -530 0 0 0.16 0.16 {}
T {cascode bias diode} 3160 -380 0 0 0.16 0.16 {}
T {about 21 kohm: 20 uA,
present at zero state} 3170 -250 0 0 0.16 0.16 {}
T {Constant-gm core, K = 16} 0 220 0 0 0.3 0.3 {}
T {core cascode,
long for gain} 115 -185 0 0 0.16 0.16 {}
T {unit: 4 M1 fingers,
area for matching} 115 -45 0 0 0.16 0.16 {}
T {core cascode,
long for gain} 475 -185 0 0 0.16 0.16 {}
T {K = 16: 150 mV
across R} 475 -45 0 0 0.16 0.16 {}
T {R sets gm1,
M1 near 5 mA} 470 85 0 0 0.16 0.16 {}
T {ncas diode, core
cascode density} 835 -185 0 0 0.16 0.16 {}
T {about 5.5 kohm: core
Vds near 0.23 V} 830 40 0 0 0.16 0.16 {}
T {trip near 0.3 V, below
ngate at ff 85 C} 1195 -45 0 0 0.16 0.16 {}
T {injection, off
once ngate runs} 1495 -45 0 0 0.16 0.16 {}
T {input level, Vgs
of one M1 finger} 1795 -45 0 0 0.16 0.16 {}
T {pass device from VDD, as MFP2,
so fa sits at fb} 2040 -575 0 0 0.16 0.16 {}
T {adds a PMOS Vsg:
VCAS near 1.03 V} 2095 -185 0 0 0.16 0.16 {}
T {sink cascode keeps fa
high impedance} 2095 -45 0 0 0.16 0.16 {}
T {follower bias, I/4; long
and wide so VSTEER matches
VCAS within about 1 mV} 2095 75 0 0 0.16 0.16 {}
T {VCAS decap,
22 pF total} 2650 185 0 0 0.16 0.16 {}
T {CVIN: 2.4 pF on vin keeps\nVSTEER's fall out of VCAS\nthrough MFI2's gate} 1810 -385 0 0 0.16 0.16 {}
T {Start-up} 1080 220 0 0 0.3 0.3 {}
T {VCAS clamp, flipped follower} 1680 220 0 0 0.3 0.3 {}
N -1380 200 -1320 200 {lab=VSS}
N -1380 -760 -1240 -760 {lab=VDD}
N -1240 -760 -1240 -720 {lab=VDD}
N -1240 -660 -1240 -600 {lab=vddf}
N -1240 -600 -1020 -600 {lab=vddf}
N -1020 -600 -580 -600 {lab=vddf}
N -580 -600 -300 -600 {lab=vddf}
N -300 -600 -140 -600 {lab=vddf}
N -140 -600 20 -600 {lab=vddf}
N 20 -600 380 -600 {lab=vddf}
N 380 -600 740 -600 {lab=vddf}
N 740 -600 1100 -600 {lab=vddf}
N 1100 -600 1700 -600 {lab=vddf}
N 1700 -600 2000 -600 {lab=vddf}
N 2000 -600 2400 -600 {lab=vddf}
N 2400 -600 2700 -600 {lab=vddf}
N 2700 -600 2960 -600 {lab=vddf}
N 2960 -600 3080 -600 {lab=vddf}
N -1020 -570 -1020 -600 {lab=vddf}
N -1020 -510 -1020 -490 {lab=VSS}
N -580 -570 -580 -600 {lab=vddf}
N -580 -510 -580 -490 {lab=VSS}
N -140 -570 -140 -600 {lab=vddf}
N -140 -510 -140 -490 {lab=VSS}
N 20 -530 20 -540 {lab=vddf}
N 20 -540 20 -600 {lab=vddf}
N 20 -500 28 -500 {lab=vddf}
N 28 -500 28 -540 {lab=vddf}
N 28 -540 20 -540 {lab=vddf}
N -20 -500 -40 -500 {lab=pgate}
N -40 -500 -40 -430 {lab=pgate}
N 20 -470 20 -450 {lab=pa}
N 20 -450 20 -390 {lab=pa}
N 20 -360 28 -360 {lab=vddf}
N 28 -360 28 -500 {lab=vddf}
N -20 -360 -40 -360 {lab=pcas}
N -40 -360 -40 -290 {lab=pcas}
N 380 -530 380 -540 {lab=vddf}
N 380 -540 380 -600 {lab=vddf}
N 380 -500 388 -500 {lab=vddf}
N 388 -500 388 -540 {lab=vddf}
N 388 -540 380 -540 {lab=vddf}
N 340 -500 320 -500 {lab=pgate}
N 320 -500 320 -430 {lab=pgate}
N 380 -470 380 -450 {lab=pb}
N 380 -450 380 -390 {lab=pb}
N 380 -360 388 -360 {lab=vddf}
N 388 -360 388 -500 {lab=vddf}
N 340 -360 320 -360 {lab=pcas}
N 320 -360 320 -290 {lab=pcas}
N 740 -530 740 -540 {lab=vddf}
N 740 -540 740 -600 {lab=vddf}
N 740 -500 748 -500 {lab=vddf}
N 748 -500 748 -540 {lab=vddf}
N 748 -540 740 -540 {lab=vddf}
N 700 -500 680 -500 {lab=pgate}
N 680 -500 680 -430 {lab=pgate}
N 1100 -530 1100 -540 {lab=vddf}
N 1100 -540 1100 -600 {lab=vddf}
N 1100 -500 1108 -500 {lab=vddf}
N 1108 -500 1108 -540 {lab=vddf}
N 1108 -540 1100 -540 {lab=vddf}
N 1060 -500 1040 -500 {lab=VSS}
N 1040 -500 1040 -470 {lab=VSS}
N 1700 -530 1700 -540 {lab=vddf}
N 1700 -540 1700 -600 {lab=vddf}
N 1700 -500 1708 -500 {lab=vddf}
N 1708 -500 1708 -540 {lab=vddf}
N 1708 -540 1700 -540 {lab=vddf}
N 1660 -500 1640 -500 {lab=pgate}
N 1640 -500 1640 -430 {lab=pgate}
N 2400 -530 2400 -540 {lab=vddf}
N 2400 -540 2400 -600 {lab=vddf}
N 2400 -500 2408 -500 {lab=vddf}
N 2408 -500 2408 -540 {lab=vddf}
N 2408 -540 2400 -540 {lab=vddf}
N 2360 -500 2340 -500 {lab=pgate}
N 2340 -500 2340 -430 {lab=pgate}
N 2400 -470 2400 -410 {lab=po}
N 2400 -410 2400 -390 {lab=po}
N 2400 -360 2408 -360 {lab=vddf}
N 2408 -360 2408 -500 {lab=vddf}
N 2360 -360 2340 -360 {lab=pcas}
N 2340 -360 2340 -290 {lab=pcas}
N 2700 -530 2700 -540 {lab=vddf}
N 2700 -540 2700 -600 {lab=vddf}
N 2700 -500 2708 -500 {lab=vddf}
N 2708 -500 2708 -540 {lab=vddf}
N 2708 -540 2700 -540 {lab=vddf}
N 2660 -500 2640 -500 {lab=pgate}
N 2640 -500 2640 -430 {lab=pgate}
N 2700 -470 2700 -410 {lab=po}
N 2700 -410 2700 -390 {lab=po}
N 2700 -360 2708 -360 {lab=vddf}
N 2708 -360 2708 -500 {lab=vddf}
N 2660 -360 2640 -360 {lab=pcas}
N 2640 -360 2640 -290 {lab=pcas}
N 2400 -410 2560 -410 {lab=po}
N 2560 -410 2700 -410 {lab=po}
N -140 -430 -40 -430 {lab=pgate}
N -40 -430 180 -430 {lab=pgate}
N 180 -430 300 -430 {lab=pgate}
N 300 -430 320 -430 {lab=pgate}
N 320 -430 680 -430 {lab=pgate}
N 680 -430 1400 -430 {lab=pgate}
N 1400 -430 1640 -430 {lab=pgate}
N 1640 -430 2340 -430 {lab=pgate}
N 2340 -430 2640 -430 {lab=pgate}
N -40 -290 180 -290 {lab=pcas}
N 180 -290 320 -290 {lab=pcas}
N 320 -290 2340 -290 {lab=pcas}
N 2340 -290 2640 -290 {lab=pcas}
N 2640 -290 3080 -290 {lab=pcas}
N 3080 -530 3080 -600 {lab=vddf}
N 3080 -470 3080 -430 {lab=pt}
N 3080 -430 3080 -390 {lab=pt}
N 3080 -360 3072 -360 {lab=vddf}
N 3072 -360 3072 -410 {lab=vddf}
N 3072 -410 2960 -410 {lab=vddf}
N 2960 -410 2960 -600 {lab=vddf}
N 3120 -360 3140 -360 {lab=pcas}
N 3140 -360 3140 -310 {lab=pcas}
N 3140 -310 3080 -310 {lab=pcas}
N 3080 -330 3080 -310 {lab=pcas}
N 3080 -310 3080 -290 {lab=pcas}
N 3080 -290 3080 -250 {lab=pcas}
N 20 -330 20 -260 {lab=ngate}
N 20 -260 20 -190 {lab=ngate}
N 20 -130 20 -90 {lab=sa}
N 20 -90 20 -50 {lab=sa}
N 20 10 20 20 {lab=VSS}
N 20 20 20 40 {lab=VSS}
N 20 -20 28 -20 {lab=VSS}
N 28 -20 28 20 {lab=VSS}
N 28 20 20 20 {lab=VSS}
N 20 -160 28 -160 {lab=VSS}
N 28 -160 28 -20 {lab=VSS}
N -20 -160 -40 -160 {lab=ncas}
N -40 -160 -40 -225 {lab=ncas}
N -20 -20 -40 -20 {lab=ngate}
N -40 -20 -40 -85 {lab=ngate}
N 20 -260 -60 -260 {lab=ngate}
N -60 -260 -60 -85 {lab=ngate}
N -60 -85 -40 -85 {lab=ngate}
N -40 -85 180 -85 {lab=ngate}
N 180 -85 320 -85 {lab=ngate}
N 320 -85 1040 -85 {lab=ngate}
N 1040 -85 1900 -85 {lab=ngate}
N 380 -330 380 -250 {lab=pgate}
N 380 -250 380 -190 {lab=pgate}
N 380 -250 300 -250 {lab=pgate}
N 300 -250 300 -430 {lab=pgate}
N 380 -130 380 -90 {lab=sb}
N 380 -90 380 -50 {lab=sb}
N 380 10 380 55 {lab=nr}
N 380 55 380 80 {lab=nr}
N 380 140 380 160 {lab=VSS}
N 380 -20 388 -20 {lab=VSS}
N 388 -20 388 30 {lab=VSS}
N 388 30 420 30 {lab=VSS}
N 380 -160 388 -160 {lab=VSS}
N 388 -160 388 -20 {lab=VSS}
N 340 -160 320 -160 {lab=ncas}
N 320 -160 320 -225 {lab=ncas}
N 340 -20 320 -20 {lab=ngate}
N 320 -20 320 -85 {lab=ngate}
N 740 -470 740 -225 {lab=ncas}
N 740 -225 740 -190 {lab=ncas}
N 700 -160 680 -160 {lab=ncas}
N 680 -160 680 -225 {lab=ncas}
N -40 -225 180 -225 {lab=ncas}
N 180 -225 320 -225 {lab=ncas}
N 320 -225 680 -225 {lab=ncas}
N 680 -225 740 -225 {lab=ncas}
N 740 -225 1920 -225 {lab=ncas}
N 740 -130 740 -10 {lab=sc}
N 740 -10 740 30 {lab=sc}
N 740 90 740 110 {lab=VSS}
N 740 -160 748 -160 {lab=VSS}
N 748 -160 748 -120 {lab=VSS}
N 748 -120 772 -120 {lab=VSS}
N 1100 -470 1100 -130 {lab=sg}
N 1100 -130 1100 -60 {lab=sg}
N 1100 -60 1100 -50 {lab=sg}
N 1100 -60 1340 -60 {lab=sg}
N 1340 -60 1340 -20 {lab=sg}
N 1340 -20 1360 -20 {lab=sg}
N 1400 -50 1400 -430 {lab=pgate}
N 1060 -20 1040 -20 {lab=ngate}
N 1040 -20 1040 -85 {lab=ngate}
N 1100 10 1100 20 {lab=VSS}
N 1100 20 1100 40 {lab=VSS}
N 1100 -20 1108 -20 {lab=VSS}
N 1108 -20 1108 20 {lab=VSS}
N 1108 20 1100 20 {lab=VSS}
N 1400 -20 1408 -20 {lab=VSS}
N 1408 -20 1408 20 {lab=VSS}
N 1700 -470 1700 -250 {lab=vin}
N 1700 -250 1700 -130 {lab=vin}
N 1700 -130 1700 -60 {lab=vin}
N 1700 -60 1700 -50 {lab=vin}
N 1660 -20 1640 -20 {lab=vin}
N 1640 -20 1640 -60 {lab=vin}
N 1640 -60 1700 -60 {lab=vin}
N 1700 10 1700 20 {lab=VSS}
N 1700 20 1700 40 {lab=VSS}
N 1700 -20 1708 -20 {lab=VSS}
N 1708 -20 1708 20 {lab=VSS}
N 1708 20 1700 20 {lab=VSS}
N 2000 -530 2000 -540 {lab=VDD}
N 2000 -540 2000 -560 {lab=VDD}
N 2000 -500 1992 -500 {lab=VDD}
N 1992 -500 1992 -540 {lab=VDD}
N 1992 -540 2000 -540 {lab=VDD}
N 2000 -470 2000 -330 {lab=VCAS}
N 2000 -330 2000 -200 {lab=VCAS}
N 2000 -200 2000 -190 {lab=VCAS}
N 2000 -160 2008 -160 {lab=VCAS}
N 2008 -160 2008 -200 {lab=VCAS}
N 2008 -200 2000 -200 {lab=VCAS}
N 2000 10 2000 40 {lab=fs}
N 2000 40 2000 70 {lab=fs}
N 2000 130 2000 140 {lab=VSS}
N 2000 140 2000 160 {lab=VSS}
N 2000 100 2008 100 {lab=VSS}
N 2008 100 2008 140 {lab=VSS}
N 2008 140 2000 140 {lab=VSS}
N 2000 -20 2008 -20 {lab=VSS}
N 2008 -20 2008 100 {lab=VSS}
N 1700 -250 1940 -250 {lab=vin}
N 1940 -250 1940 -160 {lab=vin}
N 1940 -160 1960 -160 {lab=vin}
N 1960 -20 1920 -20 {lab=ncas}
N 1920 -20 1920 -225 {lab=ncas}
N 1960 100 1900 100 {lab=ngate}
N 1900 100 1900 -85 {lab=ngate}
N 2240 -90 2240 -500 {lab=fa}
N 2240 -500 2040 -500 {lab=fa}
N 2000 -330 2280 -330 {lab=VCAS}
N 2280 -330 2280 40 {lab=VCAS}
N 2280 40 2640 40 {lab=VCAS}
N 2640 40 3080 40 {lab=VCAS}
N 3080 40 3520 40 {lab=VCAS}
N 3520 40 3960 40 {lab=VCAS}
N 3960 40 4200 40 {lab=VCAS}
N 4200 40 4400 40 {lab=VCAS}
N 2640 40 2640 70 {lab=VCAS}
N 2640 130 2640 150 {lab=VSS}
N 3080 40 3080 70 {lab=VCAS}
N 3080 130 3080 150 {lab=VSS}
N 3520 40 3520 70 {lab=VCAS}
N 3520 130 3520 150 {lab=VSS}
N 3960 40 3960 70 {lab=VCAS}
N 3960 130 3960 150 {lab=VSS}
N 2400 -330 2400 -270 {lab=IREF}
N 2400 -270 2700 -270 {lab=IREF}
N 2700 -330 2700 -270 {lab=IREF}
N 2700 -270 2700 -80 {lab=IREF}
N 2700 -80 4200 -80 {lab=IREF}
N 4200 -80 4400 -80 {lab=IREF}
N -60 -85 -140 -85 {lab=ngate}
C {opin.sym} 4400 -80 0 0 {name=p1 lab=IREF}
C {opin.sym} 4400 40 0 0 {name=p2 lab=VCAS}
C {iopin.sym} -1380 -760 2 0 {name=p3 lab=VDD}
C {iopin.sym} -1380 200 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -1240 -690 0 0 {name=RF
w=8u
l=2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {gnd.sym} -1320 200 0 0 {name=l5 lab=VSS global=false}
C {gnd.sym} -1020 -490 0 0 {name=l6 lab=VSS global=false}
C {sg13g2_pr/cap_cmim.sym} -1020 -540 0 0 {name=CF1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {gnd.sym} -580 -490 0 0 {name=l7 lab=VSS global=false}
C {gnd.sym} -140 -490 0 0 {name=l8 lab=VSS global=false}
C {sg13g2_pr/cap_cmim.sym} -580 -540 0 0 {name=CF2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_wire.sym} -300 -600 0 0 {name=l9 lab=vddf}
C {gnd.sym} 1040 -470 0 0 {name=l10 lab=VSS global=false}
C {sg13g2_pr/cap_cmim.sym} -140 -540 0 0 {name=CF3
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_wire.sym} 2560 -410 0 0 {name=l11 lab=po}
C {lab_wire.sym} 20 -450 0 0 {name=l12 lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPA
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 380 -450 0 0 {name=l13 lab=pb}
C {lab_wire.sym} 180 -430 0 0 {name=l14 lab=pgate}
C {lab_wire.sym} 180 -290 0 0 {name=l15 lab=pcas}
C {lab_wire.sym} 3080 -430 0 0 {name=l16 lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPCA
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {gnd.sym} 20 40 0 0 {name=l18 lab=VSS global=false}
C {lab_wire.sym} 180 -85 0 0 {name=l19 lab=ngate}
C {lab_wire.sym} 180 -225 0 0 {name=l20 lab=ncas}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=MPB
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 20 -90 0 0 {name=l21 lab=sa}
C {gnd.sym} 380 160 0 0 {name=l22 lab=VSS global=false}
C {gnd.sym} 420 30 0 0 {name=l23 lab=VSS global=false}
C {lab_wire.sym} 380 -90 0 0 {name=l24 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -360 0 0 {name=MPCB
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 380 55 0 0 {name=l25 lab=nr}
C {gnd.sym} 740 110 0 0 {name=l26 lab=VSS global=false}
C {gnd.sym} 772 -120 0 0 {name=l27 lab=VSS global=false}
C {lab_wire.sym} 740 -10 0 0 {name=l28 lab=sc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -500 0 0 {name=MPO1
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {gnd.sym} 1100 40 0 0 {name=l29 lab=VSS global=false}
C {lab_wire.sym} 1100 -130 0 0 {name=l31 lab=sg}
C {gnd.sym} 1700 40 0 0 {name=l32 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -360 0 0 {name=MPCO1
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 1700 -130 0 0 {name=l33 lab=vin}
C {gnd.sym} 2000 160 0 0 {name=l34 lab=VSS global=false}
C {lab_wire.sym} 2180 -50 0 0 {name=l35 lab=fa}
C {lab_wire.sym} 2000 40 0 0 {name=l36 lab=fs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -500 0 0 {name=MPO2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {gnd.sym} 2640 150 0 0 {name=l37 lab=VSS global=false}
C {gnd.sym} 3080 150 0 0 {name=l38 lab=VSS global=false}
C {gnd.sym} 3520 150 0 0 {name=l39 lab=VSS global=false}
C {gnd.sym} 3960 150 0 0 {name=l40 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -360 0 0 {name=MPCO2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -500 0 0 {name=MPN
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -500 0 0 {name=MPV
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3080 -500 0 0 {name=RPT
w=1u
l=30u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -360 0 1 {name=MPD
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3080 -220 0 0 {name=RPS
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MCA
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M_unit
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -160 0 0 {name=MCB
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -20 0 0 {name=MK
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 110 0 0 {name=R
w=2u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=MCD
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 740 60 0 0 {name=RC
w=1u
l=27u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -500 0 0 {name=MPU
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -20 0 0 {name=MSENSE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -20 0 0 {name=M_start
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -20 0 0 {name=MVD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -160 0 0 {name=MFI
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -20 0 0 {name=MSC
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 100 0 0 {name=MSINK
l=4u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -500 0 1 {name=MFP
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2640 100 0 0 {name=CV1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3080 100 0 0 {name=CV2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3520 100 0 0 {name=CV3
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3960 100 0 0 {name=CV4
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
T {MBS opens the string while\nEN is low; 4 um, a few mV at\nthe string's 20 uA} 3110 -170 0 0 0.16 0.16 {}
T {arms the start-up from\nEN level, never latched;\nwide to keep the kick} 1430 140 0 0 0.16 0.16 {}
T {MPGU parks pgate at vddf; 8 um\nto charge the mirror's gate line\n(about 1.5 pF of PMOS gate) in ns} -560 -580 0 0 0.16 0.16 {}
T {park ngate and ncas\nat VSS; long for\nlittle leakage} -760 -120 0 0 0.16 0.16 {}
T {MFU parks fa at VDD: MFP off,\nand MFI then holds VCAS near VDD,\nwhich draws nothing while M1 and\nMr are off. No series switch or\npull-down here: a series switch in\nthis loop made the extracted runs\nmany times slower} 2290 -460 0 0 0.16 0.16 {}
T {EN buffer} -1380 760 0 0 0.3 0.3 {}
T {DEN: antenna diode for EN's long\ntrack, 0.45 um, the least the kit\ndraws; 0.2 fF on EN} -1380 705 0 0 0.16 0.16 {}
T {MEP1, MEN1: PMOS 3 times the NMOS,\ntrip near VDD/2 as GAIN_HI's first stage.\nMEP2, MEN2: en_buf for the switches} -1380 820 0 0 0.16 0.16 {}
T {VSTEER follower, a copy of the clamp} 2100 1080 0 0 0.3 0.3 {}
T {M3's gate charge (about 5 pF at each fall of GAIN_HI) comes from VDD\nthrough MFP2, never from VCAS's 22 pF or from the reference's vddf. Same\ndevices and currents as the clamp, so VSTEER sits at VCAS. With EN low MFU2\ntakes fb to VDD, so MFP2 is off and MFI2 holds VSTEER near VDD, as MFU\nand MFI do for VCAS.} 2100 1140 0 0 0.16 0.16 {}
T {32 um for the gate charge; from VDD\nlike MFP, so VSTEER runs into VDD as\nVCAS does at the slow corners and the\nstep holds} 2540 590 0 0 0.16 0.16 {}
T {RCS: 500 ohm in series with CS puts a zero\nnear 130 MHz, under the follower's second\npole, for 45 degrees at every corner with\nthe drawn cell's wiring; 4 um wide for the\ngate-charge surge} 2830 680 0 0 0.16 0.16 {}
T {CS: 2.4 pF local decap for the\nfollower; 4.8 pF with a scaled\ninput pair damped it no better} 2830 775 0 0 0.16 0.16 {}
N 3080 -190 3080 -180 {lab=ps}
N 3080 -120 3080 -110 {lab=VSS}
N 3080 -150 3088 -150 {lab=VSS}
N 3088 -150 3088 -115 {lab=VSS}
N 3088 -115 3080 -115 {lab=VSS}
N 3040 -150 3020 -150 {lab=en_buf}
N 3020 -150 3020 400 {lab=en_buf}
N 1400 10 1400 20 {lab=start_source}
N 1400 80 1400 130 {lab=start_sense}
N 1408 20 1408 200 {lab=VSS}
N 1408 160 1400 160 {lab=VSS}
N 1408 200 1400 200 {lab=VSS}
N 1400 190 1400 210 {lab=VSS}
N 1360 160 1340 160 {lab=en_buf}
N 1340 160 1340 400 {lab=en_buf}
N -300 -550 -300 -600 {lab=vddf}
N -300 -520 -292 -520 {lab=vddf}
N -292 -520 -292 -570 {lab=vddf}
N -292 -570 -300 -570 {lab=vddf}
N -300 -490 -300 -430 {lab=pgate}
N -300 -430 -140 -430 {lab=pgate}
N -340 -520 -360 -520 {lab=en_buf}
N -360 -520 -360 400 {lab=en_buf}
N -460 -70 -460 -85 {lab=ngate}
N -460 -85 -140 -85 {lab=ngate}
N -460 -10 -460 10 {lab=VSS}
N -460 -40 -452 -40 {lab=VSS}
N -452 -40 -452 0 {lab=VSS}
N -452 0 -460 0 {lab=VSS}
N -500 -40 -560 -40 {lab=en_n}
N -460 -225 -40 -225 {lab=ncas}
N -460 -165 -460 -145 {lab=VSS}
N -460 -195 -452 -195 {lab=VSS}
N -452 -195 -452 -155 {lab=VSS}
N -452 -155 -460 -155 {lab=VSS}
N -500 -195 -560 -195 {lab=en_n}
N -560 -195 -560 440 {lab=en_n}
N 2000 -130 2000 -50 {lab=fa}
N 2000 -50 2120 -50 {lab=fa}
N 2120 -50 2240 -50 {lab=fa}
N 2240 -50 2240 -90 {lab=fa}
N 2220 -450 2220 -480 {lab=VDD}
N 2220 -420 2212 -420 {lab=VDD}
N 2212 -420 2212 -460 {lab=VDD}
N 2212 -460 2220 -460 {lab=VDD}
N 2220 -390 2240 -390 {lab=fa}
N 2260 -420 2260 400 {lab=en_buf}
N -1300 -760 -1300 480 {lab=VDD}
N -1300 480 -980 480 {lab=VDD}
N -980 480 -1180 480 {lab=VDD}
N -1380 600 -1320 600 {lab=EN}
N -1320 600 -1240 600 {lab=EN}
N -1320 540 -1320 480 {lab=VDD}
N -1320 480 -1300 480 {lab=VDD}
N -1240 600 -1240 560 {lab=EN}
N -1240 560 -1220 560 {lab=EN}
N -1240 600 -1240 650 {lab=EN}
N -1240 650 -1220 650 {lab=EN}
N -1180 530 -1180 480 {lab=VDD}
N -1180 560 -1172 560 {lab=VDD}
N -1172 560 -1172 510 {lab=VDD}
N -1172 510 -1180 510 {lab=VDD}
N -1180 680 -1180 700 {lab=VSS}
N -1180 650 -1172 650 {lab=VSS}
N -1172 650 -1172 690 {lab=VSS}
N -1172 690 -1180 690 {lab=VSS}
N -1180 590 -1180 605 {lab=en_n}
N -1180 605 -1180 620 {lab=en_n}
N -1180 605 -1100 605 {lab=en_n}
N -1100 605 -1040 605 {lab=en_n}
N -1040 605 -1040 560 {lab=en_n}
N -1040 560 -1020 560 {lab=en_n}
N -1040 605 -1040 650 {lab=en_n}
N -1040 650 -1020 650 {lab=en_n}
N -980 530 -980 480 {lab=VDD}
N -980 560 -972 560 {lab=VDD}
N -972 560 -972 510 {lab=VDD}
N -972 510 -980 510 {lab=VDD}
N -980 680 -980 700 {lab=VSS}
N -980 650 -972 650 {lab=VSS}
N -972 650 -972 690 {lab=VSS}
N -972 690 -980 690 {lab=VSS}
N -980 590 -980 605 {lab=en_buf}
N -980 605 -980 620 {lab=en_buf}
N -980 605 -900 605 {lab=en_buf}
N -1100 605 -1100 440 {lab=en_n}
N -1100 440 -560 440 {lab=en_n}
N -900 605 -900 400 {lab=en_buf}
N -900 400 3020 400 {lab=en_buf}
N 1800 -250 1800 700 {lab=vin}
N 1800 700 2460 700 {lab=vin}
N 1860 -225 1860 880 {lab=ncas}
N 1860 880 2460 880 {lab=ncas}
N 1900 100 1900 970 {lab=ngate}
N 1900 970 2460 970 {lab=ngate}
N 2500 530 2500 500 {lab=VDD}
N 2500 560 2492 560 {lab=VDD}
N 2492 560 2492 520 {lab=VDD}
N 2492 520 2500 520 {lab=VDD}
N 2500 590 2500 640 {lab=VSTEER}
N 2500 640 2500 670 {lab=VSTEER}
N 2500 640 3200 640 {lab=VSTEER}
N 2500 700 2508 700 {lab=VSTEER}
N 2508 700 2508 660 {lab=VSTEER}
N 2508 660 2500 660 {lab=VSTEER}
N 2500 730 2500 850 {lab=fb}
N 2500 910 2500 940 {lab=fs2}
N 2500 1000 2500 1020 {lab=VSS}
N 2500 880 2508 880 {lab=VSS}
N 2508 880 2508 1010 {lab=VSS}
N 2508 1010 2500 1010 {lab=VSS}
N 2500 970 2508 970 {lab=VSS}
N 2540 840 2500 840 {lab=fb}
N 2540 840 2600 840 {lab=fb}
N 2600 840 2600 560 {lab=fb}
N 2600 560 2540 560 {lab=fb}
N 2700 510 2700 490 {lab=VDD}
N 2700 540 2708 540 {lab=VDD}
N 2708 540 2708 495 {lab=VDD}
N 2708 495 2700 495 {lab=VDD}
N 2700 570 2600 570 {lab=fb}
N 2660 540 2640 540 {lab=en_buf}
N 2640 540 2640 400 {lab=en_buf}
N 2800 640 2800 670 {lab=VSTEER}
N 2800 730 2800 760 {}
N 2800 820 2800 840 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -150 0 0 {name=MBS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} 3080 -110 0 0 {name=l101 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 0 {name=MARM
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} 1400 210 0 0 {name=l102 lab=VSS global=false}
C {sg13g2_pr/rppd.sym} 1400 50 0 0 {name=RSS
w=2u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=4}
C {lab_wire.sym} 1400 15 0 0 {name=l207 lab=start_source}
C {lab_wire.sym} 1400 105 0 0 {name=l208 lab=start_sense}
T {RSS: four of R's segments in\nparallel, R/4 exactly at every\ncorner; the startup bench reads\nthe branch current from its drop} 1430 20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -520 0 0 {name=MPGU
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -40 0 0 {name=MNGD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} -460 10 0 0 {name=l103 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -195 0 0 {name=MNCD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} -460 -145 0 0 {name=l104 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -420 0 1 {name=MFU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {ipin.sym} -1380 600 0 0 {name=p6 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 560 0 0 {name=MEP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 650 0 0 {name=MEN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} -1180 700 0 0 {name=l106 lab=VSS global=false}
C {sg13g2_pr/dpantenna.sym} -1320 570 0 0 {name=DEN
model=dpantenna
l=0.45u
w=0.45u
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 560 0 0 {name=MEP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 650 0 0 {name=MEN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} -980 700 0 0 {name=l107 lab=VSS global=false}
C {lab_wire.sym} -800 400 0 0 {name=l90 lab=en_buf}
C {lab_wire.sym} -800 440 0 0 {name=l91 lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 560 0 1 {name=MFP2
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 700 0 0 {name=MFI2
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 880 0 0 {name=MSC2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 970 0 0 {name=MSINK2
l=4u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {gnd.sym} 2500 1020 0 0 {name=l108 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 540 0 0 {name=MFU2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 2560 840 0 0 {name=l92 lab=fb}
C {sg13g2_pr/rppd.sym} 2800 700 0 0 {name=RCS
w=4u
l=7.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2800 790 0 0 {name=CS
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {gnd.sym} 2800 840 0 0 {name=l109 lab=VSS global=false}
C {opin.sym} 3200 640 0 0 {name=p7 lab=VSTEER}
C {lab_pin.sym} 2000 -560 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 2220 -480 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 2500 500 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2700 490 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1780 -360 0 0 {name=CVIN
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {gnd.sym} 1780 -330 0 0 {name=l205 lab=VSS global=false}
N 1700 -390 1780 -390 {lab=vin}
N 2160 -50 2160 -10 {lab=fa}
N 2160 50 2160 80 {}
N 2160 140 2160 160 {lab=VDD}
C {sg13g2_pr/rppd.sym} 2160 20 0 0 {name=RZ
w=1u
l=38.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2160 110 0 0 {name=CZ
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 2160 160 0 0 {name=l206 lab=VDD}
T {RZ, CZ: 10 kohm and 2 pF from MFP's\ngate to its source put a zero near 8 MHz\nin the VCAS follower, without loading\nVCAS's 22 pF RF ground} 2030 180 0 0 0.16 0.16 {}
