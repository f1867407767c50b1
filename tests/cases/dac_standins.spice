* ==============================================================================
* dac_standins.spice    Behavioural stand-ins for the dac bench
* ==============================================================================
* RL and an eighth of CL sit on vint, the other seven eighths on vcl behind a
* 1 ohm switch that opens while fast is high. While fast, a follower drives
* vcl to vint + offset through rbuf, so its lag is rbuf times the parked part.
* leak is drawn from vint in tracking only, so fast lifts vint by RL times it.
* The kit devices on their own nets give the bench's device readings a value.
.param rl     = 900
.param c_on   = 75p
.param c_park = 525p
.param rbuf   = 38.1
.param offset = 2m
.param leak   = 2u
.param unit   = 7.8u
.param lsb    = 0.36u

.subckt bias iref_pump iref_dac vbp vdd vss
Vvbp    vbp    vss    0.58
Ipump   iref_pump vss 10u
Idac    iref_dac  vss 10u
.ends bias

.subckt dac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fast iref vint vdd vss
Rl      vdd    vint   {rl}
Con     vint   vss    {c_on}
Cpark   vcl    vss    {c_park}
Bcode   vint   vss    i = {unit} * (v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5)) / {vdd}
+                       + {lsb} * (v(f0) + 2 * v(f1) + 4 * v(f2) + 8 * v(f3) + 16 * v(f4) + 32 * v(f5)
+                       + 64 * v(f6) + 128 * v(f7)) / {vdd}
Bswitch vint   vcl    i = (v(vint) - v(vcl)) * (v(fast) > {vdd / 2} ? 1e-9 : 1)
Bbuffer vss    vcl    i = v(fast) > {vdd / 2} ? (v(vint) + {offset} - v(vcl)) / {rbuf} : 0
Bleak   vint   vss    i = v(fast) > {vdd / 2} ? 0 : {leak}
Rin     fast   vss    1meg
Riref   iref   vdd    10k
XMsw    nsw    vss    vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMb5    nb5    vdd    vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMb6    nb6    vdd    vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbt    nbt    vss    vss    vss  sg13_lv_nmos w=1u l=0.13u
XMbo    nbo    vdd    vdd    vdd  sg13_lv_pmos w=1u l=0.13u
Rsw     nsw    vss    1meg
Rb5     nb5    vss    1meg
Rb6     nb6    vss    1meg
Rbt     nbt    vdd    1meg
Rbo     nbo    vss    1meg
.ends dac
