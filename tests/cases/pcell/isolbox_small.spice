* isolbox side under its PCell minimum
.subckt bad a b vdd vss
XI1    a   b   vss isolbox w=0.9u l=10u
.ends bad
