* Three equal poles at 1 MHz and a DC loop gain of {loop_gain}, broken between
* loop_x and loop_y. The phase reaches -180 degrees at sqrt(3) MHz, where
* |T| is loop_gain/8.
.param loop_gain=4
G1 a 0 loop_y 0 {loop_gain*1m}
R1 a 0 1k
C1 a 0 159.154943p
G2 0 b a 0 1m
R2 b 0 1k
C2 b 0 159.154943p
G3 0 loop_x b 0 1m
R3 loop_x 0 1k
C3 loop_x 0 159.154943p
