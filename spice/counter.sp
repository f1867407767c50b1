* ==============================================================================
* counter.sp    Pulse-swallow counter with 50 % duty output
* ==============================================================================
* Junction rule, every MOS (ng=1): as=ad=w*0.34u, ps=pd=2*(w+0.34u)
* Wire rule: every internal net carries Cw_<net> <net> vss 1f

* ==============================================================================
* Cells
* ==============================================================================

* inverter
.subckt counter_inv a y vdd vss
XM1     y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 2x n for balanced edges
XM2     y      a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ fanout of two or three
.ends counter_inv

* nand2
.subckt counter_nand2 a b y vdd vss
XM1     y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ single pull-up
XM2     y      b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ single pull-up
XM3     y      a      u1     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM4     u1     b      vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
Cw_u1      u1     vss 1f
.ends counter_nand2

* nand3
.subckt counter_nand3 a b c y vdd vss
XM1     y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ single pull-up
XM2     y      b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ single pull-up
XM3     y      c      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ single pull-up
XM4     y      a      u1     vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ three in series
XM5     u1     b      u2     vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ three in series
XM6     u2     c      vss    vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ three in series
Cw_u1      u1     vss 1f
Cw_u2      u2     vss 1f
.ends counter_nand3

* nor2
.subckt counter_nor2 a b y vdd vss
XM1     u1     a      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM2     y      b      u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM3     y      a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ single pull-down
XM4     y      b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ single pull-down
Cw_u1      u1     vss 1f
.ends counter_nor2

* xnor2
.subckt counter_xnor2 a b y vdd vss
XM1     ab     a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ local complement
XM2     ab     a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ local complement
XM3     bb     b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ local complement
XM4     bb     b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ local complement
XM5     u1     a      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM6     u1     bb     vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM7     y      ab     u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM8     y      b      u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM9     y      a      u2     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM10    u2     bb     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM11    y      ab     u3     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM12    u3     b      vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
Cw_ab      ab     vss 1f
Cw_bb      bb     vss 1f
Cw_u1      u1     vss 1f
Cw_u2      u2     vss 1f
Cw_u3      u3     vss 1f
.ends counter_xnor2

* xor2
.subckt counter_xor2 a b y vdd vss
XM1     ab     a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ local complement
XM2     ab     a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ local complement
XM3     bb     b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ local complement
XM4     bb     b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ local complement
XM5     u1     a      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM6     u1     b      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM7     y      ab     u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM8     y      bb     u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two in series
XM9     y      a      u2     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM10    u2     b      vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM11    y      ab     u3     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM12    u3     bb     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
Cw_ab      ab     vss 1f
Cw_bb      bb     vss 1f
Cw_u1      u1     vss 1f
Cw_u2      u2     vss 1f
Cw_u3      u3     vss 1f
.ends counter_xor2

* two-way mux, y = a when s is high
.subckt counter_mux s sb a b y vdd vss
XM1     y      s      a      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM2     y      sb     a      vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM3     y      sb     b      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM4     y      s      b      vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
.ends counter_mux

* flip-flop, rising edge
.subckt counter_dff d ck ckb q vdd vss
* master, open while ck is low
XM1     m      ckb    d      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM2     m      ck     d      vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM3     mb     m      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ drives slave gate
XM4     mb     m      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ drives slave gate
XM5     u2     mb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM6     m      ckb    u2     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM7     m      ck     u3     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
XM8     u3     mb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
* slave, open while ck is high
XM9     s      ck     mb     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM10    s      ckb    mb     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM11    q      s      vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ output, fanout of three
XM12    q      s      vss    vss  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ output, fanout of three
XM13    u5     q      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM14    s      ck     u5     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM15    s      ckb    u6     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
XM16    u6     q      vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
Cw_m       m      vss 1f
Cw_mb      mb     vss 1f
Cw_s       s      vss 1f
Cw_u2      u2     vss 1f
Cw_u3      u3     vss 1f
Cw_u5      u5     vss 1f
Cw_u6      u6     vss 1f
.ends counter_dff

* flip-flop, cleared while rb is low
.subckt counter_dffr d ck ckb r rb q vdd vss
* master, open while ck is low
XM1     m      ckb    d      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM2     m      ck     d      vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM3     mb     m      vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ nand with rb
XM4     mb     rb     vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ nand with rb
XM5     mb     m      u1     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM6     u1     rb     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series
XM7     u2     mb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM8     m      ckb    u2     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM9     m      ck     u3     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
XM10    u3     mb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
* slave, open while ck is high
XM11    s      ck     mb     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM12    s      ckb    mb     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM13    u4     r      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ nor with r, two in series
XM14    q      s      u4     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ nor with r, two in series
XM15    q      s      vss    vss  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ output pull-down
XM16    q      r      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ reset pull-down
XM17    u5     q      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM18    s      ck     u5     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM19    s      ckb    u6     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
XM20    u6     q      vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
Cw_m       m      vss 1f
Cw_mb      mb     vss 1f
Cw_s       s      vss 1f
Cw_u2      u2     vss 1f
Cw_u3      u3     vss 1f
Cw_u5      u5     vss 1f
Cw_u6      u6     vss 1f
Cw_u1      u1     vss 1f
Cw_u4      u4     vss 1f
.ends counter_dffr

