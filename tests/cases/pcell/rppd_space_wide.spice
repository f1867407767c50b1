* rppd bend spacing over its PCell maximum
.subckt bad a b vdd vss
XR1    a   b   vss rppd w=1u l=10u b=1 ps=10u
.ends bad
