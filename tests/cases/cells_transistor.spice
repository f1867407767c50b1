* two leaf cells, kit devices and wire loads only
.subckt inva a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, static load
XM2 y a vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
Cw_y y vss 1f
.ends inva
.subckt chain a y vdd vss
x1 a m vdd vss inva
x2 m y vdd vss inva
XR1 y vss vss rppd w=0.5u l=2u ; about 1 kohm
XC1 y vss cap_cmim w=5u l=5u
.ends chain
