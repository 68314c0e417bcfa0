* Positive loop of gain 0.4 with a pole at 100 MHz, broken between loop_x and
* loop_y
G1 0 loop_x loop_y 0 0.4m
R1 loop_x 0 1k
C1 loop_x 0 1.59154943p
