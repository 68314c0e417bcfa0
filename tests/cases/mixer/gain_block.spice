* laclna_mx stand-in: input_r at RFIN, and gain_high times RFIN in high gain
* or gain_low in low gain behind output_r at MXIN. The gain follows GAIN_HI
* linearly from 0.1 V to 1.1 V and holds beyond, so that the small-signal
* runs' 1 ohm pull-down reads low gain in full.
.param input_r=60 output_r=100 gain_high=5 gain_low=2
.subckt laclna_mx RFIN MXIN GAIN_HI EN VDD VSS
RIN RFIN VSS {input_r}
BOUT out VSS v = v(RFIN, VSS)*(gain_low + (gain_high - gain_low)*max(0, min(1, v(GAIN_HI, VSS) - 0.1)))
ROUT out MXIN {output_r}
.ends laclna_mx
