Charge pump testbench
* ==============================================================================
* pump.sp    Pump currents, up/down mismatch and lock charge
* ==============================================================================
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vbp      vbp     0       0.70
* The bias block is replaced by an ideal 10 uA sink on iref, as a bench stand-in.
Iref     iref    0       10u

* ------------------------------------------------------------------------------
* Static currents with vp forced
* ------------------------------------------------------------------------------
Vup      up      0       0
Vupb     upb     0       {vdd}
Vdn      dn      0       0
Vdnb     dnb     0       {vdd}
Vsel0    isel0   0       0
Vsel1    isel1   0       0
Vsel2    isel2   0       0
Vvp      vp      0       0.70
Xdut     up upb dn dnb isel0 isel1 isel2 iref vbp vp vdd 0 pump

* ------------------------------------------------------------------------------
* Lock charge, detector driving the pump
* ------------------------------------------------------------------------------
.subckt tb_inv a y vdd vss
XMN      y  a  vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
XMP      y  a  vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
.ends tb_inv

* 25 MHz clocks, 100 ps edges, 1 kohm source, inverter pair
Vref     refs    0       pulse(0 {vdd} 2n 100p 100p 19.9n 40n)
Vfb      fbs     0       pulse(0 {vdd} 2n 100p 100p 19.9n 40n)
Rref     refs    refr    1k
Rfb      fbs     fbr     1k
Xref1    refr    refm    vdd 0 tb_inv
Xref2    refm    ref     vdd 0 tb_inv
Xfb1     fbr     fbm     vdd 0 tb_inv
Xfb2     fbm     fb      vdd 0 tb_inv

* vpl sees only the block's own Rp and Cp2, at isel 4
Vbpl     vbpl    0       0.70
Irefl    irefl   0       10u
Vlsel0   lsel0   0       0
Vlsel1   lsel1   0       0
Vlsel2   lsel2   0       {vdd}
Xpfd     ref fb lup lupb ldn ldnb vdd 0 pfd
Xlock    lup lupb ldn ldnb lsel0 lsel1 lsel2 irefl vbpl vpl vdd 0 pump

.control
set num_threads=1
op
let vhigh = v(vdd)
set vh = "$&vhigh"

* isel 0
alter vsel2 dc = 0
alter vup dc = 0
alter vupb dc = $vh
alter vdn dc = 0
alter vdnb dc = $vh
dc vvp 0.55 0.85 0.075
set off0 = $curplot
alter vup dc = $vh
alter vupb dc = 0
dc vvp 0.55 0.85 0.075
set up0 = $curplot
alter vup dc = 0
alter vupb dc = $vh
alter vdn dc = $vh
alter vdnb dc = 0
dc vvp 0.55 0.85 0.075
set dn0 = $curplot

* isel 4
alter vsel2 dc = $vh
alter vup dc = 0
alter vupb dc = $vh
alter vdn dc = 0
alter vdnb dc = $vh
dc vvp 0.55 0.85 0.075
set off4 = $curplot
alter vup dc = $vh
alter vupb dc = 0
dc vvp 0.55 0.85 0.075
set up4 = $curplot
alter vup dc = 0
alter vupb dc = $vh
alter vdn dc = $vh
alter vdnb dc = 0
dc vvp 0.55 0.85 0.075
set dn4 = $curplot

* currents against the both-off state
let iup0 = {$up0}.vvp#branch - {$off0}.vvp#branch
let idn0 = {$off0}.vvp#branch - {$dn0}.vvp#branch
let iup4 = {$up4}.vvp#branch - {$off4}.vvp#branch
let idn4 = {$off4}.vvp#branch - {$dn4}.vvp#branch
let err0 = abs(iup0 - idn0) / ((iup0 + idn0) / 2) * 100
let err4 = abs(iup4 - idn4) / ((iup4 + idn4) / 2) * 100
print v(v-sweep) iup0 idn0 err0 iup4 idn4 err4
* figures at vp = vbp, the third point
let icp_up_ua_isel0 = iup0[2] * 1e6
let icp_dn_ua_isel0 = idn0[2] * 1e6
let icp_up_ua_isel4 = iup4[2] * 1e6
let icp_dn_ua_isel4 = idn4[2] * 1e6
let mismatch_pct = max(vecmax(err0), vecmax(err4))
print icp_up_ua_isel0
print icp_dn_ua_isel0
print icp_up_ua_isel4
print icp_dn_ua_isel4
print mismatch_pct

* net charge into vp over the 5th reference cycle
* Charge through Rp is read from Vbpl. The Cp2 term takes the nominal 16 pF and is
* small because vpl has settled by then.
tran 50p 203n
meas tran qrp integ i(vbpl) from=162n to=202n
meas tran vstart find v(vpl) at=162n
meas tran vend find v(vpl) at=202n
let charge_per_cycle_fc = (qrp + 16p * (vend - vstart)) * 1e15
print charge_per_cycle_fc
.endc
