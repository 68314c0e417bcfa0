* lna_core, the drawn core of laclna
.subckt lna_core G S D VCAS IREF GAIN_HI VDDS VDD VSS
xcascode G S X D VCAS VSS lna_cascode
xsteer X GAIN_HI VCAS VDDS VDD VSS lna_steer
xreplica IREF G VCAS VDD VSS lna_replica
.ends