* flip-flop, set while rb is low
.subckt counter_dffs d ck ckb r rb q vdd vss
* master, open while ck is low
XM1     m      ckb    d      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM2     m      ck     d      vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM3     u1     r      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ nor with r, two in series
XM4     mb     m      u1     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ nor with r, two in series
XM5     mb     m      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ single pull-down
XM6     mb     r      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ single pull-down
XM7     u2     mb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM8     m      ckb    u2     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM9     m      ck     u3     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
XM10    u3     mb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
* slave, open while ck is high
XM11    s      ck     mb     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum transmission gate
XM12    s      ckb    mb     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum transmission gate
XM13    q      s      vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ output pull-up
XM14    q      rb     vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ set pull-up
XM15    q      s      u4     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ nand with rb, two in series
XM16    u4     rb     vss    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ nand with rb, two in series
XM17    u5     q      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM18    s      ck     u5     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keeper, stacked, weak
XM19    s      ckb    u6     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
XM20    u6     q      vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, stacked, weak
Cw_m       m      vss 1f
Cw_mb      mb     vss 1f
Cw_s       s      vss 1f
Cw_u2      u2     vss 1f
Cw_u3      u3     vss 1f
Cw_u5      u5     vss 1f
Cw_u6      u6     vss 1f
Cw_u1      u1     vss 1f
Cw_u4      u4     vss 1f
.ends counter_dffs

* ==============================================================================
* Counter
* ==============================================================================

.subckt counter clk p0 p1 p2 p3 s rstb mc fb fbb vdd vss

* ------------------------------------------------------------------------------
* Clock and reset buffers
* ------------------------------------------------------------------------------
XM1     ckb    clk    vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ drives 13 flops
XM2     ckb    clk    vss    vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ drives 13 flops
XM3     ck     ckb    vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ drives 13 flops
XM4     ck     ckb    vss    vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ drives 13 flops
Xrst1      rstb   r      vdd    vss    counter_inv
Xrst2      r      rb     vdd    vss    counter_inv

* ------------------------------------------------------------------------------
* Program counter, counts P down to 1
* ------------------------------------------------------------------------------
* decrement
Xdec1      c0     d0     vdd    vss    counter_inv
Xdec2      c1     c0     d1     vdd    vss    counter_xnor2
Xdec3      c0     c1     z01    vdd    vss    counter_nor2
Xdec4      c2     z01    d2     vdd    vss    counter_xor2
Xdec5      c3     c3b    vdd    vss    counter_inv
* only 9 and 10 borrow into c3 from a nonzero low part
Xdec6      c3b    z01    d3     vdd    vss    counter_nor2

* load P at terminal count
Xload0     tc     tcb    p0     d0     n0     vdd    vss    counter_mux
Xload1     tc     tcb    p1     d1     n1     vdd    vss    counter_mux
Xload2     tc     tcb    p2     d2     n2     vdd    vss    counter_mux
Xload3     tc     tcb    p3     d3     n3     vdd    vss    counter_mux
Xcount0    n0     ck     ckb    c0     vdd    vss    counter_dff
Xcount1    n1     ck     ckb    c1     vdd    vss    counter_dff
Xcount2    n2     ck     ckb    c2     vdd    vss    counter_dff
Xcount3    n3     ck     ckb    c3     vdd    vss    counter_dff

* terminal count flag, set on the cycle where the count is 1
Xtc1       c3     c2     z23    vdd    vss    counter_nor2
Xtc2       c1     c1b    vdd    vss    counter_inv
Xtc3       c0     c1b    z10    vdd    vss    counter_nor2
Xtc4       z23    z10    tcn    vdd    vss    counter_nand2
Xtc5       tcn    tcd    vdd    vss    counter_inv
Xtc6       tcd    ck     ckb    r      rb     tc     vdd    vss    counter_dffs
Xtc7       tc     tcb    vdd    vss    counter_inv

* ------------------------------------------------------------------------------
* Swallow control
* ------------------------------------------------------------------------------
Xmc1       tc     s      mcn    vdd    vss    counter_nand2
Xmc2       mcn    mcd    vdd    vss    counter_inv
Xmc3       mcd    ck     ckb    mc     vdd    vss    counter_dff

