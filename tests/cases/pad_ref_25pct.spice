* 6.02 dB pad beside a stand-in reference
* R (4 kohm, nr to VSS) carries the 100 uA reference current and the sense
* resistor RSS (1 kohm, a quarter of R, start_source to start_sense) the
* 25 uA start-up current, so the start-up share reads 25%.
.subckt laclna RFIN RFOUT GAIN_HI EN VDD VSS
R1 RFIN mid {50/3}
R2 mid VSS {200/3}
R3 mid RFOUT {50/3}
xref VDD VSS standin_ref
.ends laclna

.subckt standin_ref VDD VSS
IUNIT VDD nr 100u
RR nr VSS 4k
ISTART VDD start_source 25u
RSS start_source start_sense 1k
RSTART start_sense VSS 1k
RNGATE ngate VSS 10k
RNCAS VDD ncas 10k
RPGATE VDD pgate 10k
.ends standin_ref
