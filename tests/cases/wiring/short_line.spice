* A capacitor with one net and no value
.subckt short_line A B
C1 A B 30f
C2 A
.ends
