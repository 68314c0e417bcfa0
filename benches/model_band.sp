* laclna S-parameters across 2.2 to 2.8 GHz in both gain modes, for the model's band shape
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

.include $ROOT/benches/nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 MHz grid, then the band's upper edge
let low_gain = 0
foreach mode hg lg
  if low_gain = 1
    alter vgain dc=0
  end
  sp lin 61 2.2g 2.8g
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s11_db = db(S_1_1)
  let s22_db = db(S_2_2)
  wrdata band_$mode s21_re s21_im s11_db s22_db
  sp lin 2 2.4835g 2.4845g
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s11_db = db(S_1_1)
  let s22_db = db(S_2_2)
  wrdata edge_$mode s21_re s21_im s11_db s22_db
  let low_gain = 1
end
.endc

.end
