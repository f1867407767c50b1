divider testbench, prescaler and pulse-swallow counter
* ==============================================================================
* divider.sp    Divider ratios, duty, speed, current and load
* ==============================================================================

.option method=trap

.param fmhz = 500
.param bp0 = 0  bp1 = 1  bp2 = 0  bp3 = 1  bs = 0
.param wp0 = 0  wp1 = 0  wp2 = 0  wp3 = 0  ws = 0  twrite = 1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd     0    {vdd}
Vdiv    vddd    0    {vdd}
Vss     vss     0    0

* ------------------------------------------------------------------------------
* Clock with real edges
* ------------------------------------------------------------------------------
Vclk    clk0    0    pulse(0 {vdd} 0.1n 50p 50p {0.5u/fmhz-50p} {1u/fmhz})
XM1     clkb    clk0 vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ level shifter output stage
XM2     clkb    clk0 vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level shifter output stage
XM3     clk     clkb vdd  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives the prescaler clock gates
XM4     clk     clkb vss  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the prescaler clock gates

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
* P and S are DC levels. The step sources in series are zero except in the
* load test, where they write a new P and S at twrite.
Vrst    rstb    0    pulse(0 {vdd} 3.3n 50p 50p 1 2)
Vp0     p0      w0   {bp0*vdd}
Vp1     p1      w1   {bp1*vdd}
Vp2     p2      w2   {bp2*vdd}
Vp3     p3      w3   {bp3*vdd}
Vs      s       w4   {bs*vdd}
Vw0     w0      0    pulse(0 {wp0*vdd} {twrite} 50p 50p 1 2)
Vw1     w1      0    pulse(0 {wp1*vdd} {twrite} 50p 50p 1 2)
Vw2     w2      0    pulse(0 {wp2*vdd} {twrite} 50p 50p 1 2)
Vw3     w3      0    pulse(0 {wp3*vdd} {twrite} 50p 50p 1 2)
Vw4     w4      0    pulse(0 {ws*vdd} {twrite} 50p 50p 1 2)

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
Xpre    clk     mc   out  count vddd vss  prescaler
Xcnt    out     p0   p1   p2   p3   s    rstb mc  fb  fbb vddd vss counter

* route between the two blocks
Cw_out  out     vss  1f
Cw_mc   mc      vss  1f

* PFD and retiming flop inputs, estimated
Cfb     fb      vss  10f
Cfbb    fbb     vss  10f

.control
set num_threads=1
set ratio_n12 = -1
set ratio_n13 = -1
set ratio_n19 = -1
set ratio_n20 = -1
set fb_duty_pct_n20 = -1
set fb_duty_pct_n13 = -1
set fb_skew_ps = -1
set i_ua_500 = -1
set load_glitch = 1

* A ratio is printed as an integer only when it lies within 0.05 of one.

* ==============================================================================
* N = 20 at 500 MHz, then N = 13 written in mid-count
* ==============================================================================
* The write lands near the middle of the third fb period, which must stay
* 20 clk cycles long, and the fourth period must be 13.
alterparam twrite = 103n
alterparam wp2 = 1
alterparam wp3 = -1
alterparam ws = 1
reset
tran 200p 160n uic
let vhalf = v(vdd)[0]/2
set vh = "$&vhalf"
meas tran a_r1 when v(fb)=$vh rise=1
meas tran a_r2 when v(fb)=$vh rise=2
meas tran a_r3 when v(fb)=$vh rise=3
meas tran a_r4 when v(fb)=$vh rise=4
meas tran a_r5 when v(fb)=$vh rise=5
meas tran a_f2 when v(fb)=$vh fall=2
meas tran a_b2 when v(fbb)=$vh fall=2
meas tran a_i avg i(vdiv) from=$&a_r1 to=$&a_r3
let n20 = (a_r3 - a_r1)*500e6/2
let duty20 = (a_f2 - a_r2)/(a_r3 - a_r2)*100
let skew = (a_b2 - a_r2)*1e12
let current = -a_i*1e6
let before = (a_r4 - a_r3)*500e6
let after = (a_r5 - a_r4)*500e6
let glitch = 1 - ((abs(before - 20) lt 0.05) & (abs(after - 13) lt 0.05))
let whole = floor(n20 + 0.5)
if abs(n20 - whole) lt 0.05
  let n20 = whole
