Phase detector, pump and retiming flop at the lock point
* ==============================================================================
* pfd.sp    Reset pulse, dead zone and retiming threshold
* ==============================================================================
* Wire load: every net between blocks carries 5 fF to vss, as at the top level.

.option method=trap
.param off = 0
.param held = 0
.param release = 1
.param force_up = 0
.param force_dn = 0
.param sel0 = 0
.param sel1 = 0
.param sel2 = 1

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}

.subckt tb_inv a y vdd vss
XMN      y  a  vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
XMP      y  a  vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
.ends tb_inv

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* Edges at 2 ns and 12 ns, with fb moved by off (positive when fb lags ref).
* The first pair clears the detector, the second is measured. A 10 ns period
* keeps the run short, and the detector sees only rising edges.
Vref     refs    0       pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vfb      fbs     0       pulse(0 {vdd} {2n+off} 100p 100p 4.9n 10n)
Vfbb     fbbs    0       pulse({vdd} 0 {2n+off} 100p 100p 4.9n 10n)
Rref     refs    refr    1k
Rfb      fbs     fbr     1k
Rfbb     fbbs    fbbr    1k
Xref1    refr    refm    vdd 0 tb_inv
Xref2    refm    ref     vdd 0 tb_inv
Xfb1     fbr     fbm     vdd 0 tb_inv
Xfb2     fbm     fb      vdd 0 tb_inv
Xfbb1    fbbr    fbbm    vdd 0 tb_inv
Xfbb2    fbbm    fbb     vdd 0 tb_inv

* ------------------------------------------------------------------------------
* Hold and forces
* ------------------------------------------------------------------------------
* With held set, hold stays high until release and then falls in 50 ps.
Vhold    hold    0       pwl(0 {held*vdd} {release} {held*vdd} {release+50p} 0)
Vfu      fup     0       {force_up*vdd}
Vfd      fdn     0       {force_dn*vdd}

* ------------------------------------------------------------------------------
* Detector, pump at isel 4, bias and flop
* ------------------------------------------------------------------------------
Vsel0    isel0   0       {sel0*vdd}
Vsel1    isel1   0       {sel1*vdd}
Vsel2    isel2   0       {sel2*vdd}
Xbias    iref_pump iref_dac vbp vdd 0 bias
Xpfd     ref fb hold fup fdn up upb dn dnb vdd 0 pfd
Xpump    up upb dn dnb isel0 isel1 isel2 iref_pump vbp vp vdd 0 pump
Xret     ref fb fbb early early_b vdd 0 retime

* DAC input diode on the second bias output
XMdac    iref_dac iref_dac vdd vdd sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}

* logic flop inputs on ref, early and early_b
Cref_clk ref     0       3f
Cearly   early   0       3f
Cearly_b early_b 0       3f

* wire load
Cw_ref   ref     0       5f
Cw_fb    fb      0       5f
Cw_fbb   fbb     0       5f
Cw_up    up      0       5f
Cw_upb   upb     0       5f
Cw_dn    dn      0       5f
Cw_dnb   dnb     0       5f
Cw_vp    vp      0       5f
Cw_vbp   vbp     0       5f
Cw_ip    iref_pump 0     5f
Cw_id    iref_dac  0     5f
Cw_e     early   0       5f
Cw_eb    early_b 0       5f
Cw_hold  hold    0       5f
Cw_fup   fup     0       5f
Cw_fdn   fdn     0       5f

* The operating point can leave a detector flop set, which runs the pump before
* the first edge, so both flops start cleared.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.xfu.qb)={vdd} v(xpfd.xfd.qb)={vdd}
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.xfu.qb)={vdd} v(xpfd.xfd.qb)={vdd}


.control
set num_threads=1

* ==============================================================================
* Rp and Cp2, from the netlist
* ==============================================================================
* The junctions and wire on vp add under 1 % to Cp2 and are left out.
op
let vhalf = v(vdd) / 2
set vm = "$&vhalf"
let rp_now = @n.xpump.xrp.nr1[r_dc]
let cvp_now = @c.xpump.xcp.c1[capacitance]
set rp_value = "$&rp_now"
set cvp_value = "$&cvp_now"

