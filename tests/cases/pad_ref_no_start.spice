* 6.02 dB pad beside a stand-in reference that has no start-up branch
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
IUNIT VDD nr 100u
RR nr VSS 4k
RNGATE ngate VSS 10k
RNCAS VDD ncas 10k
RPGATE VDD pgate 10k
.ends standin_ref
