* ==============================================================================
* ring.sp    Regulated current-starved ring with band bank
* ==============================================================================
* Junctions: ng=1 as=ad=w*0.34u ps=pd=2*(w+0.34u); ng>1 is the per-finger rule
* times ng, so as=ad=w*0.34u ps=pd=2*(w+ng*0.34u).
* Wire loads come from the extraction of the drawn ring, so no net
* here carries an estimate.

* ==============================================================================
* Logic gates for the band decoder
* ==============================================================================
.subckt ring_inv a y vdd vss
XMp     y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic, minimum load
XMn     y      a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic, minimum load
.ends ring_inv

.subckt ring_nand2 a b y vdd vss
XMpa    y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMpb    y      b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMna    y      a      mid    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
XMnb    mid    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
.ends ring_nand2

.subckt ring_nand3 a b c y vdd vss
XMpa    y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMpb    y      b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMpc    y      c      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMna    y      a      mid1   vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
XMnb    mid1   b      mid2   vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
XMnc    mid2   c      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
.ends ring_nand3

.subckt ring_nor2 a b y vdd vss
XMpa    mid    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMpb    y      b      mid    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMna    y      a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
XMnb    y      b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
.ends ring_nor2

.subckt ring_nor3 a b c y vdd vss
XMpa    mid1   a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMpb    mid2   b      mid1   vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMpc    y      c      mid2   vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ static logic
XMna    y      a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
XMnb    y      b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
XMnc    y      c      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static logic
.ends ring_nor3

* ==============================================================================
* Thermometer decoder, band 0 fastest
* ==============================================================================
* Segment k is switched in for every band code of k or more.
.subckt ring_decode band0 band1 band2 t1 t2 t3 t4 t5 t6 t7 vdd vss
* input buffers
Xin0    band0 bn0 vdd vss ring_inv
Xin1    band1 bn1 vdd vss ring_inv
Xin2    band2 bn2 vdd vss ring_inv
Xbt0    bn0   b0  vdd vss ring_inv
Xbt1    bn1   b1  vdd vss ring_inv

* code >= k
Xt1     bn0 bn1 bn2 t1 vdd vss ring_nand3
Xt2     bn1 bn2 t2     vdd vss ring_nand2
Xnand01 b0  b1  nand01 vdd vss ring_nand2
Xt3     nand01 bn2 t3  vdd vss ring_nand2
Xt4     bn2 t4         vdd vss ring_inv
Xnor01  b0  b1  nor01  vdd vss ring_nor2
Xt5     bn2 nor01 t5   vdd vss ring_nor2
Xt6     bn2 bn1 t6     vdd vss ring_nor2
Xt7     bn2 bn1 bn0 t7 vdd vss ring_nor3

.ends ring_decode

* ==============================================================================
* Starved inverter stage
* ==============================================================================
* The PMOS runs from the regulated rail unstarved, because the follower already
* sets the drive and a second starving device would cost headroom at ss.
.subckt ring_stage in out vp vring vss
XMp     out    in     vring  vring sg13_lv_pmos w=75u l=0.13u ng=15 as={75u*0.34u} ad={75u*0.34u} ps={2*(75u+15*0.34u)} pd={2*(75u+15*0.34u)}  $ unstarved, sized against the starved fall
XMn     out    in     foot   vss  sg13_lv_nmos w=54u l=0.13u ng=11 as={54u*0.34u} ad={54u*0.34u} ps={2*(54u+11*0.34u)} pd={2*(54u+11*0.34u)}  $ pull-down, 5 um fingers
XMs     foot   vp     vss    vss  sg13_lv_nmos w=44u l=0.26u ng=8 as={44u*0.34u} ad={44u*0.34u} ps={2*(44u+8*0.34u)} pd={2*(44u+8*0.34u)}  $ 2x min L: flicker; width sets band 0 at ss, -40 C
.ends ring_stage

