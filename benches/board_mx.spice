* laclna_mx on the board: its three inductors and M1's gate bus around the macro

.subckt laclna_mx_board RFIN MXIN GAIN_HI EN VDD VSS ld=14n

* input match
XLg LG GP inductor_q10 l=5.3n
XLs S VSS inductor_q10 l=0.5n

* M1's gate bus, as in benches/board.spice
RGBUS GP G 1.0

* drain inductor
* 14 nH tunes D's own 240 fF with Cc in series with the mixer's input
* (73 fF at tt), now that Cm has left with the L-match
XLD D VDD inductor_q10 l={ld}

xlna RFIN MXIN GAIN_HI EN VDD VSS LG G S D laclna_mx

.ends laclna_mx_board
