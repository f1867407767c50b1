ring oscillator bench
* ==============================================================================
* ring.sp    Regulated ring frequency, gains and current
* ==============================================================================
.option method=trap

* ==============================================================================
* Supply and controls
* ==============================================================================
Vdd     vdd     0       {vdd}

* vint from the RL CL node, vp from the pump node
Vint    int_src 0       {vdd-0.2}
Rint    int_src vint    1.8k
Cint    vint    0       300p
Vvp     vp_src  0       0.7
Rvp     vp_src  vp      5k
Cvp     vp      0       2p

* band code, static logic levels
Vb0     b0_src  0       0
Vb1     b1_src  0       0
Vb2     b2_src  0       0
Rb0     b0_src  band0   1k
Rb1     b1_src  band1   1k
Rb2     b2_src  band2   1k

* ==============================================================================
* Ring under test
* ==============================================================================
Xring   vint vp band0 band1 band2 out vring vdd 0 ring

* level shifter input, estimated
Cload   out     0       5f

* Holding one node low for the operating point starts the ring without a kick.
.ic v(out)=0

* ==============================================================================
* Runs
* ==============================================================================
.control
set num_threads=1
op
let vnom = v(vdd)
set vsup = "$&vnom"

* Result vectors live in the const plot, so every tran plot can reach them.
setplot const

* cases: 0-7 bands at mid, 8-15 bands at vint=vdd, 16-23 bands at vint=vdd-0.55,
* 24 fast, 25 slow, 26-27 vp step, 28-29 vint step, 30-31 vdd step
compose code  values 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 7 4 4 4 4 4 4
compose dint  values 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0 0 0 0 0 0 0 0 0.55 0.55 0.55 0.55 0.55 0.55 0.55 0.55 0 0.55 0.2 0.2 0.22 0.18 0.2 0.2
compose vpset values 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.85 0.55 0.68 0.72 0.7 0.7 0.7 0.7
compose dvdd  values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
* compose would read "0 -0.02" as a difference, so the signed steps are set alone.
let dvdd[30] = -0.02
let dvdd[31] = 0.02
* expected period at tt in ns, rescaled within each group by the last run
compose grp   values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 1 2 0 0 0 0 0 0
compose scl   values 1 1 1
compose pest  values 1.22 1.42 1.64 1.91 2.21 2.56 2.97 3.45 0.77 0.89 1.03 1.2 1.39 1.62 1.88 2.18 9.9 11.5 13.4 15.6 18.1 21 24.4 28.3 0.63 29.7 2.27 2.16 2.37 2.08 2.21 2.21

let ncyc    = 8
let nostart = 0
let stepmin = 1e9

* loop scalars, made here so that they stay in the const plot
let c      = 0
let try    = 0
let swing  = 0
let g      = 0
let npts   = 0
let last1  = 0
let last2  = 0
let ncross = 0
let tfirst = 0
let tlast  = 0
let sup    = 0
let b0v    = 0
let b1v    = 0
let b2v    = 0
let vi     = 0
let vpv    = 0
let guess  = 0
let tp     = 0
let tmax   = 0
let settle = 0
let tstop  = 0
let th     = 0
let vr     = 0
let is     = 0
let spc    = 0
compose fres  values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose vres  values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose ires  values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

let idx = 0
while idx < 32
  let c    = code[idx]
  let sup  = $vsup + dvdd[idx]
  let b0v  = (c % 2) * sup
  let b1v  = (floor(c / 2) % 2) * sup
  let b2v  = floor(c / 4) * sup
  let vi   = $vsup - dint[idx]
  let vpv  = vpset[idx]
  alter vdd dc = $&sup
  alter vint dc = $&vi
  alter vvp dc = $&vpv
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v

  let g = grp[idx]
  let guess = pest[idx] * 1e-9 * scl[g]
  let tp = 0
  let try = 0
  while try < 3
    let tmax   = guess / 70
    let settle = 12e-9
    if settle < 4 * guess
      let settle = 4 * guess
    end
    let tstop  = settle + (ncyc + 4) * guess
    tran 5p $&tstop 0 $&tmax

