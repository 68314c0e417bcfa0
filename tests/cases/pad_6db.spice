* Matched 50-ohm T pad with a voltage loss of 2 (6.02 dB)
.subckt laclna RFIN RFOUT GAIN_HI VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
.ends laclna
