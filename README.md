# satloop

satloop is a transistor-level clock multiplier for IHP SG13G2 at 1.2 V. It multiplies a 25 MHz reference by N = 12 to 20 and drives a 1 pF clock spine at 300 to 500 MHz. The loop is split: an analog proportional path from the phase-frequency detector through a charge pump into a series resistor, and a digital integral path that accumulates early/late decisions and sets the ring's rail through a current DAC.

```
            +-----+  up/dn  +-------+  vp  (Rp to vbp, Cp2 to vss)
 ref ---+-->| pfd |-------->| pump  |---+------------------------------+
        |   +-----+         +-------+   Icp = 6 uA x (6 + isel)        | starving gates
        |      ^ fb                                                    v
        |      |   vdd--RL--+ vint                            +----------------+   +----------+   +--------+
        |      |            |--------------- follower gate -->| ring x3, bands |-->| lvlshift |-->| buffer |--> clk_out
        |      |    CL to vss  +------+                vring  +----------------+   +----------+   | + gate |    (1 pF)
        |      |            +--| dac  | coarse 6b, fine 8b                            |         +--------+
        |      |               +------+                                               v
        |   +--------+ early  +------------------+                          +----------------+
        +-->| retime |------->| logic (ref clock) |-- N, isel -------------->| prescaler /2/3 |
            +--------+        | integral, sigma- |                          | + counter      |--> fb
                 ^            | delta, sequencer |                          +----------------+
                 +---- fb ----+------------------+
```

## 1. Results

The rows below are the ones `signoff run signoff/satloop.toml` met in the CI run of commit 25e2b28. "Schematic" means the transistor netlists with junction areas and estimated wire loads. Limits are the specification's, and every row not listed here stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| range_low, lowest frequency at the spine | at most 300 MHz | 25.1 MHz | 35.0 MHz | 34.4 MHz | blocks, schematic |
| range_high, highest frequency at the spine | at least 500 MHz | 1253 MHz | 1105 MHz | 1477 MHz | blocks, schematic |
| band_overlap, smallest overlap of adjacent bands | at least 10 % | 71.1 % | 57.7 % | 80.2 % | blocks, schematic |
| bias_startup, bias current 2 us after a 1 us ramp | at least 95 % | 99.87 % | 99.63 % | 99.95 % | blocks, schematic |
| pump_mismatch, 20 fixed-seed samples at tt | at most 5 % | 2.73 % worst | | | pump, schematic |
| pump_mismatch_corners, nominal devices | at most 5 % | 1.96 % | 2.59 % | 2.26 % | pump, schematic |
| lock_typical and lock_corners, cycles in lock at the end of the settling run | at least 50 | 85 | 82 | 64 | loop, schematic blocks with behavioural oscillator and dividers |
| count_right, cycles whose ring count is not N | 0 | 0 | 0 | 0 | tran10, schematic |
| correction_sign, runs with a wrong pump or decision sign | 0 | 0 | 0 | 0 | tran10, schematic |
| power, whole loop with the 1 pF spine in lock at 500 MHz | at most 28 mW | 2.96 mW | (2.68 mW) | (3.29 mW) | tran10, schematic (power is judged at tt) |

