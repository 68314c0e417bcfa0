* 6.02 dB pad that draws 6.9444 mS times V(GAIN_HI) from VDD
* With GAIN_HI at 1.2 V the supply delivers 8.333 mA, which is 10.00 mW at
* 1.2 V, and nothing in low gain.
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
GLOAD VDD VSS GAIN_HI VSS {10m/1.44}
.ends laclna
