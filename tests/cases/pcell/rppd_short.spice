* rppd segment shorter than its PCell draws
.subckt bad a b vdd vss
XR1    a   b   vss rppd w=1u l=0.45u
.ends bad
