* ==============================================================================
* spine_standins.spice    Behavioural stand-ins for the spine bench
* ==============================================================================
* The ring's frequency is slope_<band> * (vint - vstop) and its duty at the
* 0.21 V crossing is duty_<band>. The level shifter is linear and the buffer
* follows it, so clk_out crosses vdd / 2 when the ring crosses 0.21 V.
.param vstop   = 0.6
.param slope_0 = 4e9
.param slope_1 = 3.5e9
.param slope_2 = 3e9
.param slope_3 = 2.6e9
.param slope_4 = 2.2e9
.param slope_5 = 1.9e9
.param slope_6 = 1.6e9
.param slope_7 = 1.3e9
.param duty_0  = 0.46
.param duty_1  = 0.44
.param duty_2  = 0.40
.param duty_3  = 0.45
.param duty_4  = 0.47
.param duty_5  = 0.48
.param duty_6  = 0.42
.param duty_7  = 0.41

.subckt ring vint vp band0 band1 band2 out vring vdd vss
Bcode   code   vss    v = (v(band0) > 0.6) + 2 * (v(band1) > 0.6) + 4 * (v(band2) > 0.6)
Bslope  slope  vss    v = v(code) < 0.5 ? {slope_0} : v(code) < 1.5 ? {slope_1} : v(code) < 2.5 ? {slope_2} :
+                         v(code) < 3.5 ? {slope_3} : v(code) < 4.5 ? {slope_4} : v(code) < 5.5 ? {slope_5} :
+                         v(code) < 6.5 ? {slope_6} : {slope_7}
Bduty   duty   vss    v = v(code) < 0.5 ? {duty_0} : v(code) < 1.5 ? {duty_1} : v(code) < 2.5 ? {duty_2} :
+                         v(code) < 3.5 ? {duty_3} : v(code) < 4.5 ? {duty_4} : v(code) < 5.5 ? {duty_5} :
+                         v(code) < 6.5 ? {duty_6} : {duty_7}
* no current at the operating point, so the phase starts at 0
Bphase  vss    phase  i = time > 0 ? v(slope) * max(v(vint) - {vstop}, 0) : 0
Cphase  phase  vss    1
Rphase  phase  vss    1e15
Bout    drive  vss    v = 0.21 * (1 + tanh(20 * (sin(2 * pi * v(phase)) - sin(pi * (0.5 - v(duty))))))
Rout    drive  out    1k
Bring   vring  vss    v = v(vint) - 0.25
.ends ring

.subckt bias iref_pump iref_dac vbp vdd vss
Vvbp    vbp    vss    0.7
Rpump   iref_pump vss 100k
Rdac    iref_dac  vss 100k
.ends bias

.subckt lvlshift in out vdd vss
Eout    out    vss    in vss {vdd / 0.42}
.ends lvlshift

.subckt buffer in en out vdd vss
Eout    out    vss    in vss 1
.ends buffer

.subckt prescaler clk mc out count vdd vss
Rout    out    vss    1k
Rcount  count  vss    1k
.ends prescaler
