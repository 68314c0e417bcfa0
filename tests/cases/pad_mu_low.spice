* 6.02 dB pad with 20 pF in series with RFOUT, so mu is least at 0.1 GHz
.subckt laclna RFIN RFOUT GAIN_HI VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid out {50/3}
C1 out RFOUT 20p
.ends laclna
