* a leaf cell with a behavioural source inside
.subckt inva a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
B1 y 0 v = v(a) > 0.6 ? 0 : 1.2
.ends inva
