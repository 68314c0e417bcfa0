* laclna noise figure curves in both gain modes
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU gives wrong .noise results
option sparse

let low_gain = 0
foreach mode hg lg
  if low_gain = 1
    alter vgain dc=0
  end

  * 1 MHz grid, 2.3 to 2.6 GHz
  * The noise command leaves the integrated noise as the current plot, and the
  * spectrum is the one before it.
  noise v(rfout) vsrc lin 301 2.3g 2.6g
  setplot previous
  let found = 0
  if length(inoise_spectrum) = 301
    let found = 1
  end
  if found = 0
    echo "Error: no input-referred noise spectrum in mode $mode"
    quit 1
  end
  let grid_error = vecmax(abs(real(frequency) - 2.3e9 - 1e6*vector(301)))
  if grid_error gt 1
    echo "Error: the noise sweep in mode $mode is off its 1 MHz grid"
    quit 1
  end

  * F = 1 + inoise^2 / (4 k 290 K 50 ohms)
  let source_noise = 4*1.380649e-23*290*50
  let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
  wrdata nf_{$mode}.txt nf_db

  * at 2.44 GHz, and the most over 2.400 to 2.483 GHz
  let value = nf_db[140]
  echo "nf_{$mode}_db = $&value"
  let value = vecmax(nf_db[100,183])
  echo "nf_{$mode}_most_db = $&value"

  let low_gain = 1
end
.endc

.end
