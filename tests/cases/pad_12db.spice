* Matched 50-ohm T pad with a voltage loss of 4 (12.04 dB)
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid 30
R2 mid VSS {80/3}
R3 mid RFOUT 30
* steady VCAS and a source inductor without current, for the function and sp benches
RVCAS VCAS VSS 1meg
XLs S VSS inductor_q10 l=0.5n
.ends laclna

.include ../../spice/inductor_q10.spice
