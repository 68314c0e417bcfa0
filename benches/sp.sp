* laclna S-parameters in both gain modes and with EN low, and M1's bias current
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

* M1's drain current in high gain, from the DC current in its source inductor,
* which stays a named element when the core is extracted
op
let m1_current = 1e3*i(l.xdut.xls.l1)
set op_plot = "$curplot"

let low_gain = 0
foreach mode hg lg
  if low_gain = 1
    alter vgain dc=0
  end

  * wide sweep for mu
  sp dec 100 0.1g 10g
  set wide_$mode = "$curplot"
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
  let mu_least = vecmin(mu)

  * first grid point that holds the least mu
  let index = vector(length(mu))
  let at_least = mu le mu_least
  let least_index = vecmin(at_least*index + (1 - at_least)*length(mu))
  let least_ghz = real(frequency[least_index])/1e9
  let least_s12 = mag(S_1_2[least_index])
  let least_s22 = mag(S_2_2[least_index])

  * band sweep, 0.5 MHz grid
  sp lin 168 2.4g 2.4835g
  set band_$mode = "$curplot"
  let complete = 0
  if length(S_1_1) + length(S_2_1) + length(S_2_2) = 504
    let complete = 1
  end
  if complete = 0
    echo "Error: the band sweep in mode $mode has no complete S-parameters"
    quit 1
  end
  let grid_error = vecmax(abs(real(frequency) - 2.4e9 - 0.5e6*vector(168)))
  if grid_error gt 1
    echo "Error: the band sweep in mode $mode is off its 0.5 MHz grid"
    quit 1
  end
  let s21 = db(S_2_1)
  let s11 = db(S_1_1)
  let s22 = db(S_2_2)
  let low_gain = 1
end

* input match with EN low, band only
alter ven dc=0
sp lin 168 2.4g 2.4835g
set band_pd = "$curplot"
let complete = 0
if length(S_1_1) = 168
  let complete = 1
end
if complete = 0
  echo "Error: the band sweep with EN low has no S11"
  quit 1
end
let s11 = db(S_1_1)

* figures, gathered in the last band plot
let band_ghz = real(frequency)/1e9
let s21_hg_db = {$band_hg}.s21
let s21_lg_db = {$band_lg}.s21
let step_db = s21_hg_db - s21_lg_db
let s11_hg_db = {$band_hg}.s11
let s11_lg_db = {$band_lg}.s11
let s22_hg_db = {$band_hg}.s22
let s22_lg_db = {$band_lg}.s22
let s11_pd_db = {$band_pd}.s11
set band_figures = ( band_ghz s21_hg_db s21_lg_db step_db s11_hg_db s11_lg_db s22_hg_db s22_lg_db s11_pd_db )
foreach figure $band_figures
  let found = 0
  if length($figure) = 168
    let found = 1
  end
  if found = 0
    echo "Error: no band figure $figure"
    quit 1
  end
end

let mu_hg = {$wide_hg}.mu_least
let mu_hg_ghz = {$wide_hg}.least_ghz
let mu_hg_s12_mag = {$wide_hg}.least_s12
let mu_hg_s22_mag = {$wide_hg}.least_s22
let mu_lg = {$wide_lg}.mu_least
let mu_lg_ghz = {$wide_lg}.least_ghz
let mu_lg_s12_mag = {$wide_lg}.least_s12
let mu_lg_s22_mag = {$wide_lg}.least_s22
let m1_current_ma = {$op_plot}.m1_current
set single_figures = ( mu_hg mu_hg_ghz mu_hg_s12_mag mu_hg_s22_mag mu_lg mu_lg_ghz mu_lg_s12_mag mu_lg_s22_mag m1_current_ma )
foreach figure $single_figures
  let found = 0
  if length($figure) = 1
    let found = 1
  end
  if found = 0
    echo "Error: no figure $figure"
    quit 1
  end
end

* 2.400, 2.420, 2.440, 2.460 and 2.4835 GHz
foreach index 0 40 80 120 167
  foreach figure $band_figures
    let band_vector = $figure
    let value = band_vector[$index]
    echo "$figure = $&value"
  end
end
foreach figure $single_figures
  let value = $figure
  echo "$figure = $&value"
end
.endc

.end
