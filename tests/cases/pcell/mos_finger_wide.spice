* MOS finger wider than its PCell draws
.subckt bad a b vdd vss
XM1    a   b   vdd vdd sg13_lv_pmos w=10.5u l=0.13u
.ends bad
