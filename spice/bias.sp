* ==============================================================================
* bias.sp    Beta multiplier, ratiometric references and vbp
* ==============================================================================
* Junction areas: one finger as=ad=w*0.34u, ps=pd=2*(w+0.34u); with ng fingers
* the same rule per finger times ng, so as=ad=w*0.34u, ps=pd=2*(w+ng*0.34u).
* Wire load: every internal net carries Cw_<net> <net> vss 1f (local route).

.subckt bias iref_pump iref_dac vbp vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
XMcore1  ngate      pgate      vdd        vdd  sg13_lv_pmos w=4u l=2u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  ; unit, 5 uA
XMcore2  pgate      pgate      vdd        vdd  sg13_lv_pmos w=4u l=2u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  ; unit, long for mirror accuracy
XMcore3  ngate      ngate      vss        vss  sg13_lv_nmos w=2u l=2u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}  ; near weak inversion at 5 uA
XMcore4  pgate      ngate      core_src   vss  sg13_lv_nmos w=8u l=2u ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}  ; K = 4
XRcore   core_src   vss        vss  rppd w=1u l=69u  ; 18 kohm, sets about 5 uA

* start-up
* sense copies the core current and outruns the bleed once the core runs, which
* turns the kick device off. In the zero-current state the bleed holds sense low.
XMsense  sense      pgate      vdd        vdd  sg13_lv_pmos w=4u l=2u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  ; unit, outruns bleed when started
XMbleed1 sense      vdd        bleed1     vss  sg13_lv_nmos w=0.15u l=10u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  ; weak pull-down, about 1 uA, four of l=10u in series
XMbleed2 bleed1     vdd        bleed2     vss  sg13_lv_nmos w=0.15u l=10u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  ; same
XMbleed3 bleed2     vdd        bleed3     vss  sg13_lv_nmos w=0.15u l=10u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  ; same
XMbleed4 bleed3     vdd        vss        vss  sg13_lv_nmos w=0.15u l=10u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  ; same
XMkick   ngate      sense      vdd        vdd  sg13_lv_pmos w=1u l=1u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  ; kick into ngate while sense is low

* filter bypass
* A 4x replica of the core's output leg drives pgate_f until the timer trips.
* It has the core's current density, so pgate_f lands on pgate's voltage
* without loading pgate itself, whose caps would hold the core in overshoot.
XMfastp  fast       fast       vdd        vdd  sg13_lv_pmos w=16u l=2u ng=4 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+4*0.34u)} pd={2*(16u+4*0.34u)}  ; 4 units of XMcore2
XMfastn  fast_d     ngate      fast_src   vss  sg13_lv_nmos w=32u l=2u ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}  ; 4 copies of XMcore4
XRfast1  fast_src   vss        vss  rppd w=1u l=69u  ; copy of XRcore
XRfast2  fast_src   vss        vss  rppd w=1u l=69u  ; copy of XRcore
XRfast3  fast_src   vss        vss  rppd w=1u l=69u  ; copy of XRcore
XRfast4  fast_src   vss        vss  rppd w=1u l=69u  ; copy of XRcore
XMfastsw fast       bypass     fast_d     vss  sg13_lv_nmos w=4u l=0.13u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  ; cuts the replica current at release
XMpassn  fast       bypass     pgate_f    vss  sg13_lv_nmos w=8u l=0.13u ng=2 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+2*0.34u)} pd={2*(8u+2*0.34u)}  ; pass switch, wide for ss at -40 C

* bypass timer
* A copy of the core current charges XCtimer, and the bypass holds from the
* supply ramp until the first inverter trips. XMlatch then pulls timer to vdd
* so that the release is clean and final.
XMtimer  timer      pgate      vdd        vdd  sg13_lv_pmos w=1u l=8u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  ; about 0.3 uA, sets the hold time
XCtimer  timer      vss        cap_cmim w=41u l=41u  ; about 2.5 pF
XMholdp  held       timer      vdd        vdd  sg13_lv_pmos w=0.5u l=2u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  ; long: little crowbar on a slow input
XMholdn  held       timer      vss        vss  sg13_lv_nmos w=0.5u l=2u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  ; long: little crowbar on a slow input
XMinv1p  bypass_n   held       vdd        vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  ; min
XMinv1n  bypass_n   held       vss        vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  ; min
XMinv2p  bypass     bypass_n   vdd        vdd  sg13_lv_pmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}  ; min
XMinv2n  bypass     bypass_n   vss        vss  sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  ; min
XMlatch  timer      bypass     vdd        vdd  sg13_lv_pmos w=0.5u l=0.5u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  ; positive feedback past the trip point

