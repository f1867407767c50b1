# satloop

satloop is a transistor-level clock multiplier for IHP SG13G2 at 1.2 V. It multiplies a 25 MHz reference by N = 12 to 20 and drives a 1 pF clock spine at 300 to 500 MHz. The loop is split: an analog proportional path from the phase-frequency detector through a charge pump into a series resistor, and a digital integral path that accumulates early/late decisions and sets the ring's rail through a current DAC. The logic searches the coarse level and band itself, closes the loop, opens the output gate once the output holds within 0.1 %, and watches lock.

```
            +-----+  up/dn  +-------+  vp  (Rp to vbp, Cp2 to vss)
 ref ---+-->| pfd |-------->| pump  |---+------------------------------+
        |   +-----+         +-------+   Icp = 7.5 uA x (6 + isel)      | starving gates
        |      ^ fb                                                    v
        |      |   vdd--RL--+ vint                            +----------------+   +----------+   +--------+
        |      |            |--------------- follower gate -->| ring x3, bands |-->| lvlshift |-->| buffer |--> clk_out
        |      |    CL to vss  +------+                vring  +----------------+   +----------+   | + gate |    (1 pF)
        |      |            +--| dac  | coarse 6b, fine 8b                            |         +--------+
        |      |               +------+                                               v
        |   +--------+ early  +-------------------+                         +----------------+
        +-->| retime |------->| logic (ref clock) |-- N, isel ------------->| prescaler /2/3 |
            +--------+        | search, integral, |                         | + counter      |--> fb
                 ^            | gate, lock, regs  |<-- fb (count) ----------+----------------+
                 +---- fb ----+-------------------+
```

The ring's starving gates rest at vbp, about 0.58 V at tt from a 32u/0.26u diode at 960 uA, where the starving devices sit near their threshold and the ring's gain Kp at the lock points is more than three times that of the first build. The logic measures the loop's gain once at cold start, with the PFD held and the pump forced up and then down so vp steps symmetrically about vbp, and chooses the pump setting (12 to 39 fingers of 2.5 uA) from that count, N and the band at every N write (`model/pump_choice.py` holds the rule, and `rtl/pump_choice.svh` its constants, written by it). Every search count is made with the loop open, on the prescaler's output, while the DAC's fast switch raises the RL CL pole about 7.7 times. A start-up bypass drives the vbp and DAC filters until a power-on timer in each block releases it, and the logic waits 256 reference cycles after reset before its first search. The follower sits in an isolated p-well tied to vring, with its drain fed through an rppd and NMOS-capacitor filter, so the ring keeps its headroom at the slow corner at -40 C and the supply ripple stays off the rail. The ring is drawn from the kit's PCells by `layout/ring.py` (`make layout`), signed off as a drawn block by DRC, LVS and extraction in `signoff/ring.toml`, and every loop bench simulates its extraction (`doc/ring_floorplan.rst`, section 4). Every device lies within the kit's PCell limits, which `benches/netcheck.py` checks on every netlist before a bench simulates. The logic is described in `doc/logic.rst`, its testbench and the phase-domain plant in `doc/logic_bench.rst`, the design review's findings and their tests in `doc/design_review.rst`, and every design failure met with its cause and fix in `doc/failures.rst`. Rows still missed after three recorded attempts have their attempts in `doc/attempts/`.

## 1. Results

