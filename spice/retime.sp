* ==============================================================================
* retime.sp    StrongARM early/late flop with NAND SR latch
* ==============================================================================
* Junctions, single finger: as=ad=w*0.34u, ps=pd=2*(w+0.34u)
* Wire load: every inner net carries Cw_<net> 1f to vss, ports none

.subckt retime clk inp inn q qb vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* clk, inp and inn each meet one 1.5u/0.75u inverter, so ref and fb carry equal
* loads and a slow pin edge delays the flop as it delays the detector. The clock
* buffer has two inverters and each data path four. The length of the last two
* data inverters sets the threshold, about 6.5 ps per 10 nm at ss.

XM24 ia    inp   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ same load on each pin
XM25 ia    inp   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ same load on each pin
XM26 da    ia    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u as={3u*0.34u}   ad={3u*0.34u}   ps={2*(3u+0.34u)}   pd={2*(3u+0.34u)}    $ gate load on ia adds data delay
XM27 da    ia    vss   vss  sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ gate load on ia adds data delay
XM28 ib    inn   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ same load on each pin
XM29 ib    inn   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ same load on each pin
XM30 db    ib    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u as={3u*0.34u}   ad={3u*0.34u}   ps={2*(3u+0.34u)}   pd={2*(3u+0.34u)}    $ gate load on ib adds data delay
XM31 db    ib    vss   vss  sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ gate load on ib adds data delay

* clock buffer
XM32 ck1   clk   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ same pin load as inp
XM33 ck1   clk   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ same pin load as inp
XM34 ck    ck1   vdd   vdd  sg13_lv_pmos w=4u l=0.13u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  $ drives tail and precharge
XM35 ck    ck1   vss   vss  sg13_lv_nmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}  $ drives tail and precharge

* data delay
XM36 ea    da    vdd   vdd  sg13_lv_pmos w=1u l=0.28u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ 0.28u puts the threshold at the balance
XM37 ea    da    vss   vss  sg13_lv_nmos w=0.5u l=0.28u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ 0.28u puts the threshold at the balance
XM38 ra    ea    vdd   vdd  sg13_lv_pmos w=1u l=0.28u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ 0.28u puts the threshold at the balance
XM39 ra    ea    vss   vss  sg13_lv_nmos w=0.5u l=0.28u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ 0.28u puts the threshold at the balance
XM40 eb    db    vdd   vdd  sg13_lv_pmos w=1u l=0.28u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ 0.28u puts the threshold at the balance
XM41 eb    db    vss   vss  sg13_lv_nmos w=0.5u l=0.28u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ 0.28u puts the threshold at the balance
XM42 rb    eb    vdd   vdd  sg13_lv_pmos w=1u l=0.28u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  $ 0.28u puts the threshold at the balance
XM43 rb    eb    vss   vss  sg13_lv_nmos w=0.5u l=0.28u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ 0.28u puts the threshold at the balance

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* outa falls when da is above db during evaluation (clk high)

* tail and input pair
XM1  tail  ck    vss   vss  sg13_lv_nmos w=4u   l=0.13u as={4u*0.34u}   ad={4u*0.34u}   ps={2*(4u+0.34u)}   pd={2*(4u+0.34u)}    $ fast integration
XM2  xa    ra    tail  vss  sg13_lv_nmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ pair, offset small vs full swing
XM3  xb    rb    tail  vss  sg13_lv_nmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ pair, offset small vs full swing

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
Cw_ck1   ck1   vss 1f
Cw_ck    ck    vss 1f
Cw_ea    ea    vss 1f
Cw_ra    ra    vss 1f
Cw_eb    eb    vss 1f
Cw_rb    rb    vss 1f
Cw_ia    ia    vss 1f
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
