* rppd bend spacing under its PCell minimum
.subckt bad a b vdd vss
XR1    a   b   vss rppd w=1u l=10u b=1 ps=0.15u
.ends bad
