Output duty cycle at the clock spine
* ==============================================================================
* spine.sp    Ring, level shifter, buffer and spine duty cycle
* ==============================================================================
* Wire load: every net between blocks carries 5 fF to vss, as at the top level.

.option method=trap
.param vr   = 0.42
.param fclk = 100e6
.param tclk = {1/fclk}
.param tedge = 300p

* ------------------------------------------------------------------------------
* Supplies, bias and vp
* ------------------------------------------------------------------------------
* vp rests at vbp, so it is held there as in the oscillator bench. The pump
* and DAC reference inputs are the diode loads of the bias bench.
Vdd      vdd     0       {vdd}
Xbias    iref_pump iref_dac vbp vdd 0 bias
XMpump   iref_pump iref_pump vdd vdd sg13_lv_pmos w=30u l=4u ng=5 as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+5*0.34u)} pd={2*(30u+5*0.34u)}  $ as the pump's reference diode
XMdac    iref_dac iref_dac vdd vdd sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  $ as the DAC's reference diode
Evp      vp      0       vbp 0 1

* ------------------------------------------------------------------------------
* Ring with its band code and a held vint
* ------------------------------------------------------------------------------
* vint sits on a 300 pF node with a pole near 300 kHz, so a source holds it
* over the few tens of nanoseconds of a run.
Vint     vint    0       0
Vb0      band0   0       0
Vb1      band1   0       0
Vb2      band2   0       0
Xring    vint vp band0 band1 band2 ring_out vring vdd 0 ring

* ------------------------------------------------------------------------------
* Level shifter, buffer with the spine, prescaler on clk_int
* ------------------------------------------------------------------------------
* The prescaler divides by 2 with mc low. The counter's clock input on pre_out
* is an estimate, because only the load on clk_int matters here.
Xlvl     ring_out clk_int vdd 0 lvlshift
Xbuf     clk_int vdd clk_out vdd 0 buffer
Xpre     clk_int 0 pre_out pre_count vdd 0 prescaler
Ccnt     pre_out 0       3f
Clogic   pre_count 0     8f
Cspine   clk_out 0       1p

