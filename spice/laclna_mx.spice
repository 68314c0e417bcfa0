* laclna_mx, 2.4 GHz LNA macro with an output for a mixer's input
* It follows laclna's top level (spice/laclna.spice) line for line, except the
* output cell: lmix drives a passive mixer at MXIN in place of lmatch's 50-ohm
* port. Ld stays on the board (benches/board_mx.spice).

.subckt laclna_mx RFIN MXIN GAIN_HI EN VDD VSS LG G S D

* input DC block
XCin RFIN LG cap_cmim w=63u l=63u m=1

* supply decap, 84 pF
* With 59 pF the step moved by 0.31 dB between a 1 ohm board supply and one
* with a 1 nH bond wire, because the output return then splits between VSS and
* VDD. 84 pF brings that to 0.25 dB.
XCdec1 VDD VSS cap_cmim w=75u l=75u m=1
XCdec2 VDD VSS cap_cmim w=75u l=75u m=1
XCdec3 VDD VSS cap_cmim w=75u l=75u m=1
XCdec4 VDD VSS cap_cmim w=75u l=75u m=1
XCdec5 VDD VSS cap_cmim w=75u l=75u m=1
XCdec6 VDD VSS cap_cmim w=75u l=75u m=1
XCdec7 VDD VSS cap_cmim w=75u l=75u m=1
XCdec8 VDD VSS cap_cmim w=75u l=75u m=1
XCdec9 VDD VSS cap_cmim w=75u l=75u m=1
XCdec10 VDD VSS cap_cmim w=75u l=75u m=1

* dump strap
* M3's drain returns through its own decap, so the dumped current never
* reaches the decap that grounds Ld and cannot move the step. XRdds carries
* M3's whole current in low gain (4.0 mA at fast_cold), and rsil is limited by
* its contacts (0.3 mA each), so it is 8 um wide for 23 contacts an end.
XRdds VDD VDDS VSS rsil w=8u l=32u m=1 b=0
XCdds1 VDDS VSS cap_cmim w=75u l=75u m=1
XCdds2 VDDS VSS cap_cmim w=75u l=75u m=1
XCdds3 VDDS VSS cap_cmim w=75u l=75u m=1

* antenna diode on GAIN_HI, whose only loads are the core's inverter gates;
* the kit's smallest, 0.2 fF
XDGAIN GAIN_HI VDD dpantenna l=0.45u w=0.45u

* bias, drawn core and output
xref IREF VCAS VSTEER EN VDD VSS cgm_ref
xcore G S D VCAS VSTEER IREF GAIN_HI EN VDDS VDD VSS lna_core
xmix D MXIN VDD VSS lmix

.ends laclna_mx
