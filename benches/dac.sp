DAC static transfer, fine DNL and vint pole
* ==============================================================================
* dac.sp    Static transfer and vint pole of the DAC
* ==============================================================================

* Every op goes straight to gmin stepping. Plain Newton from zero never
* converges on the PSP devices here, and skipping it halves the run time.
.option method=trap noopiter

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
Vsup      vdd  0    {vdd}
Vgnd      vss  0    0

* bias block, its pump output loaded by the pump's input diode
Xbias     iref_pump iref vbp vdd vss bias
XMpump    iref_pump iref_pump vdd vdd sg13_lv_pmos w=30u l=4u ng=5 as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+5*0.34u)} pd={2*(30u+5*0.34u)}

* wire load
Cw_iref   iref vss 5f
Cw_vint   vint vss 5f
Cw_vbp    vbp  vss 5f

* ------------------------------------------------------------------------------
* Code inputs
* ------------------------------------------------------------------------------
* Each bit holds its dc value in the op and ac runs. In a transient it steps
* from its a_ parameter to its b_ parameter at tcode.
.param tcode = 1
.param trel = 1
.param fast_a = 0
.param a_c0 = 0 b_c0 = 0
.param a_c1 = 0 b_c1 = 0
.param a_c2 = 0 b_c2 = 0
.param a_c3 = 0 b_c3 = 0
.param a_c4 = 0 b_c4 = 0
.param a_c5 = 0 b_c5 = 0
.param a_f0 = 0 b_f0 = 0
.param a_f1 = 0 b_f1 = 0
.param a_f2 = 0 b_f2 = 0
.param a_f3 = 0 b_f3 = 0
.param a_f4 = 0 b_f4 = 0
.param a_f5 = 0 b_f5 = 0
.param a_f6 = 0 b_f6 = 0
.param a_f7 = 0 b_f7 = 0
Vc0 c0_s vss dc 0 pulse({a_c0*vdd} {b_c0*vdd} {tcode} 100p 100p 1 2)
Vc1 c1_s vss dc 0 pulse({a_c1*vdd} {b_c1*vdd} {tcode} 100p 100p 1 2)
Vc2 c2_s vss dc 0 pulse({a_c2*vdd} {b_c2*vdd} {tcode} 100p 100p 1 2)
Vc3 c3_s vss dc 0 pulse({a_c3*vdd} {b_c3*vdd} {tcode} 100p 100p 1 2)
Vc4 c4_s vss dc 0 pulse({a_c4*vdd} {b_c4*vdd} {tcode} 100p 100p 1 2)
Vc5 c5_s vss dc 0 pulse({a_c5*vdd} {b_c5*vdd} {tcode} 100p 100p 1 2)
Vf0 f0_s vss dc 0 pulse({a_f0*vdd} {b_f0*vdd} {tcode} 100p 100p 1 2)
Vf1 f1_s vss dc 0 pulse({a_f1*vdd} {b_f1*vdd} {tcode} 100p 100p 1 2)
Vf2 f2_s vss dc 0 pulse({a_f2*vdd} {b_f2*vdd} {tcode} 100p 100p 1 2)
Vf3 f3_s vss dc 0 pulse({a_f3*vdd} {b_f3*vdd} {tcode} 100p 100p 1 2)
Vf4 f4_s vss dc 0 pulse({a_f4*vdd} {b_f4*vdd} {tcode} 100p 100p 1 2)
Vf5 f5_s vss dc 0 pulse({a_f5*vdd} {b_f5*vdd} {tcode} 100p 100p 1 2)
Vf6 f6_s vss dc 0 pulse({a_f6*vdd} {b_f6*vdd} {tcode} 100p 100p 1 2)
Vf7 f7_s vss dc 0 pulse({a_f7*vdd} {b_f7*vdd} {tcode} 100p 100p 1 2)
Vfast fast_s vss dc 0 pwl(0 {fast_a*vdd} {trel} {fast_a*vdd} {trel+100p} 0)

