Charge pump testbench at the lock point
* ==============================================================================
* pump.sp    Pump currents, up/down mismatch and lock charge
* ==============================================================================
* Wire load: every net between blocks carries 5 fF to vss, as at the top level.

.option method=trap

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Static currents with vp forced, own bias block
* ------------------------------------------------------------------------------
Xbias    iref     iref_dac  vbp  vdd 0 bias
XMdac    iref_dac iref_dac  vdd  vdd sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}
Vup      up      0       0
Vupb     upb     0       {vdd}
Vdn      dn      0       0
Vdnb     dnb     0       {vdd}
Vsel0    isel0   0       0
Vsel1    isel1   0       0
Vsel2    isel2   0       0
Vvp      vp      0       0.7
Xdut     up upb dn dnb isel0 isel1 isel2 iref vbp vp vdd 0 pump
Cw_iref  iref    0       5f
Cw_vbp   vbp     0       5f

* ------------------------------------------------------------------------------
* Lock charge, detector driving the pump at isel 4, own bias block
* ------------------------------------------------------------------------------
.subckt tb_inv a y vdd vss
XMN      y  a  vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
XMP      y  a  vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
.ends tb_inv

* Equal edges at 2 ns and 12 ns. The first pair clears the detector, the
* second is measured.
Vref     refs    0       pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vfb      fbs     0       pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rref     refs    refr    1k
Rfb      fbs     fbr     1k
Xref1    refr    refm    vdd 0 tb_inv
Xref2    refm    ref     vdd 0 tb_inv
Xfb1     fbr     fbm     vdd 0 tb_inv
Xfb2     fbm     fb      vdd 0 tb_inv

Vlsel2   lsel2   0       {vdd}
Xbiasl   irefl   irefl_dac vbpl vdd 0 bias
XMdacl   irefl_dac irefl_dac vdd vdd sg13_lv_pmos w=8u l=2u as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}
Xpfd     ref fb 0 0 0 lup lupb ldn ldnb vdd 0 pfd
Xlock    lup lupb ldn ldnb 0 0 lsel2 irefl vbpl vpl vdd 0 pump

* retiming flop and logic clock on ref and fb
Cref     ref     0       15f
Cfb      fb      0       12f

* wire load
Cw_ref   ref     0       5f
Cw_fb    fb      0       5f
Cw_lup   lup     0       5f
Cw_lupb  lupb    0       5f
Cw_ldn   ldn     0       5f
Cw_ldnb  ldnb    0       5f
Cw_vpl   vpl     0       5f
Cw_vbpl  vbpl    0       5f
Cw_irefl irefl   0       5f

* The operating point can leave a detector flop set, so both start cleared.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.xfu.qb)={vdd} v(xpfd.xfd.qb)={vdd}
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.xfu.qb)={vdd} v(xpfd.xfd.qb)={vdd}


.control
set num_threads=1

* ==============================================================================
* Operating point of vbp
* ==============================================================================
* vp is moved onto vbp three times so that Rp carries no current.
op
let vhigh = v(vdd)
set vh = "$&vhigh"
let vnow = v(vbp)
set vnow = "$&vnow"
alter vvp dc = $vnow
op
let vnow = v(vbp)
set vnow = "$&vnow"
alter vvp dc = $vnow
op
let vnow = v(vbp)
set vbp0 = "$&vnow"
alter vvp dc = $vbp0

