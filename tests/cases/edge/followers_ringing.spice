* Followers that ring at GAIN_HI edges, with a 50-ohm input and output
* VSTEER and VCAS each carry a gain times the voltage across the resistor of
* a series RLC driven from GAIN_HI, so an edge rings VSTEER at 42 MHz with
* successive peaks in a ratio of 0.305 and VCAS at 20 MHz in a ratio of 0.167.
* VSTEER also sits steer_shift lower in low gain, through a 1 ns lag. With
* the gains below a 1.2 V high-to-low edge of 1 ns dips VSTEER about 107 mV
* below its low-gain value and VCAS about 33 mV.
.param steer_gain=0.2 steer_shift=0.02 steer_r=100
.param cas_gain=0.05 cas_r=140
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN VSS 50
ROUT RFOUT VSS 50
EGAIN gain_copy VSS GAIN_HI VSS 1

LSTEER gain_copy steer_a 500n
CSTEER steer_a steer_b 25p
RSTEER steer_b VSS {steer_r}
RLAG gain_copy lag 1k
CLAG lag VSS 1p
BVSTEER VSTEER VSS v = 1 + steer_gain*v(steer_b, VSS) - steer_shift*(1 - v(lag, VSS)/1.2)

LCAS gain_copy cas_a 1u
CCAS cas_a cas_b 50p
RCAS cas_b VSS {cas_r}
BVCAS VCAS VSS v = 1 + cas_gain*v(cas_b, VSS)
.ends laclna