end
set ratio_n20 = "$&n20"
set fb_duty_pct_n20 = "$&duty20"
set fb_skew_ps = "$&skew"
set i_ua_500 = "$&current"
set load_glitch = "$&glitch"

* ==============================================================================
* Other ratios at 500 MHz, two fb periods from reset
* ==============================================================================
alterparam twrite = 1
alterparam wp2 = 0
alterparam wp3 = 0
alterparam ws = 0

* N = 12
alterparam bp2 = 1
alterparam bp3 = 0
reset
tran 200p 60n uic
meas tran c_r1 when v(fb)=$vh rise=1
meas tran c_r3 when v(fb)=$vh rise=3
let n12 = (c_r3 - c_r1)*500e6/2
let whole = floor(n12 + 0.5)
if abs(n12 - whole) lt 0.05
  let n12 = whole
end
set ratio_n12 = "$&n12"

* N = 13
alterparam bs = 1
reset
tran 200p 64n uic
meas tran d_r1 when v(fb)=$vh rise=1
meas tran d_f1 when v(fb)=$vh fall=1
meas tran d_r3 when v(fb)=$vh rise=3
let n13 = (d_r3 - d_r1)*500e6/2
let duty13 = (d_f1 - d_r1)/(d_r3 - d_r1)*200
let whole = floor(n13 + 0.5)
if abs(n13 - whole) lt 0.05
  let n13 = whole
end
set ratio_n13 = "$&n13"
set fb_duty_pct_n13 = "$&duty13"

* N = 19
alterparam bp0 = 1
alterparam bp1 = 0
alterparam bp2 = 0
alterparam bp3 = 1
reset
tran 200p 88n uic
meas tran e_r1 when v(fb)=$vh rise=1
meas tran e_r3 when v(fb)=$vh rise=3
let n19 = (e_r3 - e_r1)*500e6/2
let whole = floor(n19 + 0.5)
if abs(n19 - whole) lt 0.05
  let n19 = whole
end
set ratio_n19 = "$&n19"

* ==============================================================================
* Highest clock divided exactly at N = 20 and N = 13
* ==============================================================================
* The list is tried from the top down and the first frequency that divides one
* period exactly at both ratios is kept. A corner that passes at 1500 MHz
* therefore needs two short runs only.
set f_max_mhz = 0
foreach fmhz 1500 1200 1000 900 800 700
  alterparam fmhz = $fmhz
  alterparam bp0 = 0
  alterparam bp1 = 1
  alterparam bp2 = 0
  alterparam bp3 = 1
  alterparam bs = 0
  reset
  let stop = 8e-9 + 1.3*20/($fmhz*1e6)
  tran 100p $&stop uic
  let m20 = 0
  meas tran g_r1 when v(fb)=$vh rise=1
  meas tran g_r2 when v(fb)=$vh rise=2
  let m20 = (g_r2 - g_r1)*$fmhz*1e6
  set pass20 = "$&m20"
  alterparam bp2 = 1
  alterparam bp3 = 0
  alterparam bs = 1
  reset
  let stop = 8e-9 + 1.3*13/($fmhz*1e6)
  tran 100p $&stop uic
  let m13 = 0
  let both = 0
  meas tran h_r1 when v(fb)=$vh rise=1
  meas tran h_r2 when v(fb)=$vh rise=2
  let m13 = (h_r2 - h_r1)*$fmhz*1e6
  let both = (abs($pass20 - 20) lt 0.05) & (abs(m13 - 13) lt 0.05)
  if both
    set f_max_mhz = $fmhz
    break
  end
end

* ==============================================================================
* Figures
* ==============================================================================
echo "ratio_n12 = $ratio_n12"
echo "ratio_n13 = $ratio_n13"
echo "ratio_n19 = $ratio_n19"
echo "ratio_n20 = $ratio_n20"
echo "fb_duty_pct_n20 = $fb_duty_pct_n20"
echo "fb_duty_pct_n13 = $fb_duty_pct_n13"
echo "fb_skew_ps = $fb_skew_ps"
echo "f_max_mhz = $f_max_mhz"
echo "i_ua_500 = $i_ua_500"
echo "load_glitch = $load_glitch"
.endc

.end
