* lawful defaults, and instances that set a finger past the PCell limit
.subckt sized a y vdd vss wn=1u
XMn    y   a   vss vss sg13_lv_nmos w={wn} l=0.13u
.ends sized

.subckt bad a b vdd vss
Xs1    a   b   vdd vss sized
Xs2    a   b   vdd vss sized wn=12u
.ends bad

* a width derived inside the cell from the instance's parameter
.subckt derived a y vdd vss wn=1u
.param wp={2*wn}
XMp    y   a   vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends derived

.subckt worse a b vdd vss
Xd1    a   b   vdd vss derived
Xd2    a   b   vdd vss derived wn=6u
.ends worse