The settling run starts at N = 20 from the codes the bench found, with fb 2 ns late, and runs 100 reference cycles. At tt it overshoots to -294 ps, and the error stays within 46 ps over the last 50 cycles. Its transient is plotted below (`make lock`, from this run's waveforms).

![Settling run at the typical corner](doc/img/lock_transient.png)

The rows for supply ripple, divider headroom, loop margins and ratios, relock, jitter, DAC monotonicity, model agreement and the logic are not built yet, and stand in `signoff/pending` with the design's remaining parts.

## 2. Setting up and running

Two commands set everything up on a fresh machine (Debian with the tools listed in section 5). The first runs the typical settling run and writes the lock transient to `doc/img/lock_transient.png`. The second runs the unit tests.

```
make lock
make test
```

`bash .ci/run` installs the Python packages, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## 3. Sign-off

The project needs the `signoff` tool, which holds every figure to the specification at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off. While a row or a part stands in `signoff/pending`, the last line is `SIGNOFF OPEN`. The locked limits in `signoff/satloop.limits.toml` are a copy of the project's locked file and are never edited.

The configuration `signoff/satloop.toml` defines these benches.

| Bench | What it runs |
|---|---|
| blocks | vint and vring at the DAC's end codes, the spine frequency of band 0 at its fastest codes and band 7 at its slowest, the coarse level, band ladder and fine codes for N = 12 and N = 20 |
| loop | the same code search at N = 20, a fit of the ring's gains, then the settling run with the logic in co-simulation |
| tran10 | ten reference cycles of the whole loop on transistors alone at N = 12 and N = 20, started in lock with fb 15 ns late and 15 ns early |
| pump | charge-pump currents over the output window, with 20 fixed-seed mismatch samples at typical |

The command bench `benches/satloop.py` checks before it simulates that the header loads the corner's models, temperature and supply, and that every leaf cell holds only kit devices and wire-load estimates. It exits non-zero on any failed simulation, so a figure is never a left-over value.

## 4. Runs kept outside CI

The runs below are make targets. Their figures are from the schematic (transistor netlists with junction areas and estimated wire loads), each named by its target and corner.

### 4.1 Timing run and the form of the settling run

`make timing-run` runs the whole loop on transistors, with the logic in co-simulation, for 200 ns at typical and N = 20. It accepted 7014 time points in 305 CPU seconds, or 1526 CPU seconds a simulated microsecond at a 40 ps step limit. The settling run lasts 100 reference cycles (4 us), so on transistors alone it would take about 102 CPU minutes a corner, well over 30 minutes. The settling run in the `loop` bench therefore uses a behavioural oscillator and dividers fitted at the corner to the oscillator bench (f = f0 + Kint (vint - vint0) + Kp (vp - vbp), fb with a 50 % duty cycle), while the PFD, pump, bias, retiming flop and DAC stay transistors and the logic runs in d_cosim. The `loop` bench prints this in its figures (`kp_mhz_per_v`, `kint_mhz_per_v`). The settling run took 329 CPU seconds in `signoff sim signoff/satloop.toml loop --corner tt` run alone, and 652, 664 and 693 CPU seconds at tt, ss and ff in the CI run, which shared the machine. Each of the four `tran10` runs took about 8 CPU minutes in `signoff sim signoff/satloop.toml tran10 --corner tt`.

### 4.2 Whole transistor settling run

`make loop-full` runs the settling run with every block as transistors at typical: N = 20, the codes found by the oscillator bench, fb 2 ns late, 100 reference cycles. It was started once, at typical, with the previous form of its start (the PFD not yet cleared before the first edge). It had used 122 CPU minutes without finishing when this README was written, against the timing run's estimate of about 102, because the CI run shared the machine. No result of it is recorded yet, and the run stays open in `signoff/pending`.

### 4.3 Cold crossing

`make crossing` runs the `blocks` bench at the slow corner, 1.14 V and -40 C. The following figures were printed.

| Figure | Value |
|---|---|
| vint, coarse 0 and fine 0 | 1.138 V |
| vring, coarse 0 and fine 0 | 0.698 V |
| vint and vring, coarse 63 and fine 0 | 0.711 V, 0.436 V |
| vint and vring, coarse 0 and fine 255 | 1.024 V, 0.616 V |
| band 0 at its fastest codes, at the spine | 470 MHz |
| band 7 at fine 255, slowest coarse level where the ring runs (24) | 11.7 MHz |
| smallest band overlap at coarse level 0 | 83 % |

Band 0 cannot pass 500 MHz (or the plan's 550 MHz) at this crossing, because the follower needs 0.44 V of Vgs when cold. The bench stops at the N = 20 code search for that reason. The fix named in `doc/failures.rst` is a regulator with a PMOS pass device, and the case stays open in `signoff/pending`.

### 4.4 Ring range at the sign-off corners

The `blocks` bench of the same CI run printed the figures below. vint and vring are at the DAC's end codes, with the ring running or stopped. The coarse level is the one that puts band 4 at mid fine code near 387 MHz, and the codes are those the bench found for 300 MHz (N = 12) and 500 MHz (N = 20).

| Figure | tt | ss | ff |
|---|---|---|---|
| vint, vring at coarse 0, fine 0 | 1.183 V, 0.819 V | 1.133 V, 0.803 V | 1.222 V, 0.851 V |
| vint, vring at coarse 63, fine 0 | 0.737 V, 0.496 V | 0.706 V, 0.504 V | 0.766 V, 0.501 V |
| vint, vring at coarse 0, fine 255 | 1.068 V, 0.729 V | 1.021 V, 0.720 V | 1.107 V, 0.757 V |
| vint, vring at coarse 63, fine 255 | 0.617 V, 0.428 V | 0.593 V, 0.441 V | 0.640 V, 0.424 V |
| band 0 at its fastest codes | 1253 MHz | 1105 MHz | 1477 MHz |
| band 7 at its slowest codes | 25.1 MHz | 35.0 MHz | 34.4 MHz |
| coarse level | 23 | 17 | 36 |
| band 0 and band 7 at mid fine code | 716, 255 MHz | 732, 242 MHz | 669, 258 MHz |
| N = 12: band, fine code | 6, 119 | 6, 83 | 6, 124 |
| N = 20: band, fine code | 2, 165 | 2, 170 | 2, 140 |
| fine range in frequency, N = 20 band | 1.56 | 1.42 | 1.77 |
| fine LSB at 500 MHz | 0.913 MHz (0.18 %) | 0.724 MHz (0.14 %) | 1.125 MHz (0.23 %) |
| Kp and Kint at 500 MHz (loop bench fit) | 0.498, 1.95 GHz/V | 0.335, 1.62 GHz/V | 0.589, 2.30 GHz/V |

The fine range meets the plan's 1.32 at every corner, but the fine LSB exceeds the plan's 0.17 % at tt and ff, so the fine DAC's full scale will be narrowed when the model is fitted to these figures. The first-cut pump values (Rp 4.36 kohm, Cp2 7.1 pF) came from `python3 -m model.sizing` with the tt gains above, which gives a crossover of 1.0 MHz and a phase margin of 71 degrees at N = 12 and N = 20 (model, printed only). The model does not yet include the output resistance of vbp (1.2 to 1.6 kohm with 110 pF), which shows as a 15 % overshoot in the settling run.

## 5. Tools and packages

ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim through `ivlng`), Yosys with `read_slang` and the `signoff` tool are used where they are installed. The Python packages are in `requirements.txt` (NumPy, SciPy, Matplotlib, pytest), installed by pip.

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the top level `satloop.sp` that the benches include |
| benches/ | block decks, the command bench and its run helpers |
| rtl/ | the integral-path logic and its d_cosim wrapper |
| model/ | the phase-domain loop model and first-cut sizing |
| meas/ | measurement code for edges, frequency, phase error, lock cycles and power |
| tests/ | pytest tests, the logic testbench, and test inputs in `tests/cases/` |
| doc/ | design review table, design failures, plots |
