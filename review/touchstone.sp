* laclna two-port S-parameters in both gain modes, for Touchstone files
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

  * 100 points a decade, 0.1 to 10 GHz
  sp dec 100 0.1g 10g
  let complete = 0
  if length(S_1_1) + length(S_2_1) + length(S_1_2) + length(S_2_2) = 804
    let complete = 1
  end
  if complete = 0
    echo "Error: the wide sweep in mode $mode has no complete S-parameters"
    quit 1
  end
  wrdata touchstone_{$mode}_wide.txt S_1_1 S_2_1 S_1_2 S_2_2

  * 0.5 MHz grid, 2.3 to 2.6 GHz, which holds both band edges
  sp lin 601 2.3g 2.6g
  let complete = 0
  if length(S_1_1) + length(S_2_1) + length(S_1_2) + length(S_2_2) = 2404
    let complete = 1
  end
  if complete = 0
    echo "Error: the band sweep in mode $mode has no complete S-parameters"
    quit 1
  end
  let grid_error = vecmax(abs(real(frequency) - 2.3e9 - 0.5e6*vector(601)))
  if grid_error gt 1
    echo "Error: the band sweep in mode $mode is off its 0.5 MHz grid"
    quit 1
  end
  wrdata touchstone_{$mode}_band.txt S_1_1 S_2_1 S_1_2 S_2_2

  * S21 at 2.44 GHz
  let s21_db = db(S_2_1)
  let value = s21_db[280]
  echo "s21_{$mode}_db = $&value"

  let low_gain = 1
end
.endc

.end
