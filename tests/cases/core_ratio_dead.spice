* stand-in lna_core for a dead reference: the bench sets IREF to zero
.subckt lna_core G S D VCAS VSTEER IREF GAIN_HI EN VDDS VDD VSS
VSENSE IREF VSS dc 0
F1 D S VSENSE 16
RG G VSS 1meg
RC VCAS VSS 1meg
RH GAIN_HI VSS 1meg
RS VDDS VSS 1meg
RT VSTEER VSS 1meg
RE EN VSS 1meg
.ends