* source impedance of the logic
Rc0 c0_s c0 1k
Rc1 c1_s c1 1k
Rc2 c2_s c2 1k
Rc3 c3_s c3 1k
Rc4 c4_s c4 1k
Rc5 c5_s c5 1k
Rf0 f0_s f0 1k
Rf1 f1_s f1 1k
Rf2 f2_s f2 1k
Rf3 f3_s f3 1k
Rf4 f4_s f4 1k
Rf5 f5_s f5 1k
Rf6 f6_s f6 1k
Rf7 f7_s f7 1k
Rfast fast_s fast 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fast iref vint vdd vss dac

* follower gate, estimated
Cfollow   vint vss 200f

* The pole is read from the impedance at vint. A probe at iref would add the
* pole of the bias filter.
Iprobe    vss  vint dc 0 ac 1

.control
set num_threads=1
op
let vsup = v(vdd)
define bit(code, n) floor(code/2^n) - 2*floor(code/2^(n+1))

* Bookkeeping lives in the const plot because every op opens a new plot.
setplot const
let vsup  = op1.vsup
let clist = vector(5)
let flist = vector(5)
let vend  = vector(5)
let vfine = vector(256)
destroy all
let clist[1] = 63
let flist[2] = 255
let clist[3] = 32
let flist[3] = 128
let clist[4] = 63
let flist[4] = 255

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Runs 0 to 4 hold the end and middle codes, runs 5 to 260 step the fine code
* with the coarse code at 32. Every code is a fresh op point because CL is large.
let run = 0
while run < 261
  if run < 5
    let cc = clist[run]
    let ff = flist[run]
  else
    let cc = 32
    let ff = run - 5
  end

  let b = 0
  while b < 6
    let level = bit(cc, b) * vsup
    set lvs = "$&level"
    set bn = "$&b"
    alter vc$bn dc = $lvs
    let b = b + 1
  end
  let b = 0
  while b < 8
    let level = bit(ff, b) * vsup
    set lvs = "$&level"
    set bn = "$&b"
    alter vf$bn dc = $lvs
    let b = b + 1
  end

  op
  let vnow = v(vint)
  set vnow = "$&vnow"
  setplot const
  destroy all
  if run < 5
    let vend[run] = $vnow
  else
    let vfine[run - 5] = $vnow
  end
  let run = run + 1
end

* ------------------------------------------------------------------------------
* vint pole at coarse 32, fine 128
* ------------------------------------------------------------------------------
alter vc5 dc = $&vsup
alter vf7 dc = $&vsup
let b = 0
while b < 5
  set bn = "$&b"
  alter vc$bn dc = 0
  let b = b + 1
end
let b = 0
while b < 7
  set bn = "$&b"
  alter vf$bn dc = 0
  let b = b + 1
end
ac dec 40 1k 100meg
let zmag = mag(v(vint))
let zdc  = zmag[0]
meas ac pole_hz when zmag = zdc/sqrt(2)
set track_value = "$&pole_hz"
set track_plot = $curplot

* ------------------------------------------------------------------------------
* Fast mode at coarse 32, fine 128
* ------------------------------------------------------------------------------
* The switch's on-resistance comes from its gds in tracking, the off switch's
* leakage and the idle buffer's, through its open output switch, from their
* channel currents, and the buffer's supply from its tail and its two PMOS
* copies.
op
let ron_now = 1 / @n.xdac.xmsw.nsg13_lv_pmos[gds]
let idle_now = abs(@n.xdac.xmbo.nsg13_lv_pmos[ids])
set ron_value = "$&ron_now"
set idle_value = "$&idle_now"
alter vfast dc = $&vsup
op
let leak_now = abs(@n.xdac.xmsw.nsg13_lv_pmos[ids])
let tail_now = abs(@n.xdac.xmbt.nsg13_lv_nmos[ids]) + abs(@n.xdac.xmb5.nsg13_lv_pmos[ids]) + abs(@n.xdac.xmb6.nsg13_lv_pmos[ids])
let offset_now = v(xdac.vcl) - v(vint)
set leak_value = "$&leak_now"
set offset_value = "$&offset_now"
set tail_value = "$&tail_now"
ac dec 40 1k 100meg
let zmag = mag(v(vint))
let zdc  = zmag[0]
meas ac fast_pole_hz when zmag = zdc/sqrt(2)
set fast_value = "$&fast_pole_hz"

