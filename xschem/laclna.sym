v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* laclna is a hard macro: its subcircuit is spice/laclna.spice with lna_core, cgm_ref and lmatch"
}
V {}
S {}
E {}
L 4 -160 -100 160 -100 {}
L 4 160 -100 160 100 {}
L 4 160 100 -160 100 {}
L 4 -160 100 -160 -100 {}
L 4 -180 -60 -160 -60 {}
L 4 160 -60 180 -60 {}
L 4 -180 20 -160 20 {}
L 4 -180 60 -160 60 {}
L 4 0 -120 0 -100 {}
L 4 -120 100 -120 120 {}
L 4 0 100 0 120 {}
L 4 40 100 40 120 {}
L 4 80 100 80 120 {}
L 4 120 100 120 120 {}
B 5 -182.5 -62.5 -177.5 -57.5 {name=RFIN dir=in}
B 5 177.5 -62.5 182.5 -57.5 {name=RFOUT dir=out}
B 5 -182.5 17.5 -177.5 22.5 {name=GAIN_HI dir=in}
B 5 -182.5 57.5 -177.5 62.5 {name=EN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=VSS dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=LG dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=G dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=S dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=D dir=inout}
T {@symname} -40 -60 0 0 0.3 0.3 {}
T {@name} -40 -25 0 0 0.2 0.2 {}
T {RFIN} -155 -67 0 0 0.2 0.2 {}
T {RFOUT} 155 -67 0 1 0.2 0.2 {}
T {GAIN_HI} -155 13 0 0 0.2 0.2 {}
T {EN} -155 53 0 0 0.2 0.2 {}
T {VDD} -12 -95 0 0 0.2 0.2 {}
T {VSS} -113 95 3 0 0.2 0.2 {}
T {LG} 7 95 3 0 0.2 0.2 {}
T {G} 47 95 3 0 0.2 0.2 {}
T {S} 87 95 3 0 0.2 0.2 {}
T {D} 127 95 3 0 0.2 0.2 {}
T {inductors} 0 60 0 0 0.16 0.16 {}
