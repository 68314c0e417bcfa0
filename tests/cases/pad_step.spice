* 6.02 dB pad with a 50-ohm shunt at RFOUT in low gain only
* High gain reads S21 = -6.02 dB and low gain -9.54 dB (the pad's 50-ohm
* Thevenin source into 25 ohms), a step of 3.52 dB.
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
RSHUNT RFOUT VSS r='50 + 1e7*pow(v(GAIN_HI, VSS)/1.2, 4)'
* steady VCAS and a source inductor without current, for the function and sp benches
RVCAS VCAS VSS 1meg
XLs S VSS inductor_q10 l=0.5n
.ends laclna

.include ../../spice/inductor_q10.spice
