Phase-frequency detector testbench
* ==============================================================================
* pfd.sp    Detector pulse widths, reset pulse and dead zone
* ==============================================================================
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}

.subckt tb_inv a y vdd vss
XMN      y  a  vss vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
XMP      y  a  vdd vdd sg13_lv_pmos w=2u l=0.13u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
.ends tb_inv

* 25 MHz, 100 ps edges, 1 kohm source, inverter pair
Vref     refs    0       pulse(0 {vdd} 2n 100p 100p 19.9n 40n)
Vfb      fbs     0       pulse(0 {vdd} 2n 100p 100p 19.9n 40n)
Rref     refs    refr    1k
Rfb      fbs     fbr     1k
Xref1    refr    refm    vdd 0 tb_inv
Xref2    refm    ref     vdd 0 tb_inv
Xfb1     fbr     fbm     vdd 0 tb_inv
Xfb2     fbm     fb      vdd 0 tb_inv

* ------------------------------------------------------------------------------
* Detector loaded by the pump
* ------------------------------------------------------------------------------
Vbp      vbp     0       0.70
* The bias block is replaced by an ideal 10 uA sink on iref, as a bench stand-in.
Iref     iref    0       10u
Vsel2    isel2   0       {vdd}
Xdut     ref fb up upb dn dnb vdd 0 pfd
Xpump    up upb dn dnb 0 0 isel2 iref vbp vp vdd 0 pump

.control
set num_threads=1
op
let vhigh = v(vdd)
let vmid = v(vdd) / 2
set vh = "$&vhigh"
set vm = "$&vmid"

* fb offset in ps, positive when fb lags ref
set tags = ( m2000 m100 m20 0 p20 p100 p2000 )
set offsets = ( -2000 -100 -20 0 20 100 2000 )
set index = 1

foreach tag $tags
  set offset = $offsets[$index]
  let delay = 2e-9 + $offset * 1e-12
  set td = "$&delay"
  alter @vfb[pulse] = [ 0 $vh $td 100p 100p 19.9n 40n ]
  tran 5p 46n 0 20p

* second reference cycle
  meas tran tru_$tag when v(up)=$vm rise=1 from=37n
  meas tran tfu_$tag when v(up)=$vm fall=1 from=37n
  meas tran trd_$tag when v(dn)=$vm rise=1 from=37n
  meas tran tfd_$tag when v(dn)=$vm fall=1 from=37n
  meas tran tcu_$tag when v(upb)=$vm fall=1 from=37n
  let upw = (tfu_$tag - tru_$tag) * 1e12
  let dnw = (tfd_$tag - trd_$tag) * 1e12
  let both = (min(tfu_$tag, tfd_$tag) - max(tru_$tag, trd_$tag)) * 1e12
  let skew = (tcu_$tag - tru_$tag) * 1e12
  echo "up_width_ps_$tag = $&upw"
  echo "dn_width_ps_$tag = $&dnw"
  set upw_$tag = "$&upw"
  set dnw_$tag = "$&dnw"
  set both_$tag = "$&both"
  set skew_$tag = "$&skew"
  let next = $index + 1
  set index = "$&next"
end

let reset_pulse_ps = $both_0
let up_upb_skew_ps = $skew_0
let up_minus_dn_ps_p20 = $upw_p20 - $dnw_p20
let dn_minus_up_ps_m20 = $dnw_m20 - $upw_m20
let dead_zone = 1
if up_minus_dn_ps_p20 > 10
  if up_minus_dn_ps_p20 < 30
    if dn_minus_up_ps_m20 > 10
      if dn_minus_up_ps_m20 < 30
        let dead_zone = 0
      end
    end
  end
end
print reset_pulse_ps
print up_upb_skew_ps
print up_minus_dn_ps_p20
print dn_minus_up_ps_m20
print dead_zone
.endc
