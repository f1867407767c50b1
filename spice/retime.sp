* ==============================================================================
* retime.sp    StrongARM early/late flop with NAND SR latch
* ==============================================================================
* Junctions, single finger: as=ad=w*0.34u, ps=pd=2*(w+0.34u)
* Wire load: every inner net carries Cw_<net> 1f to vss, ports none

.subckt retime clk inp inn q qb vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* clk and data each enter through the same first inverter, so ref and fb
* carry equal loads. The clock pair drives 6 um of latch gates and lags by about
* 120 ps, and the data path carries four inverters, the last two small, to
* place the decision threshold at the detector's balance point.
XM32 ca    clk   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ same input load as data
XM33 ca    clk   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ same input load as data
XM34 ck    ca    vdd   vdd  sg13_lv_pmos w=6u   l=0.13u as={6u*0.34u}   ad={6u*0.34u}   ps={2*(6u+0.34u)}   pd={2*(6u+0.34u)}    $ drives tail and precharge, 6 um
XM35 ck    ca    vss   vss  sg13_lv_nmos w=3u   l=0.13u as={3u*0.34u}   ad={3u*0.34u}   ps={2*(3u+0.34u)}   pd={2*(3u+0.34u)}    $ drives tail and precharge, 6 um

XM24 ia1   inp   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ same input load as clk
XM25 ia1   inp   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ same input load as clk
XM36 ia2   ia1   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}  $ delay, threshold trim
XM37 ia2   ia1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ delay, threshold trim
XM38 ia    ia2   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ delay, threshold trim
XM39 ia    ia2   vss   vss  sg13_lv_nmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  $ delay, threshold trim
XM40 ib2   ib1   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}  $ delay, threshold trim
XM41 ib2   ib1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ delay, threshold trim
XM42 ib    ib2   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ delay, threshold trim
XM43 ib    ib2   vss   vss  sg13_lv_nmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  $ delay, threshold trim
XM26 da    ia    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ drives 2u pair gate
XM27 da    ia    vss   vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ drives 2u pair gate
XM28 ib1   inn   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ same input load as clk
XM29 ib1   inn   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ same input load as clk
XM30 db    ib    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ drives 2u pair gate
XM31 db    ib    vss   vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ drives 2u pair gate

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* outa falls when da is above db during evaluation (clk high)

* tail and input pair
XM1  tail  ck    vss   vss  sg13_lv_nmos w=4u   l=0.13u as={4u*0.34u}   ad={4u*0.34u}   ps={2*(4u+0.34u)}   pd={2*(4u+0.34u)}    $ fast integration
XM2  xa    da    tail  vss  sg13_lv_nmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ pair, offset small vs full swing
XM3  xb    db    tail  vss  sg13_lv_nmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ pair, offset small vs full swing

* cross-coupled pair
XM4  outa  outb  xa    vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration
XM5  outb  outa  xb    vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration
XM6  outa  outb  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration
XM7  outb  outa  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration

* reset, clk low
XM8  outa  ck    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ precharge, 20 ns phase
XM9  outb  ck    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ precharge, 20 ns phase
XM10 xa    ck    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ clears memory of xa
XM11 xb    ck    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ clears memory of xb

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------
* holds the decision while both latch outputs sit high in reset

XM12 sa    outa  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ min, light load on outa
XM13 sa    sb    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ min
XM14 sa    outa  sam   vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ 2x for series stack
XM15 sam   sb    vss   vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ 2x for series stack
XM16 sb    outb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ min, light load on outb
XM17 sb    sa    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ min
XM18 sb    outb  sbm   vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ 2x for series stack
XM19 sbm   sa    vss   vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ 2x for series stack

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* q follows sa through two stages, qb follows sb, so both latch nodes see equal load

XM20 q     sb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ drives logic flop input
XM21 q     sb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ drives logic flop input
XM22 qb    sa    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ drives logic flop input
XM23 qb    sa    vss   vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ drives logic flop input

* wire load
Cw_ca    ca    vss 1f
Cw_ck    ck    vss 1f
Cw_ia1   ia1   vss 1f
Cw_ia2   ia2   vss 1f
Cw_ia    ia    vss 1f
Cw_ib1   ib1   vss 1f
Cw_ib2   ib2   vss 1f
Cw_ib    ib    vss 1f
Cw_da    da    vss 1f
Cw_db    db    vss 1f
Cw_tail  tail  vss 1f
Cw_xa    xa    vss 1f
Cw_xb    xb    vss 1f
Cw_outa  outa  vss 1f
Cw_outb  outb  vss 1f
Cw_sa    sa    vss 1f
Cw_sb    sb    vss 1f
Cw_sam   sam   vss 1f
Cw_sbm   sbm   vss 1f

.ends retime
