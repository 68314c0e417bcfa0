* Reference passive mixer for laclna_mx: four-path, 25% LO, voltage mode

.subckt mixer_ref MXIN IP IN QP QN VDD VSS lo_frequency=2.44g vcm=0.3 switch_w=20u cbb_side=100u rbias=200k lo_edge=20p

* switches, in LO phase order
* 20 um switches load the tank with about 1.2 kohm and 73 fF at tt (the
* stand-in), so RP rather than the mixer sets the tank's loss.
XMIP MXIN LOIP IP VSS sg13_lv_nmos w={switch_w} l=0.13u ng=1 m=1
XMQP MXIN LOQP QP VSS sg13_lv_nmos w={switch_w} l=0.13u ng=1 m=1
XMIN MXIN LOIN IN VSS sg13_lv_nmos w={switch_w} l=0.13u ng=1 m=1
XMQN MXIN LOQN QN VSS sg13_lv_nmos w={switch_w} l=0.13u ng=1 m=1

* baseband capacitors, 15 pF each
* tau = 4 (R_source + R_on) C_BB read 14 ns at tt (R_source + R_on near
* 230 ohm) and 21 ns at slow_hot, a baseband corner of 8 to 12 MHz, set for
* the channel.
XCIP IP VSS cap_cmim w={cbb_side} l={cbb_side} m=1
XCQP QP VSS cap_cmim w={cbb_side} l={cbb_side} m=1
XCIN IN VSS cap_cmim w={cbb_side} l={cbb_side} m=1
XCQN QN VSS cap_cmim w={cbb_side} l={cbb_side} m=1

* baseband common mode
VCM CM VSS {vcm}
RBIP IP CM {rbias}
RBQP QP CM {rbias}
RBIN IN CM {rbias}
RBQN QN CM {rbias}

* LO phases
* Each ideal pulse is high for three quarters of the period and one edge
* more, so the inverted phases are 25% wide less one edge and never overlap.
* Before its first rising edge every pulse is low: at the operating point all
* four switches are on and tie MXIN to the baseband common mode.
.param lo_period={1/lo_frequency}
VPIP PIP VSS pulse(0 {vdd} {1*lo_period/4 - lo_edge} {lo_edge} {lo_edge} {3*lo_period/4} {lo_period})
VPQP PQP VSS pulse(0 {vdd} {2*lo_period/4 - lo_edge} {lo_edge} {lo_edge} {3*lo_period/4} {lo_period})
VPIN PIN VSS pulse(0 {vdd} {3*lo_period/4 - lo_edge} {lo_edge} {lo_edge} {3*lo_period/4} {lo_period})
VPQN PQN VSS pulse(0 {vdd} {4*lo_period/4 - lo_edge} {lo_edge} {lo_edge} {3*lo_period/4} {lo_period})

* LO drivers on the bench's supply
* 8 um and 16 um: with 2 um and 4 um the switch gate peaked at 0.86 V at
* slow_hot (VDD 1.08 V) and was above VDD/2 for 16% of the period, so each
* switch was barely on: the baseband tau read 108 ns there against 20 ns at
* tt. At the slow corners the gate now overshoots VDD and VSS by about
* 0.13 V at the ideal pulses' 20 ps edges.
XNIP LOIP PIP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XPIP LOIP PIP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XNQP LOQP PQP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XPQP LOQP PQP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XNIN LOIN PIN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XPIN LOIN PIN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XNQN LOQN PQN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XPQN LOQN PQN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1

.ends mixer_ref
