Output duty cycle at the clock spine
* ==============================================================================
* spine.sp    Level shifter, buffer and spine duty cycle
* ==============================================================================
* Wire load: every net between blocks carries 5 fF to vss, as at the top level.

.option method=trap
.param fclk = 500e6
.param vr   = 0.8
.param tclk = {1/fclk}
.param tedge = 300p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Ring-like drive
* ------------------------------------------------------------------------------
* 300 ps edges at the ring's swing through the ring's output resistance
Vsrc     src     0       pulse(0 {vr} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Rsrc     src     ring_out 2k

* ------------------------------------------------------------------------------
* Level shifter, buffer with the spine, prescaler on clk_int
* ------------------------------------------------------------------------------
* The prescaler divides by 2 with mc low. The counter's clock input on pre_out
* is an estimate, because only the load on clk_int matters here.
Xlvl     ring_out clk_int vdd 0 lvlshift
Xbuf     clk_int vdd clk_out vdd 0 buffer
Xpre     clk_int 0 pre_out vdd 0 prescaler
Ccnt     pre_out 0       3f

* spine
Cspine   clk_out 0       1p

* wire load
Cw_ring_out ring_out 0   5f
Cw_clk_int  clk_int  0   5f
Cw_pre_out  pre_out  0   5f

.control
set num_threads=1

* ==============================================================================
* Duty at 300 and 500 MHz, ring swing 0.55 and 0.8 V
* ==============================================================================
* The coupling node of the level shifter settles in about 20 ns, so edges are
* taken after 30 ns.
set duty_min = 100
set duty_max = 0
set runs = 0
foreach freq 300e6 500e6
  foreach rail 0.55 0.8
    alterparam fclk = $freq
    alterparam vr = $rail
    reset
    tran 20p 37n
    let vhalf = v(vdd)[0] / 2
    set vh = "$&vhalf"
    let count = $runs + 1
    set runs = "$&count"
    meas tran r1_$runs when v(clk_out)=$vh rise=1 td=30n
    let first = r1_$runs
    meas tran f1_$runs when v(clk_out)=$vh fall=1 td=$&first
    meas tran r2_$runs when v(clk_out)=$vh rise=2 td=30n
    let duty = 100 * (f1_$runs - r1_$runs) / (r2_$runs - r1_$runs)
    let period_ns = (r2_$runs - r1_$runs) * 1e9
    echo "duty at $freq Hz, vring $rail V: $&duty %, period $&period_ns ns"
    if duty lt $duty_min
      set duty_min = "$&duty"
    end
    if duty gt $duty_max
      set duty_max = "$&duty"
    end
  end
end

* ==============================================================================
* Lowest ring rail, 100 MHz
* ==============================================================================
* vring falls to about 0.42 V at the slowest codes on the fast corner. Every
* input cycle must still give exactly one spine cycle.
alterparam fclk = 100e6
alterparam vr = 0.42
reset
tran 50p 75n
let vhalf = v(vdd)[0] / 2
set vh = "$&vhalf"
meas tran low_in_first when v(ring_out)=0.21 rise=1 td=30n
meas tran low_in_last  when v(ring_out)=0.21 rise=5 td=30n
let window_start = low_in_first - 1e-9
let window_stop  = low_in_last - 1e-9
set window_start = "$&window_start"
set window_stop  = "$&window_stop"
linearize v(clk_out)
let points = length(time)
let last = points - 1
let before = points - 2
let above = v(clk_out) gt $vh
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
let duty_runs    = $runs
let duty_min_pct = $duty_min
let duty_max_pct = $duty_max
let low_rail_edge_errors = $low_errors
print duty_runs duty_min_pct duty_max_pct low_rail_edge_errors
.endc
.end
