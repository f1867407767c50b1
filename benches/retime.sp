retime decisions, clock to q and decision threshold
* ==============================================================================
* retime.sp    Early/late decisions and threshold of the flop
* ==============================================================================

.option method=trap
.param off = 0

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
.subckt tb_buffer a y vdd vss
XM1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
XM2 m a vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
XM3 y m vdd vdd sg13_lv_pmos w=4u l=0.13u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}
XM4 y m vss vss sg13_lv_nmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
Cw_m m vss 1f
.ends tb_buffer

Vsup   vdd vss {vdd}
Vgnd   vss 0   0

* The first clk edge (1 ns) sees fb high and presets q = 1. The test edge of clk
* starts at 6 ns, and fb rises at 6 ns + off, both with 100 ps edges.
Vclk   clk_s vss pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0)
Vfb    fb_s  vss pwl(0 0 0.3n 0 0.4n {vdd} 3.5n {vdd} 3.6n 0 {6n+off} 0 {6.1n+off} {vdd})
Vfbb   fbb_s vss pwl(0 {vdd} 0.3n {vdd} 0.4n 0 3.5n 0 3.6n {vdd} {6n+off} {vdd} {6.1n+off} 0)

Xbclk  clk_s clk vdd vss tb_buffer
Xbfb   fb_s  fb  vdd vss tb_buffer
Xbfbb  fbb_s fbb vdd vss tb_buffer

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut clk fb fbb q qb vdd vss retime

* logic flop D inputs, estimated
Cq     q   vss 3f
Cqb    qb  vss 3f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Pin skew at zero source offset
* ------------------------------------------------------------------------------
* Offsets are placed at the flop pins. The skew of the drivers and their loads
* is measured here and taken off every source offset below.
tran 2p 9.5n 0 5p
let half = v(vdd)[0] / 2
meas tran t_clk_pin when v(clk) = half rise = 2
meas tran t_fb_pin  when v(fb)  = half rise = 2
let skew_ps = (t_fb_pin - t_clk_pin) * 1e12
setplot const
let skew = tran1.skew_ps
let vhalf = tran1.half
let target = vector(8)
let decide = vector(8)
let target[0] = -200
let target[1] = -50
let target[2] = -20
let target[3] = -5
let target[4] = 5
let target[5] = 20
let target[6] = 50
let target[7] = 200
destroy all

* ------------------------------------------------------------------------------
* Fixed offsets at the pins
* ------------------------------------------------------------------------------
let k = 0
while k < 8
  let src = (target[k] - skew) * 1e-12
  set srcs = "$&src"
  alterparam off = $srcs
  reset
  tran 2p 9.5n 0 5p
  let qend = v(q)[length(v(q)) - 1]
  set qends = "$&qend"
  setplot const
  destroy all
  if $qends > vhalf
    let decide[k] = 1
  else
    let decide[k] = 0
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Clock to q at +200 ps
* ------------------------------------------------------------------------------
let src = (200 - skew) * 1e-12
set srcs = "$&src"
alterparam off = $srcs
reset
tran 2p 9.5n 0 5p
meas tran t_clk_edge when v(clk) = vhalf rise = 2
meas tran t_q_edge   when v(q)   = vhalf fall = 1 td = 5.9n
let clk_to_q_ps = (t_q_edge - t_clk_edge) * 1e12
let cq = clk_to_q_ps
set cqs = "$&cq"
setplot const
destroy all
let clk_to_q_ps = $cqs

* ------------------------------------------------------------------------------
* Threshold by bisection
* ------------------------------------------------------------------------------
* decide[0] must be 1 and decide[7] 0, or the search has no bracket.
let lo = -200
let hi = 200
let step = 0
while step < 8
  let mid = (lo + hi) / 2
  let src = (mid - skew) * 1e-12
  set srcs = "$&src"
  alterparam off = $srcs
  reset
  tran 2p 9.5n 0 5p
  let qend = v(q)[length(v(q)) - 1]
  set qends = "$&qend"
  setplot const
  destroy all
  if $qends > vhalf
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let threshold_ps = (lo + hi) / 2
if decide[0] eq 0
  let threshold_ps = 9999
end
if decide[7] eq 1
  let threshold_ps = 9999
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let q_m200 = decide[0]
let q_m50  = decide[1]
let q_m20  = decide[2]
let q_m5   = decide[3]
let q_p5   = decide[4]
let q_p20  = decide[5]
let q_p50  = decide[6]
let q_p200 = decide[7]
let skew_ps = skew
print q_m200 q_m50 q_m20 q_m5 q_p5 q_p20 q_p50 q_p200
print clk_to_q_ps threshold_ps skew_ps
.endc
.end
