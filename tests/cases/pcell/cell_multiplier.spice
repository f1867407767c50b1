* multiplier on a subcircuit instance
.subckt unit a y vdd vss
XMn    y   a   vss vss sg13_lv_nmos w=1u l=0.13u
.ends unit

.subckt bad a b vdd vss
Xu     a   b   vdd vss unit m=4
.ends bad
