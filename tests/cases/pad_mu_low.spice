* 6.02 dB pad with 20 pF in series with RFOUT, so mu is least at 0.1 GHz
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid out {50/3}
C1 out RFOUT 20p
* steady VCAS and a source inductor without current, for the function and sp benches
RVCAS VCAS VSS 1meg
XLs S VSS inductor_q10 l=0.5n
.ends laclna

.include ../../spice/inductor_q10.spice
