* Two-pole loop, broken between loop_x (driving side) and loop_y (gate side)
* Closed, T = gm1 R1 gm2 (R2 || RIN) / ((1 + s R1 C1) (1 + s (R2 || RIN) C2)):
* 1000 at DC, poles at 10 kHz and 10 MHz. RIN loads the gate side, so neither
* side of the break is an ideal source or an open.
.param gain_scale=1
RIN loop_y 0 20k
G1 a 0 loop_y 0 {1m*gain_scale}
R1 a 0 100k
C1 a 0 159.154943p
G2 0 loop_x a 0 1m
R2 loop_x 0 20k
C2 loop_x 0 1.59154943p
