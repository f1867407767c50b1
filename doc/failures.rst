.. ==============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ==============================================================================

===============
Design failures
===============

1. Blocks
=========

Each failure below was met in a block's own testbench at the typical corner
unless a corner is named. The fix is in the netlist as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Cause
     - Fix
   * - ring
     - A wide device drawn as one finger (w = 45 to 135 um, ng = 1) simulated a
       ring at 211 MHz instead of 988 MHz.
     - Every wide device is split into fingers of about 5 um.
   * - ring
     - A PMOS sized at 30 um against a 12 um pull-down slowed the ring by 1.6
       times, and speed was not monotonic in its width.
     - The unstarved PMOS is sized against the starved pull-down.
   * - ring
     - A 135 um starving device gave Kp of only 0.1 GHz/V, because the
       unstarved rise then set the period.
     - The starving device is 22 um (Kp 0.55 GHz/V at tt).
   * - ring
     - A 400 um follower left vring at 0.61 V at tt and band 0 reached only
       483 MHz at ss.
     - The follower is 14400 um wide in 1440 fingers, so vring is 0.81 V at
       ss and 125 C with vint = vdd.
   * - pfd
     - The reset pulse was 550 to 1100 ps, from long-L delay inverters and high
       fan-out on the clear line.
     - The gates of the reset loop are upsized and the clear is driven through
       one square of rppd. An inverter chain could not hold 150 to 300 ps at
       every corner, so the resistor replaces it.
   * - pump
     - 3.7 % systematic up/down mismatch: the cascode bias put the reference
       cascode in triode.
     - A weak cascode bias diode and stronger sink fingers. Mismatch is 2.0 %
       at tt and at most 2.6 % over corners.
   * - pump
     - The down cascode neared triode at ss behind a 2 um NMOS switch.
     - Switches widened to NMOS 4 um and PMOS 6 um.
   * - pump
     - Random mismatch sigma of 0.9 % from a 12 um2 NMOS reference.
     - Sink fingers of 2u/8u, so sigma is 0.36 to 0.42 %.
   * - bias
     - The supply ratio of the reference current was 1.038, from DIBL between
       the forcing device and the output sinks.
     - A diode-connected PMOS replica on the forcing drain. The ratio is 0.995
       to 1.004.
   * - bias
     - A 100 kohm gate-filter resistor set the reference current noise.
     - 10 kohm with 26 pF, and a divider of 1/4.
   * - bias
     - A filter capacitor returned to vdd held the core PMOS gate up during
       the supply ramp, and start-up reached 33 %.
     - The capacitor returns to vss. Start-up reaches 99.6 % or more at every
       corner.
   * - dac
     - The fine binary bits went through three inverters, so their switches
       were inverted (DNL of +34 and -2 LSB).
     - Input inverter, switch driver and dump driver in that order.
   * - dac
     - The operating point did not converge by plain Newton iteration on the
       PSP netlist and took 180 iterations a code.
     - Benches of the DAC set ``.option noopiter``, which goes straight to
       gmin stepping.
   * - retime
     - The decision threshold was +43 ps, because the StrongARM decides about
       40 ps after its clock edge.
     - A two-inverter buffer on inp and inn, the first one widened as a trim.
       The threshold is -8.6 ps at tt and within 10.2 ps over corners.
   * - lvlshift
     - A resistor fed back from the inverter output to its gate moved the bias
       90 mV off the trip point, for a duty cycle of 47 to 55 %.
     - A trip-point replica sets the bias through a long transmission gate.
   * - buffer
     - A clock gate with a weak keeper left the latch midway at ff when en rose
       30 ps before the clock, for a pulse 38 % of a period wide.
     - A full-strength keeper clocked by the input.
   * - counter
     - Keepers clocked on the wrong phase floated while they should have held,
       so the first fb period after reset measured 19.1 clock cycles.
     - Clock phases of every keeper swapped.

2. Loop
=======

