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

The rows below are the ones `signoff run` judges now, with the figure of the last run that made it. "Schematic" means the transistor netlists with junction areas and estimated wire loads; "model" means the Python phase-domain model. Every row not listed here stands in `signoff/pending` with its reason.

RESULTS_TABLE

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

`make timing-run` runs the whole loop on transistors, with the logic in co-simulation, for 200 ns at typical and N = 20. It accepted 7014 time points in 305 CPU seconds, or 1526 CPU seconds a simulated microsecond at a 40 ps step limit. The settling run lasts 100 reference cycles (4 us), so on transistors alone it would take about 102 CPU minutes a corner, well over 30 minutes. The settling run in the `loop` bench therefore uses a behavioural oscillator and dividers fitted at the corner to the oscillator bench (f = f0 + Kint (vint - vint0) + Kp (vp - vbp), fb with a 50 % duty cycle), while the PFD, pump, bias, retiming flop and DAC stay transistors and the logic runs in d_cosim. The `loop` bench prints this in its figures (`kp_mhz_per_v`, `kint_mhz_per_v`). The same settling run took 329 CPU seconds at typical. Each of the four `tran10` runs takes about 8 CPU minutes at typical.

### 4.2 Whole transistor settling run

`make loop-full` runs the settling run with every block as transistors at typical: N = 20, the codes found by the oscillator bench, fb 2 ns late, 100 reference cycles. LOOP_FULL_RESULT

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

RANGE_TABLE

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
