* 1 mA from VDD through a pole of 0.2 us after EN, with RFIN and RFOUT
* terminated apart, so no tone reaches the output
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
RIN RFIN VSS 50
ROUT RFOUT VSS 50
EFOLLOW follow VSS EN VSS 1
RPOLE follow pole 1k
CPOLE pole VSS 0.2n
GLOAD VDD VSS pole VSS {1m/1.2}
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
RPGATE VDD pgate 10k
RNGATE ngate VSS 10k
RNCAS ncas VSS 10k
.ends standin_ref
