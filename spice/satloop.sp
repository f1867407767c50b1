* ==============================================================================
* satloop.sp    Split-loop PLL top level
* ==============================================================================
* Junction areas: inside each block.
* Wire load: every net routed at this level carries Cw_<net> = 5 fF to vss,
* a block-to-block route estimate. clk_out drives the external 1 pF spine.

.subckt satloop ref clk_out early fb
+ f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5 band0 band1 band2
+ isel0 isel1 isel2 p0 p1 p2 p3 s gate_en div_rstb
+ pfd_hold force_up force_down vint_fast pre_count vdd vss

* ------------------------------------------------------------------------------
* bias and proportional path
* ------------------------------------------------------------------------------
xbias   iref_pump iref_dac vbp vdd vss                                  bias
xpfd    ref fb pfd_hold force_up force_down up upb dn dnb vdd vss       pfd
xpump   up upb dn dnb isel0 isel1 isel2 iref_pump vbp vp vdd vss        pump

* ------------------------------------------------------------------------------
* integral path
* ------------------------------------------------------------------------------
xret    ref fb fbb early early_b vdd vss                                retime
xdac    c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 vint_fast iref_dac vint vdd vss dac

* ------------------------------------------------------------------------------
* oscillator, output and divider
* ------------------------------------------------------------------------------
xring   vint vp band0 band1 band2 ring_out vring vdd vss                ring
xlvl    ring_out clk_int vdd vss                                        lvlshift
xbuf    clk_int gate_en clk_out vdd vss                                 buffer
xpre    clk_int mc pre_out pre_count vdd vss                            prescaler
xcnt    pre_out p0 p1 p2 p3 s div_rstb mc fb fbb vdd vss                counter

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
Cw_ref        ref        vss 5f
Cw_fb         fb         vss 5f
Cw_fbb        fbb        vss 5f
Cw_up         up         vss 5f
Cw_upb        upb        vss 5f
Cw_dn         dn         vss 5f
Cw_dnb        dnb        vss 5f
Cw_vp         vp         vss 5f
Cw_vbp        vbp        vss 5f
Cw_iref_pump  iref_pump  vss 5f
Cw_iref_dac   iref_dac   vss 5f
Cw_vint       vint       vss 5f
Cw_early      early      vss 5f
Cw_early_b    early_b    vss 5f
Cw_ring_out   ring_out   vss 5f
Cw_vring      vring      vss 5f
Cw_clk_int    clk_int    vss 5f
Cw_mc         mc         vss 5f
Cw_pre_out    pre_out    vss 5f
Cw_pre_count  pre_count  vss 5f
Cw_pfd_hold   pfd_hold   vss 5f
Cw_force_up   force_up   vss 5f
Cw_force_down force_down vss 5f
Cw_vint_fast  vint_fast  vss 5f

.ends satloop
