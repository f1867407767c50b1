* ==============================================================================
* lvlshift.sp    AC-coupled self-biased level shifter
* ==============================================================================
* Junctions: ng=1 as=ad=w*0.34u ps=pd=2*(w+0.34u).
* Wire load: Cw_<net> <net> vss 1f on every net inside the subcircuit.

* The ring node is AC-coupled onto an inverter held at its own trip point, so
* the output switches at the mean of the ring swing whatever vring is, which
* keeps the duty cycle near 50 %.
.subckt lvlshift in out vdd vss

* coupling capacitor
XCc     in     gate   cap_cmim w=5u l=5u                                                                                   $ 38 fF, 8x the gate node

* trip-point replica
XMpb    bias   bias   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}   $ copy of input stage
XMnb    bias   bias   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}   $ copy of input stage

* input inverter
XMp1    amp    gate   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}   $ small gate, light ring load
XMn1    amp    gate   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}   $ small gate, light ring load

* bias resistor
XMrn    gate   vdd    bias   vss  sg13_lv_nmos w=0.15u l=1.5u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  $ long: high R, small gate
XMrp    gate   vss    bias   vdd  sg13_lv_pmos w=0.3u l=1u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ matches NMOS: symmetric I-V

* output inverter
XMp2    out    amp    vdd    vdd  sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}               $ same P/N ratio as input stage
XMn2    out    amp    vss    vss  sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ drives about 11 fF

* wire load
Cw_gate gate   vss    1f
Cw_amp  amp    vss    1f
Cw_bias bias   vss    1f

.ends lvlshift
