* laclna wake-up curve: supply current and the gain of a tone that runs through EN's edge
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return, on from t = 0
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* gain pin high
VGAIN gain_drive 0 {vdd}
RGAIN gain_drive gain_hi 1k

* EN as in benches/wake.sp: two cycles, then the measured edge at 12 us
.param state_time=2u
.param edge_time={6*state_time}
VEN en_drive 0 pwl(0 {vdd} {state_time} {vdd} {state_time + 1n} 0
+ {2*state_time} 0 {2*state_time + 1n} {vdd} {3*state_time} {vdd} {3*state_time + 1n} 0
+ {4*state_time} 0 {4*state_time + 1n} {vdd} {5*state_time} {vdd} {5*state_time + 1n} 0
+ {edge_time} 0 {edge_time + 1n} {vdd})
REN en_drive en 1k

* the tone from 50 ns before the edge to 1.2 us after it
.param tone_start={floor((edge_time - 50n)*tone_frequency)*tone_period}
.param run_end={edge_time + 1.2u}
.include $ROOT/benches/tone.inc

XDUT rfin rfout gain_hi en vdd vss laclna_board

.ic v(xdut.xlna.xref.pgate)={vdd} v(xdut.xlna.xref.ngate)=0 v(xdut.xlna.xref.ncas)=0

.save i(vsup) v(src) v(rfout)
.tran {tone_period/32} {run_end} {tone_start} 20n uic

.control
set num_threads=1
run
linearize i(vsup) v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata wake_curve.txt i(vsup) v(src) v(rfout)
let rows = length(time)
echo "wake_curve_rows = $&rows"
.endc

.end
