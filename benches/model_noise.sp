* laclna noise figure at 2.44 GHz in both gain modes, for the model's added noise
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

* F = 1 + inoise^2 / (4 k 290 K 50 ohms), at the middle point
let source_noise = 4*1.380649e-23*290*50
noise v(rfout) vsrc lin 3 2.43g 2.45g
alter vgain dc=0
noise v(rfout) vsrc lin 3 2.43g 2.45g

* spectra of the two runs, high gain first
setplot noise1
let found = 0
if length(inoise_spectrum) = 3
  let found = 1
end
let nf_hg = 10*log10(1 + inoise_spectrum[1]^2/source_noise)
let frequency_ghz = real(frequency[1])/1e9
setplot noise3
if length(inoise_spectrum) = 3
  let noise1.found = noise1.found + 1
end
let nf_lg = 10*log10(1 + inoise_spectrum[1]^2/source_noise)
setplot noise1
if found < 2
  echo "Error: a mode has no input-referred noise spectrum"
  quit 1
end
let nf_lg = noise3.nf_lg
echo "noise_ghz = $&frequency_ghz"
echo "nf_hg = $&nf_hg"
echo "nf_lg = $&nf_lg"
.endc

.end
