* 6.02 dB pad with 2 nH in series with RFOUT, so mu is least at 10 GHz
.subckt laclna RFIN RFOUT GAIN_HI VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid out {50/3}
L1 out RFOUT 2n
.ends laclna