* A run with under 50 steps a cycle is repeated once at the measured period.
* Rising crossings are found on the vectors, not by meas, so that a ring that
* stops or runs slow gives a count instead of a failed measurement.
    let vr_run = -1
    let is_run = 1
    meas tran vr_run avg v(vring) from=$&settle to=$&tstop
    meas tran is_run avg i(vdd) from=$&settle to=$&tstop
    let vr = vr_run
    let is = is_run
    let th = vr / 2
    let npts  = length(time)
    let last2 = npts - 2
    let last1 = npts - 1
    let va = v(out)[0,$&last2]
    let vb = v(out)[1,$&last1]
    let ta = time[0,$&last2]
    let tb = time[1,$&last1]
    let late = ta gt settle
    let rise = (va lt th) * (vb ge th) * late
    let tcross = ta + (th - va) * (tb - ta) / (vb - va + 1e-15)
    let ncross = mean(rise) * length(rise)
    let swing = vecmax(va * late) - vecmin(va * late + vr * (1 - late))
    if ncross > 2
      let tfirst = vecmin(tcross * rise + (1 - rise))
      let tlast  = vecmax(tcross * rise)
      let tp = (tlast - tfirst) / (ncross - 1)
      let scl[g] = tp / (pest[idx] * 1e-9)
      let try = 3
      if tp < 50 * tmax & tmax > tp / 70
        let guess = tp
        let try = 2
      end
    else
      if swing > th
        let guess = 4 * guess
        let try = try + 1
      else
        let try = 3
      end
    end
  end

* the first run sets the corner scale for every group
  if idx = 0 & tp > 0
    let scl[1] = scl[0]
    let scl[2] = scl[0]
  end

  if tp > 0
    let fres[idx] = 1e-6 / tp
    let spc = tp / tmax
    if spc < stepmin
      let stepmin = spc
    end
  else
    let fres[idx] = 0
    let nostart = nostart + 1
  end
  let vres[idx] = vr
  let ires[idx] = -1e6 * is
  let idx = idx + 1
end

* ==============================================================================
* Figures
* ==============================================================================
setplot const
let fb0  = fres[0]
let fb1  = fres[1]
let fb2  = fres[2]
let fb3  = fres[3]
let fb4  = fres[4]
let fb5  = fres[5]
let fb6  = fres[6]
let fb7  = fres[7]
let ffast = fres[24]
let fslow = fres[25]
let kp   = (fres[27] - fres[26]) / 0.04
let kint = (fres[29] - fres[28]) / 0.04
let kvdd = (fres[31] - fres[30]) / 0.04
let vrfast = vres[24]
let vrslow = vres[25]
let vrmid  = vres[4]
let imid   = ires[4]
let pmid   = imid * $vsup / 1000

* band ladder at the mid setting
let step = fres[0,6] / (fres[1,7] + 1e-6)
let ratiomax = vecmax(step)
let ratiomin = vecmin(step)
let span = fres[0] / (fres[7] + 1e-6)

* band ranges over vint, overlap as a share of the narrower band
let hi  = fres[8,15]
let lo  = fres[16,23]
let wid = hi - lo
let ovl = hi[1,7] - lo[0,6]
let narrow = wid[0,6]
let widnext = wid[1,7]
let k = 0
while k < 7
  if widnext[k] < narrow[k]
    let narrow[k] = widnext[k]
  end
  let k = k + 1
end
let ovlpct = 100 * vecmin(ovl / (narrow + 1e-6))
let flow  = fres[23]
let fhigh = fres[8]

* accuracy and start-up checks
let fmin = vecmin(fres)

echo "f_b0_fast_mhz = $&ffast"
echo "f_b7_slow_mhz = $&fslow"
echo "f_band0_mhz = $&fb0"
echo "f_band1_mhz = $&fb1"
echo "f_band2_mhz = $&fb2"
echo "f_band3_mhz = $&fb3"
echo "f_band4_mhz = $&fb4"
echo "f_band5_mhz = $&fb5"
echo "f_band6_mhz = $&fb6"
echo "f_band7_mhz = $&fb7"
echo "band_step_max = $&ratiomax"
echo "band_step_min = $&ratiomin"
echo "band_span = $&span"
echo "kp_mhz_per_v = $&kp"
echo "kint_mhz_per_v = $&kint"
echo "kvdd_mhz_per_v = $&kvdd"
echo "vring_fast_v = $&vrfast"
echo "vring_slow_v = $&vrslow"
echo "vring_mid_v = $&vrmid"
echo "i_ring_ua = $&imid"
echo "p_ring_mw = $&pmid"
echo "f_range_low_mhz = $&flow"
echo "f_range_high_mhz = $&fhigh"
echo "band_overlap_min_pct = $&ovlpct"
echo "steps_per_cycle_min = $&stepmin"
echo "f_any_min_mhz = $&fmin"
echo "runs_not_oscillating = $&nostart"
.endc
.end
