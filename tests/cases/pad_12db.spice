* Matched 50-ohm T pad with a voltage loss of 4 (12.04 dB)
.subckt laclna RFIN RFOUT GAIN_HI VDD VSS
R1 RFIN mid 30
R2 mid VSS {80/3}
R3 mid RFOUT 30
.ends laclna
