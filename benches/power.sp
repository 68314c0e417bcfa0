* laclna supply power in high gain
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* gain and enable pins
VGAIN gain_drive 0 {vdd}
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* terminations
VSRC src 0 dc 0
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

.include $ROOT/benches/nodeset.inc

.save i(vsup) v(vsup)
.tran 1n 2u 0 10n

.control
set num_threads=1
run

* average over the second microsecond, after settling
let average_from = 1e-6
let average_to = 2e-6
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

* i(vsup) is negative while the source delivers power
let value = -supply_current*supply_volts*1e3
echo "p_hg_mw = $&value"
.endc

.end
