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
   * - pfd
     - With the detector driving the pump on its own bias, equal edges left a
       net charge of -3.4 fC at tt and -4.6 fC at ss, because the up side
       delivers less charge than the down side during the reset overlap. The
       offset of zero net charge was 38 ps at tt and 66 ps at ss, while the
       retiming flop's threshold on the same nets was 27 and 42 ps, 23 ps
       apart at ss (pfd bench).
     - The up side's upb inverter is skewed (NMOS 3 um, PMOS 1.1 um), so the
       up switch opens early and closes late by an amount that grows at the
       slow corner. A flop with a matched clock buffer and a trimmed data
       delay was tried first and left 20.3 ps at ss, so the flop is unchanged.
   * - pump
     - Swept over its own window at the slow corner (vbp 0.809 V, plus and
       minus Icp Rp of 248 mV at isel 4, real bias), the up source loses its
       headroom above about vbp + 0.17 V. The up/down mismatch reaches
       6.5 % at vbp + 0.19 V and 54 % at 1.057 V, 83 mV below vdd (pump
       bench). The earlier fixed window of 0.55 to 0.85 V hid it. With the
       loop's Rp of 4.82 kohm and 7.5 uA unit, Icp Rp at isel 4 is 341 mV at
       ss and 364 mV at tt. The window's top is then 1.151 V at ss, above
       vdd, and 1.064 V at tt, so the mismatch is 236 % at ss, 21.6 % at tt
       and 3.8 % at ff (pump bench, ``--samples 0``).
     - Not fixed. Shorter mirror fingers with wider up switches bring tt to
       7.8 % but cannot reach above vdd at ss, and the pump's usable span
       there (0.53 to 0.62 V) is short of the 0.68 V that 2 Icp Rp needs, so
       a lower vbp alone does not close it either. Icp Rp at isel 4 must come
       down in the loop sizing. The attempts record for
       pump_mismatch_corners has the figures. Once the loop tracked at
       1/4096 LSB the margins allowed it, so Rp is now 3.13 kohm (Icp Rp
       236 mV at isel 4 at tt, 3.4 % at tt, pump bench). The slow corner
       still misses, because vbp + Icp Rp leaves the up source no headroom
       there.
   * - pump, crossing ss with bcs passives
     - At ss, 1.14 V and 125 C with bcs passives vbp rises to 0.870 V, so
       vp at the lock point leaves the up source 0.27 V. The net charge at
       equal edges falls to -7.5 fC, the detector's balance point moves to
       100 ps and the retiming threshold (42 ps) is 58 ps away. The pump's
       mismatch over its window reaches 137 % (pfd and pump benches through
       ``make block-crossings``).
     - Not fixed yet. It is the pump headroom failure above, made worse by
       the low-resistance passives, and needs a lower vbp or more headroom
       in the up source. On the present design vbp is 0.708 V there, the
       mismatch 3.20 % and the retiming threshold 7.8 ps from the balance
       point (README, section 5.3.1).
   * - lvlshift and buffer, crossing ss, 1.14 V, -40 C
     - The duty cycle at the 1 pF spine is 55.7 % at 500 MHz with a ring
       swing of 0.55 V, over the 55 % budget (spine bench through
       ``make block-crossings``). It is 51.1 to 52.1 % at tt.
     - Not fixed yet. The level shifter's output stage (2 um and 1 um) was
       sized for about 11 fF, while clk_int carries the buffer and prescaler
       inputs, so its edges are slow and unequal when cold. On the drawn
       ring the duty there is 56.1 and 56.6 % at 500 MHz in bands 0 and 1
       (README, section 5.3.1).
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
       is the failing case of design review R7 at the cold crossing (blocks
       bench through ``make crossing``).
     - The follower sits in an isolated p-well tied to vring, and the starving
       devices are 44 um wide (section 4 below).
   * - settling run, ff
     - With plain trapezoidal integration the fast corner's settling run
       stopped at 71 ns with a time step too small.
     - The settling run uses damped trapezoidal integration (xmu = 0.45),
       which passes the same point.
   * - retiming flop, ss
     - A two-inverter clock buffer in the retiming flop, sized so that ref,
       fb and fbb carry equal loads, with two more data inverters at
       l = 0.18 um, removed the wrong decision at N = 20 in tran10 at ss, but
       the loop bench at ss then ended with 5 cycles within 100 ps (58 with
       the flop as found).
     - The flop as found is kept, and correction_sign stayed missed at ss
       (attempts record for correction_sign, attempt 3). It is met at every
       corner since the bench's reading was repaired (that record, section
       12), 0 wrong signs at tt, ss and ff in the CI run of commit e2fa829
       (tran10, extracted ring).
   * - model fit, rur_n20
     - The first-cut pump (Rp 4.36 kohm, Cp2 7.1 pF, 6 uA unit) was sized at
       typical with Kp from the N = 20 code alone and a stiff vbp. Fitted at
       the corner with vbp's own 1.34 kohm and 72 pF behind Rp and Kp taken
       at both bands that can lock N = 20, the ratio was 19.2 at tt and 15.8
       at ff (blocks bench, first-cut ring).
     - Rp, Cp2 and the pump unit are sized against the three fitted corners
       by ``make sizing-corners``. With the floorplanned ring, whose Kp is
       about half the first cut's, Rp is 4.82 kohm, Cp2 6.8 pF and the unit
       7.5 uA (four fingers in the reference diode). The ratio at N = 20 is
       28.4 at tt, 46.9 at ss and 22.9 at ff (fit run of the blocks bench on
       the final netlist).
   * - model fit, pm_n12
     - At the accumulator's tracking step (1/1024 LSB) and a 3 ps timing
       error at the flop, the integral path's zero lies near the crossover at
       N = 12, where Kp and Icp are lowest. The margin is 43.1 degrees at tt
       and 6.7 degrees at ss for the slower band (fit run of the blocks bench
       on the final netlist). No choice of Rp, Cp2 and pump unit that keeps
       the ratio at ff reaches 45 degrees there (model).
     - Not fixed in the pump. With tracking at 1/4096 LSB (stage 6, which
       needs 12 fraction bits in the accumulator) the same fits give at least
       62 degrees at every corner and N (model). See the attempts record.
   * - dac, fine range and LSB
     - The fine LSB at 500 MHz was 0.184 % at tt and 0.229 % at ff, above
       0.17 %, while the fine range at ss was 1.42. One full scale cannot meet
       both budgets, because the fine gain spreads by about 1.6 between ss
       and ff and the budgets allow 1.52. The floorplanned ring raised the
       fine gain by about a quarter at every corner.
     - Fine sources and the inverse of their resistor lengths are scaled to
       0.68 of the first cut. The range at ss is kept at 1.32 (at 0.65 it
       was 1.308), and the LSB is 0.151 % at tt and 0.190 % at ff, so the
       LSB at ff stays above 0.17 %.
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
   * - settling run
     - Once the logic counted fb for its gate and lock, the bench refused to
       build it, so the loop bench failed at every corner. As the sequencer is
       written, a tied-low fb reads as no edges in every monitor window, which
       it takes as a slip, so it would jump the fine code to 64 about 64
       cycles after closing the loop.
     - The logic counts its own copy of the behavioural fb, a quarter of a
       cycle later than the fb at the PFD and the retiming flop, so no fb
       event lands on one of ref's. The run at tt passed the old failing
       points and settled at cycle 240 of 400 with no restart (stages 1, 2
       and 3 reached at cycles 3, 74 and 130), 119 cycles within 100 ps and
       5.8 % model agreement (loop bench at tt, schematic).
   * - settling run, ss
     - The deck stopped the run at cycle 272 as settled, but the bench's
       own check of the sampled code found it still moving and failed the
       loop bench. The last four window means spread by exactly 0.5 LSB
       (188.25 to 187.75), which ngspice's average passed under the 0.5 LSB
       limit by rounding. The code was still walking at stage 3.
     - Window means are multiples of 1/16 LSB, so both rules now compare the
       spread against 0.5 LSB less half a sample, which is the same rule
       without the rounding. Run again at ss, the code settled at cycle 288
       of 400 with no restart (stages 1, 2 and 3 reached at cycles 3, 86 and
       156), 80 cycles within 100 ps and 13.2 % model agreement (loop bench
       at ss, schematic).
   * - settling run, model
     - The model took a decision at every reference edge from the first,
       but the logic loads its accumulator at edge 3, after its reset and
       preset synchronisers, and first uses the decision of edge 2. The
       model's code ran 0.5 LSB ahead through the first descent, and the
       agreement at ss was 20.9 %.
     - The model takes its first decision at the edge before the one where
       the run's stage output leaves 0. The same run at ss then agrees to
       14.1 % (loop bench at ss, schematic), 6.3 % at tt and 11.5 % at ff.
   * - tran10, tt and ss
     - Started with fb 20 ps late, the first pump pulse left a net down step
       on vp at both ends of N (0.19 mV at N = 12 and 0.18 mV at N = 20 at
       tt, 0.13 mV at N = 20 at ss), while the retiming flop decided late
       correctly. From the 20 ps and 100 ps runs the PFD and pump balance
       with fb about 31 to 38 ps late. Runs at the 15 ns offsets cannot show
       this.
     - Not fixed in the circuit. The 20 ps runs counted it as a sign error, so
       correction_sign was missed until the bench's reading was repaired
       (the attempts record for correction_sign, section 12); the CI run of
       commit e2fa829 reads 0 wrong signs at tt, ss and ff. Skewing the detector's up and down drivers brought the pfd
       bench's balance within 7 ps of zero at every corner, but moved the
       balance at the pins to about 27 ps early, because ref also carries the
       retiming flop's clock and crosses mid-supply 16 to 23 ps after fb.
       The attempts record for correction_sign has the figures. With Rp at
       3.13 kohm the 20 ps runs at tt and ff have the right sign, and two
       at ss do not (tran10 in the CI run of the merged design).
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
   * - model fit, pm_n12 and pm_n20
     - The STEP register's last stage reset to 4, so the loop tracked at
       1/256 LSB a decision. Linearised at a 3 ps timing error at the flop,
       that integral gain put the zero above the crossover. The model gave
       pm_n20 of 1.6 degrees and pm_n12 of -34.5 degrees at tt (blocks bench
       at tt), and -14.4 and -38.8 degrees at ss (fit run of the blocks bench
       on the final netlist).
     - The accumulator holds 12 fraction bits and the loop tracks at stage 6
       (1/4096 LSB a decision), the STEP register's last-stage reset. The
       modulator takes the 12-bit fraction with 12 bits of dither. The model
       gives 70.0 and 66.3 degrees at tt, and at least 63.0 degrees with a
       ratio of at least 22.1 at ss and ff. Lock is declared 30 to 260
       cycles later in the logic bench (1639 cycles at worst against 2500).
       Relock at clk_out stays at 11.88 us there, because the gate still
       opens at stage 3, and moves from 14.08 to 14.20 us in the blocks
       bench at tt.
   * - pump window against margin and noise
     - With Rp at 4.82 kohm the pump's own window at tt reached 1.06 V and
       its mismatch 21.6 %, a row that was met before. Rp at 3.13 kohm
       brings the window top to 0.95 V (3.4 % at tt, 4.4 % worst over the
       20 samples), but narrows the loop, so pm_n12 falls to 42.9 degrees
       at ss and the jitter estimate at ss rises to 23.2 ps (blocks bench,
       model fitted to the schematic).
     - Not fixed. Rp stays at 3.13 kohm so the pump rows that were met stay
       met. vbp at ss (0.81 V) and the pump's range must be planned again
       together with the loop's gain, so that the higher Rp fits the pump's
       window.


