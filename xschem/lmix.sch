v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output for a mixer's input} 100 -720 0 0 0.3 0.3 {}
T {Ld (14 nH, from VDD to D) sits outside the macro} 100 -680 0 0 0.16 0.16 {}
T {RP: about 185 ohm. It sets the loaded tank
near 130 ohm, so conversion into mixer_ref is
27 dB at tt with margin to the 24 dB floor, and
the tank's loaded Q (about 0.6) keeps the band
flat within 0.3 dB} 640 -580 0 0 0.16 0.16 {}
T {CC: 1.0 pF blocks D's VDD from MXIN, whose
DC the mixer sets; 13 times the mixer's
input capacitance (74 fF at tt)} 900 -350 0 0 0.16 0.16 {}
N 100 -100 160 -100 {lab=VSS}
N 100 -600 340 -600 {lab=VDD}
N 340 -600 560 -600 {lab=VDD}
N 560 -600 560 -490 {lab=VDD}
N 100 -380 340 -380 {lab=D}
N 340 -380 560 -380 {lab=D}
N 560 -380 800 -380 {lab=D}
N 800 -380 800 -350 {lab=D}
N 560 -380 560 -430 {lab=D}
N 800 -290 800 -240 {lab=MXIN}
N 800 -240 1300 -240 {lab=MXIN}
C {iopin.sym} 100 -380 2 0 {name=p1 lab=D}
C {iopin.sym} 1300 -240 0 0 {name=p2 lab=MXIN}
C {iopin.sym} 100 -600 2 0 {name=p3 lab=VDD}
C {iopin.sym} 100 -100 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 560 -460 2 1 {name=RP
w=6e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 800 -320 0 0 {name=CC
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {gnd.sym} 160 -100 0 0 {name=l5 lab=VSS global=false}
