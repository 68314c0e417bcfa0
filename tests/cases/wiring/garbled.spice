* A capacitor whose value is not a number
.subckt garbled A B
C1 A B 30f
C2 A 0 twenty
.ends
