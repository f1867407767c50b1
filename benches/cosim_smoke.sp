satloop integral path logic in d_cosim (Icarus)
* ==============================================================================
* cosim_smoke.sp    Integral path logic co-simulated under ngspice
* ==============================================================================
* Build for Icarus from the repository root. The wrapper goes first so that its
* timescale covers the other files.
*   mkdir -p build/cosim
*   iverilog -g2012 -s satloop_cosim -o build/cosim/satloop.vvp rtl/satloop_cosim.sv
*   +   rtl/satloop_logic.sv rtl/sequencer.sv rtl/integral.sv rtl/sigma_delta.sv rtl/decision.sv
* Run from the repository root:
*   ngspice -b benches/cosim_smoke.sp
* For Verilator, set the model's simulation to "build/cosim_verilator/satloop_cosim.so"
* and build it as follows. vlnggen takes its output name only from a file
* ending in .v, hence the link.
*   mkdir -p build/cosim_verilator && cd build/cosim_verilator
*   ln -sf ../../rtl/satloop_cosim.sv satloop_cosim.v
*   ngspice vlnggen +1800-2017ext+v satloop_cosim.v ../../rtl/satloop_logic.sv
*   +   ../../rtl/sequencer.sv ../../rtl/integral.sv ../../rtl/sigma_delta.sv ../../rtl/decision.sv
* d_cosim maps the first node of a vector to its most significant bit, so the
* node lists below run from bit 31 (bit 26 on the output) down to bit 0.

.param vdd = 1.2
.option method=trap

* ==============================================================================
* Stimulus
* ==============================================================================
* Reset is released at 100 ns and preset_en is raised at 200 ns. early is held
* at 1 (ring fast) until just after the ref edge at 1210 ns, then at 0.
Vref    ref     0  pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
Vrst    rst_n   0  pwl(0 0 100n 0 100.05n {vdd})
Vpreset preset  0  pwl(0 0 200n 0 200.05n {vdd})
Vearly  early   0  pwl(0 {vdd} 1212n {vdd} 1212.05n 0)
Vhigh   high    0  {vdd}
Vlow    low     0  0

* ==============================================================================
* Analog to digital
* ==============================================================================
Abridge [ref rst_n early preset high low] [d_ref d_rstn d_early d_preset d_1 d_0] to_digital
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* ==============================================================================
* Logic
* ==============================================================================
* Settings: stage_last 0, stage_start 0, preset_fine 100, preset_coarse 17,
* preset_band 2, N 20
Alogic [ d_0 d_0 d_0
+        d_0 d_0 d_0
+        d_preset
+        d_0 d_1 d_1 d_0 d_0 d_1 d_0 d_0
+        d_0 d_1 d_0 d_0 d_0 d_1
+        d_0 d_1 d_0
+        d_1 d_0 d_1 d_0 d_0
+        d_early d_rstn d_ref ]
+      [ d_tracking d_gate_en d_s
+        d_p3 d_p2 d_p1 d_p0
+        d_isel2 d_isel1 d_isel0
+        d_band2 d_band1 d_band0
+        d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+        d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 ] satloop_logic
.model satloop_logic d_cosim simulation="ivlng" sim_args=["build/cosim/satloop.vvp"]
+ delay=100p

