* laclna operating point of the gm-setting devices, both gain modes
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

RSRC rfin 0 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

* The reference's running state as a hint, because the self-biased loop
* otherwise sends slow_cold to a transient operating point in low gain.
.nodeset v(xdut.xlna.xref.ngate)=0.6 v(xdut.xlna.xref.pgate)=0.6 v(xdut.xlna.xref.ncas)=0.78 v(xdut.xlna.xref.pcas)=0.42 v(xdut.xlna.vcas)=1.0

* lna_core's schematic is its leaves' LVS netlists, where M1 is XMM1
.control
set num_threads=1
let low_gain = 0
foreach mode hg lg
  if low_gain = 1
    alter vgain dc=0
  end
  op
  let m1_id_ma = 1e3*@n.xdut.xlna.xcore.xcascode.xmm1.nsg13_lv_nmos[ids]
  let m1_gm_ms = 1e3*@n.xdut.xlna.xcore.xcascode.xmm1.nsg13_lv_nmos[gm]
  let m1_vds = v(xdut.xlna.xcore.x) - v(xdut.xlna.s)
  let m1_vgs = v(xdut.xlna.g) - v(xdut.xlna.s)
  let m2_gds_ms = 1e3*@n.xdut.xlna.xcore.xcascode.xmm2.nsg13_lv_nmos[gds]
  let m2_vds = v(xdut.xlna.d) - v(xdut.xlna.xcore.x)
  let mr_id_ua = 1e6*@n.xdut.xlna.xcore.xreplica.xmmr.nsg13_lv_nmos[ids]
  let mr_gm_ms = 1e3*@n.xdut.xlna.xcore.xreplica.xmmr.nsg13_lv_nmos[gm]
  let mr_vds = v(xdut.xlna.xcore.xreplica.xr)
  let unit_id_ua = 1e6*@n.xdut.xlna.xref.xm_unit.nsg13_lv_nmos[ids]
  let unit_gm_ms = 1e3*@n.xdut.xlna.xref.xm_unit.nsg13_lv_nmos[gm]
  let unit_vds = v(xdut.xlna.xref.sa)
  let k_gm_ms = 1e3*@n.xdut.xlna.xref.xmk.nsg13_lv_nmos[gm]
  let k_vds = v(xdut.xlna.xref.sb) - v(xdut.xlna.xref.nr)
  let m3_id_ma = 1e3*@n.xdut.xlna.xcore.xsteer.xmm3.nsg13_lv_nmos[ids]
  let ref_filter_drop_mv = 1e3*(v(vdd) - v(xdut.xlna.xref.vddf))
  let dump_feed_drop_mv = 1e3*(v(vdd) - v(xdut.xlna.vdds))
  let vcas = v(xdut.xlna.vcas)
  let supply_ma = -1e3*i(vsup)
  set figures = ( m1_id_ma m1_gm_ms m1_vds m1_vgs m2_gds_ms m2_vds mr_id_ua mr_gm_ms mr_vds unit_id_ua unit_gm_ms unit_vds k_gm_ms k_vds m3_id_ma ref_filter_drop_mv dump_feed_drop_mv vcas supply_ma )
  foreach figure $figures
    let value = $figure
    echo "{$mode}_$figure = $&value"
  end
  destroy all
  let low_gain = 1
end
.endc

.end