* ------------------------------------------------------------------------------
* Ratiometric reference, Iref = vdd / (4 * Rref)
* ------------------------------------------------------------------------------
* divider and filter
XRtop1   vdd        div1       vss  rppd w=1u l=75u  ; unit, 20 kohm
XRtop2   div1       div2       vss  rppd w=1u l=75u  ; unit
XRtop3   div2       div        vss  rppd w=1u l=75u  ; unit
XRbottom div        vss        vss  rppd w=1u l=75u  ; unit, k = 1/4
XRsmooth div        ref        vss  rppd w=1u l=30u  ; 8 kohm, pole near 0.6 MHz
XCsmooth1 ref       vss        cap_cmim w=63.64u l=63.64u  ; two give about 12 pF
XCsmooth2 ref       vss        cap_cmim w=63.64u l=63.64u  ; same

* two-stage amplifier
XMtail   tail       pgate      vdd        vdd  sg13_lv_pmos w=16u l=2u ng=4 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+4*0.34u)} pd={2*(16u+4*0.34u)}  ; 4 units, 20 uA
XMin1    amp_mirror fb         tail       tail sg13_lv_pmos w=32u l=2u ng=8 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+8*0.34u)} pd={2*(32u+8*0.34u)}  ; wide: thermal noise, offset
XMin2    amp1       ref        tail       tail sg13_lv_pmos w=32u l=2u ng=8 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+8*0.34u)} pd={2*(32u+8*0.34u)}  ; wide: thermal noise, offset
XMload1  amp_mirror amp_mirror vss        vss  sg13_lv_nmos w=8u l=8u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  ; long: flicker
XMload2  amp1       amp_mirror vss        vss  sg13_lv_nmos w=8u l=8u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  ; long: flicker
XMgain   drive      amp1       vss        vss  sg13_lv_nmos w=8u l=8u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  ; load density, so no systematic offset
XMsource drive      pgate      vdd        vdd  sg13_lv_pmos w=8u l=2u ng=2 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+2*0.34u)} pd={2*(8u+2*0.34u)}  ; 2 units, 10 uA
XCcomp   amp1       comp       cap_cmim w=25u l=25u  ; Miller, about 1 pF
XRzero   comp       drive      vss  rppd w=1u l=38u  ; 10 kohm, near 1/gm of XMgain

* forcing device and sinks
XMreplica force_d   force_d    vdd        vdd  sg13_lv_pmos w=8u l=1u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  ; diode like the next stages' inputs, matches Vds
XMforce  force_d    drive      fb         vss  sg13_lv_nmos w=8u l=4u ng=2 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+2*0.34u)} pd={2*(8u+2*0.34u)}  ; wide: low Vgs leaves headroom
XRforce  fb         vss        vss  rppd w=1u l=115u  ; Rref, 30 kohm
XRgate   drive      drive_f    vss  rppd w=1u l=38u  ; 10 kohm, low for its own noise
XMfilter1 vss       drive_f    vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; 2 x 13 pF with XRgate, pole near 0.6 MHz
XMfilter2 vss       drive_f    vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; second half of the gate filter
XMpump   iref_pump  drive_f    src_pump   vss  sg13_lv_nmos w=8u l=4u ng=2 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+2*0.34u)} pd={2*(8u+2*0.34u)}  ; copy of force
XRpump   src_pump   vss        vss  rppd w=1u l=115u  ; copy of Rref
XMdac    iref_dac   drive_f    src_dac    vss  sg13_lv_nmos w=8u l=4u ng=2 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+2*0.34u)} pd={2*(8u+2*0.34u)}  ; copy of force
XRdac    src_dac    vss        vss  rppd w=1u l=115u  ; copy of Rref