* ==============================================================================
* Digital to analog
* ==============================================================================
Aout [ d_tracking d_gate_en d_s d_p3 d_p2 d_p1 d_p0 d_isel2 d_isel1 d_isel0
+      d_band2 d_band1 d_band0 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+      d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 ]
+    [ tracking gate_en s p3 p2 p1 p0 isel2 isel1 isel0
+      band2 band1 band0 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+      fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
tran 50p 2u

* ==============================================================================
* Decoded figures
* ==============================================================================
let threshold = 0.6
meas tran fine_bit7_mid find v(fine7) at=1200n
meas tran fine_bit6_mid find v(fine6) at=1200n
meas tran fine_bit5_mid find v(fine5) at=1200n
meas tran fine_bit4_mid find v(fine4) at=1200n
meas tran fine_bit3_mid find v(fine3) at=1200n
meas tran fine_bit2_mid find v(fine2) at=1200n
meas tran fine_bit1_mid find v(fine1) at=1200n
meas tran fine_bit0_mid find v(fine0) at=1200n
meas tran fine_bit7_end find v(fine7) at=1990n
meas tran fine_bit6_end find v(fine6) at=1990n
meas tran fine_bit5_end find v(fine5) at=1990n
meas tran fine_bit4_end find v(fine4) at=1990n
meas tran fine_bit3_end find v(fine3) at=1990n
meas tran fine_bit2_end find v(fine2) at=1990n
meas tran fine_bit1_end find v(fine1) at=1990n
meas tran fine_bit0_end find v(fine0) at=1990n
meas tran coarse_bit5 find v(coarse5) at=1990n
meas tran coarse_bit4 find v(coarse4) at=1990n
meas tran coarse_bit3 find v(coarse3) at=1990n
meas tran coarse_bit2 find v(coarse2) at=1990n
meas tran coarse_bit1 find v(coarse1) at=1990n
meas tran coarse_bit0 find v(coarse0) at=1990n
meas tran band_bit2 find v(band2) at=1990n
meas tran band_bit1 find v(band1) at=1990n
meas tran band_bit0 find v(band0) at=1990n
meas tran p_bit3 find v(p3) at=1990n
meas tran p_bit2 find v(p2) at=1990n
meas tran p_bit1 find v(p1) at=1990n
meas tran p_bit0 find v(p0) at=1990n
meas tran isel_bit2 find v(isel2) at=1990n
meas tran isel_bit1 find v(isel1) at=1990n
meas tran isel_bit0 find v(isel0) at=1990n
meas tran s_level find v(s) at=1990n
meas tran tracking_level find v(tracking) at=1990n
meas tran gate_en_level find v(gate_en) at=1990n

let fine_mid = 128*(fine_bit7_mid gt threshold) + 64*(fine_bit6_mid gt threshold)
+ + 32*(fine_bit5_mid gt threshold) + 16*(fine_bit4_mid gt threshold)
+ + 8*(fine_bit3_mid gt threshold) + 4*(fine_bit2_mid gt threshold)
+ + 2*(fine_bit1_mid gt threshold) + (fine_bit0_mid gt threshold)
let fine_final = 128*(fine_bit7_end gt threshold) + 64*(fine_bit6_end gt threshold)
+ + 32*(fine_bit5_end gt threshold) + 16*(fine_bit4_end gt threshold)
+ + 8*(fine_bit3_end gt threshold) + 4*(fine_bit2_end gt threshold)
+ + 2*(fine_bit1_end gt threshold) + (fine_bit0_end gt threshold)
let coarse_final = 32*(coarse_bit5 gt threshold) + 16*(coarse_bit4 gt threshold)
+ + 8*(coarse_bit3 gt threshold) + 4*(coarse_bit2 gt threshold)
+ + 2*(coarse_bit1 gt threshold) + (coarse_bit0 gt threshold)
let band_final = 4*(band_bit2 gt threshold) + 2*(band_bit1 gt threshold) + (band_bit0 gt threshold)
let p_final = 8*(p_bit3 gt threshold) + 4*(p_bit2 gt threshold) + 2*(p_bit1 gt threshold) + (p_bit0 gt threshold)
let isel_final = 4*(isel_bit2 gt threshold) + 2*(isel_bit1 gt threshold) + (isel_bit0 gt threshold)
let s_final = s_level gt threshold
let tracking_final = tracking_level gt threshold
let gate_en_final = gate_en_level gt threshold
let fine_up_while_early = fine_mid gt 100
let fine_down_while_late = fine_final lt fine_mid

print fine_mid
print fine_final
print coarse_final
print band_final
print p_final
print s_final
print isel_final
print tracking_final
print gate_en_final
print fine_up_while_early
print fine_down_while_late
.endc

.end
