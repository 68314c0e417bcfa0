* laclna noise figure in high gain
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

* Source and load are noiseless, so that the figure is referred to a 290 K
* source at every corner temperature.
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0
RLOAD rfout 0 50 noisy=0

XDUT rfin rfout gain_hi en vdd vss laclna_board

.include $ROOT/benches/nodeset.inc

.control
set num_threads=1

* KLU gives wrong .noise results
option sparse

noise v(rfout) vsrc lin 168 2.4g 2.4835g
setplot noise1
let found = 0
if length(inoise_spectrum) = 168
  let found = 1
end
if found = 0
  echo "Error: no input-referred noise spectrum"
  quit 1
end
let grid_error = vecmax(abs(real(frequency) - 2.4e9 - 0.5e6*vector(168)))
if grid_error gt 1
  echo "Error: the noise sweep is off its 0.5 MHz grid"
  quit 1
end

* F = 1 + inoise^2 / (4 k 290 K 50 ohms)
let source_noise = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_noise)

* 2.400, 2.420, 2.440, 2.460 and 2.4835 GHz
foreach index 0 40 80 120 167
  let value = real(frequency[$index])/1e9
  echo "band_ghz = $&value"
  let value = nf[$index]
  echo "nf_hg_db = $&value"
end
.endc

.end
