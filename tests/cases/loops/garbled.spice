* Two-pole loop with a garbled element
RIN loop_y 0 20k
G1 a 0 loop_y
R1 a 0 100k
C1 a 0 159.154943p
G2 0 loop_x a 0 1m
R2 loop_x 0 20k
