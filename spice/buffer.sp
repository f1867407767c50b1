* ==============================================================================
* buffer.sp    Glitch-free clock gate and spine driver
* ==============================================================================
* Junctions: ng=1 as=ad=w*0.34u ps=pd=2*(w+0.34u); ng>1 is the per-finger rule
* times ng, so as=ad=w*0.34u ps=pd=2*(w+ng*0.34u).
* Wire load: Cw_<net> <net> vss 1f on every net inside the subcircuit.

* ==============================================================================
* Inverter
* ==============================================================================
.subckt buffer_inv a y vdd vss
XMp     y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}         $ 2:1 for equal edges
XMn     y      a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ minimum load on the clock
.ends buffer_inv

* ==============================================================================
* Gate and driver
* ==============================================================================
.subckt buffer in en out vdd vss

* enable latch
* The latch is transparent while in is low. Its enable path stays open until
* clk1 falls, so an en that rises just before in can leave the latch node
* midway. The keeper is clocked at full strength rather than weak, to resolve
* that node within a stage delay or two. The first pulse is then shortened by
* that much, never split.
Xclk1   in     clk1   vdd    vss    buffer_inv
XMlp1   lp1    en     vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, beats keeper
XMlp2   latch  in     lp1    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, beats keeper
XMln2   latch  clk1   ln1    vss  sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, beats keeper
XMln1   ln1    en     vss    vss  sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, beats keeper
Xq      latch  enl    vdd    vss    buffer_inv
XMkp2   kp1    enl    vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ full-strength keeper: fast resolve
XMkp1   latch  clk1   kp1    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ on while in is high
XMkn1   latch  in     kn1    vss  sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ on while in is high
XMkn2   kn1    enl    vss    vss  sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ full-strength keeper: fast resolve

* clock AND enable
XMgp1   gate   in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ input load about 5 fF
XMgp2   gate   enl    vdd    vdd  sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ input load about 5 fF
XMgn1   gate   in     gmid   vss  sg13_lv_nmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ clock next to output
XMgn2   gmid   enl    vss    vss  sg13_lv_nmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ series pair, 2x inverter

* tapered driver
XMap    stagea gate   vdd    vdd  sg13_lv_pmos w=10u l=0.13u ng=2 as={10u*0.34u} ad={10u*0.34u} ps={2*(10u+2*0.34u)} pd={2*(10u+2*0.34u)} $ fan-out 4
XMan    stagea gate   vss    vss  sg13_lv_nmos w=5u l=0.13u as={5u*0.34u} ad={5u*0.34u} ps={2*(5u+0.34u)} pd={2*(5u+0.34u)} $ fan-out 4
XMbp    stageb stagea vdd    vdd  sg13_lv_pmos w=40u l=0.13u ng=10 as={40u*0.34u} ad={40u*0.34u} ps={2*(40u+10*0.34u)} pd={2*(40u+10*0.34u)} $ fan-out 4
XMbn    stageb stagea vss    vss  sg13_lv_nmos w=20u l=0.13u ng=5 as={20u*0.34u} ad={20u*0.34u} ps={2*(20u+5*0.34u)} pd={2*(20u+5*0.34u)} $ fan-out 4
XMcp    out    stageb vdd    vdd  sg13_lv_pmos w=160u l=0.13u ng=40 as={160u*0.34u} ad={160u*0.34u} ps={2*(160u+40*0.34u)} pd={2*(160u+40*0.34u)} $ 1 pF spine, fan-out 4
XMcn    out    stageb vss    vss  sg13_lv_nmos w=80u l=0.13u ng=20 as={80u*0.34u} ad={80u*0.34u} ps={2*(80u+20*0.34u)} pd={2*(80u+20*0.34u)} $ 1 pF spine, fan-out 4

* wire load
Cw_clk1   clk1   vss  1f
Cw_lp1    lp1    vss  1f
Cw_ln1    ln1    vss  1f
Cw_latch  latch  vss  1f
Cw_enl    enl    vss  1f
Cw_kp1    kp1    vss  1f
Cw_kn1    kn1    vss  1f
Cw_gate   gate   vss  1f
Cw_gmid   gmid   vss  1f
Cw_stagea stagea vss  1f
Cw_stageb stageb vss  1f

.ends buffer
