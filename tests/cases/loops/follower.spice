* Follower stand-in whose loop gain follows the DC level of gain_hi: the
* two-pole loop of two_pole.spice at 1000 with gain_hi at 1.2 V, and 0.5 (no
* unity-gain crossing) with gain_hi at 0 V
RIN loop_y 0 20k
B1 a 0 I=1m*v(loop_y)*(0.0005 + 0.9995*v(gain_hi)/1.2)
R1 a 0 100k
C1 a 0 159.154943p
G2 0 loop_x a 0 1m
R2 loop_x 0 20k
C2 loop_x 0 1.59154943p
