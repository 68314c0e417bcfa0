* Hand-counted wiring: X 353.5 fF (146 of it to VDDS), VDDS 146, A 34, B 42, VSS 23.5 fF
.subckt known A B VDDS VSS
X0 x A B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
C1 X VDDS 100f
C2 VDDS x 46e-15
C3 x 0 0.2p
C4 A B 30fF
C5 B VSS 12f
C6 VSS X 7.5f
C7 A
+ VSS 4f
C8 B B 9f
Rfloat0 x 0 1e15
.ends
