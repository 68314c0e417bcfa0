* laclna input resonance in high gain, where Im(Zin) crosses zero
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

* ports
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 1 portnum 2 z0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

.control
set num_threads=1
sp lin 401 1.5g 3.5g
let zin_imag = imag(50*(1 + S_1_1)/(1 - S_1_1))

* first rising zero crossing, interpolated between grid points
let frequency_hz = real(frequency)
let count = length(zin_imag)
let below = zin_imag[0, count - 2]
let above = zin_imag[1, count - 1]
let rising = (below lt 0)*(above ge 0)
let index = vector(count - 1)
let first = vecmin(rising*index + (1 - rising)*count)
if first ge count - 1
  echo "Error: Im(Zin) does not cross zero from 1.5 to 3.5 GHz"
  quit 1
end
let low_hz = frequency_hz[first]
let high_hz = frequency_hz[first + 1]
let resonance_hz = low_hz - below[first]*(high_hz - low_hz)/(above[first] - below[first])
let resonance_ghz = resonance_hz/1e9
echo "resonance_ghz = $&resonance_ghz"
.endc

.end
