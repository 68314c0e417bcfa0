* y = 10 x - 421.637 x^3 behind 50 ohms: 13.98 dB into 50 ohms, IIP3 -5.00 dBm per tone
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN VSS 50
BAMP amp VSS V = 10*v(RFIN,VSS) - 421.637*v(RFIN,VSS)*v(RFIN,VSS)*v(RFIN,VSS)
ROUT amp RFOUT 50
.ends laclna