* vint at 25 MHz in tracking, where the switch's resistance shows, against
* a plain capacitor that gives the same pole
setplot $track_plot
let z25_track = mag(v(vint))
meas ac z25 find z25_track at=25e6
let z25_plain = pole_hz * zdc / 25e6
let z25_ratio_now = z25 / z25_plain
set z25_value = "$&z25"
set z25_ratio = "$&z25_ratio_now"

* ------------------------------------------------------------------------------
* DC shift of fast mode, fine 0, 128 and 255 at coarse 32
* ------------------------------------------------------------------------------
setplot const
let shift = vector(3)
let slot = 0
foreach code 0 128 255
  let b = 0
  while b < 8
    let level = bit($code, b) * vsup
    set lvs = "$&level"
    set bn = "$&b"
    alter vf$bn dc = $lvs
    let b = b + 1
  end
  alter vfast dc = 0
  op
  let vnow = v(vint)
  set vtrack = "$&vnow"
  alter vfast dc = $&vsup
  op
  let vnow = v(vint)
  set vfast = "$&vnow"
  setplot const
  let shift[slot] = 1000 * ($vfast - $vtrack)
  let slot = slot + 1
end
let shift_worst = shift[0]
if abs(shift[1]) gt abs(shift_worst)
  let shift_worst = shift[1]
end
if abs(shift[2]) gt abs(shift_worst)
  let shift_worst = shift[2]
end

* ------------------------------------------------------------------------------
* Release after a code change in fast mode
* ------------------------------------------------------------------------------
* In fast mode the fine code steps between 64 and 192 at coarse 32 (about
* 40 mV on vint) at 10 ns, and fast is released one fast time constant later.
* The kick is vint's move over the 5 ns after the release, and the lag the
* gap between vint and the parked plate just before it.
let tau = 1 / (2 * pi * $fast_value)
let t_release = 10e-9 + tau
let t_after = t_release + 5e-9
let t_stop = t_release + 10e-9
set trel_value = "$&t_release"
set tafter = "$&t_after"
set tstop = "$&t_stop"
alterparam tcode = 10e-9
alterparam trel = $trel_value
alterparam fast_a = 1
alterparam a_c5 = 1
alterparam b_c5 = 1
let kick = vector(2)
let lag = vector(2)
let case = 0
foreach from 64 192
  if $from = 64
    set to = 192
  else
    set to = 64
  end
  let b = 0
  while b < 8
    let level_a = bit($from, b)
    let level_b = bit($to, b)
    set la = "$&level_a"
    set lb = "$&level_b"
    set bn = "$&b"
    alterparam a_f$bn = $la
    alterparam b_f$bn = $lb
    let b = b + 1
  end
  reset
  tran 0.1n $tstop 0 0.2n
  meas tran v_before find v(vint) at=$trel_value
  meas tran v_after find v(vint) at=$tafter
  meas tran v_parked find v(xdac.vcl) at=$trel_value
  let kick_now = 1000 * (v_after - v_before)
  let lag_now = 1000 * (v_before - v_parked)
  set kick_value = "$&kick_now"
  set lag_value = "$&lag_now"
  setplot const
  let kick[case] = $kick_value
  let lag[case] = $lag_value
  let case = case + 1
end
let kick_worst = kick[0]
if abs(kick[1]) gt abs(kick_worst)
  let kick_worst = kick[1]
end
let lag_worst = lag[0]
if abs(lag[1]) gt abs(lag_worst)
  let lag_worst = lag[1]
end

