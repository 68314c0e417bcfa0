* Lumped inductor with Q = 10 at 2.44 GHz
* The series resistance is fixed, so Q grows with frequency below and above
* the band. Magic extracts no inductance, so every inductor of the macro's
* application circuit is this model, kept outside the drawn core.

.subckt inductor_q10 P N l=1n
.param rs = {2 * 3.14159265358979 * 2.44e9 * l / 10}
L1 P mid {l}
R1 mid N {rs}
.ends inductor_q10
