* laclna wake after a power-down, M1's current for the model's wake timing
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return, on from t = 0 with the reference at its zero state
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* GAIN_HI high; EN high, low from 2 us, high again at the measured edge
.param down_from=2u
.param edge=4u
.param run_to=7u
VGAIN gain_drive 0 {vdd}
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 pwl(0 {vdd} {down_from} {vdd} {down_from + 1n} 0 {edge} 0 {edge + 1n} {vdd})
REN en_drive en 1k

* terminations
VSRC src 0 dc 0
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

.ic v(xdut.xlna.xref.pgate)={vdd} v(xdut.xlna.xref.ngate)=0 v(xdut.xlna.xref.ncas)=0

* M1's current is the DC current of the source inductor, a place that
* extraction does not rename
.save i(l.xdut.xls.l1)
.tran 5n {run_to} 0 10n uic

.control
set num_threads=1
run
linearize i(l.xdut.xls.l1)
set wr_singlescale
set wr_vecnames
wrdata wake.dat i(l.xdut.xls.l1)
.endc

.end
