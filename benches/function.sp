* laclna transient gain with the gain pin toggled
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* tone from t = 0
.param tone_start=0
.include $ROOT/benches/tone.inc

* GAIN_HI high, low, then high again, for state_periods each. The extracted
* core costs about 3 s of CPU a simulated ns, so each state is 130 periods
* (53 ns) and the gain window is the last 32. At slow_cold on the schematic
* this reads within 0.06 dB of states of 250 periods.
.param state_periods=130
.param low_from={state_periods*tone_period}
.param high_from={2*state_periods*tone_period}
VGAIN gain_drive 0 pwl(0 {vdd} {low_from} {vdd} {low_from + 1n} 0 {high_from} 0 {high_from + 1n} {vdd})
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

XDUT rfin rfout gain_hi en vdd vss laclna_board

.include $ROOT/benches/nodeset.inc

* Gear integration, because the trapezoidal rule stopped on a too small time
* step at slow_cold on the extracted core, in the first picosecond
.options method=gear

.save v(src) v(rfout) v(gain_hi) v(xdut.xlna.vcas)
.tran {tone_period/128} {3*state_periods*tone_period} 0 {tone_period/32}

.control
set num_threads=1
run
linearize v(src) v(rfout) v(xdut.xlna.vcas)

* last 32 periods of each state, from the length of the run
let state_periods = (length(time) - 1)/(3*128)
if abs(state_periods - floor(state_periods + 0.5)) gt 1e-6
  echo "Error: the transient does not hold three whole states"
  quit 1
end
let window_periods = 32
let window_start = state_periods - window_periods
.include $ROOT/benches/tone_gain.inc
let gain_high_first = tone_gain_db
let window_start = 2*state_periods - window_periods
.include $ROOT/benches/tone_gain.inc
let gain_low = tone_gain_db
let window_start = 3*state_periods - window_periods
.include $ROOT/benches/tone_gain.inc
let gain_high_again = tone_gain_db

* VCAS's largest drop below its value at the start of the high-to-low edge,
* over the low state
let low_first = floor(128*state_periods + 0.5)
let low_last = 2*low_first
let vcas = v(xdut.xlna.vcas)
let vcas_before = vcas[low_first]
let vcas_low = vcas[low_first, low_last]
let vcas_dip = 1e3*(vcas_before - vecmin(vcas_low))

let found = 0
if length(gain_high_first) + length(gain_low) + length(gain_high_again) + length(vcas_dip) = 4
  let found = 1
end
if found = 0
  echo "Error: no gain in a tone window, or no VCAS dip"
  quit 1
end

echo "gain_hg_db = $&gain_high_first"
echo "gain_lg_db = $&gain_low"
echo "gain_hg_db = $&gain_high_again"
let step = (gain_high_first + gain_high_again)/2 - gain_low
echo "step_db = $&step"
echo "vcas_dip_mv = $&vcas_dip"

* gain of each tone period of the low state
let final_periods = window_periods
let window_periods = 1
let period_gain = vector(state_periods)
let measured = 0
let period = 0
while period lt state_periods
  let window_start = state_periods + period
  .include $ROOT/benches/tone_gain.inc
  if length(tone_gain_db) = 1
    let period_gain[period] = tone_gain_db
    let measured = measured + 1
  end
  let period = period + 1
end
if measured lt state_periods
  echo "Error: no gain in a tone period of the low state"
  quit 1
end

* settling to within 0.2 dB of the low-gain value, timed from the start of
* the high-to-low edge to the end of the last period outside
let period_index = vector(state_periods)
let outside = abs(period_gain - gain_low) gt 0.2
let settled_periods = vecmax((period_index + 1)*outside)
let lg_settle = 1e9*settled_periods/tone_frequency

* largest rise above the low-gain value once the gain has come down to it
let at_final = vecmin(period_index + state_periods*(period_gain gt gain_low))
let after = period_gain[at_final, state_periods - 1]
let lg_overshoot = vecmax(after) - gain_low
if lg_overshoot lt 0
  let lg_overshoot = 0
end

* The low-gain value is taken over the last 32 periods, so settling is told
* only when it ends before them and the two halves of that window agree
* within 0.05 dB. Otherwise the state is too short and no settling figure is
* printed.
let late_first = mean(period_gain[state_periods - final_periods, state_periods - final_periods/2 - 1])
let late_second = mean(period_gain[state_periods - final_periods/2, state_periods - 1])
let told = 0
if settled_periods le state_periods - final_periods
  if abs(late_second - late_first) le 0.05
    let told = 1
  end
end
if told = 0
  echo "Note: the low-gain state is too short to tell its settling"
else
  echo "lg_settle_ns = $&lg_settle"
  echo "lg_overshoot_db = $&lg_overshoot"
end
.endc

.end
