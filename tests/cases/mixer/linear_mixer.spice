* mixer_ref stand-in: mixer_r parallel mixer_c at MXIN, and baseband pairs
* whose differential voltage is conversion times MXIN times the LO's cosine
* (I) or sine (Q), each side through a low-pass of bb_r and bb_c
.param mixer_r=2k mixer_c=50f conversion=1 bb_r=1k bb_c=1p
.subckt mixer_ref MXIN IP IN QP QN VDD VSS lo_frequency=2.44g
RMX MXIN VSS {mixer_r}
CMX MXIN VSS {mixer_c}

* multipliers
BIP ip_drive VSS v = {conversion/2}*v(MXIN, VSS)*cos({2*pi*lo_frequency}*time)
BIN in_drive VSS v = {-conversion/2}*v(MXIN, VSS)*cos({2*pi*lo_frequency}*time)
BQP qp_drive VSS v = {conversion/2}*v(MXIN, VSS)*sin({2*pi*lo_frequency}*time)
BQN qn_drive VSS v = {-conversion/2}*v(MXIN, VSS)*sin({2*pi*lo_frequency}*time)

* baseband low-pass
RIP ip_drive IP {bb_r}
RIN in_drive IN {bb_r}
RQP qp_drive QP {bb_r}
RQN qn_drive QN {bb_r}
CIP IP VSS {bb_c}
CIN IN VSS {bb_c}
CQP QP VSS {bb_c}
CQN QN VSS {bb_c}
.ends mixer_ref