* ==============================================================================
* Band bank, one stage
* ==============================================================================
* The MIM bottom plate sits on the switch side, away from the ring node.
.subckt ring_bank node t1 t2 t3 t4 t5 t6 t7 vss
XC1     node   plate1 cap_cmim w=6.43u l=6.43u              $ segment 1, about 62 fF
XC2     node   plate2 cap_cmim w=6.89u l=6.89u              $ segment 2, about 71 fF
XC3     node   plate3 cap_cmim w=7.42u l=7.42u              $ segment 3, about 83 fF
XC4     node   plate4 cap_cmim w=7.97u l=7.97u              $ segment 4, about 95 fF
XC5     node   plate5 cap_cmim w=8.57u l=8.57u              $ segment 5, about 110 fF
XC6     node   plate6 cap_cmim w=9.23u l=9.23u              $ segment 6, about 128 fF
XC7     node   plate7 cap_cmim w=9.93u l=9.93u              $ segment 7, about 148 fF
XMsw1   plate1 t1     vss    vss  sg13_lv_nmos w=4.5u l=0.13u as={4.5u*0.34u} ad={4.5u*0.34u} ps={2*(4.5u+0.34u)} pd={2*(4.5u+0.34u)}  $ Ron C under 40 ps
XMsw2   plate2 t2     vss    vss  sg13_lv_nmos w=5.5u l=0.13u as={5.5u*0.34u} ad={5.5u*0.34u} ps={2*(5.5u+0.34u)} pd={2*(5.5u+0.34u)}  $ Ron C under 40 ps
XMsw3   plate3 t3     vss    vss  sg13_lv_nmos w=6u l=0.13u as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)}  $ Ron C under 40 ps
XMsw4   plate4 t4     vss    vss  sg13_lv_nmos w=7u l=0.13u as={7u*0.34u} ad={7u*0.34u} ps={2*(7u+0.34u)} pd={2*(7u+0.34u)}  $ Ron C under 40 ps
XMsw5   plate5 t5     vss    vss  sg13_lv_nmos w=8.5u l=0.13u as={8.5u*0.34u} ad={8.5u*0.34u} ps={2*(8.5u+0.34u)} pd={2*(8.5u+0.34u)}  $ Ron C under 40 ps
XMsw6   plate6 t6     vss    vss  sg13_lv_nmos w=9.5u l=0.13u as={9.5u*0.34u} ad={9.5u*0.34u} ps={2*(9.5u+0.34u)} pd={2*(9.5u+0.34u)}  $ Ron C under 40 ps
XMsw7   plate7 t7     vss    vss  sg13_lv_nmos w=11u l=0.13u ng=2 as={11u*0.34u} ad={11u*0.34u} ps={2*(11u+2*0.34u)} pd={2*(11u+2*0.34u)}  $ Ron C under 40 ps, two fingers

.ends ring_bank

* ==============================================================================
* Ring
* ==============================================================================
.subckt ring vint vp band0 band1 band2 out vring vdd vss
* follower, its supply filter and rail decap
* The follower sits in its own p-well on nBuLay with the well tied to vring,
* which removes its body effect. The well's junctions are in ring_well below.
* The nBuLay is tied to vint,
* not vdd, so that junction does not couple supply ripple into vring.
* The follower's drain junction now faces vring, so the drain is fed through an
* RC filter (about 40 ns) to keep supply ripple off the rail. The resistor also
* limits the ring at its fastest codes on fast, hot corners, where the output
* path fails above about 2.2 GHz. At 500 MHz it drops about 0.1 V.
XMfol1  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ 24 in all, two a row; wide: Vgs under 0.4 V at ss
XMfol2  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol3  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol4  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol5  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol6  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol7  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol8  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol9  vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol10 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol11 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol12 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol13 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol14 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol15 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol16 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol17 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol18 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol19 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol20 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol21 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol22 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol23 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XMfol24 vfol   vint   vring  vring sg13_lv_nmos w=600u l=0.13u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ same
XRfil   vdd    vfol   vss    rppd w=40u l=31u                                        $ about 200 ohm, caps the top frequency at ff, 125 C
XMfil1  vss    vfol   vss    vss  sg13_lv_nmos w=850u l=10u ng=85 as={850u*0.34u} ad={850u*0.34u} ps={2*(850u+85*0.34u)} pd={2*(850u+85*0.34u)}  $ two give about 200 pF, NMOS capacitor
XMfil2  vss    vfol   vss    vss  sg13_lv_nmos w=850u l=10u ng=85 as={850u*0.34u} ad={850u*0.34u} ps={2*(850u+85*0.34u)} pd={2*(850u+85*0.34u)}  $ same
XMdec   vss    vring  vss    vss  sg13_lv_nmos w=600u l=5u ng=60 as={600u*0.34u} ad={600u*0.34u} ps={2*(600u+60*0.34u)} pd={2*(600u+60*0.34u)}  $ rail decap, NMOS capacitor

* stages
Xs1     out  n1   vp vring vss ring_stage
Xs2     n1   n2   vp vring vss ring_stage
Xs3     n2   out  vp vring vss ring_stage

* band banks and decoder
Xdec    band0 band1 band2 t1 t2 t3 t4 t5 t6 t7 vdd vss ring_decode
Xb1     n1   t1 t2 t3 t4 t5 t6 t7 vss ring_bank
Xb2     n2   t1 t2 t3 t4 t5 t6 t7 vss ring_bank
Xb3     out  t1 t2 t3 t4 t5 t6 t7 vss ring_bank

.ends ring

* ==============================================================================
* Follower well
* ==============================================================================
* The isolbox carries the p-well to nBuLay junction (vring to vint) and the
* nBuLay to substrate junction (vint to vss) of the follower's well, which is
* drawn in the ring. The sign-off's device comparison has no isolbox, so it is
* kept out of the ring's schematic and joined to the ring's extraction in the
* simulated netlist.
.subckt ring_well vring vint vss
Xiso    vring  vint   vss    isolbox w=80u l=140u                                    $ follower well, 12 rows of two 60-finger devices
.ends ring_well
