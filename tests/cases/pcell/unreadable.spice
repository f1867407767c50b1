* size that cannot be evaluated
.subckt bad a b vdd vss
XM1    a   b   vss vss sg13_lv_nmos w={wq*2} l=0.13u
.ends bad
