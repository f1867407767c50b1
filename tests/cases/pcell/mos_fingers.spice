* MOS with more fingers than its PCell draws
.subckt bad a b vdd vss
XM1    a   b   vss vss sg13_lv_nmos w=1010u l=0.13u ng=101
.ends bad
