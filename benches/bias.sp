bias testbench: reference currents, vbp, supply ratio, noise and start-up
* ==============================================================================
* bias.sp    Bias block testbench
* ==============================================================================
* Each output is loaded by the diode-connected PMOS at the input of the next
* stage (pump w=30u l=4u ng=5, DAC w=8u l=2u), except in the ramped copy, which
* drives the whole DAC so that vbn and its bypass are in the run. Four copies
* of the block let one op, ac, noise and tran cover every figure.

* Go straight to gmin stepping. The direct Newton attempt reports a singular
* matrix on the latched bypass timers before gmin stepping converges.
.option method=trap noopiter
.param vdd_high  = {1.05*vdd}
.param vdd_limit = {vdd-0.45}
.param t_ramp    = 1u

* ------------------------------------------------------------------------------
* Nominal supply
* ------------------------------------------------------------------------------
* The loads run from their own source so that Vsupply_a carries the block alone.
Vsupply_a   vdd_a    0        {vdd}
Vload_a     load_a   0        {vdd}
Xa          pump_a   dac_a    vbp_a   vdd_a   0  bias
Vpump_a     pd_a     pump_a   0
Vdac_a      dd_a     dac_a    0
XMpl_a      pd_a     pd_a     load_a  load_a  sg13_lv_pmos w=30u l=4u ng=5 as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+5*0.34u)} pd={2*(30u+5*0.34u)}
XMdl_a      dd_a     dd_a     load_a  load_a  sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}
Iprobe      0        vbp_a    dc 0 ac 1

* ------------------------------------------------------------------------------
* Supply raised by 5 %
* ------------------------------------------------------------------------------
Vsupply_b   vdd_b    0        {vdd_high}
Xb          pump_b   dac_b    vbp_b   vdd_b   0  bias
Vpump_b     pd_b     pump_b   0
Vdac_b      dd_b     dac_b    0
XMpl_b      pd_b     pd_b     vdd_b   vdd_b   sg13_lv_pmos w=30u l=4u ng=5 as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+5*0.34u)} pd={2*(30u+5*0.34u)}
XMdl_b      dd_b     dd_b     vdd_b   vdd_b   sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}

* ------------------------------------------------------------------------------
* Outputs held at the compliance limit, noise
* ------------------------------------------------------------------------------
Vsupply_c   vdd_c    0        dc {vdd} ac 1
Xc          pump_c   dac_c    vbp_c   vdd_c   0  bias
Vpump_c     pump_c   0        {vdd_limit}
Vdac_c      dac_c    0        {vdd_limit}
Hsense_c    noise_c  0        Vpump_c 1

* ------------------------------------------------------------------------------
* Supply ramp, 0 to vdd in t_ramp
* ------------------------------------------------------------------------------
* The DC value gives the operating point of this same copy, the ramp its start.
* The start-up figures below read a 1 us ramp, and the power-up run of
* benches/powerup.py sets slower ones.
* The DAC sits at the sequencer's reset codes (coarse 32, fine 128).
Vsupply_r   vdd_r    0        dc {vdd} pwl(0 0 {t_ramp} {vdd})
Xr          pump_r   dac_r    vbp_r   vdd_r   0  bias
Vpump_r     pd_r     pump_r   0
Vdac_r      dd_r     dac_r    0
XMpl_r      pd_r     pd_r     vdd_r   vdd_r   sg13_lv_pmos w=30u l=4u ng=5 as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+5*0.34u)} pd={2*(30u+5*0.34u)}
Xdac_r      0 0 0 0 0 vdd_r 0 0 0 0 0 0 0 vdd_r 0 dd_r vint_r vdd_r 0 dac

.control
set num_threads=1

* noise densities
noise v(noise_c) vsupply_c dec 10 10k 12.5meg
setplot noise1
let iref_noise_10k_pa  = 1e12*onoise_spectrum[0]
let iref_noise_100k_pa = 1e12*onoise_spectrum[10]
let iref_noise_1meg_pa = 1e12*onoise_spectrum[20]
print iref_noise_10k_pa iref_noise_100k_pa iref_noise_1meg_pa

