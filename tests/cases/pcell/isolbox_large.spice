* isolbox side over its PCell maximum
.subckt bad a b vdd vss
XI1    a   b   vss isolbox w=10u l=10m
.ends bad
