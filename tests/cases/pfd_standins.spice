* ==============================================================================
* pfd_standins.spice    Behavioural stand-ins for the pfd bench
* ==============================================================================
* An ideal tri-state detector with a reset delay of reset_delay, cleared while
* hold is high, whose forces drive up or dn on while held. A release glitch of
* glitch seconds adds that much up time when hold falls, or with low_ref set
* only when ref is low at that moment. The pump gives 2.5 uA a finger (12 always on,
* legs of 4, 8 and 15) into the kit's Rp and Cp2, returned to a stiff vbp.
.param reset_delay = 200p
.param glitch      = 1p
.param low_ref     = 0
.param finger      = 2.5u

.subckt bias iref_pump iref_dac vbp vdd vss
Vvbp    vbp    vss    0.6
Rpump   iref_pump vss 100k
.ends bias

.subckt pfd_node vss
Rqb     qb     vss    1meg
.ends pfd_node

.subckt pfd ref fb hold force_up force_dn up upb dn dnb vdd vss
Ain     [ref fb hold force_up force_dn] [d_ref d_fb d_hold d_fu d_fd] pfd_in
Aone    d_one  pfd_one
Azero   d_zero pfd_zero
Aup     d_one d_ref d_zero d_clear d_qu d_qub pfd_flop
Adn     d_one d_fb  d_zero d_clear d_qd d_qdb pfd_flop
Aboth   [d_qu d_qd] d_both pfd_and
Aclear  [d_both d_hold] d_clear pfd_or
Afu     [d_fu d_hold] d_fuh pfd_fast_and
Afd     [d_fd d_hold] d_fdh pfd_fast_and
Aupo    [d_qu d_fuh] d_up pfd_fast_or
Adno    [d_qd d_fdh] d_dn pfd_fast_or
Aout    [d_up d_dn] [up_core dn] pfd_out
Rslow   hold   hold_slow 1k
Cslow   hold_slow vss {glitch / (1k * ln(2))}
Bup     up     vss    v = max(v(up_core), (v(hold) < {vdd / 2}) * (v(hold_slow) > {vdd / 2})
+                       * (1 - {low_ref} * (v(ref_at_release) > {vdd / 2})) * {vdd})
Arelease d_hold d_release pfd_not
Aref    d_ref d_release d_zero d_zero d_ref_at d_ref_atb pfd_flop
Arefo   [d_ref_at] [ref_at_release] pfd_out
Rqu     qu     vss    1meg
Rqd     qd     vss    1meg
XFU     vss    pfd_node
XFD     vss    pfd_node
Bupb    upb    vss    v = {vdd} - v(up)
Bdnb    dnb    vss    v = {vdd} - v(dn)
.model pfd_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay={reset_delay} fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_fast_and d_and(rise_delay=1p fall_delay=1p)
.model pfd_fast_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_not d_inverter(rise_delay=1p fall_delay=1p)
.ends pfd

.subckt pump up upb dn dnb isel0 isel1 isel2 iref vbp vp vdd vss
Bcount  count  vss    v = 12 + (4 * v(isel0) + 8 * v(isel1) + 15 * v(isel2)) / {vdd}
Bup     vss    vp     i = {finger} * v(count) * v(up) / {vdd}
Bdn     vp     vss    i = {finger} * v(count) * v(dn) / {vdd}
XRP     vp     vbp    vss rppd w=1u l=7.09u
XCP     vp     vss    cap_cmim w=71.8u l=71.8u
.ends pump

.subckt retime clk inp inn q qb vdd vss
Ain     [clk inp] [d_clk d_inp] ret_in
Aone    d_one  ret_one
Azero   d_zero ret_zero
Aflop   d_inp d_clk d_zero d_zero d_q d_qb ret_flop
Aout    [d_q d_qb] [q qb] ret_out
.model ret_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model ret_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model ret_one d_pullup
.model ret_zero d_pulldown
.model ret_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends retime
