* 6.02 dB pad with 4.5 mA from VDD through the source inductor XLs
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
IM1 VDD S 4.5m
XLs S VSS inductor_q10 l=0.5n
.ends laclna

.include ../../spice/inductor_q10.spice