noise v(vbp_c) vsupply_c dec 10 10k 12.5meg
setplot noise3
let vbp_noise_10k_nv  = 1e9*onoise_spectrum[0]
let vbp_noise_100k_nv = 1e9*onoise_spectrum[10]
let vbp_noise_1meg_nv = 1e9*onoise_spectrum[20]
print vbp_noise_10k_nv vbp_noise_100k_nv vbp_noise_1meg_nv

* operating point
op
let iref_pump_ua        = 1e6*i(vpump_a)
let iref_dac_ua         = 1e6*i(vdac_a)
let vbp_v               = v(vbp_a)
let i_total_ua          = -1e6*i(vsupply_a)
let ratio_vdd           = ln(i(vpump_b)/i(vpump_a))/ln(1.05)
let ratio_vdd_dac       = ln(i(vdac_b)/i(vdac_a))/ln(1.05)
let compliance_pump_pct = -100*i(vpump_c)/i(vpump_a)
let compliance_dac_pct  = -100*i(vdac_c)/i(vdac_a)
print iref_pump_ua iref_dac_ua vbp_v i_total_ua
print ratio_vdd ratio_vdd_dac compliance_pump_pct compliance_dac_pct

* settled values of the ramped copy
let core_op = v(xr.core_src)
let pump_op = 1e6*i(vpump_r)
let dac_op  = 1e6*i(vdac_r)
let vbp_op  = v(vbp_r)
let vbn_op  = v(xdac_r.vbn)
print core_op pump_op dac_op vbp_op vbn_op

* vbp output resistance and decap
ac dec 10 10 1meg
let vbp_admittance = 1/v(vbp_a)
meas ac rout_vbp_at_10hz find vm(vbp_a) at=10
meas ac vbp_admittance_at_1meg find vbp_admittance at=1meg
let rout_vbp_ohm = rout_vbp_at_10hz
let decap_vbp_pf = 1e12*imag(vbp_admittance_at_1meg)/(2*pi*1e6)
print rout_vbp_ohm decap_vbp_pf

* start-up, read 2 us after the end of the ramp and after both releases
* The run starts from every node at 0 V, the zero-current state. The core
* current is read as the voltage across its resistor, in volts like its
* settled value, and the currents in uA.
tran 5n 12u 0 5n uic
meas tran core_at_3us  find v(xr.core_src) at=3u
meas tran pump_at_3us  find i(vpump_r) at=3u
meas tran dac_at_3us   find i(vdac_r) at=3u
meas tran vbp_at_3us   find v(vbp_r) at=3u
meas tran vbn_at_3us   find v(xdac_r.vbn) at=3u
meas tran core_at_12us find v(xr.core_src) at=12u
meas tran pump_at_12us find i(vpump_r) at=12u
meas tran dac_at_12us  find i(vdac_r) at=12u
meas tran vbp_at_12us  find v(vbp_r) at=12u
meas tran vbn_at_12us  find v(xdac_r.vbn) at=12u
meas tran bias_release_s when v(xr.bypass)=0.5 fall=1
meas tran dac_release_s  when v(xdac_r.bypass)=0.5 fall=1
let core_startup = core_at_3us
let pump_startup = 1e6*pump_at_3us
let dac_startup  = 1e6*dac_at_3us
let vbp_startup  = vbp_at_3us
let vbn_startup  = vbn_at_3us
let core_released = core_at_12us
let pump_released = 1e6*pump_at_12us
let dac_released  = 1e6*dac_at_12us
let vbp_released  = vbp_at_12us
let vbn_released  = vbn_at_12us
let bias_release_us = 1e6*bias_release_s
let dac_release_us  = 1e6*dac_release_s
print core_startup pump_startup dac_startup vbp_startup vbn_startup
print core_released pump_released dac_released vbp_released vbn_released
print bias_release_us dac_release_us
.endc
