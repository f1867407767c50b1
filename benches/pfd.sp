Phase detector, pump and retiming flop at the lock point
* ==============================================================================
* pfd.sp    Reset pulse, dead zone and retiming threshold
* ==============================================================================
* Wire load: every net between blocks carries 5 fF to vss, as at the top level.

.option method=trap
.param off = 0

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
* Detector, pump at isel 4, bias and flop
* ------------------------------------------------------------------------------
Vsel     isel2   0       {vdd}
Xbias    iref_pump iref_dac vbp vdd 0 bias
Xpfd     ref fb up upb dn dnb vdd 0 pfd
Xpump    up upb dn dnb 0 0 isel2 iref_pump vbp vp vdd 0 pump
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
