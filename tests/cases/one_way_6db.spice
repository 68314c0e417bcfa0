* One-way 50-ohm stand-in: 100 ohms at RFIN, a 25-ohm controlled source at RFOUT
* S11 = 1/3, S22 = -1/3, S21 = 0.5 (-6.02 dB) and S12 = 0, so every swap of
* ports or columns changes an answer.
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN VSS 100
EOUT drive VSS RFIN VSS 0.5625
ROUT drive RFOUT 25
.ends laclna
