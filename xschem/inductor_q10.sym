v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist inductor_q10 l=@l"
template="name=XL1 l=1n"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=N dir=inout}
T {@name} 12.5 -12.5 0 0 0.2 0.2 {}
T {l=@l} 12.5 2.5 0 0 0.2 0.2 {}
T {Q 10} 12.5 15 0 0 0.15 0.15 {layer=13}