* ==============================================================================
* Rp, from both switches off
* ==============================================================================
let dv = 0.02
let vlo = $vbp0 - dv
let vhi = $vbp0 + dv
dc vvp $&vlo $&vhi 0.04
let rp = ((v(vp)[1] - v(vbp)[1]) - (v(vp)[0] - v(vbp)[0])) / abs(vvp#branch[1] - vvp#branch[0])
set rp_value = "$&rp"

* ==============================================================================
* Currents over vbp plus and minus Icp Rp, end settings and the two in use
* ==============================================================================
* Settings 0 and 7 are the ends, 3 is the gain measurement's and 4 is the one
* the pfd and lock-charge runs use. Icp is first taken at vp = vbp, then the
* window is swept in eight steps with up on, down on and both off. Currents
* are taken against the both-off state. The sweep's end is padded by a tenth
* of a step, so rounding never drops the last point.
setplot const
let worst = 0
let icp_up = vector(8)
let icp_dn = vector(8)
let window = vector(8)
let error = vector(8)
let vp_low = vector(8)
let vp_high = vector(8)
foreach sel 0 3 4 7
  let b0 = $sel - 2 * floor($sel / 2)
  let b1 = floor($sel / 2) - 2 * floor($sel / 4)
  let b2 = floor($sel / 4)
  let l0 = b0 * $vh
  let l1 = b1 * $vh
  let l2 = b2 * $vh
  alter vsel0 dc = $&l0
  alter vsel1 dc = $&l1
  alter vsel2 dc = $&l2

  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iup_mid = i(vvp)
  set iup_mid = "$&iup_mid"
  alter vup dc = 0
  alter vupb dc = $vh
  op
  let ioff_mid = i(vvp)
  set ioff_mid = "$&ioff_mid"
  setplot const
  let icp = $iup_mid - $ioff_mid
  let span = icp * $rp_value
  let vstep = 2 * span / 8
  let vlo = $vbp0 - span
  let vhi = $vbp0 + span + vstep / 10
  set vlo = "$&vlo"
  set vhi = "$&vhi"
  set vstep = "$&vstep"

  dc vvp $vlo $vhi $vstep
  set off_plot = $curplot
  alter vup dc = $vh
  alter vupb dc = 0
  dc vvp $vlo $vhi $vstep
  set up_plot = $curplot
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  dc vvp $vlo $vhi $vstep
  set dn_plot = $curplot
  alter vdn dc = 0
  alter vdnb dc = $vh

  setplot const
  let iup = {$up_plot}.vvp#branch - {$off_plot}.vvp#branch
  let idn = {$off_plot}.vvp#branch - {$dn_plot}.vvp#branch
  let err = abs(iup - idn) / ((iup + idn) / 2) * 100
  let errmax = vecmax(err)
  let icp_up[$sel] = iup[4] * 1e6
  let icp_dn[$sel] = idn[4] * 1e6
  let window[$sel] = span * 1000
  let error[$sel] = errmax
  let vp_low[$sel] = $vlo
  let vp_high[$sel] = $vbp0 + span
  if errmax gt worst
    let worst = errmax
  end
end
let mismatch_pct = worst
set mismatch_value = "$&worst"
alter vsel0 dc = 0
alter vsel1 dc = 0
alter vsel2 dc = $vh

* ==============================================================================
* Lock charge
* ==============================================================================
* The charge is what Cp2 holds 3 ns after the edge, plus what has left through
* Rp by then. Both values come from the run's own netlist, and the junctions and
* wire on vpl, under 1 % of Cp2, are left out.
op
let vhalf = v(vdd) / 2
set vm = "$&vhalf"
let rpl = @n.xlock.xrp.nr1[r_dc]
let cvp = @c.xlock.xcp.c1[capacitance]
set rpl_value = "$&rpl"
set cvp_value = "$&cvp"
tran 2p 16n 0 10p
meas tran te when v(ref)=$vm rise=2
let t1 = te - 0.5e-9
let t2 = te + 3e-9
meas tran va find v(vpl) at=$&t1
meas tran vb find v(vpl) at=$&t2
let irp = (v(vpl) - v(vbpl)) / $rpl_value
meas tran qr integ irp from=$&t1 to=$&t2
let charge = ($cvp_value * (vb - va) + qr) * 1e15
set charge_value = "$&charge"

* ==============================================================================
* Figures
* ==============================================================================
setplot const
let vbp_v             = $vbp0
let rp_kohm           = $rp_value / 1000
let cp_pf             = $cvp_value * 1e12
let icp_up_ua_isel0   = icp_up[0]
let icp_dn_ua_isel0   = icp_dn[0]
let icp_up_ua_isel4   = icp_up[4]
let icp_dn_ua_isel4   = icp_dn[4]
let icp_up_ua_isel7   = icp_up[7]
let icp_dn_ua_isel7   = icp_dn[7]
let window_mv_isel0   = window[0]
let window_mv_isel4   = window[4]
let window_mv_isel7   = window[7]
let vp_low_v_isel7    = vp_low[7]
let vp_high_v_isel7   = vp_high[7]
let mismatch_isel0    = error[0]
let mismatch_isel3    = error[3]
let mismatch_isel4    = error[4]
let mismatch_isel7    = error[7]
let mismatch_ends_pct = error[0]
if error[7] gt error[0]
  let mismatch_ends_pct = error[7]
end
let mismatch_pct      = $mismatch_value
let lock_charge_fc    = $charge_value
print vbp_v rp_kohm cp_pf
print icp_up_ua_isel0 icp_dn_ua_isel0 icp_up_ua_isel4 icp_dn_ua_isel4 icp_up_ua_isel7 icp_dn_ua_isel7
print window_mv_isel0 window_mv_isel4 window_mv_isel7 vp_low_v_isel7 vp_high_v_isel7
print mismatch_isel0 mismatch_isel3 mismatch_isel4 mismatch_isel7 mismatch_ends_pct
print mismatch_pct lock_charge_fc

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
