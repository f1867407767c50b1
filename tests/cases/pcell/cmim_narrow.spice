* MIM side under its PCell minimum
.subckt bad a b vdd vss
XC1    a   b   cap_cmim w=1.1u l=5u
.ends bad
