lvlshift bench: duty, delay, supply sensitivity, current
* ==============================================================================
* lvlshift.sp    Level shifter testbench
* ==============================================================================

.param fclk = 500e6
.param vr   = 0.8
.param dv   = 0
.param step = 0
.param tclk = {1/fclk}
.param tedge = 300p

* supply
Vdd     vdd    0      pwl(0 {vdd+dv} 150n {vdd+dv} 150.02n {vdd+dv+step})

* ring-like drive, 300 ps edges through the ring's output resistance
Vsrc    src    0      pulse(0 {vr} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Rsrc    src    in     2k

Xdut    in     out    vdd    0      lvlshift

* buffer and prescaler clock inputs, estimate
Cload   out    0      10f

.option method=trap
.control
set num_threads=1

* ==============================================================================
* Nominal: 500 MHz, vring 0.8 V
* ==============================================================================
tran 2p 130n
* thresholds kept as variables, because vectors stay behind in their own plot
let half = 0.5*v(vdd)[0]
set vh = "$&half"
set vm = 0.4
meas tran nom_in_r   when v(in)=$vm  rise=60
set t0 = "$&nom_in_r"
meas tran nom_out_r  when v(out)=$vh rise=1 td=$t0
meas tran nom_in_f   when v(in)=$vm  fall=1 td=$t0
set t1 = "$&nom_in_f"
meas tran nom_out_f  when v(out)=$vh fall=1 td=$t1
meas tran nom_out_r2 when v(out)=$vh rise=2 td=$t0
meas tran nom_ivdd   avg i(Vdd) from=100n to=130n
meas tran nom_out_hi max v(out) from=100n to=130n
meas tran nom_out_lo min v(out) from=100n to=130n
let iin = (v(src)-v(in))/2k
meas tran nom_q integ iin from={nom_in_r-200p} to={nom_in_r+250p}
let delay_ps      = 1e12*(nom_out_r - nom_in_r)
let delay_fall_ps = 1e12*(nom_out_f - nom_in_f)
let duty_pct      = 100*(nom_out_f - nom_out_r)/(nom_out_r2 - nom_out_r)
let i_ua          = -1e6*nom_ivdd
let c_in_ff       = 1e15*nom_q/0.8
let out_swing_v   = nom_out_hi - nom_out_lo
print delay_ps delay_fall_ps duty_pct i_ua c_in_ff out_swing_v

* ==============================================================================
* Static supply sensitivity, vdd +-10 mV
* ==============================================================================
alterparam dv=0.01
reset
tran 2p 60n
meas tran up_in_r  when v(in)=$vm  rise=25
set t0 = "$&up_in_r"
meas tran up_out_r when v(out)=$vh rise=1 td=$t0
let up_delay = up_out_r - up_in_r
set up_delay = "$&up_delay"
alterparam dv=-0.01
reset
tran 2p 60n
meas tran dn_in_r  when v(in)=$vm  rise=25
set t0 = "$&dn_in_r"
meas tran dn_out_r when v(out)=$vh rise=1 td=$t0
let delay_per_vdd_ps_per_v = 1e12*($up_delay - (dn_out_r - dn_in_r))/0.02
print delay_per_vdd_ps_per_v

* ==============================================================================
* Supply step, 20 mV
* ==============================================================================
* The input node follows a supply change only with its bias time constant, so
* a fast step is measured apart from the static case.
alterparam dv=0
alterparam step=0.02
reset
tran 2p 156n
meas tran st_in_a  when v(in)=$vm  rise=1 td=148n
set t0 = "$&st_in_a"
meas tran st_out_a when v(out)=$vh rise=1 td=$t0
meas tran st_in_b  when v(in)=$vm  rise=1 td=150.5n
set t0 = "$&st_in_b"
meas tran st_out_b when v(out)=$vh rise=1 td=$t0
meas tran st_in_c  when v(in)=$vm  rise=1 td=152.5n
set t0 = "$&st_in_c"
meas tran st_out_c when v(out)=$vh rise=1 td=$t0
let delay_per_vdd_step_ps_per_v = 1e12*(0.5*((st_out_b - st_in_b) + (st_out_c - st_in_c)) - (st_out_a - st_in_a))/0.02
print delay_per_vdd_step_ps_per_v
alterparam step=0

* ==============================================================================
* Duty over frequency and vring
* ==============================================================================
set duty_min = 100
set duty_max = 0
set runs = 0
foreach freq 300e6 600e6
  foreach rail 0.55 0.8 1.0
    alterparam fclk=$freq
    alterparam vr=$rail
    reset
    tran 2p 60n
    let count = $runs + 1
    set runs = "$&count"
    meas tran sw_r1_$runs when v(out)=$vh rise=1 td=50n
    meas tran sw_f1_$runs when v(out)=$vh fall=1 td=50n
    meas tran sw_r2_$runs when v(out)=$vh rise=2 td=50n
    if sw_f1_$runs < sw_r1_$runs
      meas tran sw_f2_$runs when v(out)=$vh fall=2 td=50n
      let duty = 100*(sw_f2_$runs - sw_r1_$runs)/(sw_r2_$runs - sw_r1_$runs)
    else
      let duty = 100*(sw_f1_$runs - sw_r1_$runs)/(sw_r2_$runs - sw_r1_$runs)
    end
    echo "duty at $freq Hz, vring $rail V: $&duty %"
    if duty < $duty_min
      set duty_min = "$&duty"
    end
    if duty > $duty_max
      set duty_max = "$&duty"
    end
  end
end
let duty_runs    = $runs
let duty_min_pct = $duty_min
let duty_max_pct = $duty_max
print duty_runs duty_min_pct duty_max_pct

.endc
.end
