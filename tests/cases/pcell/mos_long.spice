* MOS longer than its PCell draws
.subckt bad a b vdd vss
XM1    a   b   vss vss sg13_lv_nmos w=1u l=10.5u
.ends bad
