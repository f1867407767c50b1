* rppd segment longer than its PCell draws
.subckt bad a b vdd vss
XR1    a   b   vss rppd w=1u l=1001u
.ends bad
