* 6.02 dB pad whose VCAS carries vcas_dip_gain times a 10 ns high-pass of GAIN_HI
* A 1.2 V edge of 1 ns reaches 1.1419 V in the high-pass, so a gain of 0.1
* dips VCAS by 114.19 mV below 1 V at the high-to-low edge, and a gain of
* -0.1 lifts it instead.
.param vcas_dip_gain=0.1
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
EGAIN gain_copy VSS GAIN_HI VSS 1
CEDGE gain_copy edge 1p
REDGE edge VSS 10k
BVCAS VCAS VSS v = 1 + vcas_dip_gain*v(edge, VSS)
XLs S VSS inductor_q10 l=0.5n
.ends laclna

.include ../../spice/inductor_q10.spice