* ==============================================================================
* Net charge over the measured edge
* ==============================================================================
* The charge is what Cp2 holds 3 ns after the edge, plus what has left through
* Rp by then. Both values come from the run's own netlist.
set tags    = ( z m5 p5 m10 p10 m20 p20 )
set offsets = ( 0 -5 5 -10 10 -20 20 )
set index = 1
foreach tag $tags
  set offset = $offsets[$index]
  let delay = $offset * 1e-12
  set td = "$&delay"
  alterparam off = $td
  reset
  tran 2p 16n 0 10p
  meas tran te_$tag when v(ref)=$vm rise=2
  let t1 = te_$tag - 0.5e-9
  let t2 = te_$tag + 3e-9
  meas tran va_$tag find v(vp) at=$&t1
  meas tran vb_$tag find v(vp) at=$&t2
  let irp = (v(vp) - v(vbp)) / $rp_value
  meas tran qr_$tag integ irp from=$&t1 to=$&t2
  let charge = ($cvp_value * (vb_$tag - va_$tag) + qr_$tag) * 1e15
  set q_$tag = "$&charge"
  echo "charge_fc_$tag = $&charge"
  if $offset = 0
    meas tran ur when v(up)=$vm rise=1 td=$&t1
    meas tran uf when v(up)=$vm fall=1 td=$&t1
    meas tran dr when v(dn)=$vm rise=1 td=$&t1
    meas tran df when v(dn)=$vm fall=1 td=$&t1
    let both = (min(uf, df) - max(ur, dr)) * 1e12
    set reset_value = "$&both"
  end
  let next = $index + 1
  set index = "$&next"
end

* ==============================================================================
* Dead zone
* ==============================================================================
* Charges are taken against the zero-offset charge. Each offset must give the
* sign of the offset and more charge than the smaller offset beside it.
setplot const
let dq = vector(7)
let dq[1] = $q_m5 - $q_z
let dq[2] = $q_p5 - $q_z
let dq[3] = $q_m10 - $q_z
let dq[4] = $q_p10 - $q_z
let dq[5] = $q_m20 - $q_z
let dq[6] = $q_p20 - $q_z
let errors = 0
let errors = errors + (dq[1] ge 0) + (dq[3] ge dq[1]) + (dq[5] ge dq[3])
let errors = errors + (dq[2] le 0) + (dq[4] le dq[2]) + (dq[6] le dq[4])
let gain = vector(6)
let gain[0] = -dq[1] / 5
let gain[1] =  dq[2] / 5
let gain[2] = -dq[3] / 10
let gain[3] =  dq[4] / 10
let gain[4] = -dq[5] / 20
let gain[5] =  dq[6] / 20

* ==============================================================================
* Balance point and retiming threshold
* ==============================================================================
* The balance point is the offset of zero net charge, from a straight line
* through the charges at plus and minus 20 ps.
let slope = (dq[6] - dq[5]) / 40
let balance = -$q_z / slope

* The flop says early (q high) while fb leads, so the threshold is bisected
* between offsets 100 ps either side of the balance point.
let lo = balance - 100
let hi = balance + 100
let step = 0
while step < 6
  setplot const
  let mid = (lo + hi) / 2
  let delay = mid * 1e-12
  set td = "$&delay"
  alterparam off = $td
  reset
  tran 2p 15n 0 10p
  let decision = v(early)[length(v(early)) - 1] gt $vm
  set dnow = "$&decision"
  setplot const
  if $dnow
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let threshold = (lo + hi) / 2

* ==============================================================================
* Release of the hold
* ==============================================================================
* Ref and fb run in phase while hold is high, and hold falls either 1 ns after
* ref's edge at 22 ns or 200 ps before its edge at 32 ns. Each held run is set
* against a run that was never held. The held run's window starts 0.5 ns
* before the release, the free run's at 31.3 ns, after its cycle at 22 ns has
* settled, and both end 3 ns after the edge at 52 ns, so each holds the same
* three edges. The charge taken is the difference of their net charge into vp.
* The vp figure is the largest difference between the two runs' vp steps over
* the edges at 32, 42 and 52 ns (0.4 ns before to 3.1 ns after each), or the
* held run's own step over a release clear of those edges, whichever is larger.
setplot const
let edges = vector(3)
let edges[0] = 32e-9
let edges[1] = 42e-9
let edges[2] = 52e-9
let steps_free = vector(3)
alterparam off = 0
alterparam held = 0
reset
tran 2p 56n 0 10p
meas tran fa_start find v(vp) at=31.3e-9
meas tran fa_end find v(vp) at=55e-9
let irp = (v(vp) - v(vbp)) / $rp_value
meas tran fa_rp integ irp from=31.3e-9 to=55e-9
let qa = $cvp_value * (fa_end - fa_start) + fa_rp
set qa_value = "$&qa"
set free_plot = $curplot
foreach k 0 1 2
  setplot $free_plot
  let ta = edges[$k] - 0.4e-9
  let tb = edges[$k] + 3.1e-9
  meas tran step_a find v(vp) at=$&ta
  meas tran step_b find v(vp) at=$&tb
  let step_now = step_b - step_a
  set step_value = "$&step_now"
  setplot const
  let steps_free[$k] = $step_value