* ------------------------------------------------------------------------------
* Low-rail path
* ------------------------------------------------------------------------------
* 300 ps edges at 0.42 V through the ring's output resistance. The ring only
* reaches a rail this low at its slowest codes on the fast corner, so a source
* stands in for it at every corner.
Vsrc     src     0       pulse(0 {vr} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Rsrc     src     low_in  2k
Xlvl_low low_in clk_low_int vdd 0 lvlshift
Xbuf_low clk_low_int vdd clk_low vdd 0 buffer
Xpre_low clk_low_int 0 pre_low pre_low_count vdd 0 prescaler
Ccnt_low pre_low 0       3f
Clogic_low pre_low_count 0 8f
Cspine_low clk_low 0     1p

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vbp         vbp         0 5f
Cw_vp          vp          0 5f
Cw_iref_pump   iref_pump   0 5f
Cw_iref_dac    iref_dac    0 5f
Cw_vint        vint        0 5f
Cw_ring_out    ring_out    0 5f
Cw_vring       vring       0 5f
Cw_clk_int     clk_int     0 5f
Cw_pre_out     pre_out     0 5f
Cw_low_in      low_in      0 5f
Cw_clk_low_int clk_low_int 0 5f
Cw_pre_low     pre_low     0 5f

* Holding one ring node low for the operating point starts the ring without a kick.
.ic v(ring_out)=0

.control
set num_threads=1

* ==============================================================================
* Duty at 300 and 500 MHz on the ring
* ==============================================================================
* Each target runs on the two bands that bracket it at the coarse level the
* loop picks (band 4 near 387 MHz at mid code). vint is bisected from
* [vdd - 0.7 V, vdd] until runs lie on both sides of the target, then found
* by regula falsi (Illinois), in five runs. The bisection never runs the
* range's ends, so a search that has not crossed its target runs the near end
* once, with two more runs when that crosses it. A pair whose search still
* has not crossed its target moves one band towards it and is searched
* again, so a crossing that shifts the ladder is run on the bands the loop
* would use there. Only a pair stopped at an end band counts against the
* run, and a pair never turns back, so the search ends. The run closest to
* the target is kept. Edges and duty come from interpolated crossings on the
* vectors, not from meas, so that a ring that stops in the search gives a
* low frequency instead of a failed measurement.
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
compose target values 500e6 500e6 300e6 300e6
compose band   values 2 3 5 6
let runs      = 5
let tolerance = 0.01
let window_start = 30e-9
let window_stop  = 50e-9
let threshold = $supply / 2

* results and loop scalars, kept in the const plot
compose f_found     values 0 0 0 0
compose duty_found  values 0 0 0 0
compose vint_found  values 0 0 0 0
compose vring_found values 0 0 0 0
compose band_used   values 0 0 0 0
compose shift       values 0 0
let group = 0
let limit = 0
let end_tried = 0
let next_end = 0
let first = 0
let second = 0
let step = 0
let searched = 0
let case = 0
let run = 0
let code = 0
let level = 0
let low = 0
let high = 0
let g_low = 0
let g_high = 0
let low_known = 0
let high_known = 0
let side = 0
let error = 0
let best = 0
let frequency = 0
let duty = 0
let vring_mean = 0
let points = 0
let last = 0
let before = 0
let count = 0
let t_first = 0
let t_last = 0
let high_time = 0
let search_errors = 0

while case < 4
  let group = floor(case / 2)
  let code = band[case] + shift[group]
  let level = (code % 2) * $supply
  alter vb0 dc = $&level
  let level = (floor(code / 2) % 2) * $supply
  alter vb1 dc = $&level
  let level = floor(code / 4) * $supply
  alter vb2 dc = $&level

  let low = $supply - 0.7
  let high = $supply
  let g_low = 0
  let g_high = 0
  let low_known = 0
  let high_known = 0
  let side = 0
  let best = 1e30
  let run = 0
  let limit = runs
  let end_tried = 0
  let next_end = 0
  while run < limit

* next vint, or an end of the range
    if next_end > 0.5
      let level = high
    else
      if next_end < -0.5
        let level = low
      else
        if low_known * high_known > 0.5
          let level = low - g_low * (high - low) / (g_high - g_low)
        else
          let level = (low + high) / 2
        end
      end
    end
    alter vint dc = $&level
    tran 10p $&window_stop 0 20p

* rail, then spine edges in the window
    let vring_run = 0
    meas tran vring_run avg v(vring) from=$&window_start to=$&window_stop
    let vring_mean = vring_run
    linearize v(clk_out)
    let points = length(time)
    let last = points - 1
    let before = points - 2
    let va = v(clk_out)[0,$&before]
    let vb = v(clk_out)[1,$&last]
    let ta = time[0,$&before]
    let tb = time[1,$&last]
    let inside = ta gt window_start
    let tcross = ta + (threshold - va) * (tb - ta) / (vb - va + 1e-15)
    let rise = (va lt threshold) * (vb ge threshold) * inside
    let fall = (va ge threshold) * (vb lt threshold) * inside
    let count = mean(rise) * length(rise)
    let frequency = 0
    let duty = 0
    if count > 1.5
      let t_first = vecmin(tcross * rise + (1 - rise))
      let t_last  = vecmax(tcross * rise)
      let frequency = (count - 1) / (t_last - t_first)
      let between = (tcross gt (t_first + 1e-13)) * (tcross lt (t_last - 1e-13))
      let high_time = mean(tcross * fall * between) * length(tcross) - mean(tcross * rise * (tcross lt (t_last - 1e-13))) * length(tcross)
      let duty = 100 * high_time / (t_last - t_first)
    end

* keep the bracket, halve the far end's value when one end stays twice
    let error = frequency - target[case]
    if error < 0
      let low = level
      let g_low = error
      let low_known = 1
      if side < -0.5
        let g_high = g_high / 2
      end
      let side = -1
    else
      let high = level
      let g_high = error
      let high_known = 1
      if side > 0.5
        let g_low = g_low / 2
      end
      let side = 1
    end

    echo "search $&case band $&code run $&run: vint $&level V, $&frequency Hz, duty $&duty %"
    if abs(error) < best
      let best = abs(error)
      let f_found[case] = frequency
      let duty_found[case] = duty
      let vint_found[case] = level
      let vring_found[case] = vring_mean
    end
    destroy all
    let run = run + 1
    let searched = searched + 1

* end of the range when the target is not crossed
    if abs(next_end) > 0.5
      let next_end = 0
      if low_known * high_known < 0.5
        let limit = run
      end
    else
      if run > limit - 0.5
        if end_tried < 0.5
          if low_known * high_known < 0.5
            let end_tried = 1
            let limit = limit + 3
            let next_end = 1 - 2 * high_known
          end
        end
      end
    end
  end

* pair moved when no run crossed the target
  let first = 2 * group
  let second = first + 1
  let step = 0
  if high_known < 0.5
    if band[first] + shift[group] > 0.5
      let step = -1
    end
  end
  if low_known < 0.5
    if band[second] + shift[group] < 6.5
      let step = 1
    end
  end
  if step * shift[group] < -0.5
    let step = 0
  end
  if abs(step) > 0.5
    let shift[group] = shift[group] + step
    echo "search $&case band $&code: target not crossed, pair moves by $&step band"
    let case = first
  else
    if best > tolerance * target[case]
      let search_errors = search_errors + 1
    end
    let band_used[case] = code
    let case = case + 1
  end
end

* ==============================================================================
* Low rail, 100 MHz
* ==============================================================================
* vring falls to about 0.42 V at the slowest codes on the fast corner. Every
* input cycle must still give exactly one spine cycle. The ring is stopped so
* that this run costs little.
alter vint dc = 0
tran 50p 75n
meas tran low_in_first when v(low_in)=0.21 rise=1 td=30n
meas tran low_in_last  when v(low_in)=0.21 rise=5 td=30n
let window_start = low_in_first - 1e-9
let window_stop  = low_in_last - 1e-9
set window_start = "$&window_start"
set window_stop  = "$&window_stop"
linearize v(clk_low)
let points = length(time)
let last = points - 1
let before = points - 2
let above = v(clk_low) gt $supply / 2
let rising = above[1,$&last] - above[0,$&before]
let times = time[1,$&last]
let inside = (times gt $window_start) * (times lt $window_stop)
let hits = inside * (rising gt 0.5)
let low_rail_edges = mean(hits) * length(hits)
let low_rail_edge_errors = abs(low_rail_edges - 4)
set low_errors = "$&low_rail_edge_errors"

* ==============================================================================
* Figures
* ==============================================================================
* A search that ends more than 1 % from its target voids the run.
setplot const
if search_errors > 0.5
  echo "Error: $&search_errors frequency searches ended more than 1 % from their target"
end
let f_500_fast_mhz      = f_found[0] / 1e6
let f_500_slow_mhz      = f_found[1] / 1e6
let f_300_fast_mhz      = f_found[2] / 1e6
let f_300_slow_mhz      = f_found[3] / 1e6
let duty_500_fast_pct   = duty_found[0]
let duty_500_slow_pct   = duty_found[1]
let duty_300_fast_pct   = duty_found[2]
let duty_300_slow_pct   = duty_found[3]
let vint_500_fast_v     = vint_found[0]
let vint_500_slow_v     = vint_found[1]
let vint_300_fast_v     = vint_found[2]
let vint_300_slow_v     = vint_found[3]
let vring_500_fast_v    = vring_found[0]
let vring_500_slow_v    = vring_found[1]
let vring_300_fast_v    = vring_found[2]
let vring_300_slow_v    = vring_found[3]
let band_500_fast       = band_used[0]
let band_500_slow       = band_used[1]
let band_300_fast       = band_used[2]
let band_300_slow       = band_used[3]
print f_500_fast_mhz f_500_slow_mhz f_300_fast_mhz f_300_slow_mhz
print duty_500_fast_pct duty_500_slow_pct duty_300_fast_pct duty_300_slow_pct
print vint_500_fast_v vint_500_slow_v vint_300_fast_v vint_300_slow_v
print vring_500_fast_v vring_500_slow_v vring_300_fast_v vring_300_slow_v
print band_500_fast band_500_slow band_300_fast band_300_slow
let duty_runs    = searched
let duty_min_pct = vecmin(duty_found)
let duty_max_pct = vecmax(duty_found)
let low_rail_edge_errors = $low_errors
print duty_runs duty_min_pct duty_max_pct low_rail_edge_errors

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
