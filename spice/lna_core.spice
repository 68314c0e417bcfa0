* lna_core, the drawn core of laclna
.subckt lna_core G S D VCAS VSTEER IREF GAIN_HI EN VDDS VDD VSS
xcascode G S X D VCAS VSS lna_cascode
xsteer X GAIN_HI VSTEER VDDS VDD VSS lna_steer
xreplica IREF G VCAS EN VDD VSS lna_replica
.ends
