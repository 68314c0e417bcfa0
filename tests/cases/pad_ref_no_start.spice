* 6.02 dB pad beside a stand-in reference that has no start-up device
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
IUNIT VDD ngate 100u
XM_unit ngate ngate VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
RNCAS VDD ncas 10k
RPGATE VDD pgate 10k
.ends standin_ref
