* laclna tone stepped through its compression, one gain mode
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n
.param gain_level={vdd}

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* The tone's steps, one series source each from a whole period on, and the
* 1/32-period breakpoints of tone.inc, with the last step's EMF at node src
.param tone_frequency=2.44g
.param tone_period={1/tone_frequency}
.include levels.inc
RSRC src rfin 50
RLOAD rfout 0 50
VSTEPS tone_steps 0 pulse(0 1 0 {tone_period/32} {tone_period/32} {tone_period/32} {tone_period/8})
RSTEPS tone_steps 0 1k

VGAIN gain_drive 0 {gain_level}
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
wrdata compression.dat v(src) v(rfout)
.endc

.end
