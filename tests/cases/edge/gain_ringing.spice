* Gain of gain_low_db in low gain and step_db more in high gain, following
* GAIN_HI through a series RLC low-pass that rings at 100 MHz with successive
* peaks in a ratio of 0.5
.param gain_low_db=-6 step_db=4 ring_r=277.3 ring_l=1u ring_c=2.416p
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN VSS 50
EGAIN gain_copy VSS GAIN_HI VSS 1
LRING gain_copy ring_a {ring_l}
RRING ring_a ring_b {ring_r}
CRING ring_b VSS {ring_c}
BOUT out VSS v = 2*v(RFIN, VSS)*pow(10, (gain_low_db + step_db*v(ring_b, VSS)/1.2)/20)
ROUT out RFOUT 50
RVCAS VCAS VSS 1meg
.ends laclna
