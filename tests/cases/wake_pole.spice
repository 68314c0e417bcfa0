* 6.02 dB pad that draws 1 mA from VDD through a single pole of wake_tau after EN
* EN charges the pole through wake_tau in either direction, and the
* reference's gate lines are resistors, for the bench's zero state.
.param wake_tau=0.2u
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
EFOLLOW follow VSS EN VSS 1
RPOLE follow pole 1k
CPOLE pole VSS {wake_tau/1k}
GLOAD VDD VSS pole VSS {1m/1.2}
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
RPGATE VDD pgate 10k
RNGATE ngate VSS 10k
RNCAS ncas VSS 10k
.ends standin_ref