3. Logic
========

The failures below were met while the sequencer was built, in its own loop
testbench (``tests/rtl/tb_loop.sv``) or in the logic bench around the plant
with the typical, slow and fast ladders.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Run
     - Cause
     - Fix
   * - tb_loop, cold start
     - The proportional path held every band within its hold range in phase,
       so their counts were exact and the coarse search, treating exact as
       slow, ended at coarse 17 instead of about 30.
     - An exact count is decided by the decisions' sign, and every count
       starts from band 0 so that its pull-in is counted (section 4.2 of the
       logic datasheet).
   * - tb_loop, relock to N = 17
     - A band 18 % fast was held at more than half a period, where the
       decisions read late. The code walked the wrong way until cycles slipped,
       and the loop cycled there until the time-out.
     - A slip during acquisition steps the band towards the slip's sign, or
       jumps the fine code at an end band.
   * - logic bench, cold start at N = 12
     - The N write came in the second cycle after rst_n rose, while the
       register block was still held by the reset synchroniser, so the loop
       locked at 500 MHz.
     - The register block is reset by rst_n itself.
   * - logic bench, residual -5.5 %
     - At the tracking stage the noiseless loop's limit cycle lasted 64 cycles
       in step with the 32-cycle window, which saw 3 and 28 early decisions in
       turn, so lock was never declared.
     - Balance is judged over two windows.
   * - tb_loop, acquisition
     - A run of 24 or 64 decisions raised the step, but walking back a stage's
       overshoot at a quarter of its rate takes about four lags (60 to 80
       cycles), so the step rose and fell again for several hundred cycles.
     - The run limit is 128 decisions.
   * - logic bench, warming and supply step
     - Loss of lock on a 512-decision run at the gate stage fired while the
       proportional path still held the phase.
     - The run limit for loss of lock is 4096 decisions (64 LSB), and a slip
       is caught by the count.
   * - logic bench, cold crossing
     - At band 0, where the target is out of reach, the wrong-sign walk and a
       fine jump back to 64 alternated until the 8192-cycle time-out, so
       cal_fail came after more than 12000 cycles.
     - Fine jumps go to 64 or 192 and then to the end, a further slip fails,
       and the time-out is 4096 cycles.
   * - logic bench, ss cold start and midpoint case
     - Restarting the code from the reversal midpoint at the reduction into
       the gate stage moved it by 3 LSB just before the confirming count, and
       single clk_out cycles after the gate opened ran at 500.71 and 501.13 MHz.
     - Only the reductions into stages 1 and 2 restart from the midpoint.
   * - logic bench, gate stage
     - With the gate opened at stage 2 (1/16 LSB a decision), pump pulses of
       a few hundred ps left single clk_out cycles 0.18 to 0.41 % off at tt,
       ss and ff, and 500.55 MHz was seen at ss.
     - The gate opens at stage 3, where every cycle stays within 0.065 %.
   * - logic bench, only band 0 or band 7 in reach
     - With the coarse level at its end, the search kept band 0 (ss) or
       band 7 (ff) but preset the fine code on the wrong side, the ring fell
       outside the proportional hold range and the logic set cal_fail.
     - The sequencer jumps the fine code on slips at an end band. Both cases
       now lock.
   * - logic bench, relock N = 12 to 20
     - Acquisition from loop closure to stage 3 takes 5.4 to 11.5 us, so
       relock at clk_out is 11.9 to 17.9 us at the tt, ss and ff ladders
       against 10 us, with the STEP register at first stage 1 and last
       stage 4.
     - Not fixed yet.
   * - relock walk over the 72 N steps, tt ladder
     - Every relock moved the coarse level by the fine code's offset from
       128, which mostly says where the target sat in its band, not how far
       the ring had drifted. Over the walk these offsets added up and the
       coarse level wandered from 25 down to 7, where N = 13 lay at the
       slow end of band 7. The held band's count pointed the wrong way, the
       gate opened at stage 3 with vp 0.16 V from rest, and the code took
       4400 cycles to walk in, so the step from N = 16 to 13 was not locked
       5000 cycles after the write.
     - The sequencer keeps the fine code at which lock was first declared
       and corrects the coarse level by the code's move since then, and not
       at all without a lock since the last search. tb_loop checks that
       relocks without drift leave the coarse level within one step of the
       cold search's, which the old rule missed (30 to 26 and 32). All 72
       steps now lock at the tt ladder.
   * - logic bench, open-loop coarse search (plant)
     - With ``pfd_hold`` set the plant's PFD still took fb's edges, so the
       proportional path held the ring and every prescaler count read exactly
       P. The coarse search, treating exact as slow, ended at coarse 17.
     - A held PFD ignores both edges and gives no current unless forced, and
       starts from reset on release (plant test of the held PFD).
   * - relock N = 12 to 20, fitted tt plant
     - The PFD leaves reset with fb up to half a period from ref. During the
       ten cycles of the phase pull-in every decision had one sign, and the
       integral path walked the fine code 3 LSB from a preset 0.3 % from the
       lock code and back, so acquisition took 133 cycles.
     - The integral path holds its code after each close until the decisions
       first change sign, for 32 cycles at most (section 4.3 of the logic
       datasheet). Acquisition then took 80 cycles.
   * - relock, fitted ff plant
     - The fine preset took 0.0011 of ln f an LSB, while the ff fit gives
       0.00158, so a verify count 11.9 % slow preset the code 108 LSB down
       instead of 75, 5 % too fast, and relock took 15.2 us.
     - The fine code's slope is measured at cold start from counts at codes 64
       and 192 and scales the preset: 8.6 us.
   * - logic bench, the whole bench (Icarus)
     - ``rtl/pump_choice.svh`` holds its tables as unpacked array parameters,
       which Icarus 13 refuses ("unpacked array parameters are not supported
       yet").
     - The Icarus runs include a copy in which each table is an initialised
       variable of the same shape (``benches/rtlsim.icarus_include``).
   * - synthesis of the open-loop search
     - The band thresholds as 14 products of the count and the target, a
       full square of the Q16 ratio and a wide product with the slope took
       the sequencer to 8060 generic cells (2967 for the whole logic before).
     - One product of the count and the window's reciprocal serves both
       counts, the square is taken of the ratio to 1/512, and the log is cut
       to Q12: 4403 cells, and relock moved by at most 0.3 us at tt, ss and
       ff.
   * - logic bench, cold start at ff_band7, N = 12
     - The gate opened 33 cycles into the gate stage with about 320 ps of
       phase error still draining. The proportional path held that phase
       against the integral path's remaining frequency error, and its pump
       pulses moved single cycles to 300.31 MHz against the 0.1 % limit.
       Waiting for a reversal after every confirming count fixed the case but
       took relock to 10.3 us at ss, because at 1/64 LSB a decision the
       reversal came 2.5 us later.
     - The gate waits for a reversal only after a confirming count whose
       decisions all have one sign, the gate stage waits two tracking time
       constants after the fast pole's release, and the reduction into it
       restarts from the pair's midpoint with its jump held to one LSB.
   * - relock on the fitted plants with the DAC's fast switch
     - The fast pole's follower feeds the parked capacitors' gate leak, so
       vint sits 3.6, 10.8 and 4.1 LSB of code higher with the pole raised
       (fits at tt, ss and ff). A preset made on the fast pole and a release
       at stage 2 then left the shift to stage 2's 1/16 LSB steps, and relock
       at ss took 16.2 us.
     - The pole is released at the first reversal of stage 1 and the preset
       moves by the shift's mean, -6 LSB: 12.0 us at ss
       (doc/attempts/logic_bench.rst). The relock row is met since the carry
       fix (the carry_at_dac_ratio row below): 9.76 us at ss in the CI run
       of commit e2fa829 (model). The fixed -6 LSB was replaced by the
       measured lift of the next row.
   * - model bench at ff, 125 C and at ss, the logic of commit 4fd3980
     - The lift grows steeply with temperature, to 42.6 and 38.9 LSB at ff,
       125 C at 1.14 and 1.26 V, and the logic took off 6. Acquisition
       starts on the fast pole, so the loop first walked the code up by the
       lift and, after the release, back down on the tracking pole. At ff,
       1.14 V, 125 C the cold start at N = 20 slipped cycles twice and
       stepped the band before locking at 68.56 us, the walk's cold start at
       N = 12 did not lock within 5000 cycles, and the step from 12 to 20
       after N = 12 was held 20 to 50 us took up to 30.28 us (32.68 us at
       1.26 V and 12.44 us at ss).
     - The logic measures the lift at cold start, from a 63-cycle count at
       fine 192 on the fast pole and one in tracking, presets the code the
       fast pole needs, and moves the code by the lift at the pole's
       release. On commit fdec412: no slip, lock at 59.16 and 57.88 us at
       ff, 125 C at 1.14 and 1.26 V, every walk step locks, and the step
       from those states takes at most 12.24 and 10.52 us there and 8.88 us
       at ss. A lift taken as 128 (c_fast - c_track) / (c64 - c192), on the
       chord of the slope counts, read 34 for a plant lift of 40 in the
       logic bench, so the lift is taken in ln f with the stored slope.
   * - settling run on transistors, CI run of commit ce0be74
     - ``pfd_hold`` fell with ref's rising edge, so the transistor PFD missed
       that edge and caught fb's 2 ns later, and pumped down for most of a
       period: vp fell 73 mV at the close, the ring ran about 11 % slow, and
       fb slipped a cycle at cycle 8 at tt, ss and ff. The plant lets the
       released PFD take the same ref edge, so the logic bench did not see it.
     - ``pfd_hold`` changes on ref's falling edge, half a period before the
       edges the PFD takes first, so the release measures their true phase as
       the plant does. The flow constrains it from that edge.
   * - pump choice cases on the typical ladders
     - The case ladders give Kp(vp) as a line, so the forced step read no
       chord, while the choice takes the fitted ring's chord, and the ratio
       at tt, N = 20 read 19.4.
     - The pump choice cases run on the model bench's own fits at tt, ss,
       ff and at tt with 1.14 V and with 125 C, whose f(vp) curves the plant
       follows (``tests/cases/copy_fits.py``).
   * - flow bench, CI runs of commits e7ba187 and 388dd95
     - The flow ran past the bench's own 25-minute limit in detailed
       routing (iteration 0 at 30 % and iteration 1 at 30 %), while the
       three settling runs, which now run to their end, shared the machine
       with it. The logic_setup, logic_hold and logic_route rows gave
       no value. In the CI run of commit ce0be74 the same bench took 1067 s.
     - The bench allows the flow 55 minutes and the sign-off 60. A run of
       the flow bench alone beside the CI run of commit 388dd95 is recorded
       in the README, section 2.
   * - logic bench, carry_at_dac_ratio, commit f9ae424
     - A carry removed 15 fine LSB and the relock's coarse correction took
       17/256 of the drift, while one coarse step of the DAC with the wider
       coarse sinks is 36.8 to 38.4 fine LSB at the carries (DAC bench, tt,
       ss, ff and the crossings). On the fitted plants with the DAC's ratio a
       carry left the ring about 22 LSB off, and reference periods of clk_out
       left 500 MHz by up to -0.730 % with the gate open and no loss of lock.
       The carry case of the logic bench had set the plant's step at the
       logic's 15 plus or minus 2, so it could not see the fault.
     - ``CARRY_LSB`` is 38, set once in the logic's top level, for the carry
       and the relock's correction (7/256 of the drift). The case reads
       0.038 % at the worst. The DAC bench prints the step at the carries.
       The model bench's relock at ss went from 12.44 to 9.76 us, and its
       temperature ramp, which outruns the gate stage's slew, lost the extra
       slew that the mis-sized carries gave on the fitted plant (datasheet,
       section 9).


4. Ring repair
==============

The failures below were met while the ring was repaired for the cold
crossing and the supply ripple. Cold figures are band 0 at its fastest codes
at ss, 1.14 V, -40 C, with vint held at the code-0 level (1.138 V) and vp at
vbp (0.697 V), in the oscillator bench's ring deck. Ripple figures are from
the ripple run of the blocks bench at tt, at the N = 20 codes.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Run
     - Cause
     - Fix
   * - cold, floorplan loads
     - The floorplan's wire loads replaced the flat 1 fF, and band 0 fell from
       470 to 443 MHz (619 to 583 MHz with the follower's body effect
       removed).
     - The starving devices were found to limit the fall at -40 C, where vp
       sits at 0.70 V. They were widened from 22 to 44 um, which gives
       724 MHz with the isolated follower.
   * - cold, PMOS width
     - The unstarved PMOS widened from 75 to 100 um loaded the ring more than
       it sped the rise, and band 0 fell from 583 to 552 MHz.
     - Not kept.
   * - cold, follower width
     - A follower twice as wide (28800 um) raised vring by 15 mV and band 0
       only from 583 to 623 MHz.
     - Not kept. The starving width is the stronger lever.
   * - cold, no isolation
     - With the follower's bulk on vss, starving devices of 44 and 66 um gave
       only 524 and 557 MHz.
     - The follower's well is isolated and tied to vring.
   * - ripple, isolated well
     - With the nBuLay tied to vdd, the p-well to nBuLay junction (about 10 pF)
       and the follower's drain junction both coupled the supply into vring.
       The rail moved 5.0 mV peak to peak and the TIE was 77 ps.
     - The nBuLay is tied to vint, a quiet node above vring. This left 36 ps
       and 1.85 mV, from the drain junction.
   * - ripple, bleed on vring
     - A 750 ohm bleed from vring to vss, meant to raise the follower's gm,
       gave 40 ps, and it cost 6 % of band 0 at the cold crossing.
     - Not kept.
   * - ripple, drain junction
     - The follower's drain junction (about 5 pF) faced vring once the well
       was isolated.
     - The follower's drain is fed through 52 ohm of rppd with a 200 pF NMOS
       capacitor. The TIE is 14.4 ps and vring moves 0.29 mV, and band 0
       at the cold crossing is 717 MHz.
   * - cold, smaller stages
     - A 22 um starving device with smaller stages (PMOS 40 or 50 um,
       pull-down 30 or 36 um) reached 639 and 629 MHz. With 26 to 28 um
       starving devices it reached 665 to 674 MHz, too little margin for the
       extracted ring.
     - Not kept. The stages stay at 75 and 54 um with 44 um starving devices.
   * - ripple, ss, -40 C
     - The ripple run at ss, 1.14 V, -40 C gave 26.3 ps while vring moved only
       0.30 mV (27.6 ps and 0.10 mV with the 200 ohm drain filter). The TIE holds a square of about 20 ps peak to peak in step
       with the ripple, the delay of the level shifter and buffer on the
       rippled supply, on top of the ring's triangle.
     - Not fixed. The row is judged at tt, ss and ff, where it holds.
   * - crossing ff, 1.14 V, 125 C
     - With 52 ohm in the follower's drain filter, band 0 at its fastest codes
       ran the ring at 2.83 GHz. The level shifter still toggled, but the
       buffer no longer drove the spine, so the blocks bench stopped at its
       first point. At ss with bcs passives the spine gave a few erratic
       edges, which read as 108 MHz.
     - The filter resistor is about 200 ohm. Its drop at the fastest codes
       holds band 0 at 1942 MHz there, while band 0 at ss, -40 C falls only
       from 717 to 681 MHz.
   * - crossing ff, 1.14 V, 125 C
     - With the follower's body effect removed, vring follows vint to within
       about 80 mV on the fast, hot corner, so at the slowest codes (coarse
       63, fine 255, band 7, vint 0.589 V) the ring still runs at 351 MHz,
       above the 300 MHz needed for N = 12, and the blocks bench stops at the
       N = 12 code search. The previous ring gave 264 MHz there, and the
       isolated follower with 22 um starving devices gives 309 MHz.
     - On the drawn ring the lowest frequency there was 429.3 MHz, with vint
       0.663 V and vring 0.564 V. The coarse sinks now carry 1.6 times the
       unit current (next row), which gives 152.2 MHz at vint 0.419 V.
   * - crossing ff, 1.26 V, 125 C
     - Fast and hot at the high supply was never simulated, because the
       sign-off holds ff at -40 C and the crossings held ff hot only at
       1.14 V. There the lowest frequency was 526.4 MHz (blocks bench,
       drawn ring), so no N from 12 to 20 could be reached. The DAC's
       ratiometric full scale left vint at 0.729 V, its floor rising with
       the supply, and the hot ring needs about 0.53 V for 270 MHz in band 7.
     - Every coarse sink, its switch, dump and degeneration are 1.6 times
       wider (unit 7.8 to 12.5 uA), so coarse 63, fine 255 takes vint to
       0.470 V and band 7 to 206.4 MHz, with the bands overlapping by
       58.3 %. The fine DAC and RL are unchanged. The rows range_low_hot and
       band_overlap_hot of ``benches/extra.toml`` hold this case. The off
       coarse bits dump their current to vdd, so the sinks draw about
       0.36 mW more at tt at every code. One coarse step grew to about 38
       fine LSB, while the logic's carry and coarse correction still took 15
       (section 3, carry_at_dac_ratio).


5. Noise
========

The failures below were met in the jitter estimate of the ``blocks`` bench at
the slow corner, N = 20 and 500 MHz. Every figure is a model estimate from the
ring's impulse sensitivity function and the devices' .noise, not a measured
jitter, with the bang-bang gain taken at the 24.6 ps timing error that the
noise gives at the flop. The figures without a source come from the same
run's noise data with that source's devices left out. The figures in the
Fix column are from the run of attempt 3 in the jitter attempts, with the
timing error at the flop at 15.4 ps.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Run
     - Cause
     - Fix
   * - blocks, ss
     - The estimate is 24.9 ps rms against 15 ps. The pump line gives 16.2 ps
       where 3 ps were budgeted, and nearly all of it is the bias block's
       flicker noise on vbp (the core mirror and the vbp diode), which reaches
       the starving gates through Rp. Without the bias devices the line is
       2.1 ps.
     - Partly fixed. The vbp mirror gate is filtered by 250 kohm and four
       NMOS capacitors (pole near 15 kHz), which leaves Rvbp and Cvbp as they
       were and brings the line to 7.9 ps. Most of the rest is flicker of the
       vbp diode XMvbp2 (0.52 um^2 of gate), which must be sized together
       with the ring's starving devices. The filter leaves vbp 21 % high 2 us
       after the supply ramp and 1.2 % high after 60 us.
   * - blocks, ss
     - The vint line gives 16.2 ps against 4 ps. The DAC's 8u/2u reference
       mirror (XM1, XM2) adds flicker that every sink copies. Without it the
       line is 9.8 ps.
     - The reference mirror is 32u/8u (same W/L, four times the length) and
       the sink gate filter has eight MOS capacitors (pole near 13 kHz). The
       line is 5.9 ps with the modulator, 5.2 ps without it.
   * - blocks, ss
     - The modulator held at fraction 1008/1024 gives 5.0 ps, against 2.0 ps
       for white quantisation. A held fraction makes an idle tone at a
       multiple of fref/1024, and the five-bit dither, added and taken off on
       the next cycle, is too small to break it. With the tracking step at
       1/256 LSB the held fraction gives 9.0 ps once vbp and the DAC mirror
       are quiet. This is the case of design review R10.
     - The dither is one whole LSB (ten bits of the LFSR, stepped ten times
       a cycle), added and taken off on the next cycle as before. The worst
       held fraction (49/1024) gives 2.8 ps against a 2.6 ps white floor.
   * - blocks, ss
     - The ring gives 9.5 ps against 7 ps. Flicker of the unstarved
       minimum-length PMOS sets 7.2 ps of it, because each PMOS conducts only
       on its own rising edge, where the ISF does not average out.
     - Not fixed yet. A longer PMOS, sized again against the starved fall and
       the range rows, would lower it. With the other fixes the line is
       11.6 ps and the total 15.4 ps, so the ring line must fall to about
       11.0 ps for the row and to about 6.4 ps for the stretch row.

6. Operating point and start-up
===============================

The failures below were met while vbp was moved near 0.6 V, the bias was
given a start-up bypass, and the ring's wire loads and devices were made
drawable. Figures are schematic unless the model is named, and jitter is a
model estimate from sensitivities and device noise.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Cause
     - Fix
   * - ring
     - The floorplan loads counted Metal2 only. With the via stacks to
       TopMetal1, the landings on the MIM top plates and the finger straps,
       band 0 fell from 682 to 638 MHz at ss, -40 C and the N = 20 lock point
       at tt moved from band 3 to band 2, where the jitter estimate read
       17.1 ps.
     - The loads stay as drawn from the kit's extraction rules. The lower
       vbp raised the jitter margin again (10 to 12 ps at tt).
   * - all
     - Nine devices lay past the kit's PCell limits (rppd segments of 1.2
       and 2.5 mm, MOS of up to 1440 fingers).
     - Series rppd segments refit for their extra heads and repeated
       instances. Splitting the DAC's reference mirror into 8 um fingers
       raised its currents 0.3 to 0.8 %, and no row moved past its limit.
   * - bias
     - A switch across the vbp filter resistor put the 40 pF on the core's
       mirror gate, held the beta multiplier in overshoot and tripped the
       start-up timer early.
     - A replica of the core's output leg drives the filtered node until the
       timer trips.
   * - dac
     - A 16 times replica of the reference cell loaded iref with about
       30 pF, so vbn reached only 80 % at 3 us and the release kicked nref
       by 0.1 V.
     - A small follower from nref drives vbn until the DAC's own timer
       trips.
   * - bias
     - NMOS filter capacitors leak through their gates, which left the
       filtered mirror gate up to 28 mV below the mirror (ff, -40 C), so a
       bypass that lands it on the mirror left vbp 7.4 % off.
     - MIM capacitors on the vbp filter. The leak had raised the vbp
       current, so vbp fell 10 mV at tt and 28 mV at ff, and the rur rows
       at tt read 18.8 and 20.0 in the model. The vbp diode went from 36 to
       32 um, which put the ratio back at 22.5 and 24.1.
   * - bias, dac
     - With one inverter after the timer the bypass fell over 0.5 us, so
       the follower's current was cut while its switch still conducted and
       vbn was pulled 60 mV down. PMOS pass devices also leaked from their
       n-well at ss, 125 C.
     - Three inverters with a latch on the last, an NMOS-only pass on the
       vbp filter and a 4u PMOS on vbn.
   * - bias, ring
     - A plain vbp diode at constant-gm current cannot give both targets:
       Kp three times the first build's at ff, -40 C needs vbp near 0.56 V,
       while band 0 at 650 MHz at ss, -40 C needs about 0.67 V with the same
       starving devices. Wider starving devices halve Kp, and a wider
       pull-down or PMOS slows band 0 by its gate load.
     - Not fixed. The starving devices stay at 44 um, and band 0 at ss,
       -40 C meets the 500 MHz row but not the plan's 650 MHz. A replica of
       one stage on vring is the route left.
   * - ring, model
     - The ring's frequency against vp is steep below vbp and flat above, so
       Kp varies 3 to 6 times over vbp plus and minus Icp Rp, and over the
       whole window no Rp and Cp2 meet 45 degrees and a ratio of 20
       together.
     - Not fixed. The rows are read at Kp at vbp at each lock point, and the
       model bench prints the window's figures beside them.
   * - model
     - With the new bias the AC runs at ss started with gmin stepping, and a
       solver note landed inside a printed figure line, so the fit stopped.
     - The deck holds every figure in a variable and prints them all after
       the last analysis.
   * - model
     - After the follower was split into 24 instances, the ring noise deck
       solved 2 of its 24 forced points to a second solution with vring at
       -0.32 V, which raised the ring's phase noise at 1 MHz by 8 dB and the
       jitter estimate at ss to 21.4 ps with no change to the ring.
     - A .nodeset puts vring at its transient level, and each point's
       operating rail is checked against the transient within 50 mV, so a
       false point fails the run. The estimate at ss is 15.5 ps.
   * - logic
     - With setting 4 at N = 12 the stronger pump holds band 5 near fine code
       199, where setting 0 had slipped to band 6. The coarse correction at
       an N write then goes the long way, and the fitted tt relock rose from
       13.0 to 17.5 us.
     - Not fixed. It belongs to the relock sequence, which is not built yet.
   * - retime
     - The StrongARM latch slows more than its data inverters at ss, so the
       flop decided 10.9 ps after the pump's balance point and read a fb
       edge 21 ps late as early.
     - The second data inverters are 3u/1.5u, whose load delays the data
       most at ss. The threshold moved 9.1 ps earlier at ss and every
       decision at ss has the right sign.
   * - dac
     - Halving RL with twice the sink currents and twice CL lowered the
       jitter estimate at ss only from 15.5 to 15.3 ps. More than half of
       the vint line was noise of the sinks' shared reference (the DAC's
       PMOS mirror, the bias mirror behind iref and the gate filter
       resistor), which moves every sink together and does not fall with RL
       at a fixed swing.
     - The sink gate is filtered in a second stage, 300 kohm onto sixteen
       MIM capacitors (about 117 pF). The estimate at ss is 13.6 ps.
   * - dac
     - Sixteen MOS capacitors on the sink gate held bias_startup at ss to
       90.2 %, because the start-up follower could not charge 240 pF in
       2 us. A 400 kohm filter onto the MOS capacitors dropped 13.6 mV (ss,
       125 C) to 19 mV (tt) of gate leakage and narrowed the code map by 3 to
       6 %, and onto MIM capacitors it widened the map by 2 to 3 %. Either
       shift moved the ff lock points into bands with more Kp, and rur_n12
       and rur_n20 at ff fell to between 16.5 and 19.5.
     - The leaky MOS capacitors stay behind the first 100 kohm stage, the
       second stage is MIM, and the start-up follower is four times as wide
       and drives both stages (bias_startup 98.45 % at ss). The code map at
       tt stays within 1.2 mV of the previous one.
   * - pfd, retime
     - Input inverters on ref and fb in the detector (1u/1.5u and 2u/3u)
       moved the loop's balance at ss from about 17 to 11 ps early, but
       took load off ref in the pfd testbench, where the flop then decided
       27 ps earlier (retime_offset 32.8 ps at ss). With the flop's second
       data inverters at 1u/0.5u the row held, and the balance at ff moved
       10 to 14 ps late.
     - Not kept. The detector and flop are as before (correction_sign
       attempt 5).
   * - retime
     - A clock buffer in the flop with equal loads on its three pins put the
       flop's threshold in the loop next to the pump's balance at ss, but the
       loop bench at ss then settled with the timing error near -115 ps and
       no cycle within 100 ps, as the first clock-buffer attempt did.
     - Not kept (correction_sign attempt 6).
   * - CI
     - With the DAC's second filter stage, a fresh clone took 3218 s and
       290.8 CPU minutes (2275 s and 220.6 before), and a second clone with
       the same netlists 2671 s and 247.8. Every transient that holds the DAC
       took more CPU time, and the settling run at
       tt stopped after 460 CPU seconds with the timestep too small under
       damped trapezoidal integration and ran again with the plain method.
       The stiff nodes of the sixteen MIM capacitors (55 mohm in series in
       the kit's model) are the likely cause, which was not measured.
     - Not fixed (``ci_time`` in ``signoff/pending``).
   * - tran10
     - On the repaired pump the ten-cycle runs at ss read a net up step with
       fb 20 ps early at N = 12 and 20 (0.26 and 0.13 mV), which put the
       balance about 34 ps early. The step was read from vp - vbp at single
       instants, and the ring kicks vp through the starving gates with about
       0.3 mV peak to peak at three times its frequency, locked to fb, so
       every run of one N carried the same error, as large as a 20 ps pulse.
     - The step is averaged over one ring period at each reading. On the
       same waveforms (tran10 at ss, CI run on commit 30dd9c4) every sign is
       right, and the balance at the pins is about 19 ps early at N = 12.

7. Drawn ring
=============

Each failure below was met on the drawn ring (layout/ring.py) in the kit's
DRC deck, in LVS against spice/ring.sp, or in the first simulations of its
extraction. The fix is in the layout script, the netlist or the benches as
they now stand.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Cause
     - Fix
   * - decoder
     - NW.e at two places: the n-well tie of the decoder's PMOS row came
       within 0.1 um of the well's end, against 0.24 um.
     - The tie is shorter, so the well encloses it by 0.3 um.
   * - decoder
     - M1.d at five places: the inner node of each NAND stack kept only the
       PCell's 0.16 x 0.5 um strap, 0.08 um2 against 0.09 um2.
     - Each such strap is 0.1 um longer below the diffusion.
   * - core
     - V1.b at six places: paired Via1 cuts on the vss and vring straps stood
       0.21 um apart, against 0.22 um.
     - The pair pitch is 0.5 um.
   * - follower well
     - LVS and extraction refused the ring while spice/ring.sp held the
       isolbox. The sign-off's device comparison has no isolbox, Magic
       extracts none, and the kit's KLayout LVS deck, run by hand, leaves the
       nBuLay terminal on a net of its own, so no drawing could match it.
     - The isolbox moved to its own subcircuit, ring_well, outside the
       compared ring, and layout/netlist.py joins it to the extraction that
       the loop simulates (``ring_well`` in ``signoff/pending``, a tool
       limit).
   * - extraction
     - Magic writes every finger as a device of its own: 1866 MOS against the
       schematic's 127, 1440 of them in the follower, which would have made
       every whole-loop transient several times slower.
     - layout/netlist.py joins identical fingers (same nets, model, width,
       length, junction areas and perimeters) into one instance of the kit's
       device with m set to their count, which leaves 100 MOS. The first
       form of this join was wrong (the last row below).
   * - ring bench
     - The drawn ring's own bench first loaded the ring with the level
       shifter and took vp from the bias block, and the sign-off refused the
       row because those blocks have no layout.
     - The bench carries a copy of the level shifter's input stage and of
       the bias block's vbp diode at its nominal 960 uA, and reads the
       frequency at that stage's output.
   * - loop at ss
     - On the extracted ring the settling run at ss locked N = 20 in band 3
       and stopped when its code settled at cycle 224 with the timing error
       at 162 ps, so lock_corners read 0 cycles within 100 ps (CI run on
       commit 65e2748). The stop rule read the code alone, while the last
       half LSB of the code, held by the proportional path as a static
       phase error, takes the tracking stage about 300 cycles to clear.
     - The stop rule reads the phase as well: the run stops once the code
       has settled and every ref edge of a window finds fb within 100 ps,
       after four more windows that show the lock held, or at 480 cycles.
       The model bench prints the tracking stage's time to clear half an
       LSB at every corner.
   * - extraction
     - The first simulated netlist joined each set of parallel fingers into
       one device of summed width, junctions and finger count (ng). With
       explicit junctions the kit's model gives such a device about a
       quarter less drain capacitance than the same fingers one by one (an
       ac run of one 10-finger NMOS: 24.3 against 33.3 fF), so the ring ran
       band 0 at 1428 MHz in the ring bench at tt against 1174 MHz for the
       finger-by-finger extraction, and every post-layout loop figure of the
       CI run on commit 65e2748 came from a ring 22 % too fast.
     - Only identical fingers are joined, by m on the kit's device, which
       multiplies the device exactly. tests/test_ring_netlist.py builds five
       unequal fingers, joins them and finds the same drain capacitance in
       an ac run of both forms, and 20 % less for the ng form. On the m join
       the blocks bench prints extracted-to-schematic ratios of 0.98, 0.97
       and 1.00 at band 0 (tt, ss, ff; CI run on commit 65ff3e0), against
       1.23 on the ng join.
   * - coarse search (blocks and model benches)
     - The bench's coarse search ran levels 8, 28 and 48 and interpolated
       between them, while the logic's binary search reaches 63. At ff,
       1.14 V, 125 C level 48 left band 7 at 540 to 614 MHz, so the blocks
       bench found no N = 20 codes, and at ff itself the lock was held at
       level 48 where the logic's search would go to 50, with rur_n12 at
       19.9.
     - Level 63 is run as well where level 48 is still above the target.
       tests/test_benches.py covers it. The ff corner now locks at coarse
       50, where rur_n12 is 23.7 (CI run on commit f44b4c6).
   * - spine bench at ss, 1.14 V, -40 C
     - The bench searched bands 2 and 3 for 500 MHz and 5 and 6 for
       300 MHz, which reach at most 408 and 256 MHz there, so its search
       never crossed its target.
     - A pair of bands whose search misses its target moves one band
       towards it, and the search runs the near end of the range once.
       tests/test_spine.py covers it. At tt, ss and ff the bench runs as
       before.

8. Open-loop search blocks
==========================

Each failure below was met while the PFD hold and forces, the DAC's fast
switch, the prescaler's count output and the pump's top setting were added,
in the block's own testbench at the typical corner unless a corner is named.
The fix is in the netlist as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Cause
     - Fix
   * - pfd
     - The force gates (a NOR in place of the first output inverter, and a
       transmission gate driven by gates instead of the rails) closed the dn
       switch a little later, which moved the charge at equal edges from
       -2.77 to -3.23 fC and the balance point by 4.5 ps, so the retime
       offset went from 4.7 to 10.9 ps. Widening the NOR's PMOS from 2 to
       3 um restored the balance but cut the reset pulse from 200 to 177 ps,
       which would have taken ff below 150 ps.
     - The NOR keeps 2 um PMOS and the up side's upb inverter is skewed a
       little further (PMOS 1.1 to 0.9 um), which gives 200.9 ps, -2.78 fC
       and 4.7 ps at tt, as before the change.
   * - dac (fast switch)
     - The follower that holds the parked capacitors at vint also feeds
       their gate leak, which RL carried before, so fast mode lifted vint
       by RL times that leak: 4.8 mV at tt with NMOS capacitors (seven times
       0.49 uA at 0.93 V), about 16 fine LSB.
     - The seven parked devices are PMOS capacitors (gate to vss, well and
       channel on vcl), whose gates leak about a third as much at the same
       capacitance. The shift is 1.5 mV at tt, still open in
       signoff/pending as dac_fast_dc.
   * - dac (fast buffer)
     - A five-transistor follower left its input pair's drains 0.2 V apart,
       the diode side at the mirror's 0.72 V and the output side at vcl, and
       the short input devices turned that into an offset of -14.7 mV, which
       the release shares into vint.
     - Both input devices work into PMOS diodes, so their drains sit alike,
       and the output takes a copy of each side, one through an NMOS mirror.
       The sink is 0.8 of its diode's width against the copies' unequal
       drain voltages, which leaves -1.3 mV at coarse 32 and +0.8 mV at
       coarse 48 (tt).
   * - dac (fast buffer off)
     - The idle buffer's output pair stayed on vcl, which the fast switch
       joins to vint in tracking, and its 400u sink leaked there with its
       gate at vss: 0.19 uA at tt, 2.6 uA at ss and 14 uA at ff, 1.14 V,
       125 C (op at the N = 20 codes). RL carried the leak in tracking only,
       so it made most of the fast-mode lift, 2.88 mV at ss against 0.22 mV
       at 25 C. A cold start with the 25 C lift stored 0 at ss, and after
       warming the N = 12 to 20 relock took 11.52 us (relock_warmed, model
       bench on commit ebad03d).
     - The pair drives a node of its own, which a 64u/0.13u PMOS switch
       joins to vcl in fast mode only, and a small NMOS holds that node at
       vss in tracking. At the N = 20 lock point at ss the lift is 1.9 LSB
       and 1.4 LSB at 25 C, and relock_warmed takes 9.40 us (commit
       1629c41). The release kick after a 40 mV step grew by about 1 mV at
       tt, ss and ff; neither the pull-down, nor the switch's size, nor its
       load on fast_n moved it, and its cause has not been traced.
   * - pump (planted bug)
     - The dummy-gate fault's patch still carried the 6 um switch lines as
       context, so it no longer applied to the resized pump and the fault
       could not run.
     - The patch follows the 8 um switches, and tests/test_fault_patches.py
       checks that every planted bug says so and still applies.
   * - settling run (behavioural pre_count)
     - A behavioural pre_count at 250 MHz in the settling run slowed it: at
       tt it advanced about 7 cycles a minute beside three other benches,
       against about 19 cycles a CPU minute in the last CI run before the
       change.
     - The run starts from presets and never searches, and the logic reads
       its prescaler count only in a search, so pre_count is held low there.
   * - pump (top setting)
     - With the legs of 4, 8 and 15 fingers the top setting carries 97.5 uA
       through switches sized for 75 uA, and the up/down mismatch over the
       window at ss grew from 1.3 % at isel 0 to 2.54 % at isel 7.
     - The steering switches and their dummies are 8 and 5.2 um, and the
       dummy buffer's tail is 25 uA, scaled with the current. isel 7 at ss
       is 2.21 %.
