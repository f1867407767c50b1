* MOS finger narrower than its PCell draws
.subckt bad a b vdd vss
XM1    a   b   vss vss sg13_lv_nmos w=0.28u l=0.13u ng=2
.ends bad
