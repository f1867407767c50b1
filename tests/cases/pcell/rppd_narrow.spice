* rppd narrower than its PCell draws
.subckt bad a b vdd vss
XR1    a   b   vss rppd w=0.4u l=10u
.ends bad
