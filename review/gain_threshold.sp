* laclna gain pin threshold, from a slow DC sweep of GAIN_HI
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

VGAIN gain_drive 0 0
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k
RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

* The reference's running state as a hint, because the self-biased loop
* otherwise sends slow_cold to a transient operating point in low gain.
.nodeset v(xdut.xlna.xref.ngate)=0.6 v(xdut.xlna.xref.pgate)=0.6 v(xdut.xlna.xref.ncas)=0.78 v(xdut.xlna.xref.pcas)=0.42 v(xdut.xlna.vcas)=1.0

.control
set num_threads=1
dc vgain 0 1.32 0.002

* threshold where M3's gate passes half of VCAS, and the pin's share of VDD
let half_vcas = v(xdut.xlna.vcas)[0]/2
meas dc threshold_v when v(xdut.xlna.xcore.xsteer.ng)=half_vcas fall=1
let found = 0
if length(threshold_v) = 1
  let found = 1
end
if found = 0
  echo "Error: M3's gate never crossed half of VCAS"
  quit 1
end
let supply_v = v(vdd)
let threshold_share = threshold_v/supply_v[0]
let supply_ma = -1e3*i(vsup)
let shoot_through_ma = vecmax(supply_ma) - supply_ma[0]
echo "threshold_v = $&threshold_v"
echo "threshold_share = $&threshold_share"
echo "shoot_through_ma = $&shoot_through_ma"
.endc

.end
