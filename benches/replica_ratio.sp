* lna_core replica ratio: M1's drain current over IREF, high gain
* 280 uA puts about 4.4 mA in M1 at tt
.param iref_dc=280u

VDD vdd 0 {vdd}

* reference leg, with the output resistance of a PMOS cascode
IREF vdd iref_leg dc {iref_dc}
RLEG vdd iref_leg 300k
VIREF iref_leg iref dc 0

* cascode gate through the reference's filter and its 22 pF of decap
VVCAS vcas_src 0 dc 1.0
RVCAS vcas_src vcas 3k
CVCAS vcas 0 22p

* gain and enable pins high, dump strap from VDD, steering supply on VCAS
VGAIN gain_drive 0 {vdd}
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k
RDDS vdd vdds 30
RSTEER vcas vsteer 1k

* drain on VDD, source to ground through Ls's series resistance (0.5 nH, Q 10)
VSOURCE s s_return dc 0
RLS s_return 0 0.77

XDUT g s vdd vcas vsteer iref gain_hi en vdds vdd 0 lna_core

.control
set num_threads=1
op

* Both currents are positive as drawn: into IREF, and out of S to ground
let m1_current = i(vsource)
let iref_current = i(viref)
let found = 0
if length(m1_current) + length(iref_current) = 2
  let found = 1
end
if found = 0
  echo "Error: no operating point"
  quit 1
end
* The leg resistor alone feeds a few uA, so a dead source shows as a small IREF
if iref_current le 100e-6
  echo "Error: IREF carries less than 100 uA, far from the drive"
  quit 1
end
let ratio = m1_current/iref_current
echo "replica_ratio = $&ratio"
.endc

.end
