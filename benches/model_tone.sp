* laclna tone through a gain-pin sequence, for the model's held-out gains and its switching
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* -40 dBm tone from t = 0
.param tone_start=0
.include $ROOT/benches/tone.inc

* GAIN_HI high, low, then high again. Low gain gets the longest state,
* because its gain still creeps down by about 1 dB over the 60 periods after
* the edge (extracted core at tt).
.param high_periods=40
.param low_periods=100
.param again_periods=40
.param low_from={high_periods*tone_period}
.param high_from={(high_periods + low_periods)*tone_period}
.param run_periods={high_periods + low_periods + again_periods}
VGAIN gain_drive 0 pwl(0 {vdd} {low_from} {vdd} {low_from + 1n} 0 {high_from} 0 {high_from + 1n} {vdd})
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

XDUT rfin rfout gain_hi en vdd vss laclna_board

.include $ROOT/benches/nodeset.inc

.options method=gear

.save v(src) v(rfout)
.tran {tone_period/128} {run_periods*tone_period} 0 {tone_period/32}

.control
set num_threads=1
run
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(src) v(rfout)
.endc

.end