* ------------------------------------------------------------------------------
* Half count
* ------------------------------------------------------------------------------
* reference value G = floor(P/2) + 2, held with P
Xref1      p2     e1     vdd    vss    counter_inv
Xref2      p3     p2     e2     vdd    vss    counter_xor2
Xref3      tc     tcb    p1     g0     h0     vdd    vss    counter_mux
Xref4      tc     tcb    e1     g1     h1     vdd    vss    counter_mux
Xref5      tc     tcb    e2     g2     h2     vdd    vss    counter_mux
Xref6      tc     tcb    p0     odd    h3     vdd    vss    counter_mux
Xref7      h0     ck     ckb    g0     vdd    vss    counter_dff
Xref8      h1     ck     ckb    g1     vdd    vss    counter_dff
Xref9      h2     ck     ckb    g2     vdd    vss    counter_dff
Xref10     h3     ck     ckb    odd    vdd    vss    counter_dff

* Every count value lies within 5 of G, so the low three bits identify G.
* half is high for the cycle after the count reaches G.
Xhalf1     c0     g0     k0     vdd    vss    counter_xnor2
Xhalf2     c1     g1     k1     vdd    vss    counter_xnor2
Xhalf3     c2     g2     k2     vdd    vss    counter_xnor2
Xhalf4     k0     k1     k2     kn     vdd    vss    counter_nand3
Xhalf5     kn     tc     kd     vdd    vss    counter_nor2
Xhalf6     kd     ck     ckb    half   vdd    vss    counter_dff

* ------------------------------------------------------------------------------
* Output flip-flops
* ------------------------------------------------------------------------------
* set at terminal count, cleared after half
Xrise1     half   halfb  vdd    vss    counter_inv
Xrise2     rise   halfb  hold   vdd    vss    counter_nand2
Xrise3     tcb    hold   ad     vdd    vss    counter_nand2
Xrise4     ad     ck     ckb    r      rb     rise   vdd    vss    counter_dffr

* For odd P the output falls one clk period early, on the falling edge of
* the prescaler output in the half cycle, so the duty stays near 50 %.
Xfall1     half   odd    fd     vdd    vss    counter_nand2
Xfall2     fd     ckb    ck     r      rb     keep   vdd    vss    counter_dffs

* ------------------------------------------------------------------------------
* Complementary outputs
* ------------------------------------------------------------------------------
* The pass gate matches the inverter delay and the cross-coupled pair
* aligns the two edges, so fb and fbb cross within a few ps.
Xout1      rise   keep   x      vdd    vss    counter_nand2
XM5     xt     x      vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ matched to pass gate
XM6     xt     x      vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ matched to pass gate
XM7     xc     vdd    x      vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ always on, inverter delay
XM8     xc     vss    x      vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ always on, inverter delay
XM9     xt     xc     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ weak cross-coupling
XM10    xt     xc     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak cross-coupling
XM11    xc     xt     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ weak cross-coupling
XM12    xc     xt     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak cross-coupling
XM13    fb     xc     vdd    vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 10 fF plus comparator input
XM14    fb     xc     vss    vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ 10 fF plus comparator input
XM15    fbb    xt     vdd    vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 10 fF plus comparator input
XM16    fbb    xt     vss    vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ 10 fF plus comparator input

* wire load
Cw_ckb     ckb    vss 1f
Cw_ck      ck     vss 1f
Cw_r       r      vss 1f
Cw_rb      rb     vss 1f
Cw_d0      d0     vss 1f
Cw_d1      d1     vss 1f
Cw_z01     z01    vss 1f
Cw_d2      d2     vss 1f
Cw_c3b     c3b    vss 1f
Cw_d3      d3     vss 1f
Cw_n0      n0     vss 1f
Cw_n1      n1     vss 1f
Cw_n2      n2     vss 1f
Cw_n3      n3     vss 1f
Cw_c0      c0     vss 1f
Cw_c1      c1     vss 1f
Cw_c2      c2     vss 1f
Cw_c3      c3     vss 1f
Cw_z23     z23    vss 1f
Cw_c1b     c1b    vss 1f
Cw_z10     z10    vss 1f
Cw_tcn     tcn    vss 1f
Cw_tcd     tcd    vss 1f
Cw_tc      tc     vss 1f
Cw_tcb     tcb    vss 1f
Cw_mcn     mcn    vss 1f
Cw_mcd     mcd    vss 1f
Cw_e1      e1     vss 1f
Cw_e2      e2     vss 1f
Cw_h0      h0     vss 1f
Cw_h1      h1     vss 1f
Cw_h2      h2     vss 1f
Cw_h3      h3     vss 1f
Cw_g0      g0     vss 1f
Cw_g1      g1     vss 1f
Cw_g2      g2     vss 1f
Cw_odd     odd    vss 1f
Cw_k0      k0     vss 1f
Cw_k1      k1     vss 1f
Cw_k2      k2     vss 1f
Cw_kn      kn     vss 1f
Cw_kd      kd     vss 1f
Cw_half    half   vss 1f
Cw_halfb   halfb  vss 1f
Cw_hold    hold   vss 1f
Cw_ad      ad     vss 1f
Cw_rise    rise   vss 1f
Cw_fd      fd     vss 1f
Cw_keep    keep   vss 1f
Cw_x       x      vss 1f
Cw_xt      xt     vss 1f
Cw_xc      xc     vss 1f

.ends counter
