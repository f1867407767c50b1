* MIM side over its PCell maximum
.subckt bad a b vdd vss
XC1    a   b   cap_cmim w=1.14u l=1001u
.ends bad
