* laclna wake-up from power-down: supply current settling and the gain of a tone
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

* EN is high from the zero state, is cycled low and high twice, and then
* stays low until the measured rising edge at edge_time. The start-up must
* re-arm after every power-down.
.param state_time=2u
.param edge_time={6*state_time}
.param settle_time=5u
.csparam edge_time={edge_time}
.csparam settle_time={settle_time}
VEN en_drive 0 pwl(0 {vdd} {state_time} {vdd} {state_time + 1n} 0
+ {2*state_time} 0 {2*state_time + 1n} {vdd} {3*state_time} {vdd} {3*state_time + 1n} 0
+ {4*state_time} 0 {4*state_time + 1n} {vdd} {5*state_time} {vdd} {5*state_time + 1n} 0
+ {edge_time} 0 {edge_time + 1n} {vdd})
REN en_drive en 1k

* The first run (tone_on=0) holds the tone back past its end, so the bias runs
* at coarse steps to settle_time after the edge. The second run starts the
* tone on a whole period at least 1 us after the edge and ends with it.
.param tone_on=0
.param tone_delay=1u
.param tone_at={ceil((edge_time + tone_delay)*tone_frequency)*tone_period}
.param tone_start={tone_on*tone_at + (1 - tone_on)*1}
.param run_end={tone_on*(tone_at + 68*tone_period) + (1 - tone_on)*(edge_time + settle_time)}
.param save_from={tone_on*tone_at}
.param save_step={tone_on*tone_period/128 + (1 - tone_on)*10n}
.include $ROOT/benches/tone.inc

XDUT rfin rfout gain_hi en vdd vss laclna_board

.ic v(xdut.xlna.xref.pgate)={vdd} v(xdut.xlna.xref.ngate)=0 v(xdut.xlna.xref.ncas)=0

.save i(vsup) v(src) v(rfout)
* Gear integration, because the trapezoidal rule stopped on a too small time
* step at fast_cold on the extracted core, 23 ns into the tone
.options method=gear

.tran {save_step} {run_end} {save_from} 20n uic

.control
set num_threads=1
run

let found = 0
if length(time) > 2
  if time[length(time) - 1] ge edge_time + settle_time - 1e-12
    let found = 1
  end
end
if found = 0
  echo "Error: the bias run ends before the settled window"
  quit 1
end
let current = -i(vsup)
let index = vector(length(time))
let settled_at = edge_time + settle_time

* settled current over the last 0.1 us, off current over the 0.5 us before the edge
let settled_from = settled_at - 0.1e-6
let off_from = edge_time - 0.5e-6
meas tran settled_current avg current from=$&settled_from to=$&settled_at
meas tran off_current avg current from=$&off_from to=$&edge_time
let found = 0
if length(settled_current) + length(off_current) = 2
  let found = 1
end
if found = 0
  echo "Error: no settled or off supply current"
  quit 1
end
* An amplifier that does not wake, or whose current does not follow EN, has
* no wake time. The bench still runs the tone, so the gain row judges it.
let follows = 1
if settled_current le 1e-6
  let follows = 0
end
if off_current gt 0.5*settled_current
  let follows = 0
end
set wake_follows = "$&follows"
let settled_ma = settled_current*1e3
set wake_settled_ma = "$&settled_ma"
if follows = 0
  echo "Note: the supply current does not follow EN, so no wake time is printed"
else
  * A current still moving at settled_at would let a slow wake pass on its own
  * early value, so a spread of more than 1% over the last 0.5 us fails the run.
  let late = (time ge settled_at - 0.5u)*(time le settled_at)
  let late_high = vecmax(late*current - (1 - late)*1e3)
  let late_low = vecmin(late*current + (1 - late)*1e3)
  if late_high - late_low gt 0.01*settled_current
    echo "Error: the supply current still moves at the end of the bias run"
    quit 1
  end

  * last crossing of the 2% band, interpolated between the saved points
  let deviation = abs(current - settled_current) - 0.02*settled_current
  let outside = (deviation gt 0)*(time ge edge_time)*(time le settled_at)
  let last_outside = vecmax(outside*index)
  if last_outside ge length(time) - 1
    echo "Error: the supply current never enters the 2% band"
    quit 1
  end
  let next = last_outside + 1
  let before = deviation[last_outside]
  let after = deviation[next]
  let crossing = time[last_outside] + (time[next] - time[last_outside])*before/(before - after)
  let wake_time = (crossing - edge_time)*1e6
  set wake_time_us = "$&wake_time"
end
destroy all

* second run with the tone
alterparam tone_on=1
reset
run
linearize v(src) v(rfout)
let window_start = 20
let window_periods = 48
.include $ROOT/benches/tone_gain.inc
let found = 0
if length(tone_gain_db) = 1
  let found = 1
end
if found = 0
  echo "Error: no gain of the tone after the edge"
  quit 1
end

let follows = $wake_follows
if follows = 1
  echo "wake_time_us = $wake_time_us"
end
echo "wake_settled_ma = $wake_settled_ma"
echo "wake_gain_db = $&tone_gain_db"
.endc

.end
