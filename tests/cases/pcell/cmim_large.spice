* MIM capacitor above its PCell maximum
.subckt bad a b vdd vss
XC1    a   b   cap_cmim w=73.1u l=73.1u
.ends bad
