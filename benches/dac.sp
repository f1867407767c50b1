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
Vc0 c0_s vss 0
Vc1 c1_s vss 0
Vc2 c2_s vss 0
Vc3 c3_s vss 0
Vc4 c4_s vss 0
Vc5 c5_s vss 0
Vf0 f0_s vss 0
Vf1 f1_s vss 0
Vf2 f2_s vss 0
Vf3 f3_s vss 0
Vf4 f4_s vss 0
Vf5 f5_s vss 0
Vf6 f6_s vss 0
Vf7 f7_s vss 0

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

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 iref vint vdd vss dac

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
let pole_khz      = pole_hz / 1000

let steps = vfine[0,254] - vfine[1,255]
let lsb   = (vfine[0] - vfine[255]) / 255
let dnl_min_lsb = vecmin(steps) / lsb - 1
let dnl_max_lsb = vecmax(steps) / lsb - 1

print vint_c0_f0 vint_c63_f0 vint_c0_f255 vint_c32_f128 vint_c63_f255
print coarse_lsb_mv fine_lsb_mv dnl_min_lsb dnl_max_lsb i_ua_c32_f128 pole_khz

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