The table below gives every row of `signoff/satloop.toml` and `signoff/ring.toml` at each corner, as printed by the run of `bash .ci/run` on a fresh clone of commit a436566 (section 2). The model bench run by hand on commit 1629c41 printed the same relock row (section 5.4), and the flow bench run by hand on commit 2374106 the same flow rows (section 4.5). "Extracted ring" means the drawn ring's extraction with its identical fingers joined by m on the kit's device and the follower well's isolbox (`make ring-netlist`), with every other block as its transistor schematic with junction areas and estimated wire loads, and "model" the phase-domain model fitted to those benches at the corner. The m join gives the same ring as the finger-by-finger extraction that `signoff/ring.toml` simulates. The blocks bench prints the extracted ring against its schematic at band 0's fastest and band 7's slowest codes: 0.98, 0.97 and 1.00 at band 0 and 0.99, 0.99 and 0.99 at band 7 at tt, ss and ff (0.97 and 0.99 at ss, -40 C). Limits are the specification's, or for the project's own block rows the block budgets of the satloop architecture, section 2. The margin in brackets is the distance to the limit as a share of the limit. A row marked "missed" stands in `signoff/pending` with its reason, and a figure in brackets under a corner that the row does not judge is printed for information. The datasheet (`doc/datasheet.rst`) gives the same table with the power by block, the relock over every N step, the crossings and the plots.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| range_low, lowest frequency at the spine | at most 300 MHz | 21.8 MHz (93 %) | 14.7 MHz (95 %) | 11.0 MHz (96 %) | blocks, extracted ring |
| range_high, highest frequency at the spine | at least 500 MHz | 1294 MHz (159 %) | 1138 MHz (128 %) | 1494 MHz (199 %) | blocks, extracted ring |
| range_high_cold, ss at 1.14 V and -40 C | at least 500 MHz |  | 607 MHz (21 %) |  | blocks, extracted ring |
| band_overlap, smallest overlap of adjacent bands | at least 10 % | 50.9 % | 29.1 % | 68.3 % | blocks, extracted ring |
| ripple_tie, TIE under a 20 mV, 100 MHz square | at most 25 ps | 15.8 ps (37 %) | 18.9 ps (25 %) | 12.4 ps (50 %) | blocks, extracted ring (30.0 ps at ss, -40 C) |
| ripple_tie_stretch | at most 12 ps (stretch) | 15.8 ps | 18.9 ps | 12.4 ps | missed at every corner, gates nothing |
| divider_headroom, divider's top above the ring's | at least 0 % | 25 % or more | 25 % or more | 25 % or more | blocks, extracted ring (the search stops at 1.25 times the ring's top) |
| bias_startup, bias quantity farthest from its operating value 2 us after a 1 us ramp | 95 to 105 % | 100.20 % (vbp) | 98.47 % | 102.25 % | blocks, schematic (99.34 % at ss, -40 C) |
| ring_fmax, band 0 at its fastest codes, the ring alone (`signoff/ring.toml`) | at least 500 MHz | 1174 MHz (135 %) | 1008 MHz (102 %) | 1361 MHz (172 %) | ring, extracted finger by finger |
| pm_n12, phase margin at N = 12 | at least 45 deg | 77.6 deg (72 %) | 79.4 deg (76 %) | 78.3 deg (74 %) | model, fitted on the extracted ring |
| pm_n20, phase margin at N = 20 | at least 45 deg | 78.6 deg (75 %) | 78.9 deg (75 %) | 77.9 deg (73 %) | model, fitted on the extracted ring |
| rur_n12, reference to unity-gain ratio at N = 12 | at least 20 | 26.9 (35 %) | 35.8 (79 %) | 26.5 (32 %) | model, fitted on the extracted ring |
| rur_n20, reference to unity-gain ratio at N = 20 | at least 20 | 29.7 (49 %) | 33.8 (69 %) | 25.5 (27 %) | model, fitted on the extracted ring |
| relock, N = 12 to 20 at clk_out | at most 10 us | 7.20 us (28 %) | 8.64 us (14 %) | 8.20 us (18 %) | model with the logic in Icarus, fitted on the extracted ring; model bench runs by hand on commit 1629c41 (section 5.4) |
| jitter, 10 kHz to 12.5 MHz at 500 MHz | at most 15 ps at ss | (9.62 ps) | 10.51 ps (30 %) | (8.88 ps) | model estimate from sensitivities and device noise on the extracted ring (section 4.3) |
| jitter_stretch | at most 12 ps (stretch) | 9.62 ps | 10.51 ps | 8.88 ps | met at every corner, gates nothing |
| pump_mismatch, 20 fixed-seed samples at tt | at most 5 % | 2.35 % worst (53 %) |  |  | pump, schematic |
| pump_mismatch_corners, nominal devices | at most 5 % | 1.41 % (72 %) | 2.21 % (56 %) | 1.40 % (72 %) | pump, schematic |
| dac_monotonic, least fine step over 20 samples | at least -0.5 LSB | -0.021 LSB worst |  |  | dac, schematic |
| lock_typical and lock_corners, cycles within 100 ps at the end | at least 50 | 140 (180 %) | 181 (262 %) | 162 (224 %) | loop, schematic blocks with the behavioural oscillator fitted on the extracted ring |
| model_agreement, largest gap as a share of the step | at most 20 % | 60.9 %, missed | 52.7 %, missed | 81.8 %, missed | loop, model against that run |
| count_right, cycles whose ring count is not N | 0 | 0 | 0 | 0 | tran10, extracted ring and schematic blocks |
| correction_sign, runs with a wrong pump or decision sign | 0 | 0 | 0 | 0 | tran10, extracted ring and schematic blocks |
| power, whole loop with the 1 pF spine in lock at 500 MHz | at most 28 mW | 4.90 mW (83 %) | (4.72 mW) | (5.22 mW) | tran10, its ten-cycle run in lock at N = 20, extracted ring |
| logic_bench, failed checks | 0 | 0 |  |  | logic, RTL in Icarus around the model |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | logic, RTL in Icarus |
| logic_setup, worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.997 ns |  |  | flow, routed logic; run by hand on commit 2374106 (section 4.5) |
| logic_hold, worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.118 ns |  |  | flow, routed logic; run by hand on commit 2374106 (section 4.5) |
| logic_route, violations after detailed routing | 0 | 0 |  |  | flow, routed logic |
| pfd_reset_pulse | 150 to 300 ps | 200.4 ps | 266.1 ps | 156.6 ps | pfd, schematic |
| pfd_dead_zone, offsets with a wrong or non-growing net charge | 0 | 0 | 0 | 0 | pfd, schematic |
| retime_threshold, flop threshold from the balance point | at most 20 ps | 4.7 ps | 1.6 ps | 4.7 ps | pfd, schematic |
| spine_duty_low and spine_duty_high | 45 to 55 % | 52.2 to 53.6 % | 51.7 to 52.9 % | 51.7 to 52.9 % | spine, the extracted ring driving the schematic level shifter |
| lvlshift_low_rail, spine edges lost at a 0.42 V ring swing | 0 | 0 | 0 | 0 | spine, schematic |

The model bench prints the margin, the reference ratio and the crossover over the integral zero at every N from 12 to 20 in the band that locks it, with the pump setting the logic chooses from the gain count it would read at that corner (121, 66 and 139 at tt, ss and ff). The table below gives them from the same run, on the extracted ring.

| N | tt: setting, pm, ratio, crossover / zero | ss | ff |
|---|---|---|---|
| 12 | 5, 77.6 deg, 26.9, 16.3 | 7, 79.4 deg, 35.8, 13.6 | 4, 78.3 deg, 26.5, 12.8 |
| 13 | 4, 78.5 deg, 29.4, 13.9 | 7, 78.5 deg, 32.3, 11.4 | 3, 79.0 deg, 28.6, 10.9 |
| 14 | 5, 77.5 deg, 26.7, 17.0 | 7, 79.4 deg, 35.7, 13.9 | 4, 78.1 deg, 26.0, 13.2 |
| 15 | 4, 77.7 deg, 27.3, 15.5 | 7, 78.6 deg, 32.7, 16.7 | 3, 78.1 deg, 26.1, 12.3 |
| 16 | 4, 77.7 deg, 27.2, 16.8 | 7, 77.8 deg, 30.1, 13.2 | 4, 78.1 deg, 26.1, 12.9 |
| 17 | 4, 78.1 deg, 28.4, 14.9 | 7, 79.0 deg, 34.1, 15.5 | 3, 78.2 deg, 26.4, 11.7 |
| 18 | 4, 78.1 deg, 28.2, 15.9 | 7, 78.3 deg, 31.7, 12.2 | 4, 78.4 deg, 26.9, 12.2 |
| 19 | 5, 77.8 deg, 27.5, 15.8 | 7, 79.5 deg, 36.1, 14.0 | 4, 78.2 deg, 26.4, 13.1 |
| 20 | 4, 78.6 deg, 29.7, 15.9 | 7, 78.9 deg, 33.8, 16.1 | 5, 77.9 deg, 25.5, 12.4 |

The ratio sits at 25.5 to 29.7 at tt and ff and at 30.1 to 36.1 at ss, where the top setting (39 fingers, Icp Rp 175 mV) is reached at every N, so the loop's bandwidth spreads about 1.4 times over the corners. The gain inferred from the count is 16.1 to 17.8 % above the model's at tt, 1.1 to 5.2 % at ss and 11.9 to 16.6 % at ff, because the rule's constants were written from the tt fit of the narrower coarse sinks, whose coarse level put the count elsewhere (`kp_gain` in `signoff/pending`). The up-side hold range from the fitted Kp(vp) curve is at least 21 times a 0.5 % preset residual at every N and corner. Over the pump's whole window the same run gives ratios of 9.1 to 11.5 at tt, 11.1 to 13.1 at ss and 6.9 to 8.9 at ff over N = 12 to 20, with margins of 47.4 to 62.9 degrees (`kp_window` in `signoff/pending`), which bear on acquisition rather than on the locked rows. vbp reads 0.584 V at tt, 0.655 V at ss, 0.538 V at ff and 0.606 V at ss, -40 C.

The model bench also prints the time the tracking stage (1/4096 LSB a decision, raised one stage after 128 decisions of one sign) takes to bring a half-LSB code offset to 1/e of itself: 296 cycles (11.8 us) at every corner, since the raise sets it. The phase error such an offset leaves stays within 100 ps after 61, 0 and 225 cycles at N = 20 (tt, ss, ff) and 119, 0 and 247 cycles at N = 12. A tracking step of 1/1024 LSB was tried and not kept (doc/attempts/lock_corners.rst).

The settling run at tt starts at N = 20 with the fine code 5 LSB off and fb 2 ns late. In the CI run of commit a436566 it settled its code at cycle 240 and stopped at cycle 304, with 140 cycles within 100 ps at the end. Its fine code first moved at cycle 38, while the model's integral path acts from cycle 2, and the model leaves the run by 60.9 % of the step (model_agreement, `signoff/pending`). Its transient, transistors against the model, was drawn from that run's trajectory by `benches/plot_lock.py`, as `make lock` draws it.

![Settling run at the typical corner](doc/img/lock_transient.png)

## 2. Setting up and running

Two commands set everything up on a fresh machine (Debian with the tools listed in section 6). The first runs the settling run at the typical corner and draws its transient, transistors against the model, into `doc/img/lock_transient.png`, whatever rows are still open. Each simulation prints its start, end and CPU seconds into the run folder's `command.log`, and `make lock` shows each start as it comes. The second runs the unit tests. Every target that simulates the loop first draws the ring, extracts it and writes its simulated netlist when `build/ring/ring.spice` is missing or older than its sources, which needs `$PYTHON_EXE`, a Python with the klayout module, and `signoff extract`. Ctrl-C or a SIGTERM to `make lock` stops its bench. On a fresh clone of commit a436566, whose code is that of this release, with an empty HOME, `make lock` took 40 min 1 s of wall time and 2328 CPU seconds for its bench, the ring's layout and extraction included, on an 8-core machine running a whole CI run beside it, exited 0 and ended with the plot drawn (the same 140 cycles within 100 ps as section 1, and a plot byte-identical to the committed one); its sign-off step reported exit 1 because model_agreement is missed, and the target draws the plot whatever the rows say. `make test` passed its 826 tests in 201 s in the CI run of commit 75f6136.

```
make lock
make test
```

`bash .ci/run` installs the Python packages, runs the tests, draws the ring and writes its simulated netlist (`make layout ring-netlist`), then runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and closes with its wall time and its CPU time in minutes. It needs ngspice, Icarus Verilog, Yosys, OpenROAD, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` and the PDK in `$PDK_ROOT`, and stops at once where one is missing. The last run, on a fresh clone of commit a436566, was started as a background job with SIGINT ignored, CI=true and an empty HOME, alone on the machine. It took 6095 s of wall time and 588.7 CPU minutes and exited 0: 826 tests passed, `signoff/ring.toml` ended SIGNOFF PASS, and `signoff/satloop.toml` ended SIGNOFF OPEN, its spec check (4308 s) passing 32 of 33 items with model_agreement open in `signoff/pending`, and its faults passing 3 of 3 (1378 s). Its flow bench printed the same figures as the run by hand on commit 2374106 (section 4.5). By the benches' own CPU figures, `tran10` took 2233, 2044 and 2324 CPU seconds at tt, ss and ff, `loop` 2183, 2245 and 2395 with its settling runs to their end, `model` 1157, 1008 and 1260, `blocks` 1007, 931 and 1035, with 1096 for its copy at ss and -40 C, `logic` 252, and the flow bench's flow 2780 s of wall time (3642 CPU s) on two cores. The same benches took 1.24 to 1.40 times the CPU of the run on commit 870990c (4880 s, 462.1 CPU minutes), the logic bench, whose simulations did not change, 1.36 times, so most of the difference is the host's. The earlier runs on commits e7ba187 and 388dd95 (5637 and 5103 s, 453.0 and 438.1 CPU minutes) exited 1, because the flow bench then ran past its own 25-minute limit in detailed routing (the design failures document, section 3); the flow now has 55 minutes. The run is over the 30 minutes and 200 CPU minutes that the specification aims at (`ci_time` in `signoff/pending`). Every bench and sample runs at once under the sign-off's scheduler, so each run takes more CPU time than alone.

The `blocks` and `model` benches find their own coarse level and codes and share no results. Run alone at tt on the design before this release, the two took 464 and 246 CPU seconds, against 822 to 904 for the single bench they replace, and printed the same row figures. `tran10` simulates the ring's start once for each N, saves its node voltages at 27 ns, and starts every run of that N whose first edge comes later from there. Run alone at tt on that design it took 1206 CPU seconds against 1535 before, with every count, sign and charge as before.

## 3. Sign-off

The project needs the `signoff` tool, which holds every figure to the specification at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off. While a row or a part stands in `signoff/pending`, the last line is `SIGNOFF OPEN`. The locked limits in `signoff/satloop.limits.toml` and `signoff/ring.limits.toml` are copies of the project's locked files and are never edited.

The drawn ring has its own configuration, `signoff/ring.toml`, of kind analog. It runs the kit's KLayout DRC deck on `build/gds/ring.gds`, which `make layout` writes from `layout/ring.py`, then LVS against `spice/ring.sp` and a capacitance extraction by Magic, at tt, ss and ff. Its one row, ring_fmax, runs `benches/ring.sp` on that extraction: band 0 with vint at vdd and vp from a copy of the bias block's vbp diode, loaded by a copy of the level shifter's input stage. Its fault, `tests/faults/ring_switch_drain.patch`, leaves the seventh band switch's drain off its MIM bottom plate in every bank and must fail LVS. The loop's configuration simulates the ring from `build/ring/ring.spice`, which `make ring-netlist` writes from the same extraction (`signoff extract`) with its identical fingers joined as one instance of the kit's device with m set to their count (Magic lists 1866 fingers, 100 instances once joined), which the kit's model multiplies exactly, and the follower well's isolbox joined from `ring_well` in `spice/ring.sp`. The isolbox stands outside the compared ring because the sign-off's device comparison has no isolbox (`ring_well` in `signoff/pending`, a tool limit). In its place `layout/well.py` traces the drawn well's nets with KLayout's extractor and fails unless the n-well ring and nBuLay are on vint alone and the p-well on vring alone, which `tests/test_well.py` runs on the drawn ring and on three broken copies. `.ci/run` runs `make layout ring-netlist` before the sign-off.

![The drawn ring](doc/img/ring_layout.png)

The drawn ring covers 77331 um2 (502 by 154 um), and its extraction holds 5345 fF of wiring capacitance (`ring.area_um2` and `ring.wiring_fF` of `signoff run signoff/ring.toml`). The plot above is made by `make layout-plot` with the kit's layer colours. From left to right it shows the follower's drain-filter capacitors, its rppd resistor, the follower in its isolated p-well, the rail decap, the three stage rows with their band banks, and the decoder.

The configuration `signoff/satloop.toml` defines the following benches.

| Bench | What it runs |
|---|---|
| blocks | bias start-up (every bias current and voltage against its operating value), the ring's end frequencies, the divider's top frequency, the coarse level, band ladder and band overlap, the N = 20 codes and the supply-ripple run |
| model | its own coarse level and codes for N = 12 and 20, the loop fit with Kp at vbp and over the pump's window, the ring's supply gain and its frequency at -40 and 125 C at the N = 20 codes, the margins and ratios at every N from 12 to 20, relock over every ordered N step, from four N = 12 states and after a cold start with the DAC's 25 C fast-mode lift, a cold start at N = 20, recovery from three upsets and a temperature ramp from the fitted plant with the logic in Icarus, and the jitter estimate |
| loop | the code search at N = 20, the ring's gains, the settling run with the logic in co-simulation, and its comparison with the model |
| tran10 | the whole loop on transistors alone at N = 12 and 20: ten reference cycles started in lock at zero offset give the ring counts and the power, and a run to ref's first falling edge with fb 15 ns, 100 ps and 20 ps late and early gives the pump's and the decision's sign |
| pump | pump currents over the corner's own window, vbp plus and minus Icp Rp, with the real bias, and 20 fixed-seed mismatch samples at tt |
| dac | every one of the 255 fine steps with the real bias, and 20 fixed-seed mismatch samples at tt |
| pfd | the detector driving the real pump at offsets of 0, 5, 10 and 20 ps of either sign, and the retiming flop's threshold |
| spine | the ring itself, set by the deck's own search to 300 and 500 MHz, driving the level shifter into the buffer, prescaler and 1 pF spine, and the level shifter at a 0.42 V ring swing |
| logic | the logic's self-checking bench around the phase-domain plant (cocotb and Icarus) and its Icarus reset test |
| flow | the logic through the PDK's stock OpenROAD flow, then its slack at the slow and fast Liberty corners with 5 % derate, the router's rule check on the final layout, power, cells and area |

Every bench prints its own CPU seconds (`bench_cpu_s`). The command bench `benches/satloop.py` checks before it simulates that the header loads the corner's models, temperature and supply, and that every leaf cell holds only kit devices and wire-load estimates. It exits non-zero on any failed simulation, so a figure is never a left-over value. The three `[[fault]]` entries of `signoff/satloop.toml` are patches under `tests/faults/`: the decision captured on ref's rising edge (the logic bench's case fb_at_ref_edge, run alone by `python3 benches/logic.py --fail-on-miss fb_at_ref_edge`, which exits non-zero on a miss; the logic_bench row itself stays open on its relock case, so it cannot judge the fault), the pump's up dummy switch driven by the wrong phase (row pump_mismatch, 20 samples at tt: 150 to 158 % with it, from `signoff sim signoff/satloop.toml pump --corner tt --samples 20` on a patched copy of an earlier design, before vbp moved near 0.6 V; the CI run of 8e7dc67 caught it again), and the pump reference diode drawn with one finger instead of four (row rur_n20, which reruns the model bench alone: 5.5 at tt with the fault, from `signoff sim signoff/satloop.toml model --corner tt` on a patched copy of commit f01b1de). In the pump's window sweep a point where the ring stops counts as 0 Hz and is counted in `kp_window_n12_stopped` and `kp_window_n20_stopped`, which the fault's fourfold window reaches at its low end.

## 4. Methods

### 4.1 Settling run and model agreement

The whole transistor loop takes about 1500 CPU seconds a simulated microsecond (section 5.1), so the settling run in the `loop` bench uses a behavioural oscillator and dividers fitted at the corner to the oscillator bench (f = f0 + Kint (vint - vint0) + Kp (vp - vbp)), while the PFD, pump, bias, retiming flop and DAC stay transistors and the logic runs in d_cosim. The run starts at N = 20 with the fine code 5 LSB above the lock code, the integral path at the STEP register's first stage, and fb 2 ns late. The preset codes reach the DAC from the operating point on, so vint starts flat. The code has settled when it has moved and its window means over the last four 16-cycle windows lie within 0.5 LSB, and the phase has settled when every ref edge of a window finds fb within 100 ps. Once both hold the run goes on for four more windows, so that its end shows the lock held, and stops; it is capped at 480 cycles. The logic's fb input is a quarter-cycle-late copy of the behavioural fb, because a bridge on the fast node itself collapsed the time step.

The model runs the same start through `model.loop.settle`, with the fitted pump, Rp, Cp2, vbp impedance and vint pole, and the logic's step schedule. Its first decision is the one the run's logic takes first, at the edge before the one where the logic's stage output leaves 0 (edge 2, after the reset and preset synchronisers load the accumulator at edge 3). The agreement figure is the largest gap between the transistor and model timing-error trajectories over the run, as a share of the initial error. A factor of 2 in Kp, Icp, Rp or the DAC LSB moves it above 20 % (`tests/test_response.py`).

### 4.2 Supply ripple

The ripple run in the `blocks` bench holds the bias, the DAC at the N = 20 codes with RL and CL, the pump at rest, the ring, level shifter, buffer with the 1 pF spine and the prescaler, all transistors. It runs twice, without and with a 20 mV peak-to-peak, 100 MHz square on vdd (100 ps edges), started in the middle of a high half so that the RL CL node gets no DC step. Rising spine edges after the ripple starts are paired by index with the ripple-free run, whose edges must agree within 1 ps before the ripple starts. A straight line in time is fitted by least squares to the TIE's mean over each whole ripple period and removed from every edge, which takes out the offset and the mean frequency change that the loop's integral path removes in use. A line fitted to every edge would be tilted by the square's own phase steps, and lifts a square phase modulation of plus and minus 7 ps at 500 MHz from 14.00 to 15.24 ps (`tests/test_tie.py`). `ripple_tie_ps` is the peak to peak of the rest.

### 4.3 Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter figure is a model estimate from simulated sensitivities and device noise, never a measured jitter. Twenty-four 2 fC charge kicks on one ring node in one transient, read against a kick-free run, give the ring's impulse sensitivity function, and .noise at 24 operating points over the cycle gives each device's noise current into that node. .noise at the N = 20 codes gives the noise at vp and vint. The modulator is the logic's own dithered sequence at its worst held fraction, the divider, PFD and flop are a kT/C estimate, and the reference is taken at -150 dBc/Hz. The loop model fitted in the same run shapes every source, with the bang-bang gain taken at the timing error that the noise itself gives at the flop. The phase noise by source at ss is drawn by `make noise-plot`. The plot below was drawn by `benches/plot_noise.py` from the model bench's phase-noise file at ss in the run of section 1.

![Phase noise by source at the slow corner](doc/img/phase_noise_ss.png)

### 4.4 Loop fit and relock

The `model` bench fits the loop at the corner: Kp at both bands that can lock N = 12 and N = 20, at vbp and at six more points over vbp plus and minus Icp (Rp + Rvbp) at the setting the logic chooses there, the fine and coarse slopes, Icp at every pump setting with the real bias, Rp and Cp2, vbp's output impedance, RL and CL from AC runs, the fast pole with the DAC's fast input high, its DC shift at the corner and at 25 C with the corner's process, supply and codes, and its release kick. Five ring runs at the logic's measuring point (the coarse level found, band 4, fine 128, vp at vbp and stepped by the forced pump at setting 3) give the gain count D the logic reads there, in whole prescaler edges, and Kp over f is fitted as k0 exp(beta u) over the four lock points, u being the ring's place in its band. It writes them to `fit.json` in the run folder. At every N from 12 to 20 the bench prints the setting `model/pump_choice.py` chooses from D, N and the band, and at that setting the margin, the reference ratio, the gain inferred from D against the model's, the up-side hold range from the fitted Kp(vp) curve and its ratio to a 0.5 % residual, and the margin and ratio over the pump's whole window (`pm_window_n12_deg` and the like), with vbp's impedance in series with Rp and the integral path at its tracking step (1/4096 LSB a decision, linearised at 3 ps at the flop). The ring's frequency against vp is steep below vbp and flat above, so the window figures do not hold the limits, and the item stands in `signoff/pending` as `kp_window`. Jitter is estimated at N = 12 and 20 at the chosen settings. The relock figure runs the logic in Icarus around the phase-domain plant (`model/plant.py`) with those parameters, from the N write to the first clk_out edge after which every cycle stays within 0.1 % of 500 MHz, and prints its vint wait, search, acquisition and confirming count. It is the first step of a walk over all 72 ordered N steps from one cold start, which the bench prints with its worst step and every step that misses. The same simulation then recovers from a reference phase jump, a supply droop and an upset of the band register, and ramps the temperature from -40 to 125 C in 1 ms at N = 20, with the supply gain and the ring's temperature dependence taken from ring runs at the N = 20 codes in the same bench (Logic testbench and phase-domain plant, section 7). It also runs a cold start at N = 20 to declared lock with the logic's own time-outs, printing the slips its acquisition saw, and the N = 12 to 20 step after N = 12 was held for 20, 30, 40 and 50 us, printing the worst (section 7.4 of the same document).

### 4.5 Logic flow

`make flow` takes the logic from `rtl/` to a routed layout in `build/flow` with the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the ihp-sg13g2 platform. `flow/run.sh` calls the flow's own Makefile with `flow/config.mk` and `flow/constraint.sdc` and keeps every result under the given folder, and the flow reads the SystemVerilog through Yosys's `read_slang`. It runs on `NUM_CORES` cores, 2 unless set. The bench `python3 benches/flow.py` runs the same flow afresh in `$SIGNOFF_DIR` (or `build/flow`), times the routed layout in OpenROAD at the slow and fast Liberty corners one at a time, with the flow's extracted parasitics, propagated clocks and a 5 % derate, and runs the detailed router's rule check on the final layout. It prints the worst setup and hold slack over both corners and at each, the violations left by that check and by the router, the power at 25 MHz from the flow's final report at each corner (OpenSTA's default activity, fb counted at its 175 MHz constraint) (and the prescaler's count clock at its 400 MHz constraint) with the higher as `logic_power_mw`, the cells without fill, the cell and core areas, and its own wall and CPU seconds, and exits non-zero with one line when a step fails or a report cannot be read. The flow's KLayout DRC and LVS targets are not run, and its `make lvs` fails as installed. The constraints and their reasons are in `doc/logic.rst`, section 6.

The flow bench run by hand on commit 2374106 (`signoff sim signoff/satloop.toml flow --corner tt`) printed the figures below. Its flow took 1570 s of wall time and 3339 CPU seconds on two cores, beside a `make lock` run. The lift measurement of commit fdec412 (a third count, a second division of 22 bits and an 11 by 9 bit product) took the logic from the 8472 cells of the CI run of commit e2fa829 (0.907 ns of setup slack, 60.1 and 92.3 mW) to 10351 (run by hand on commit fdec412: 0.984 ns, 63.0 and 96.8 mW). Commit 2374106 only lifts the old 9-bit cut from the slope quotient's 12-bit denominator, which changes no figure of the logic's runs, yet its flow gives 10411 cells and 2.97 and 4.57 mW, the combinational part's power at the slow corner falling from 61.3 to 1.29 mW; so the flow's estimate at OpenSTA's default activity swings with the synthesised structure, and the cause has not been traced. Run by hand on commit 14fb609 it held 8238 cells and gave 53.4 and 82.2 mW, in the CI run of commit ce0be74 the routed logic held 7927 cells and gave 6.82 and 10.40 mW, and before the open-loop search (commit f44b4c6) it held 3911 cells and gave 1.64 and 2.51 mW.

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 0.997 ns | 1.873 ns |
| worst hold slack | 0.275 ns | 0.118 ns |
| power at 25 MHz | 2.97 mW | 4.57 mW |
| rule violations after routing | 0 | |
| cells, fill excluded | 10411 | |
| cell area and core area | 127318 um2 in 406629 um2 | |

The power row is read by the `tran10` bench from the transistors alone, so it leaves out the logic. Added to its 4.90 mW at tt, the fast corner's 4.57 mW gives 9.47 mW against the 28 mW of the specification, while the figure of commit fdec412, 96.8 mW, would have exceeded it. That logic figure counts the prescaler's count clock at its 400 MHz constraint with OpenSTA's default activity, while that clock runs only during searches (`logic_power` in `signoff/pending`).

## 5. Runs kept outside CI

The runs below are make targets. Their figures are from the schematic (transistor netlists with junction areas and estimated wire loads) or the model, as each says, and each names its target and corner.

### 5.1 Timing run and the form of the settling run

`make timing-run` ran the whole loop on transistors with the logic in co-simulation for 200 ns at typical and N = 20, before the logic and ring of this release. It accepted 7014 time points in 305 CPU seconds, or about 1500 CPU seconds a simulated microsecond, so a settling run of several hundred reference cycles on transistors alone would take hours a corner. That is why the `loop` bench uses the behavioural oscillator and dividers of section 4.1, and why `tran10` stands for the transistors. The timing run has not been repeated on the present design.

### 5.2 Whole transistor settling run

`make loop-full` runs the loop with every block as transistors at typical and N = 20, from the preset band and DAC codes with fb 2 ns late, for 100 reference cycles. It ran once on commit 7f573b3 (schematic, 3558 CPU seconds, one ngspice thread). The phase error fell from +1.9 ns through zero to -6.7 ns at cycle 15, where the proportional path held the preset's frequency offset, and then returned at about 90 ps a cycle as the integral path stepped vint from 0.903 V to 0.896 V. It crossed zero at cycle 96 and stood at +0.37 ns at cycle 100, so no cycle was yet within 100 ps and lock was not reached within the run. The behavioural settling run of section 4.1 settles its code at cycle 256, so a run long enough to show lock on transistors alone needs about 300 cycles, or about 3 CPU hours, which has not been run. The item stays open in `signoff/pending`.

### 5.3 Crossings

The specification's ranges allow five crossings beyond the sign-off corners, which `benches/extra.toml` defines as in the table below. `make crossings` runs the `blocks` bench at each of them, and `make block-crossings` runs the `pfd`, `pump`, `dac`, `spine`, `bias` and `divider` benches with nominal devices (`--samples 0`). Each run goes into a folder of its own under `build/signoff/`.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ff_hot | ff | 1.26 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

#### 5.3.1 Rows at the crossings on the drawn ring

Every bench ran once at every crossing on the drawn ring's extraction (`make ring-netlist`) with every other block as its schematic, as `signoff sim benches/extra.toml BENCH --corner CROSSING --out FOLDER`, with `--samples 0` for the block benches. These are the commands of `make crossings` and `make block-crossings`. The `blocks` and `dac` benches, the only ones that hold the DAC, ran at every crossing on commit e7ba187, up to five at once, and every bench ran at ff_hot on that commit. The `pfd`, `pump`, `spine` and `divider` benches at the other four crossings ran one at a time on commit 111a1c2, whose blocks they simulate are unchanged. After the DAC's fast buffer was given its output switch (commit 1629c41), the `blocks` bench ran again on that commit at ff_hot_low, ff_hot and ss_bcs, the hot crossings where the buffer's idle sink had leaked into vint, and the `dac` bench at all five, with the `model` bench at ff_hot_low and ff_hot, up to eight runs at a time with the same bench at tt, ss and ff, in 1258 and 1367 CPU seconds; the table gives those runs there. The `blocks` bench at ss_cold and ff_wcs, both at -40 C, where that leak was 25 nA or less, was not run again at the crossings, but CI runs it at ss, -40 C, the ss_cold crossing, and in the CI run of commit a436566 it printed the same ss_cold figures but for the ripple TIE, 30.0 ps, which the table gives. The table below compares each figure with the limit of the row of the same figure in `signoff/satloop.limits.toml`, `signoff/satloop.toml` or `benches/extra.toml`. The DAC's row there is judged on 20 mismatch samples at tt, so its figure here is for nominal devices only, and ripple_tie_stretch is a stretch goal that gates nothing.

| Row (figure) | Limit | ss_cold | ff_hot_low | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| range_low (blocks.f_min_mhz) | at most 300 MHz | 30.1 MHz | 160.4 MHz | 217.8 MHz | 17.6 MHz | 31.6 MHz |
| range_high (blocks.f_max_mhz) | at least 500 MHz | 607.2 MHz | 1853 MHz | 2060 MHz | 1317 MHz | 1227 MHz |
| band_overlap (blocks.band_overlap_pct) | at least 10 % | 57.0 % | 54.0 % | 58.6 % | 52.8 % | 49.7 % |
| ripple_tie (blocks.ripple_tie_ps) | at most 25 ps | 30.0 ps, missed | 11.8 ps | 8.7 ps | 19.8 ps | 15.4 ps |
| ripple_tie_stretch | at most 12 ps | missed | 11.8 ps | 8.7 ps | missed | missed |
| divider_headroom (blocks.divider_headroom_pct) | at least 0 % | 25 % or more | 25 % or more | 25 % or more | 25 % or more | 25 % or more |
| bias_startup (blocks.bias_startup_pct) | 95 to 105 % | 99.34 % | 106.14 %, missed | 108.13 %, missed | 98.07 % | 102.65 % |
| rur_n12 and rur_n20 (model.rur_n12, model.rur_n20) | at least 20 | below 20, missed (in words) | 92.1, 83.6 | 87.6, 79.3 | not run | not run |
| pm_n12 and pm_n20 (model.pm_n12_deg, model.pm_n20_deg) | at least 45 deg | not run | 54.5, 60.7 deg | 55.3, 61.2 deg | not run | not run |
| relock (model.relock_us) | at most 10 us | not run | 9.08 us | 11.60 us, missed | not run | not run |
| jitter (model.jitter_ps), judged at ss only | at most 15 ps | not run | (27.5 ps) | (27.1 ps) | not run | not run |
| cold_start_hot (model.cold_lock_n20_us) | at most 100 us | not run | 56.60 us | 56.60 us | not run | not run |
| cold_start_slips_hot (model.cold_slips_n20) | 0 | not run | 0 | 0 | not run | not run |
| pfd_reset_pulse (pfd.reset_pulse_ps) | 150 to 300 ps | 200.4 ps | 266.1 ps | 167.9 ps | 156.6 ps | 161.8 ps |
| pfd_dead_zone (pfd.dead_zone_errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| retime_threshold (pfd.retime_offset_ps) | at most 20 ps | 4.7 ps | 4.7 ps | 10.9 ps | 7.8 ps | 1.6 ps |
| pump_mismatch_corners (pump.mismatch_pct) | at most 5 % | 1.53 % | 1.83 % | 2.04 % | 3.20 % | 1.30 % |
| dac_monotonic (dac.dnl_min_lsb), nominal | at least -0.5 LSB | -0.011 LSB | -0.030 LSB | -0.035 LSB | -0.013 LSB | -0.024 LSB |
| spine_duty_low (spine.duty_min_pct) | at least 45 % | 54.1 % | 51.1 % | 50.9 % | 51.3 % | 52.0 % |
| spine_duty_high (spine.duty_max_pct) | at most 55 % | 56.6 %, missed | 51.8 % | 51.6 % | 52.3 % | 53.5 % |
| lvlshift_low_rail (spine.low_rail_edge_errors) | 0 | 0 | 0 | 0 | 0 | 0 |

Two rows of `benches/extra.toml`, range_low_hot (at most 300 MHz) and band_overlap_hot (at least 10 %), judge the same `blocks` figures at ff_hot_low and ff_hot. Two more, cold_start_hot (lock declared within 100 us of rst_n's release at N = 20) and cold_start_slips_hot (no slip in acquisition on the way), judge the `model` bench there, and relock_states and relock_warmed judge it at ss (the N = 12 to 20 step after 20, 30, 40 and 50 us at N = 12, and the same step after a cold start with the fast-mode lift at its 25 C figure and the corner's once lock is held, each at most 10 us: 8.76 and 9.40 us, commit 1629c41). `make range-hot` runs all six. On commit 84fa4ad it passed the first two, in 418 s of wall time, with the same figures as the table (the worst of the two crossings, 206.4 MHz and 53.6 %). Before the coarse sinks were widened the lowest frequency was 429.3 MHz at ff_hot_low (commit 111a1c2) and 526.4 MHz at ff_hot (commit 5b6c75d), so no N from 12 to 20 could be reached there (the design failures document, section 4).

The same runs printed the operating figures below. The coarse level is the one the `blocks` bench finds (band 4 at fine code 128 nearest 387 MHz), the lowest frequency is taken at the slowest coarse level at which band 7 still runs, and the spine bench's bands are those its search settled on. The `divider` bench alone clocks the divider at 1000 MHz with a 0.70 V ring swing, whatever the crossing, and its search stops at 1.25 times that.

| Figure | ss_cold | ff_hot_low | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| coarse level found, N = 20 band and fine code | 0, band 0, 152 | 56, band 2, 160 | 63, band 2, 139 | 21, band 3, 67 | 27, band 3, 67 |
| coarse level of the lowest frequency | 16 | 63 | 63 | 56 | 48 |
| vint and vring at code 0 | 1.139 V, 0.737 V | 1.120 V, 0.727 V | 1.229 V, 0.774 V | 1.138 V, 0.807 V | 1.246 V, 0.797 V |
| vint and vring at that coarse level, fine 255 | 0.884 V, 0.558 V | 0.428 V, 0.405 V | 0.479 V, 0.443 V | 0.451 V, 0.388 V | 0.604 V, 0.427 V |
| vbp | 0.606 V | 0.599 V | 0.607 V | 0.708 V | 0.510 V |
| extracted ring against its schematic, band 0 and band 7 | 0.97, 0.99 | 1.00, 0.99 | 1.00, 1.00 | 0.98, 0.98 | 0.99, 0.99 |
| divider's top on the ring's own path (blocks) | 759 MHz | 2316 MHz | 2575 MHz | 1646 MHz | 1534 MHz |
| divider's top at 1000 MHz and 0.70 V (divider) | 1187.5 MHz | 1250 MHz or more | 1250 MHz or more | 1250 MHz or more | 1250 MHz or more |
| spine bands at 500 MHz and at 300 MHz | 0 and 1, 3 and 4 | 2 and 3, 5 and 6 | 4 and 5, 6 and 7 | 2 and 3, 5 and 6 | 2 and 3, 5 and 6 |
| retime flop's balance point and threshold | 41.3 ps, 36.6 ps | 14.9 ps, 19.6 ps | 6.9 ps, 17.9 ps | 27.5 ps, 35.3 ps | 17.3 ps, 15.7 ps |

Every block bench completes at every crossing, and the divider counts right up to 1.25 times the ring's top. With the full coarse scale the ring stops in band 7 at fine code 255 at the top coarse levels at ss_cold, ss_bcs and ff_wcs (at ss_cold it gives fewer than four spine edges within 400 ns from coarse 24 up), so the lowest frequency there is taken at coarse 16, 56 and 48. Seven rows are missed, and they stand in `signoff/pending` under `crossings`.

- At ss_cold the ripple TIE is 30.0 ps while vring moves only 0.15 mV (section 4.2 and the design failures document, section 4).
- At ss_cold the spine's duty reaches 56.1 and 56.6 % at 500 MHz in bands 0 and 1 and 54.6 % at 300 MHz. The ring reaches 500 MHz there only with vint at 1.09 to 1.13 V, close to the DAC's top of 1.138 V, and the duty grows with vint in every band searched. The design failures document (section 1) puts the cold duty down to the level shifter's output stage, which was sized for about 11 fF.
- At ff_hot_low and ff_hot bias_startup is 106.14 and 108.13 %, set by vbn, the DAC sink gate, at 0.534 and 0.576 V 2 us after the ramp against operating points of 0.503 and 0.533 V. vbn is still settling there. The power-up run of datasheet section 4.1 (`make power-up`, commit 2331c98) puts it within 5 % of its operating value 18.7 and 29.8 us after vdd reaches 1.14 V and within 1 % after 86.8 and 96.2 us, which the 300 us that rst_n must stay low covers.
- At ss_cold the reference ratio is below 20 at N = 12 and at N = 20. It stands in words, because the model bench stops in its fit there: run once on commit b4aa719 (`signoff sim benches/extra.toml model --corner ss_cold`), it found coarse level 0 and ended with "coarse sweep has fewer than two running levels". The margin and ratio rows are judged at tt, ss and ff only, and the model bench has not been run at ss_bcs and ff_wcs.
- At ff_hot the relock from 12 to 20 takes 11.60 us (9.08 us at ff_hot_low, model, commit 1629c41), and the walk over the 72 steps averages 11.45 and 11.12 us at ff_hot_low and ff_hot with 60 and 66 steps over 10 us, every step locking. After the fast pole's release the DAC's release kick, 19.0 and 21.1 fine LSB in those fits against 1.2 to 6.4 at tt, ss and ff, decays on the tracking pole, and the integral path walks to follow it and back (on commit fdec412 a trace of one step at ff_hot_low showed a walk of about 11 LSB). Holding the integral path after the release, as after the loop's close, made every corner slower (the N = 12 to 20 step 8.64, 9.00, 13.44 and 11.32 us at tt, ss, ff_hot_low and ff_hot on the same fits) and was not kept.
- At ff_hot_low and ff_hot the gain count falls to 26 and 28 (121 at tt), the logic takes the top pump setting, and the reference ratio is 79 to 92, well above the 25 it aims at. The jitter estimate there is 27.5 and 27.1 ps; the jitter row is judged at ss only.
- At ff_hot_low and ff_hot the ring stops at -40 C at the N = 20 and N = 12 codes found there, so the temperature map holds 0 Hz and the ramp case cannot run.

The runs' own CPU seconds are in the table below. The runs on commit 111a1c2 ran each bench alone with at most three simulations on the machine at once, those on commit e7ba187 up to five benches at once, and those on commit 1629c41 (blocks at ff_hot_low, ff_hot and ss_bcs, dac at all five) up to eight. The bias bench prints no CPU time of its own, and its ff_hot run is not timed here.

| Bench | ss_cold | ff_hot_low | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| blocks | 839 | 879 | 913 | 912 | 881 |
| pfd | 62 | 71 | 163 | 61 | 60 |
| pump | 18 | 19 | 28 | 17 | 19 |
| dac | 248 | 195 | 175 | 231 | 324 |
| spine | 753 | 234 | 733 | 230 | 269 |
| bias | 22 | 18 | | 21 | 19 |
| divider | 336 | 73 | 104 | 83 | 94 |

### 5.4 Relock over every N step

The model bench walks all 72 ordered N steps at every corner (section 4.4). Run by hand on commit 1629c41 (`signoff sim benches/extra.toml model --corner CORNER`, the same bench and corners as `signoff/satloop.toml`, up to eight runs at a time), every step relocked, 8.17, 8.74 and 7.92 us on average at tt, ss and ff, the worst step taking 10.56 us at tt (18 to 16), 10.76 us at ss (20 to 17) and 9.88 us at ff (17 to 15), and 1, 6 and 0 steps took more than 10 us. The relock from 12 to 20 took 7.20, 8.64 and 8.20 us: vint wait 0.28 us and search 1.20 us at every corner, acquisition 4.40, 5.84 and 5.40 us and the confirming count 1.32 us. Taken after N = 12 was held for 20, 30, 40 and 50 us from one cold start at N = 20, the same step took at most 7.40, 8.76 and 8.20 us (relock_states of `benches/extra.toml` judges ss). After a cold start with the plant's fast-mode lift at its 25 C figure, the corner's from 100 us after rst_n's release on, it took 7.44, 9.40 and 8.92 us (relock_warmed judges ss). The DAC's fast pole lifts vint's DC level at the N = 20 lock point by 3.5, 1.9 and 4.0 fine LSB at tt, ss and ff in the fits, and by 3.5, 1.4 and 6.3 LSB at 25 C with the same process, supply and codes; the logic measures the lift at cold start and moves the code by it at the pole's release (datasheet, sections 4.1 and 4.2). `make relock-plot` draws every step of the three walks from the model bench's run folders, and drew the plot below from the walks of the runs on commit 1629c41. The walk, the recovery cases and the temperature ramp are described in Logic testbench and phase-domain plant, section 7, and their figures are in the datasheet, section 9.

![Relock over every ordered N step at tt, ss and ff](doc/img/relock_steps.png)

### 5.5 Tuning curves

`make tuning-plot` runs the `tuning` bench of `benches/extra.toml` at tt, ss and ff, each into its own folder under `build/tuning/`, and draws `doc/img/tuning_curves.png` with `benches/plot_tuning.py` from the three runs' `tuning.csv`. The bench holds vp at vbp and finds the coarse level as the `blocks` bench does, then runs every band at fine codes 0 to 224 in steps of 32 and at 255, 72 ring runs a corner, and measures the frequency at the 1 pF spine. The plot below was drawn from the target's run on commit e7ba187, on the extracted ring. Its benches took 484, 396 and 446 CPU seconds at tt, ss and ff, with other benches running beside them. The coarse levels were 20, 16 and 30. Every frequency from 300 to 500 MHz lies within at least two bands at ff. At tt it lies within one band only from 316 to 319 MHz, 367 to 370 MHz, 425 to 429 MHz and 492 to 497 MHz, and at ss from 300 to 317 MHz, 340 to 370 MHz, 397 to 434 MHz and 465 to 500 MHz.

![Tuning curves at the spine](doc/img/tuning_curves.png)

### 5.6 Power-up

`make power-up` runs the `powerup` bench of `benches/extra.toml` at tt, ss, ff and the five crossings, each into its own folder under `build/powerup/`. The bench (`benches/powerup.py`) takes the bias testbench's ramped copy, the bias block driving the whole DAC at the sequencer's reset codes, sets its supply ramp from 0 V to 1, 20, 50, 100, 200, 500 and 1000 us, and follows each ramp with 600 us at vdd. The operating point of the same deck gives each quantity's settled value. For each ramp the bench prints the time after vdd reaches 1.14 V from which every quantity stays within 1 % and within 5 % of that value (`meas.startup.settle_time`, tested in `tests/test_startup.py`) and the farthest quantity 10.24 us after that moment, and it prints `rst_hold_1pct_us`, the longest 1 % time less the logic's 10.24 us wait. It ran once on commit 2331c98 (schematic), with four ngspice runs at a time and the test suite running beside it for part of the run, in 1992 s of wall time and 5447 CPU seconds (638 to 720 a corner). The datasheet, section 4.1, gives its figures. The longest hold is 273 us, at ss after a 100 us ramp, and the datasheet asks for 300 us.

## 6. Tools and packages

ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim through `ivlng`, and the logic bench), Verilator for lint, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` and KLayout for the logic's flow, and the `signoff` tool are used where they are installed. The Python packages are in `requirements.txt` (NumPy, SciPy, Matplotlib, pytest and cocotb), installed by pip.

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the top level `satloop.sp` that the benches include |
| benches/ | block decks, the command bench, the logic bench and their run helpers |
| rtl/ | the loop logic and its d_cosim wrapper |
| flow/ | the logic's OpenROAD flow configuration, constraints, run script and timing scripts |
| model/ | the phase-domain loop model, the plant, the noise model and the sizing search |
| meas/ | measurement code for edges, phase error, lock cycles, power, TIE, jitter, relock, model agreement and the flow's reports |
| tests/ | pytest tests, the logic testbenches, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| doc/ | logic datasheet, logic bench, ring floorplan, design review, design failures, attempts and plots |
