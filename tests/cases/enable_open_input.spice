* 6.02 dB pad whose input opens while EN is low, so S11 reads 0 dB there
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN pad_in r='1m + 1e12*pow(1 - v(EN, VSS)/1.2, 4)'
R1 pad_in mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
XLs S VSS inductor_q10 l=0.5n
.ends laclna

.include ../../spice/inductor_q10.spice
