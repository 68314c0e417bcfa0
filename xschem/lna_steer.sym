v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=X dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=GAIN_HI dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VSTEER dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VDDS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {@symname} -55 -105 0 0 0.3 0.3 {}
T {@name} -55 85 0 0 0.2 0.2 {}
T {X} -75 -47 0 0 0.2 0.2 {}
T {GAIN_HI} -75 -7 0 0 0.2 0.2 {}
T {VSTEER} -75 33 0 0 0.2 0.2 {}
T {VDDS} 75 -47 0 1 0.2 0.2 {}
T {VDD} 75 -7 0 1 0.2 0.2 {}
T {VSS} 75 33 0 1 0.2 0.2 {}
