* multiplier on a kit device
.subckt bad a b vdd vss
XM1    a   b   vss vss sg13_lv_nmos w=1u l=0.13u m=2
.ends bad
