* rppd with more bends than its PCell draws
.subckt bad a b vdd vss
XR1    a   b   vss rppd w=1u l=10u b=101
.ends bad