end
let release_times = vector(2)
let release_times[0] = 23e-9
let release_times[1] = 31.8e-9
let release_q = vector(2)
let release_v = vector(2)
let case = 0
while case < 2
  let t_release = release_times[case]
  let t1 = t_release - 0.5e-9
  let t2 = t_release + 3e-9
  set trel = "$&t_release"
  set tfrom = "$&t1"
  set tto = "$&t2"

  alterparam held = 1
  alterparam release = $trel
  reset
  tran 2p 56n 0 10p
  meas tran fb_start find v(vp) at=$tfrom
  meas tran fb_end find v(vp) at=55e-9
  let irp = (v(vp) - v(vbp)) / $rp_value
  meas tran fb_rp integ irp from=$tfrom to=55e-9
  let qb = $cvp_value * (fb_end - fb_start) + fb_rp
  set qb_value = "$&qb"
  let gap_max = 0
  if t2 lt 31.6e-9
    meas tran own_end find v(vp) at=$tto
    let gap_max = abs(own_end - fb_start)
  end
  foreach k 0 1 2
    let ta = edges[$k] - 0.4e-9
    let tb = edges[$k] + 3.1e-9
    meas tran step_a find v(vp) at=$&ta
    meas tran step_b find v(vp) at=$&tb
    let gap = abs(step_b - step_a - steps_free[$k])
    if gap gt gap_max
      let gap_max = gap
    end
  end
  set gap_value = "$&gap_max"

  setplot const
  let release_q[case] = ($qb_value - $qa_value) * 1e15
  let release_v[case] = $gap_value * 1000
  let case = case + 1
end
alterparam held = 0
alterparam release = 1

* ==============================================================================
* Forced currents
* ==============================================================================
* Held, with up or down forced on at isel 0 and 7, vp settles where the pump's
* current meets Rp and vbp's own impedance. Levels are taken against vbp at
* rest, currents from the drop across Rp.
alterparam held = 1
reset
op
let vbp_rest = v(vbp)
set vbp_rest = "$&vbp_rest"
setplot const
let forced = vector(8)
let slot = 0
foreach sel 0 7
  if $sel = 7
    alterparam sel0 = 1
    alterparam sel1 = 1
    alterparam sel2 = 1
  else
    alterparam sel0 = 0
    alterparam sel1 = 0
    alterparam sel2 = 0
  end
  foreach side 1 2
    if $side = 1
      alterparam force_up = 1
      alterparam force_dn = 0
    else
      alterparam force_up = 0
      alterparam force_dn = 1
    end
    reset
    op
    let level = v(vp) - $vbp_rest
    let current = (v(vp) - v(vbp)) / $rp_value
    set level_value = "$&level"
    set current_value = "$&current"
    setplot const
    let forced[slot] = $level_value * 1000
    let forced[slot + 1] = $current_value * 1e6
    let slot = slot + 2
  end
end
alterparam force_up = 0
alterparam force_dn = 0
alterparam held = 0
alterparam sel0 = 0
alterparam sel1 = 0
alterparam sel2 = 1

* ==============================================================================
* Figures
* ==============================================================================
let reset_pulse_ps            = $reset_value
let rp_kohm                   = $rp_value / 1000
let cp_pf                     = $cvp_value * 1e12
let charge_zero_fc            = $q_z
let charge_gain_min_fc_per_ps = vecmin(gain)
let dead_zone_errors          = errors
let balance_ps                = balance
let retime_threshold_ps       = threshold
let retime_offset_ps          = abs(threshold - balance)
print reset_pulse_ps rp_kohm cp_pf charge_zero_fc
print charge_gain_min_fc_per_ps dead_zone_errors
print balance_ps retime_threshold_ps retime_offset_ps

let release_mid_charge_fc     = release_q[0]
let release_edge_charge_fc    = release_q[1]
let release_mid_vp_mv         = release_v[0]
let release_edge_vp_mv        = release_v[1]
let release_charge_fc         = release_q[0]
if abs(release_q[1]) gt abs(release_q[0])
  let release_charge_fc       = release_q[1]
end
let release_vp_mv             = vecmax(release_v)
print release_mid_charge_fc release_edge_charge_fc release_charge_fc
let cycle_vp_mv               = 1e3 * abs(steps_free[0])
print release_mid_vp_mv release_edge_vp_mv release_vp_mv cycle_vp_mv

let vbp_rest_v                = $vbp_rest
let forced_up_mv_isel0        = forced[0]
let forced_up_ua_isel0        = forced[1]
let forced_dn_mv_isel0        = forced[2]
let forced_dn_ua_isel0        = forced[3]
let forced_up_mv_isel7        = forced[4]
let forced_up_ua_isel7        = forced[5]
let forced_dn_mv_isel7        = forced[6]
let forced_dn_ua_isel7        = forced[7]
print vbp_rest_v
print forced_up_mv_isel0 forced_up_ua_isel0 forced_dn_mv_isel0 forced_dn_ua_isel0
print forced_up_mv_isel7 forced_up_ua_isel7 forced_dn_mv_isel7 forced_dn_ua_isel7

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