* ------------------------------------------------------------------------------
* vbp
* ------------------------------------------------------------------------------
* Filter the mirror gate to keep the core's flicker off vbp. The capacitors
* return to vss, not vdd: tied to vdd they pull pgate up during the supply ramp
* and stall the core for several microseconds. The pole would leave vbp 21 %
* high 2 us after a 1 us ramp, so the replica above drives pgate_f until the
* timer trips. The capacitors are MIM because NMOS capacitors leak through
* their gates, which put pgate_f up to 28 mV below pgate (ff, -40 C) and away
* from where the bypass leaves it.
XRvbp    pgate      pgate_f    vss  rppd w=0.5u l=480u  ; 250 kohm, pole near 15 kHz
XCvbp    pgate_f    vss        cap_cmim w=58u l=58u  ; about 5 pF
XCvbp1   pgate_f    vss        cap_cmim w=70u l=70u  ; about 7.3 pF, MIM because it does not leak
XCvbp2   pgate_f    vss        cap_cmim w=70u l=70u  ; same
XCvbp3   pgate_f    vss        cap_cmim w=70u l=70u  ; same
XCvbp4   pgate_f    vss        cap_cmim w=70u l=70u  ; same
XCvbp5   pgate_f    vss        cap_cmim w=70u l=70u  ; same
XMvbp1a  vbp        pgate_f    vdd        vdd  sg13_lv_pmos w=384u l=2u ng=96 as={384u*0.34u} ad={384u*0.34u} ps={2*(384u+96*0.34u)} pd={2*(384u+96*0.34u)}  ; 96 units, 480 uA, half of the vbp current
XMvbp1b  vbp        pgate_f    vdd        vdd  sg13_lv_pmos w=384u l=2u ng=96 as={384u*0.34u} ad={384u*0.34u} ps={2*(384u+96*0.34u)} pd={2*(384u+96*0.34u)}  ; same
XMvbp2   vbp        vbp        vss        vss  sg13_lv_nmos w=32u l=0.26u ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}  ; 2x min L like the starving devices, 30 uA/um puts vbp at 0.58 V (tt), area for its flicker
XMdecap1 vss        vbp        vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; NMOS capacitor, six give about 110 pF
XMdecap2 vss        vbp        vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; same
XMdecap3 vss        vbp        vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; same
XMdecap4 vss        vbp        vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; same
XMdecap5 vss        vbp        vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; same
XMdecap6 vss        vbp        vss        vss  sg13_lv_nmos w=100u l=10u ng=10 as={100u*0.34u} ad={100u*0.34u} ps={2*(100u+10*0.34u)} pd={2*(100u+10*0.34u)}  ; same

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_pgate      pgate      vss 1f
Cw_ngate      ngate      vss 1f
Cw_core_src   core_src   vss 1f
Cw_sense      sense      vss 1f
Cw_bleed1     bleed1     vss 1f
Cw_bleed2     bleed2     vss 1f
Cw_bleed3     bleed3     vss 1f
Cw_div1       div1       vss 1f
Cw_div2       div2       vss 1f
Cw_div        div        vss 1f
Cw_ref        ref        vss 1f
Cw_tail       tail       vss 1f
Cw_amp_mirror amp_mirror vss 1f
Cw_amp1       amp1       vss 1f
Cw_comp       comp       vss 1f
Cw_drive      drive      vss 1f
Cw_drive_f    drive_f    vss 1f
Cw_pgate_f    pgate_f    vss 1f
Cw_fb         fb         vss 1f
Cw_force_d    force_d    vss 1f
Cw_src_pump   src_pump   vss 1f
Cw_src_dac    src_dac    vss 1f
Cw_fast       fast       vss 1f
Cw_fast_d     fast_d     vss 1f
Cw_fast_src   fast_src   vss 1f
Cw_timer      timer      vss 1f
Cw_bypass     bypass     vss 1f
Cw_bypass_n   bypass_n   vss 1f
Cw_held       held       vss 1f

.ends bias
