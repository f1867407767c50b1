* ==============================================================================
* retime.sp    StrongARM early/late flop with NAND SR latch
* ==============================================================================
* Junctions, single finger: as=ad=w*0.34u, ps=pd=2*(w+0.34u)
* Wire load: every inner net carries Cw_<net> 1f to vss, ports none

.subckt retime clk inp inn q qb vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* The data path carries two inverters and clk none. The latch decides some 40 ps
* after its clock edge, and the buffers move that point back to the pin balance.
* The second inverters are 3u/1.5u for their gate load on ia and ib, which delays
* the data most at ss, where the latch is slowest. This keeps the threshold near
* the pump's balance point at ss without loading inp or inn.

XM24 ia    inp   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ sets data delay, threshold trim
XM25 ia    inp   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ sets data delay, threshold trim
XM26 da    ia    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u as={3u*0.34u}   ad={3u*0.34u}   ps={2*(3u+0.34u)}   pd={2*(3u+0.34u)}    $ gate load on ia sets data delay
XM27 da    ia    vss   vss  sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ gate load on ia sets data delay
XM28 ib    inn   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ sets data delay, threshold trim
XM29 ib    inn   vss   vss  sg13_lv_nmos w=0.75u l=0.13u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}  $ sets data delay, threshold trim
XM30 db    ib    vdd   vdd  sg13_lv_pmos w=3u   l=0.13u as={3u*0.34u}   ad={3u*0.34u}   ps={2*(3u+0.34u)}   pd={2*(3u+0.34u)}    $ gate load on ib sets data delay
XM31 db    ib    vss   vss  sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}  $ gate load on ib sets data delay

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* outa falls when da is above db during evaluation (clk high)

* tail and input pair
XM1  tail  clk   vss   vss  sg13_lv_nmos w=4u   l=0.13u as={4u*0.34u}   ad={4u*0.34u}   ps={2*(4u+0.34u)}   pd={2*(4u+0.34u)}    $ fast integration
XM2  xa    da    tail  vss  sg13_lv_nmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ pair, offset small vs full swing
XM3  xb    db    tail  vss  sg13_lv_nmos w=2u   l=0.13u as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+0.34u)}   pd={2*(2u+0.34u)}    $ pair, offset small vs full swing

* cross-coupled pair
XM4  outa  outb  xa    vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration
XM5  outb  outa  xb    vss  sg13_lv_nmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration
XM6  outa  outb  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration
XM7  outb  outa  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as={1u*0.34u}   ad={1u*0.34u}   ps={2*(1u+0.34u)}   pd={2*(1u+0.34u)}    $ regeneration

* reset, clk low
XM8  outa  clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ precharge, 20 ns phase
XM9  outb  clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ precharge, 20 ns phase
XM10 xa    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ clears memory of xa
XM11 xb    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ clears memory of xb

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
