* Gain of gain_low_db in low gain and step_db more in high gain, following
* GAIN_HI through a first-order lag of 1 kohm and lag_c (4 ns)
.param gain_low_db=-6 step_db=6 lag_c=4p
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN VSS 50
EGAIN gain_copy VSS GAIN_HI VSS 1
RLAG gain_copy lag 1k
CLAG lag VSS {lag_c}
BOUT out VSS v = 2*v(RFIN, VSS)*pow(10, (gain_low_db + step_db*v(lag, VSS)/1.2)/20)
ROUT out RFOUT 50
RVCAS VCAS VSS 1meg
.ends laclna
