Drawn ring alone: band 0 at its fastest codes
* ==============================================================================
* ring.sp    Fastest band of the ring alone into the level shifter
* ==============================================================================
* vint at vdd is coarse and fine code 0. vp rests at vbp, which a copy of the
* bias block's vbp diode sets from the block's nominal 960 uA. Only the ring is
* drawn, so the load is a copy of the level shifter's input stage, and the
* frequency is read at that stage's output.

.option method=trap

* ------------------------------------------------------------------------------
* Supplies and vp
* ------------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Ibp      vdd      vbp      960u
XMvbp    vbp      vbp      0      0    sg13_lv_nmos w=32u l=0.26u ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}  $ as the bias block's vbp diode
Evp      vp       0        vbp 0 1

* ------------------------------------------------------------------------------
* Ring, band 0, vint at vdd
* ------------------------------------------------------------------------------
Vint     vint     0        {vdd}
Xring    vint vp 0 0 0 ring_out vring vdd 0 ring

* ------------------------------------------------------------------------------
* Level shifter input stage
* ------------------------------------------------------------------------------
XCc      ring_out gate     cap_cmim w=5u l=5u                                                                                  $ as the level shifter's coupling capacitor
XMpb     bias     bias     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}  $ trip-point replica
XMnb     bias     bias     0      0    sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ trip-point replica
XMp1     amp      gate     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}  $ input inverter
XMn1     amp      gate     0      0    sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ input inverter
XMrn     gate     vdd      bias   0    sg13_lv_nmos w=0.15u l=1.5u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}  $ bias resistor
XMrp     gate     0        bias   vdd  sg13_lv_pmos w=0.3u l=1u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ bias resistor

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vbp      vbp      0 5f
Cw_vp       vp       0 5f
Cw_ring_out ring_out 0 5f
Cw_gate     gate     0 1f
Cw_bias     bias     0 1f
Cw_amp      amp      0 1f

* Holding one ring node low for the operating point starts the ring without a kick.
.ic v(ring_out)=0

.control
set num_threads=1

* 10 ns to settle, then ten periods at the input stage's output
tran 10p 25n
meas tran t_first when v(amp)={vdd/2} rise=10
meas tran t_last  when v(amp)={vdd/2} rise=20
let f_max_mhz = 10 / (t_last - t_first) / 1e6
meas tran vring_v avg v(vring) from=t_first to=t_last
meas tran vp_v avg v(vp) from=t_first to=t_last
print f_max_mhz vring_v vp_v
quit
.endc
.end
