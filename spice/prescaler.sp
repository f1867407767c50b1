* ==============================================================================
* prescaler.sp    TSPC divide-by-2/3 prescaler
* ==============================================================================
* Junction rule, every MOS (ng=1): as=ad=w*0.34u, ps=pd=2*(w+0.34u)
* Wire rule: every internal net carries Cw_<net> <net> vss 1f

.subckt prescaler clk mc out count vdd vss

* ------------------------------------------------------------------------------
* First flop with modulus gate
* ------------------------------------------------------------------------------
* x1 falls when o1 is high, or when mc and o2 are both high. o2 is the
* previous o1, so mc = 1 holds o1 low for one extra clk cycle.
XM1     u1     o1     vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ three in series, so 2 um
XM2     u2     mc     u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ three in series, so 2 um
XM3     u2     o2     u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ three in series, so 2 um
XM4     x1     clk    u2     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ clocked, next to x1 against charge sharing
XM5     x1     o1     vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ single pull-down
XM6     x1     mc     u3     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM7     u3     o2     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series

* precharge stage
XM8     b1     clk    vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ precharge in half a clk period
XM9     b1     x1     u4     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ fast discharge after clk rise
XM10    u4     clk    vss    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ fast discharge after clk rise

* output latch
XM11    o1     b1     vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ drives o1 loads and buffer
XM12    o1     clk    u5     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ two in series
XM13    u5     b1     vss    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ two in series

* ------------------------------------------------------------------------------
* Second flop, o2 = previous o1
* ------------------------------------------------------------------------------
* It samples o1b, so o2 is never high for two cycles in a row. The dip that
* a TSPC output shows when it stays high therefore never reaches the gate.
XM14    u6     o1b    vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ two in series
XM15    x2     clk    u6     vdd  sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ two in series
XM16    x2     o1b    vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ single pull-down

XM17    b2     clk    vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ precharge in half a clk period
XM18    b2     x2     u7     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ fast discharge after clk rise
XM19    u7     clk    vss    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ fast discharge after clk rise

XM20    o2     b2     vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ drives first flop gate
XM21    o2     clk    u8     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ two in series
XM22    u8     b2     vss    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ two in series

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
XM23    o1b    o1     vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ light load on o1
XM24    o1b    o1     vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ light load on o1
XM25    out    o1b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ drives counter clock buffer
XM26    out    o1b    vss    vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ drives counter clock buffer

* ------------------------------------------------------------------------------
* Count output for the logic
* ------------------------------------------------------------------------------
* The logic's wire hangs on count, so out sees one minimum gate.
XM27    cntb   out    vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ min, light load on out
XM28    cntb   out    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ min, light load on out
XM29    count  cntb   vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ drives the route to the logic
XM30    count  cntb   vss    vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ drives the route to the logic

* wire load
Cw_x1    x1   vss 1f
Cw_b1    b1   vss 1f
Cw_o1    o1   vss 1f
Cw_x2    x2   vss 1f
Cw_b2    b2   vss 1f
Cw_o2    o2   vss 1f
Cw_o1b   o1b  vss 1f
Cw_cntb  cntb vss 1f
Cw_u1    u1   vss 1f
Cw_u2    u2   vss 1f
Cw_u3    u3   vss 1f
Cw_u4    u4   vss 1f
Cw_u5    u5   vss 1f
Cw_u6    u6   vss 1f
Cw_u7    u7   vss 1f
Cw_u8    u8   vss 1f

.ends prescaler
