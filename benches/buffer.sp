buffer bench: spine edges, duty, delay, power, runt pulses
* ==============================================================================
* buffer.sp    Clock buffer and gate testbench
* ==============================================================================

.param tclk = 2n
.param vr   = 0.8
.param dvb  = 0
.param dvl  = 0
.param tr0  = 60n
.param tfo  = 1n
.param tedge = 300p

* supplies, level shifter kept apart for power
Vdd     vdd    0      {vdd+dvb}
Vdls    vdls   0      {vdd+dvl}

* ring-like drive through the level shifter
Vsrc    src    0      pulse(0 {vr} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Rsrc    src    ring   2k
Xls     ring   in     vdls   0      lvlshift

* prescaler clock input, estimate
Cpre    in     0      5f

* enable from the logic: toggles around both clock edges, then held low
Ven     enp    0      pwl(0 {vdd} {tr0-130p} {vdd} {tr0-70p} 0 {tr0+3870p} 0 {tr0+3930p} {vdd} 
+ {tr0+7940p} {vdd} {tr0+8000p} 0 {tr0+11940p} 0 {tr0+12000p} {vdd} {tr0+15960p} {vdd} 
+ {tr0+16020p} 0 {tr0+19960p} 0 {tr0+20020p} {vdd} {tr0+23970p} {vdd} {tr0+24030p} 0 {tr0+27970p} 0 
+ {tr0+28030p} {vdd} {tr0+31980p} {vdd} {tr0+32040p} 0 {tr0+35980p} 0 {tr0+36040p} {vdd} 
+ {tr0+40000p} {vdd} {tr0+40060p} 0 {tr0+44000p} 0 {tr0+44060p} {vdd} {tr0+48070p} {vdd} 
+ {tr0+48130p} 0 {tr0+52070p} 0 {tr0+52130p} {vdd} {tr0+tfo+55870p} {vdd} {tr0+tfo+55930p} 0 
+ {tr0+tfo+59870p} 0 {tr0+tfo+59930p} {vdd} {tr0+tfo+63940p} {vdd} {tr0+tfo+64000p} 0 
+ {tr0+tfo+67940p} 0 {tr0+tfo+68000p} {vdd} {tr0+tfo+71960p} {vdd} {tr0+tfo+72020p} 0 
+ {tr0+tfo+75960p} 0 {tr0+tfo+76020p} {vdd} {tr0+tfo+79970p} {vdd} {tr0+tfo+80030p} 0 
+ {tr0+tfo+83970p} 0 {tr0+tfo+84030p} {vdd} {tr0+tfo+87980p} {vdd} {tr0+tfo+88040p} 0 
+ {tr0+tfo+91980p} 0 {tr0+tfo+92040p} {vdd} {tr0+tfo+96000p} {vdd} {tr0+tfo+96060p} 0 
+ {tr0+tfo+100000p} 0 {tr0+tfo+100060p} {vdd} {tr0+tfo+104070p} {vdd} {tr0+tfo+104130p} 0 
+ {tr0+tfo+108070p} 0 {tr0+tfo+108130p} {vdd} {tr0+112470p} {vdd} {tr0+112530p} 0)
Ren     enp    en     1k

Xdut    in     en     out    vdd    0      buffer

* clock spine, estimate
Cspine  out    0      1p

.option method=trap
.control
set num_threads=1
* ==============================================================================
* Enabled clock: edges, duty, delay, power
* ==============================================================================
tran 2p 30n
let half = 0.5*v(vdd)[0]
set vh  = "$&half"
let low = 0.1*v(vdd)[0]
set v10 = "$&low"
let high = 0.9*v(vdd)[0]
set v90 = "$&high"
meas tran on_in_r   when v(in)=$vh rise=1 td=20n
set t0 = "$&on_in_r"
let t4 = on_in_r + 8n
set t4 = "$&t4"
meas tran on_in_f   when v(in)=$vh fall=1 td=$t0
meas tran on_out_r  when v(out)=$vh rise=1 td=$t0
meas tran on_out_f  when v(out)=$vh fall=1 td=$t0
meas tran on_out_r2 when v(out)=$vh rise=2 td=$t0
meas tran on_r10    when v(out)=$v10 rise=1 td=$t0
meas tran on_r90    when v(out)=$v90 rise=1 td=$t0
meas tran on_f90    when v(out)=$v90 fall=1 td=$t0
meas tran on_f10    when v(out)=$v10 fall=1 td=$t0
meas tran on_idd    avg i(Vdd) from=$t0 to=$t4
let delay_ps   = 1e12*(on_out_r - on_in_r)
let duty_pct   = 100*(on_out_f - on_out_r)/(on_out_r2 - on_out_r)
let t_rise_ps  = 1e12*(on_r90 - on_r10)
let t_fall_ps  = 1e12*(on_f10 - on_f90)
let power_mw   = -1e3*on_idd*v(vdd)[0]
print delay_ps duty_pct t_rise_ps t_fall_ps power_mw
let start = on_in_r + 8n
set tr0 = "$&start"
let offset = on_in_f - on_in_r
set tfo = "$&offset"

* ==============================================================================
* Supply sensitivity, vdd +-10 mV
* ==============================================================================
alterparam dvb=0.01
reset
tran 2p 24n
meas tran bu_in_r  when v(in)=$vh  rise=1 td=20n
set t0 = "$&bu_in_r"
meas tran bu_out_r when v(out)=$vh rise=1 td=$t0
let bu_delay = bu_out_r - bu_in_r
set bu_delay = "$&bu_delay"
alterparam dvb=-0.01
reset
tran 2p 24n
meas tran bd_in_r  when v(in)=$vh  rise=1 td=20n
set t0 = "$&bd_in_r"
meas tran bd_out_r when v(out)=$vh rise=1 td=$t0
let delay_per_vdd_ps_per_v = 1e12*($bu_delay - (bd_out_r - bd_in_r))/0.02
print delay_per_vdd_ps_per_v

* level shifter and buffer together, from the ring node
alterparam dvl=0.01
alterparam dvb=0.01
reset
tran 2p 24n
meas tran cu_src_r when v(ring)=0.4 rise=1 td=20n
set t0 = "$&cu_src_r"
meas tran cu_out_r when v(out)=$vh rise=1 td=$t0
let cu_delay = cu_out_r - cu_src_r
set cu_delay = "$&cu_delay"
alterparam dvl=-0.01
alterparam dvb=-0.01
reset
tran 2p 24n
meas tran cd_src_r when v(ring)=0.4 rise=1 td=20n
set t0 = "$&cd_src_r"
meas tran cd_out_r when v(out)=$vh rise=1 td=$t0
let chain_delay_ps = 1e12*(cd_out_r - cd_src_r)
let chain_delay_per_vdd_ps_per_v = 1e12*($cu_delay - (cd_out_r - cd_src_r))/0.02
print chain_delay_ps chain_delay_per_vdd_ps_per_v
alterparam dvl=0
alterparam dvb=0

* ==============================================================================
* Enable toggled near both clock edges
* ==============================================================================
* Pulses are counted on a 5 ps grid. A pulse is good when it stays above
* vdd/2 for 40 % of the period; every other excursion above 10 % is a runt.
alterparam tr0=$tr0
alterparam tfo=$tfo
reset
let hold_from = $tr0 + 116n + 4n
let hold_to   = $tr0 + 116n + 16n
set hold_from = "$&hold_from"
set hold_to   = "$&hold_to"
let tstop = $tr0 + 116n + 18n
set tstop = "$&tstop"
tran 5p $tstop
meas tran hold_max max v(out) from=$hold_from to=$hold_to
set hold_max = "$&hold_max"
linearize v(out)
let first = floor(($tr0 - 8n)/5p)
let last  = floor($hold_to/5p)
let wave  = v(out)[first,last]
let n     = length(wave)
let y10   = wave gt $v10
let y50   = wave gt $vh
let rises10 = mean((y10[1,n-1] - y10[0,n-2]) gt 0.5)*(n-1)
let rises50 = mean((y50[1,n-1] - y50[0,n-2]) gt 0.5)*(n-1)

* erode by 160 samples (800 ps) in steps of 128, 16 and 16
let e = y50
let w = 1
while w < 128
  let m = length(e)
  let e = e[0,m-1-w]*e[w,m-1]
  let w = 2*w
  if w = 16
    let e16 = e
  end
end
let e144 = e[0,n-144]*e16[128,n-16]
let e160 = e144[0,n-160]*e16[144,n-16]
let good = mean((e160[1,n-160] - e160[0,n-161]) gt 0.5)*(n-160)
let pulses = rises10
let gated_out_max_v = $hold_max
let runt_pulses = rises10 - good
print pulses rises50 good runt_pulses gated_out_max_v

.endc
.end
