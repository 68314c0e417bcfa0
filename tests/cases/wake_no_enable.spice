* 6.02 dB pad that draws 1 mA whatever EN does
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
RLOAD VDD VSS 1.2k
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
RPGATE VDD pgate 10k
RNGATE ngate VSS 10k
RNCAS ncas VSS 10k
.ends standin_ref
