* laclna start-up from a slow supply ramp and from the zero state
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* The first run ramps the supply from 0 V. The second (zero_state=1) holds
* it at vdd from t = 0 with the gate lines of the reference at their dead state.
.param zero_state=0
.param ramp_time=20u
.param settle_time=5u

* board supply and return
VSUP vsup 0 pwl(0 {zero_state*vdd} {ramp_time} {vdd})
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* gain and enable pins high, from the board supply
RGAIN vsup gain_hi 1k
REN vsup en 1k

* tone after settling, on a whole tone period
.param tone_start={floor((ramp_time + settle_time)*tone_frequency)*tone_period}
.include $ROOT/benches/tone.inc

XDUT rfin rfout gain_hi en vdd vss laclna_board

.ic v(xdut.xlna.xref.pgate)={zero_state*vdd} v(xdut.xlna.xref.ngate)=0 v(xdut.xlna.xref.ncas)=0

* Nothing is saved before the tone, and the supply ramp runs at coarse steps.
* The currents come from the drops across RSS, in series with the start-up
* branch, and across R, which carries K's current (equal to the unit
* device's through the 1:1 mirror). These nets are labelled in the drawn
* cell, because an extraction renumbers its devices.
.save v(src) v(rfout) v(vss) v(xdut.xlna.xref.start_source) v(xdut.xlna.xref.start_sense) v(xdut.xlna.xref.nr)
.tran {tone_period/128} {tone_start + 68*tone_period} {tone_start} 10n uic

.control
set num_threads=1
let second_run = 0
foreach start ramp zero_state
  if second_run = 1
    alterparam zero_state=1
    reset
  end
  run
  linearize v(src) v(rfout) v(vss) v(xdut.xlna.xref.start_source) v(xdut.xlna.xref.start_sense) v(xdut.xlna.xref.nr)
  let window_start = 20
  let window_periods = 48
.include $ROOT/benches/tone_gain.inc

  * start-up branch current over the same window, as a share of the reference
  * current; RSS is four of R's segments in parallel, so the ratio of the two
  * drops is a quarter of the ratio of the currents at every corner
  unlet leak_pct
  * The drops are averaged before their magnitude is taken, so that the tone's
  * ripple across RSS does not read as a leak.
  let start_drop = v(xdut.xlna.xref.start_source) - v(xdut.xlna.xref.start_sense)
  let reference_drop = v(xdut.xlna.xref.nr) - v(vss)
  let start_drop = start_drop[window_first, window_last]
  let reference_drop = reference_drop[window_first, window_last]
  let leak_pct = 100*4*abs(mean(start_drop))/abs(mean(reference_drop))
  let found = 0
  if length(tone_gain_db) + length(leak_pct) = 2
    let found = 1
  end
  if found = 0
    echo "Error: no gain or start-up current after the $start start"
    quit 1
  end
  set gain_$start = "$&tone_gain_db"
  set leak_$start = "$&leak_pct"

  * With no plots left, a second run that fails cannot reuse the data of the first.
  destroy all
  let second_run = 1
end

echo "gain_hg_db = $gain_ramp"
echo "startup_leak_pct = $leak_ramp"
echo "gain_hg_db = $gain_zero_state"
echo "startup_leak_pct = $leak_zero_state"
.endc

.end
