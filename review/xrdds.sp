* Current in XRdds, the dump strap's rsil, in low gain at the operating point
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* low gain, enabled
VGAIN gain_drive 0 0
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* terminations
RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

.include $ROOT/benches/nodeset.inc

.control
set num_threads=1
op

* 23 contacts at each end of an 8 um rsil, 0.3 mA each (process specification)
let contacts = 23
let rdds_ma = 1e3*i(v.xdut.xlna.vrdds)
let m1_ma = 1e3*i(l.xdut.xls.l1)
let contact_ma = rdds_ma/contacts
let contact_share = contact_ma/0.3
let found = 0
if length(rdds_ma) + length(m1_ma) = 2
  let found = 1
end
if found = 0
  echo "Error: no current in XRdds or in M1"
  quit 1
end
if m1_ma lt 1
  echo "Error: M1 carries $&m1_ma mA, so the reference did not come up"
  quit 1
end
echo "rdds_ma = $&rdds_ma"
echo "m1_current_ma = $&m1_ma"
echo "rdds_contact_ma = $&contact_ma"
echo "rdds_contact_share = $&contact_share"
.endc

.end
