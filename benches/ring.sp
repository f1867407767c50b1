Drawn ring alone: band 0 at its fastest codes
* ==============================================================================
* ring.sp    Fastest band of the ring alone into the level shifter
* ==============================================================================
* vint at vdd is coarse and fine code 0. vp rests at vbp, so the bias block
* sets it as in the oscillator bench, with the pump's and DAC's reference
* diodes on its outputs. The level shifter is the ring's only load.

.option method=trap

* ------------------------------------------------------------------------------
* Supplies, bias and vp
* ------------------------------------------------------------------------------
Vdd      vdd       0         {vdd}
Xbias    iref_pump iref_dac  vbp vdd 0 bias
XMpump   iref_pump iref_pump vdd vdd sg13_lv_pmos w=30u l=4u ng=5 as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+5*0.34u)} pd={2*(30u+5*0.34u)}  $ as the pump's reference diode
XMdac    iref_dac  iref_dac  vdd vdd sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  $ as the DAC's reference diode
Evp      vp        0         vbp 0 1

* ------------------------------------------------------------------------------
* Ring, band 0, vint at vdd
* ------------------------------------------------------------------------------
Vint     vint      0         {vdd}
Xring    vint vp 0 0 0 ring_out vring vdd 0 ring
Xlvl     ring_out  clk_int   vdd 0 lvlshift

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vbp       vbp       0 5f
Cw_vp        vp        0 5f
Cw_iref_pump iref_pump 0 5f
Cw_iref_dac  iref_dac  0 5f
Cw_ring_out  ring_out  0 5f
Cw_clk_int   clk_int   0 5f

* Holding one ring node low for the operating point starts the ring without a kick.
.ic v(ring_out)=0

.control
set num_threads=1

* 10 ns to settle, then ten periods at the level shifter's output
tran 10p 25n
meas tran t_first when v(clk_int)={vdd/2} rise=10
meas tran t_last  when v(clk_int)={vdd/2} rise=20
let f_max_mhz = 10 / (t_last - t_first) / 1e6
meas tran vring_v avg v(vring) from=t_first to=t_last
print f_max_mhz vring_v
quit
.endc
.end