The failures below were met when the blocks were first put together.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Run
     - Cause
     - Fix
   * - oscillator bench
     - With the DAC, bias, pump and counter in every frequency run, a point
       took 2.4 minutes at tt.
     - vint and vbp are found at their operating points, and the ring path
       runs with them held (5 minutes for the whole blocks bench at tt).
   * - whole loop
     - The whole transistor loop runs at about 1.1 to 2.8 CPU seconds a
       simulated nanosecond, so a 6 us settling run would take hours a corner.
     - The settling run uses a behavioural oscillator and dividers fitted at
       the corner, and the whole run stays a make target.
   * - settling run
     - When the loop closed, the modulator's output register still held the
       reset code for one reference cycle, a step of 37 fine LSB that moved
       vint by 1.3 mV and gave a 650 ps overshoot.
     - The logic holds the preset on its outputs until the modulator carries
       the loaded code. The logic testbench checks the handover from a preset
       of 200.
   * - tran10
     - fb's first edge was placed by an estimate of N ring cycles after the
       divider's reset, but the counter's first edge comes about 34 ns sooner,
       so ref met fb with the wrong offset and two runs reported a wrong sign.
     - A short run with ref held low finds fb's first edge for each N, and ref
       is placed against it. The reached offset is measured and must exceed
       5 ns.
   * - crossing ss, 1.14 V, -40 C
     - The follower needs 0.44 V of Vgs at -40 C on the slow corner, so vring
       is 0.698 V with vint = vdd and band 0 at its fastest codes reaches
       470 MHz at the spine, short of 500 MHz and of the 550 MHz budget. This
       is the failing case of design review R7, still open at the cold
       crossing (blocks bench through ``make crossing``).
     - Not fixed yet. The fix named is a regulator whose pass device is a
       PMOS in a feedback loop, so vring can come within about 0.15 V of vdd
       at every temperature. Less ring capacitance in band 0 (the switch
       parasitics of seven segments) helps but does not close the gap alone.
   * - settling run, ff
     - With plain trapezoidal integration the fast corner's settling run
       stopped at 71 ns with a time step too small.
     - The settling run uses damped trapezoidal integration (xmu = 0.45),
       which passes the same point.

   * - settling run
     - vint rose by 0.67 mV at tt in the first 1.5 ns, before the first
       reference edge. d_cosim gives no output at the operating point and
       first evaluates the logic at the reset edge, so the DAC's code lines
       sat at 0 and RL charged CL with no sink current. A reset edge at 1 ps
       alone still left 0.18 mV, from the sinks' drain nodes switching from
       the dump path to vint.
     - Each driven code line holds the preset from the operating point until
       3 ns, when the logic drives the same preset (a gate on the d_cosim
       output in the testbench). vint then starts at the preset's operating
       point with no initial condition, and stays flat to within a microvolt
       until the first code change.
   * - settling run
     - With the logic's 34-bit input vector the preset fine code 170 reached
       the DAC as 42. d_cosim under Icarus reads at most 32 bits of an input
       port and drops bits 32 and 33 (preset_fine[7:6]) as 0, without a
       message. The loop then ran from code 42 and the code railed at 0.
     - The testbench feeds the wrapper through an adapter with a 2-bit and a
       32-bit input port (benches/satloop_cosim_ivl.sv), filled in the same
       node order. A three-node case (bits 31, 32 and 33 set one at a time)
       was read back through d_cosim before and after.
   * - settling run
     - With the logic's new fb input bridged from the behavioural fb, the
       run stopped with a time step too small at fb's edges (570.8 ns at tt
       before the model fit was merged, 691.0 ns after it). Two inverters
       between fb and the bridge moved the failure but did not remove it.
     - The logic's fb input is tied low in the settling run, which passed
       both points. The logic does not use fb yet, and the bench refuses to
       build a logic that does.
   * - tran10, tt and ss
     - Started with fb 20 ps late, the first pump pulse left a net down step
       on vp at both ends of N (0.19 mV at N = 12 and 0.18 mV at N = 20 at
       tt, 0.13 mV at N = 20 at ss), while the retiming flop decided late
       correctly. From the 20 ps and 100 ps runs the PFD and pump balance
       with fb about 31 to 38 ps late. Runs at the 15 ns offsets cannot show
       this.
     - Not fixed. The 20 ps runs count it as a sign error, so correction_sign
       is missed. The PFD's reset overlap and the pump's up and down
       switching are the suspects, to be judged from net pump charge in the
       PFD bench.
   * - model fit, rur_n20
     - The first-cut pump (Rp 4.36 kohm, Cp2 7.1 pF, 6 uA unit) was sized at
       typical with Kp from the N = 20 code alone and a stiff vbp. Fitted at
       the corner with vbp's own 1.34 kohm and 72 pF behind Rp and Kp taken
       at both bands that can lock N = 20, the ratio was 19.2 at tt and 15.8
       at ff (blocks bench).
     - Rp, Cp2 and the pump unit are sized against the three fitted corners
       by ``make sizing-corners``: Rp 1.94 kohm, Cp2 11.1 pF and a 7.5 uA
       unit (four fingers in the reference diode). The ratio at N = 20 is
       27.0 at tt, 44.1 at ss and 22.0 at ff.
   * - model fit, pm_n12
     - At the accumulator's tracking step (1/1024 LSB) and a 3 ps timing
       error at the flop, the integral path's zero lies near the crossover at
       N = 12, where Kp and Icp are lowest. The margin is 38 degrees at tt
       and 11.7 degrees at ss for the lower-gain band (blocks bench). No
       choice of Rp, Cp2 and pump unit that keeps the ratio at ff reaches
       45 degrees there (best 18 degrees, model).
     - Not fixed in the pump. With tracking at 1/4096 LSB (stage 6, which
       needs 12 fraction bits in the accumulator) the same pump gives at
       least 58 degrees at every corner and N (model, same fits).
   * - dac, fine range and LSB
     - The fine LSB at 500 MHz was 0.184 % at tt and 0.229 % at ff, above
       0.17 %, while the fine range at ss was 1.42. One full scale cannot meet
       both budgets, because the fine gain spreads by 1.62 between ss and ff
       and the budgets allow 1.52.
     - Fine sources and their resistors are scaled to 0.82, which keeps the
       range at ss at 1.325 and gives 0.149 % at tt and 0.186 % at ff. The LSB
       at ff stays above 0.17 %.