* ------------------------------------------------------------------------------
* Coarse step at the logic's carries
* ------------------------------------------------------------------------------
* A carry adds one coarse step from fine 223 on and moves the fine code back
* by the logic's fixed count. The step is read in the fine LSB local to the
* carry, over fine 186 to 223, at coarse 4 to 5 (one unit switched) and at
* the binary carries 15 to 16, 31 to 32 and 47 to 48 (every lower bit off).
alter vfast dc = 0
setplot const
let carry = vector(4)
let slot = 0
foreach level 4 15 31 47
  let vcarry = vector(3)
  let point = 0
  while point < 3
    if point = 0
      let cc = $level
      let ff = 223
    end
    if point = 1
      let cc = $level
      let ff = 186
    end
    if point = 2
      let cc = $level + 1
      let ff = 186
    end
    let b = 0
    while b < 6
      let lv = bit(cc, b) * vsup
      set lvs = "$&lv"
      set bn = "$&b"
      alter vc$bn dc = $lvs
      let b = b + 1
    end
    let b = 0
    while b < 8
      let lv = bit(ff, b) * vsup
      set lvs = "$&lv"
      set bn = "$&b"
      alter vf$bn dc = $lvs
      let b = b + 1
    end
    op
    let vnow = v(vint)
    set vnow = "$&vnow"
    setplot const
    destroy all
    let vcarry[point] = $vnow
    let point = point + 1
  end
  let carry[slot] = 37 * (vcarry[1] - vcarry[2]) / (vcarry[1] - vcarry[0])
  let slot = slot + 1
end
let carry_lsb_min = vecmin(carry)
let carry_lsb_max = vecmax(carry)
print carry_lsb_min carry_lsb_max

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let vint_c0_f0    = vend[0]
let vint_c63_f0   = vend[1]
let vint_c0_f255  = vend[2]
let vint_c32_f128 = vend[3]
let vint_c63_f255 = vend[4]
let coarse_lsb_mv = 1000 * (vend[0] - vend[1]) / 63
let fine_lsb_mv   = 1000 * (vfine[0] - vfine[255]) / 255
* RL current from the drop over the nominal 1.8 kohm, CL gate leak included
let i_ua_c32_f128 = 1e6 * (vsup - vend[3]) / 1800
let pole_khz      = $track_value / 1000

let steps = vfine[0,254] - vfine[1,255]
let lsb   = (vfine[0] - vfine[255]) / 255
let dnl_min_lsb = vecmin(steps) / lsb - 1
let dnl_max_lsb = vecmax(steps) / lsb - 1

print vint_c0_f0 vint_c63_f0 vint_c0_f255 vint_c32_f128 vint_c63_f255
print coarse_lsb_mv fine_lsb_mv dnl_min_lsb dnl_max_lsb i_ua_c32_f128 pole_khz

let track_pole_khz     = $track_value / 1000
let fast_pole_khz      = $fast_value / 1000
let fast_pole_ratio    = fast_pole_khz / track_pole_khz
let z25_ohm            = $z25_value
let z25_ratio          = $z25_ratio
let fast_dc_shift_mv   = shift_worst
let release_kick_mv    = kick_worst
let release_lag_mv     = lag_worst
let switch_ron_ohm     = $ron_value
let switch_leak_na     = 1e9 * $leak_value
let buffer_idle_na     = 1e9 * $idle_value
let buffer_ua          = 1e6 * $tail_value
let buffer_offset_mv   = 1e3 * $offset_value
print track_pole_khz fast_pole_khz fast_pole_ratio z25_ohm z25_ratio
print fast_dc_shift_mv release_kick_mv release_lag_mv
print switch_ron_ohm switch_leak_na buffer_idle_na buffer_ua buffer_offset_mv

* ------------------------------------------------------------------------------
* Own CPU time
* ------------------------------------------------------------------------------
* ngspice has no function for its own CPU time, so a shell copies this
* process's counts from /proc into a script that is then sourced.
shell sh -c "echo '*ng_script' > bench_cpu.sc"
shell sh -c "echo .control >> bench_cpu.sc"
shell sh -c "cut -d ' ' -f 14,15 /proc/$$/stat | sed 's/ / + /; s/^/let cpu_ticks = /' >> bench_cpu.sc"
shell sh -c "echo let tick_hz = `getconf CLK_TCK` >> bench_cpu.sc"
shell sh -c "echo .endc >> bench_cpu.sc"
source bench_cpu.sc
let bench_cpu_s = cpu_ticks / tick_hz
print bench_cpu_s
.endc
.end
