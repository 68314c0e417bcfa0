* laclna macro, extracted as a whole: high-gain S-parameters over the band and M1's bias current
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

* Settled start-up of benches/nodeset.inc, under the flat names of the
* extracted macro
.nodeset v(xdut.xlna.xref_pgate)=0.444 v(xdut.xlna.xref_ngate)=0.677 v(xdut.xlna.xref_ncas)=0.774
+ v(xdut.xlna.xref_pcas)=0.324 v(xdut.xlna.vcas)=1.03 v(xdut.xlna.iref)=0.674 v(xdut.xlna.vsteer)=1.03

.control
set num_threads=1

* M1's drain current, from the DC current in its source inductor
op
let m1_current = 1e3*i(l.xdut.xls.l1)
set op_plot = "$curplot"

* band sweep, 0.5 MHz grid
sp lin 168 2.4g 2.4835g
let complete = 0
if length(S_2_1) = 168
  let complete = 1
end
if complete = 0
  echo "Error: the band sweep has no complete S21"
  quit 1
end
let grid_error = vecmax(abs(real(frequency) - 2.4e9 - 0.5e6*vector(168)))
if grid_error gt 1
  echo "Error: the band sweep is off its 0.5 MHz grid"
  quit 1
end
let s21_hg_db = db(S_2_1)
let s11_hg_db = db(S_1_1)
let m1_current_ma = {$op_plot}.m1_current

* 2.400, 2.420, 2.440, 2.460 and 2.4835 GHz
foreach index 0 40 80 120 167
  let value = s21_hg_db[$index]
  echo "s21_hg_db = $&value"
  let value = s11_hg_db[$index]
  echo "s11_hg_db = $&value"
end
let value = m1_current_ma
echo "m1_current_ma = $&value"
.endc

.end
