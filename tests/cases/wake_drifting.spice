* 6.02 dB pad that draws 1 mA after EN through a pole of 0.2 us, with a 5%
* sine of 1.5 us period on top that never settles
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
EFOLLOW follow VSS EN VSS 1
RPOLE follow pole 1k
CPOLE pole VSS 0.2n
BLOAD VDD VSS i = 1m*v(pole, VSS)/1.2*(1 + 0.05*sin(2*pi*time/1.5u))
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
RPGATE VDD pgate 10k
RNGATE ngate VSS 10k
RNCAS ncas VSS 10k
.ends standin_ref
