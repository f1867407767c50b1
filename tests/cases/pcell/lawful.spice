* kit devices at their PCell limits, sizes set by parameter and by instance
.subckt sized a y vdd vss wn=1u
XMn    y   a   vss vss sg13_lv_nmos w={wn} l=0.13u
XMp    y   a   vdd vdd sg13_lv_pmos w={2*wn} l=0.13u
.ends sized

.subckt lawful a b vdd vss
XMn1   a   b   vss vss sg13_lv_nmos w=1000u l=0.13u ng=100
XMn2   a   b   vss vss sg13_lv_nmos w=0.15u l=10u
XMp1   a   b   vdd vdd sg13_lv_pmos w=1000u l=10u ng=100
XMp2   a   b   vdd vdd sg13_lv_pmos w=0.15u
+ l=0.13u
XR1    a   b   vss rppd w=0.5u l=1000u b=100 ps=9.99u
XR2    a   b   vss rppd w=1000u l=0.5u ps=0.18u
XC1    a   b   cap_cmim w=72.9u l=72.9u           $ 7.98 pF
XC2    a   b   cap_cmim w=1.14u l=1.14u
XI1    a   b   vss isolbox w=0.99u l=9.99m
Xs1    a   b   vdd vss sized
Xs2    a   b   vdd vss sized wn=5u
Cw_a   a   vss 1f
.ends lawful
