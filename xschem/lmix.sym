v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=MXIN dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {@symname} -45 -85 0 0 0.3 0.3 {}
T {@name} -45 65 0 0 0.2 0.2 {}
T {D} -75 -27 0 0 0.2 0.2 {}
T {MXIN} 75 -27 0 1 0.2 0.2 {}
T {VDD} -75 13 0 0 0.2 0.2 {}
T {VSS} 75 13 0 1 0.2 0.2 {}
