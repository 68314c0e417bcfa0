* 6.02 dB pad cut short: a resistor without its value, and no .ends
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid
R3 mid RFOUT {50/3
