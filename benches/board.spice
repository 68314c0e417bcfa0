* laclna on the board: its three inductors and M1's gate bus around the macro

.subckt laclna_board RFIN RFOUT GAIN_HI EN VDD VSS

* input match
XLg LG GP inductor_q10 l=5.3n
XLs S VSS inductor_q10 l=0.5n

* M1's gate bus
* Extraction is capacitance only, so the drawn bus from the core's G pin to
* M1's fingers stands here as one resistor, from its squares: a Metal2 spine
* fed from its bottom end to four rows (0.78 ohm with each segment weighted by
* the square of its share of the current), Metal2 links (0.06 ohm), Metal1 and
* Metal2 bars fed at one end (0.11 ohm) and 256 poly contacts (0.06 ohm).
RGBUS GP G 1.0

* drain inductor
* 5.7 nH tunes the drain with the extracted core's capacitance, Cm and RO
XLD D VDD inductor_q10 l=5.7n

xlna RFIN RFOUT GAIN_HI EN VDD VSS LG G S D laclna

.ends laclna_board
