* laclna S-parameter and stability curves in both gain modes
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
set wr_singlescale
set wr_vecnames

let low_gain = 0
foreach mode hg lg
  if low_gain = 1
    alter vgain dc=0
  end

  * 1 MHz grid, 2.0 to 2.9 GHz
  sp lin 901 2.0g 2.9g
  let complete = 0
  if length(S_1_1) + length(S_2_1) + length(S_2_2) = 2703
    let complete = 1
  end
  if complete = 0
    echo "Error: the sweep in mode $mode has no complete S-parameters"
    quit 1
  end
  let grid_error = vecmax(abs(real(frequency) - 2.0e9 - 1e6*vector(901)))
  if grid_error gt 1
    echo "Error: the sweep in mode $mode is off its 1 MHz grid"
    quit 1
  end
  let s11_db = db(S_1_1)
  let s21_db = db(S_2_1)
  let s22_db = db(S_2_2)
  wrdata sparams_{$mode}.txt s11_db s21_db s22_db

  * S21 at 2.44 GHz, and its least and most over 2.400 to 2.483 GHz
  let value = s21_db[440]
  echo "s21_{$mode}_db = $&value"
  let value = vecmin(s21_db[400,483])
  echo "s21_{$mode}_least_db = $&value"
  let value = vecmax(s21_db[400,483])
  echo "s21_{$mode}_most_db = $&value"

  * mu, 100 points a decade from 0.1 to 10 GHz
  sp dec 100 0.1g 10g
  let complete = 0
  if length(S_1_1) + length(S_1_2) + length(S_2_1) + length(S_2_2) = 804
    let complete = 1
  end
  if complete = 0
    echo "Error: the wide sweep in mode $mode has no complete S-parameters"
    quit 1
  end
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = real((1 - mag(S_1_1)^2) / (mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1)))
  wrdata mu_{$mode}.txt mu
  let value = vecmin(mu)
  echo "mu_{$mode}_least = $&value"

  let low_gain = 1
end
.endc

.end
