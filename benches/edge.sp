* laclna bias followers stepped by the gain pin
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* GAIN_HI high for lead_time, then low and high again for state_time each.
* The high-to-low edge charges M3's gate from VSTEER, the low-to-high edge
* discharges it. On the schematic both followers settle to 2 mV within 50 ns
* of either edge at every corner.
.param lead_time=20n
.param state_time=120n
.param low_from={lead_time}
.param high_from={lead_time + state_time}
.param run_end={lead_time + 2*state_time}
.param sample_step=10p
.csparam lead_time={lead_time}
.csparam state_time={state_time}
.csparam run_end={run_end}
.csparam sample_step={sample_step}
VGAIN gain_drive 0 pwl(0 {vdd} {low_from} {vdd} {low_from + 1n} 0 {high_from} 0 {high_from + 1n} {vdd})
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* terminations
VSRC src 0 dc 0
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

.include $ROOT/benches/nodeset.inc

* Gear integration, because SG13G2 runs with the trapezoidal rule often stop
* on a too small time step
.options method=gear

.save v(xdut.xlna.vcas) v(xdut.xlna.vsteer)
.tran {sample_step} {run_end} 0 50p

.control
set num_threads=1
run
linearize v(xdut.xlna.vcas) v(xdut.xlna.vsteer)

let found = 0
if length(time) > 2
  let grid_end = (length(time) - 1)*sample_step
  if abs(time[length(time) - 1] - grid_end) lt 1e-3*sample_step
    if grid_end ge run_end - sample_step/2
      let found = 1
    end
  end
end
if found = 0
  echo "Error: the transient is short or not linearized at sample_step"
  quit 1
end

* limits of the measure
let band = 2e-3
let flat = 0.5e-3
let window_time = 10e-9
let window_count = floor(window_time/sample_step + 0.5)

* sample ranges: lead, low state, high state
let state_first = vector(3)
let state_last = vector(3)
let state_first[0] = 0
let state_last[0] = floor(lead_time/sample_step + 0.5) - 1
let state_first[1] = state_last[0] + 1
let state_last[1] = floor((lead_time + state_time)/sample_step + 0.5) - 1
let state_first[2] = state_last[1] + 1
let state_last[2] = floor(run_end/sample_step + 0.5) - 1
if state_last[0] lt 2*window_count - 1
  echo "Error: the lead is shorter than two flatness windows"
  quit 1
end

foreach node vcas vsteer
  * A vector that is not found leaves the old one in place, so the last
  * follower's wave and figures go first.
  unlet wave {$node}_dip {$node}_overshoot {$node}_settle {$node}_hg_swing {$node}_hg_settle
  let wave = v(xdut.xlna.{$node})
  let found = 0
  if length(wave) = length(time)
    let found = 1
  end
  if found = 0
    echo "Error: no linearized {$node}"
    quit 1
  end

  * final value of each state, checked flat over its last two windows
  let final = vector(3)
  let state = 0
  while state lt 3
    let last = state_last[state]
    let final[state] = mean(wave[last - window_count + 1, last])
    let previous = mean(wave[last - 2*window_count + 1, last - window_count])
    if abs(final[state] - previous) gt flat
      echo "Error: {$node} moves by more than 0.5 mV between the last two windows of state $&state"
      quit 1
    end
    let state = state + 1
  end

  * both edges: settling to within 2 mV of the state's final value, which
  * must come before the flatness windows
  let settle = vector(3)
  let state = 1
  while state lt 3
    let first = state_first[state]
    let last = state_last[state]
    let span = wave[first, last]
    let index = vector(length(span))
    let outside = abs(span - final[state]) gt band
    let settle[state] = vecmax((index + 1)*outside)*sample_step
    if settle[state] gt (last - first + 1 - 2*window_count)*sample_step
      echo "Error: {$node} does not settle to 2 mV before the end of state $&state"
      quit 1
    end
    let state = state + 1
  end

  * high-to-low edge: dip below the high-gain value, then overshoot above the
  * low-gain value after the lowest point
  let span = wave[state_first[1], state_last[1]]
  let index = vector(length(span))
  let lowest = vecmin(span)
  * first sample at the lowest value
  let at_lowest = vecmin(index + length(span)*(span gt lowest))
  let dip = final[0] - lowest
  if dip lt 0
    let dip = 0
  end
  let after = span[at_lowest, length(span) - 1]
  let overshoot = vecmax(after) - final[1]
  if overshoot lt 0
    let overshoot = 0
  end
  let {$node}_dip = 1e3*dip
  let {$node}_overshoot = 1e3*overshoot
  let {$node}_settle = 1e9*settle[1]

  * low-to-high edge: largest step either way from the low-gain value
  let span = wave[state_first[2], state_last[2]]
  let {$node}_hg_swing = 1e3*vecmax(abs(span - final[1]))
  let {$node}_hg_settle = 1e9*settle[2]
end

let found = 0
if length(vcas_dip) + length(vcas_overshoot) + length(vcas_settle) + length(vcas_hg_swing) + length(vcas_hg_settle) = 5
  if length(vsteer_dip) + length(vsteer_overshoot) + length(vsteer_settle) + length(vsteer_hg_swing) + length(vsteer_hg_settle) = 5
    let found = 1
  end
end
if found = 0
  echo "Error: a follower's step figures are missing"
  quit 1
end

echo "vcas_dip_mv = $&vcas_dip"
echo "vcas_overshoot_mv = $&vcas_overshoot"
echo "vcas_settle_ns = $&vcas_settle"
echo "vcas_hg_swing_mv = $&vcas_hg_swing"
echo "vcas_hg_settle_ns = $&vcas_hg_settle"
echo "vsteer_dip_mv = $&vsteer_dip"
echo "vsteer_overshoot_mv = $&vsteer_overshoot"
echo "vsteer_settle_ns = $&vsteer_settle"
echo "vsteer_hg_swing_mv = $&vsteer_hg_swing"
echo "vsteer_hg_settle_ns = $&vsteer_hg_settle"
.endc

.end
