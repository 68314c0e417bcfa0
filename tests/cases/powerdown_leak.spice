* 6.02 dB pad with 240 kohm from VDD to VSS while EN is low
* At 1.2 V the leakage reads 5.000 uA.
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
SLEAK VDD leak VDD EN leak_switch
RLEAK leak VSS 240k
.model leak_switch sw vt=0.6 vh=0.1 ron=1m roff=1e15
.ends laclna
