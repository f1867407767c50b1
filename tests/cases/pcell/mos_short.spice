* MOS shorter than its PCell draws
.subckt bad a b vdd vss
XM1    a   b   vdd vdd sg13_lv_pmos w=1u l=0.12u
.ends bad
