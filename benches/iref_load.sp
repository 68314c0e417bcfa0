* cgm_ref alone: IREF into a stand-in for the replica, from a supply ramp

* board supply and return, as the amplifier's benches have them
VSUP vsup 0 pwl(0 0 2u {vdd})
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 0.1n

* enable from the board supply
REN vsup en 1k

XDUT iref vcas vsteer en vdd vss cgm_ref

* replica stand-in: Mr's size (8 fingers of 2 um), diode-connected
VIREF iref iref_load 0
XMR iref_load iref_load vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* gate loads: M2 and M2r on VCAS (136 fingers of 2 um), M3 through the NG
* inverter on VSTEER (320 fingers of 2 um)
XMVCAS vss vcas vss vss sg13_lv_nmos w=272u l=0.13u ng=136
XMVSTEER vss vsteer vss vss sg13_lv_nmos w=640u l=0.13u ng=320

.save i(viref)
.tran 10n 10u 0 50n

.control
set num_threads=1
run
meas tran iref_a avg i(viref) from=8u to=10u
if length(iref_a) = 0
  echo "Error: no IREF average"
  quit 1
end
let iref_ua = 1e6*iref_a
echo "iref_ua = $&iref_ua"
.endc

.end
