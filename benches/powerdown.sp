* laclna supply current with the enable pin low
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* The supply ramps from 0 V with EN low, and the current is averaged late in
* the run. An operating point would not do, because a failed one falls back
* to a transient that can leave the reference in either state.
.param ramp_time=2u
.param average_from=8u
.param average_to=10u
.csparam average_from={average_from}
.csparam average_to={average_to}

* board supply and return
VSUP vsup 0 pwl(0 0 {ramp_time} {vdd})
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* gain pin high from the board supply, enable pin held low
RGAIN vsup gain_hi 1k
REN en 0 1k

* terminations
VSRC src 0 dc 0
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

.save i(vsup) v(vsup)
.tran 100n {average_to} 0 100n uic

.control
set num_threads=1
run

let found = 0
if length(time) > 2
  if time[length(time) - 1] ge average_to
    let found = 1
  end
end
if found = 0
  echo "Error: the transient ends before the averaging window"
  quit 1
end
if average_from ge average_to
  echo "Error: the averaging window is empty"
  quit 1
end
meas tran supply_current avg i(vsup) from=$&average_from to=$&average_to
meas tran supply_volts avg v(vsup) from=$&average_from to=$&average_to
let found = 0
if length(supply_current) + length(supply_volts) = 2
  let found = 1
end
if found = 0
  echo "Error: no average supply current"
  quit 1
end
let supply_final = v(vsup)
let supply_final = supply_final[length(time) - 1]
if abs(supply_volts - supply_final) gt 1e-3*supply_final
  echo "Error: the supply is still ramping in the averaging window"
  quit 1
end

* i(vsup) is negative while the source delivers current
let value = -supply_current*1e6
echo "pd_current_ua = $&value"
.endc

.end
