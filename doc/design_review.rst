.. ==============================================================================
.. design_review.rst    Design review findings and their coverage
.. ==============================================================================

=============
Design review
=============

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases by hand
from the kit's model files and ran no simulation. The table below lists each fault
they could show, with its fix and the test or run that covers it. A row that is
still missed stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss, N = 20, 500 MHz: only band 0 reaches it, and a three-step binary
       search never counts band 0, so band 1 is kept and the DAC rails forever.
     - blocker
     - A final count of the search result keeps the closer of the two
       bracketing bands. The first count waits three RL CL time constants.
     - Logic bench cases cold_start_band0_ss_n20 and cold_start_band7_ff_n12,
       and cold starts with the tt, ss and ff ladders at N = 12 and 20 (pass).
   * - R2
     - In lock fb's edge sits on ref's rising edge, so a count or decision
       sampled there reads 31 to 33 and the lock flag flaps.
     - blocker
     - The decision is captured and the Gray-coded fb count is sampled on ref's
       falling edge (rtl/decision.sv, rtl/fb_counter.sv).
     - Logic bench fb_at_ref_edge (plus or minus 3 ps of random sign, 2000
       cycles) and fb_offset_sweep (plus or minus 500 ps). The fault
       decision_rising_edge moves the capture to the rising edge.
   * - R3
     - After the worst search result no acquisition step satisfies both loss-
       of-lock tests, so the loop restarts forever.
     - blocker
     - Loss of lock is armed only after the gate opens, acquisition has a time-
       out with one restart, the accumulator is clamped and tracking carries
       into the coarse level.
     - Logic bench midpoint_count_high and midpoint_count_low at every corner's
       slopes (pass, no restart).
   * - R4
     - N = 20, +30 MHz residual: a 1 MHz step overshoots 13 MHz through the RL
       CL lag, lock is declared, and the tracking step cannot clear it.
     - blocker
     - The step is reduced by 4 after each pair of decision reversals, and lock
       is declared only at the tracking step.
     - Logic bench residual_plus_30mhz and tests/rtl/tb_integral.sv.
   * - R5
     - N = 20, 54 MHz residual: a short fb pulse sampled at ref's edge gives
       the wrong early/late sign during pull-in.
     - blocker
     - fb has a 50 % duty cycle, and the pump current is set by N.
     - Logic bench residual_sweep (plus and minus 5.5 and 11 %). tran10 at plus
       and minus 15 ns, 100 ps and 20 ps.
   * - R6
     - A beta-multiplier current through rppd into RL moves vint at a fixed
       code by 1.5 to 2.2 times over corners.
     - blocker
     - The DAC sinks from vint, tied to vdd by RL, with a reference current set
       by a filtered fraction of vdd across rppd. The coarse level absorbs the
       ring's spread.
     - blocks prints vint and vring at the coarse and fine end codes at every
       corner and at ss, -40 C (range_high_cold). Crossings by make crossings.
   * - R7
     - At ss and 125 C a 3-stage ring at vring 0.44 V runs near 200 to 320 MHz.
     - blocker
     - Code 0 gives vint = vdd, the follower is wide and sits in an isolated
       p-well tied to vring, and the starving devices are 44 um wide.
     - blocks prints band 0 at its fastest codes at every corner and at ss, -40
       C (rows range_high and range_high_cold).
   * - R8
     - Icp Rp and the DAC span carry the 1/(mobility x R) spread, so the
       crossover reaches 1.29 MHz at ss and the fine range fails.
     - major
     - Ratiometric references for pump and DAC. Icp, Rp and Cp2 are sized
       against every fitted corner.
     - blocks fits the loop at each corner and prints pm_n12, pm_n20, rur_n12
       and rur_n20, the fine range and LSB. The pump bench prints Icp Rp at
       each corner.
   * - R9
     - The worst residual needs code 247.5 while the loss-of-lock guard fires
       at 248.
     - major
     - Fine range at least 1.32, and carries in tracking.
     - Logic bench midpoint_count_high, midpoint_count_low and
       supply_step_and_carry (carries landing 2 LSB off).
   * - R10
     - The vint node's noise is 12 to 29 ps against 15 ps with CL = 100 pF.
     - major
     - CL near 300 pF, RL near 1.8 kohm, degenerated sinks and a dithered
       modulator.
     - blocks prints the jitter estimate with the vint line and the modulator
       at its worst held fraction on their own (tests/test_noise.py holds the
       1/64 case).
   * - R11
     - A transistor lock run cannot show lock in 5 us nor fit 30 minutes.
     - blocker for the lock rows
     - A timing run first, a settling run with a behavioural oscillator and
       dividers fitted at the corner, and ten-cycle transistor runs at every
       corner.
     - make timing-run, the loop bench (lock_typical, lock_corners) and tran10
       (count_right, correction_sign, power).
   * - R12
     - The core sees up to 630 MHz during the band search.
     - minor
     - A glitch-free gate in the buffer holds clk_out low until the gate stage,
       with a register bit to leave it ungated.
     - Logic bench checks the gate low with no runt through every search, and
       the spine's per-cycle frequency after the gate opens (gate_stage_holds).

2. Second review
================

A second reading of the plan gave three more cases, listed below with the rule
that the design takes from each.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Locked at N = 20, a 10 mV supply step makes the ring about 1 % fast, and
       a 64-decision rule restarts a good loop. A carry that lands 2 LSB off
       does the same.
     - major
     - A long run of one sign raises the integral step, never above the gate
       stage. Loss of lock is declared on count errors, or when the run
       persists at the gate stage.
     - Logic bench supply_step_and_carry (pass).
   * - S2
     - The coarse level held across N writes lets die warming put 300 MHz out
       of reach after a cold start at N = 20, ending in cal_fail.
     - major
     - The coarse level is searched for the range centre at cold start,
       corrected at each N write and searched again before cal_fail.
     - Logic bench warming_then_n12 and cal_fail_cold_crossing (pass).
   * - S3
     - Relock measured at the ring passes at 7.1 us while clk_out stays gated
       until about 12.6 us.
     - major
     - Relock is measured at clk_out from the N write.
     - Logic bench relock_n12_to_n20 and the blocks bench's relock_us from the
       fitted model, both at clk_out. Relock is 7.20, 8.64 and 8.20 us at tt,
       ss and ff (model bench runs by hand on commit 1629c41, model).

3. Review of the first loop
===========================

The first loop as landed was read as a design review, with hand calculation
from its measured figures. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The loop is sized at typical only. The fast corner's reference ratio
       falls to 19.4, or 17.5 with vbp's impedance.
     - blocker for the rur rows
     - Kp is fitted at the N = 12 and N = 20 codes at every corner with vbp's
       impedance in the model, and Icp, Rp and Cp2 are sized against every
       fitted corner (model/sizing.py).
     - Rows pm_n12, pm_n20, rur_n12 and rur_n20 at tt, ss and ff (blocks
       bench). pm_n12 was 42.9 degrees at ss in the first loop; it is 77.6,
       79.4 and 78.3 degrees at tt, ss and ff in the CI run of commit
       e2fa829 (model fitted on the extracted ring).
   * - F2
     - If fb stops at cycle 60 of 100, lock_cycles reports 50 and the lock rows
       pass.
     - major
     - One phase error for every reference edge, with an unmatched edge counted
       as a miss.
     - tests/test_measure.py, fb stopping midway.
   * - F3
     - The settling run starts within half an LSB at the tracking step, so only
       the proportional path acts.
     - major
     - The run starts a few LSB off at the STEP register's first stage and
       stops when the code stops moving, printing the code trajectory.
     - Loop bench at every corner (lock_typical, lock_corners,
       model_agreement).
   * - F4
     - Reset pulse, dead zone, retime threshold, divider top frequency, duty
       cycle and DAC steps are judged outside CI, with under-loaded benches.
     - major
     - Each block bench is a row of the sign-off configuration with the block
       loaded by its next stage, and the dead zone is judged from net pump
       charge.
     - Rows pfd_reset_pulse, pfd_dead_zone, retime_threshold, spine_duty_low,
       spine_duty_high, lvlshift_low_rail, divider_headroom and dac_monotonic.
   * - F5
     - A PMOS pass device would put about 150 ps of TIE on the spine under the
       supply ripple.
     - blocker for that fix
     - The NMOS follower is kept, in an isolated p-well tied to vring with its
       n-isolation on vint and a filtered drain.
     - Rows ripple_tie (and its stretch row) and range_high_cold.
   * - F6
     - The pump bench uses vbp = 0.70 V, an ideal 10 uA reference and Cp2 of 16
       pF.
     - major
     - The pump bench sweeps the corner's own vbp plus and minus Icp Rp with
       the real bias block and reads Rp and Cp2 from the netlist.
     - Rows pump_mismatch and pump_mismatch_corners, which prints the net lock
       charge. At ss the first loop's window left the up source no headroom
       (42.9 %); in the CI run of commit e2fa829 the row reads 1.41, 2.21
       and 1.40 % at tt, ss and ff (schematic).
   * - F7
     - Offsets of plus and minus 15 ns cannot show a sign error near lock, and
       power is taken off frequency.
     - minor
     - Offsets of 100 ps and 20 ps of each sign are added, and power comes from
       a zero-offset run in lock.
     - tran10 (count_right, correction_sign, power). Two of the 20 ps runs at
       ss had a wrong sign in the first loop (doc/attempts/correction_sign.rst);
       correction_sign is met at tt, ss and ff in the CI run of commit e2fa829
       (transistors).
   * - F8
     - Each bench repeats the coarse sweep, band ladder and code search, and
       tran10 adds two 130 ns pre-runs.
     - minor
     - A shorter search with fewer ring runs and shorter windows, and pre-runs
       that end at fb's first edge.
     - CI wall time printed by .ci/run, and each bench's CPU seconds. The run
       on a fresh clone of commit a436566 took 6095 s and 588.7 CPU minutes,
       over the 30 minutes aimed at, so the CI time stands in
       signoff/pending (ci_time).
   * - F9
     - The benches never import the model, and fullloop.py and settle.py import
       each other.
     - major
     - The blocks bench fits the model at the corner and runs it, and the run
       statistics live in benches/spicerun.py.
     - The model rows at every corner, and the statistics test in tests/.
   * - F10
     - Ring-internal nets carry 1 fF while an extracted ring runs at 0.45 to
       0.8 of its schematic.
     - major
     - Wire loads from a floorplan of the ring (doc/ring_floorplan.rst), and
       the ring sized for band 0 with them.
     - range_high and range_high_cold on the schematic.
   * - F11
     - The settling run's vint jumps 0.5 to 1 mV in its first 5 ns because the
       DAC sees code 0 until the logic drives the preset.
     - major
     - The preset codes reach the DAC from t = 0, and vint and vbp start from
       the preset's operating point.
     - Loop bench (vint flat at the start), model_agreement.

4. Review of the revised operation
==================================

The revised plan was worked by hand from a single-lag model of the integral
path. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A 32-cycle fb count resolves 3.1 %, so a count-opened gate opens near
       503 MHz.
     - blocker
     - The gate opens at the step stage that the model shows within 0.1 % at
       every corner (stage 3), after a count confirms that no edge slipped.
     - Logic bench gate_stage_holds and the per-cycle peak at the spine in
       every relock case.
   * - V2
     - Relock at clk_out is 10.1 to 11.2 us with acquisition starting at 1 LSB
       a cycle.
     - blocker for the relock row
     - The step schedule is made in the model at each corner. The finer preset
       is limited because a band held by the proportional path gives a count
       with no frequency in it.
     - Row relock and logic bench relock_n12_to_n20: 7.20, 8.64 and 8.20 us
       at tt, ss and ff in the model bench runs by hand on commit 1629c41
       (model), after the attempts of doc/attempts/logic_bench.rst.
   * - V3
     - A legal first stage of 3 with a 1.5 % residual needs 544 cycles, so the
       512-cycle time-out fires on a healthy part.
     - major
     - The time-out is 4096 cycles, derived from the slowest legal STEP setting
       at the slowest corner with margin.
     - Logic bench step_settings_ss.
   * - V4
     - A loss of lock restarts the search with the spine live, and a one-sign
       run raises the step to stage 0.
     - major
     - The gate closes on every entry to a search, and a one-sign run raises
       the step only to the gate stage.
     - Logic bench loss_restart_recalibrate and supply_step_and_carry.
   * - V5
     - The follower's body effect alone is worth 1.25 to 1.38 times in
       frequency, 588 to 650 MHz cold, before floorplan loads.
     - major
     - The ring is sized for band 0 with the floorplan loads first (44 um
       starving devices), and the isolated follower supplies the rest.
     - range_high_cold and the ring's band-0 figure with floorplan loads.

5. Review of the calibrating loop
=================================

The loop that calibrates itself was read as a designer would: every netlist
and deck, the logic, the model, the attempt records and the waveforms of one
CI run on a fresh clone. The relock was traced cycle by cycle in the
phase-domain plant with the RTL in Icarus. The findings are listed in the
following table. Figures for each test stand in the README's results table,
and a row that is still missed stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ss, N = 12: vbp at 0.813 V from a 2u/0.26u diode left the starving
       devices in triode, Kp 3 to 4 times below plan, the pump's window above
       the up source's range (42.9 % mismatch), Rp cut to 3.13 kohm and the
       crossover at 208 to 630 kHz (pm_n12 42.9 degrees, jitter 23.2 ps).
     - blocker
     - vbp from a 32u/0.26u diode at 960 uA, 0.54 to 0.66 V over the
       corners. Kp fitted at vbp and over the pump's window at every lock
       point. Rp and Cp2 sized again against the fitted corners.
     - Rows pm_n12, pm_n20, rur_n12, rur_n20 and jitter (model bench),
       pump_mismatch_corners (pump deck at the corner's own vbp) and
       range_high_cold (blocks bench at ss, -40 C), every corner.
   * - C2
     - The pump setting rose with N, so N = 12 had the least gain and its
       crossover sat 1.2 times above the integral zero at ss.
     - major
     - One table of the pump setting by N and band (rtl/pump_setting.sv),
       read by the sequencer, the model, the plant, the fit and the decks.
       Sized on the fitted corners, it holds setting 4 at every N and band.
     - The model bench prints pm, the reference ratio and the crossover over
       the integral zero at every N from 12 to 20. Unit tests hold the table
       to its sizing rule on the committed fits.
   * - C3
     - vbp was 121 to 151 % and vbn far off 2 us after a 1 us supply ramp,
       while the start-up figure took only the smallest of three currents.
     - major
     - The figure is the bias quantity farthest from its operating value of
       either sign (core, pump and DAC references, vbp, vbn). A start-up
       bypass drives both filters until a power-on timer in each block
       releases it, and the sequencer holds its first search 256 reference
       cycles from reset, past the latest release simulated.
     - Row bias_startup (95 to 105 %) at every corner and at ss, -40 C.
       Logic bench case bias_wait. meas/startup.py with its tests.
   * - C4
     - Relock took 296 cycles at tt (11.9 us) and 28.4 us on the fitted ff
       plant, because the band search counts fb and a held band reads one
       edge fast.
     - blocker for the relock row
     - Every search count is made with the PFD held in reset, on the
       prescaler's output through a Gray counter sampled on ref's falling
       edge. The band comes from an 8-cycle first count and the ladder's
       ratio, a 16-cycle verify count presets the fine code through the fine
       slope measured at cold start, and the DAC's fast switch raises the RL
       CL pole 7.7 times from the search's first cycle to the first reversal
       of stage 1. The gate stage starts two tracking time constants after
       the release.
     - Row relock with its breakdown at every corner (7.20, 8.64 and 8.20
       us at tt, ss and ff in the model bench runs by hand on commit 1629c41,
       model). Logic
       bench cases held_band_pair_ff, vint_release_against_gate,
       n_write_during_count, reset_during_verify_count and
       prescaler_sampled_on_transition.
   * - C5
     - Lock and model agreement rest on a behavioural ring with no loads on
       vp or vint.
     - major
     - A ten-cycle transistor run with and without a phase step from the same
       lock state, compared with the model. Not built yet.
     - ``agreement_tran`` and ``loop_full`` in ``signoff/pending``.
   * - C6
     - The DAC's degeneration resistors ran to 2.46 mm and the follower, CL
       and the follower's filter to 1440, 256 and 170 fingers, past the kit's
       PCells.
     - major
     - Series rppd segments refit for their extra heads, and repeated
       instances. benches/netcheck.py refuses any device past a limit of the
       kit's PCell file.
     - tests/test_pcell_limits.py (a bad netlist for each limit and every
       netlist of spice/), and row dac_monotonic. The ring's devices are
       drawn as the kit's PCells and pass its LVS (``signoff/ring.toml``).
   * - C7
     - The ring's wire loads counted Metal2 only, without the stacks to
       TopMetal1 at seven MIM top plates a node.
     - major
     - Via stacks, TopMetal1 landings, line crossings, the foot strap and
       ring_out to the level shifter, from the kit's extraction rules, in the
       ring floorplan.
     - The ring is drawn (layout/ring.py) and signed off by DRC, LVS and
       extraction in ``signoff/ring.toml``, whose row ring_fmax runs on the
       extraction. Every loop bench simulates the extracted ring, so rows
       range_high and range_high_cold are post-layout figures. The
       extraction puts 37.0, 37.1 and 38.7 fF of wiring on n1, n2 and out,
       against the floorplan's 49.1, 49.1 and 59.6 fF. The loop simulates
       the extraction with its identical fingers joined by m, which runs
       the ring bench exactly as the finger-by-finger extraction that
       ring_fmax simulates (D1).
   * - C8
     - A fresh clone took 4527 s and 424 CPU minutes, about 212 minutes on two
       cores.
     - major
     - The model rows read a bench of their own, so a fault on rur_n20 reruns
       the model bench alone and range_high_cold the blocks bench alone.
       tran10 starts each N's runs from one saved start. Every bench and
       .ci/run print their CPU time.
     - The wall and CPU time printed by .ci/run, in the README.
   * - C9
     - At ss a decision with fb 21.3 ps late read early, the flop's threshold
       as built.
     - minor
     - The flop's second data inverters are 3u/1.5u, whose load delays the
       data most at ss, so in the pfd testbench the threshold lies within
       5 ps of the balance point at every corner. The ten-cycle bench reads
       the pump's step averaged over one ring period, clear of the ring's
       ripple on vp. In the ten-cycle runs at ss the pump balances about
       19 ps early and the flop's threshold lies 11 to 16 ps late, so the
       20 ps runs have the right sign with a few picoseconds to spare.
     - Rows correction_sign (tran10, six recorded attempts in
       doc/attempts/correction_sign.rst) and retime_threshold (pfd
       testbench). A testbench with the loop's edges at the detector and
       flop is not built yet (``retime_loop`` in ``signoff/pending``).

6. Review of the repaired operating point
=========================================

The plan's repairs for C1 to C9 were worked by hand by a reviewer who had no
part in them. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - ff: vbp's 1.4 kohm and 110 pF in series with a halved Rp move the
       crossover to 1.40 MHz (ratio 17.9) and the margin to 42.9 degrees.
     - blocker
     - The wider vbp diode lowers vbp's impedance, and the model carries the
       measured Rvbp and Cvbp in series with Rp at every N.
     - The margin table of the model bench. A unit test moves vbp's
       impedance from a tenth of Rp to Rp and checks that margin and ratio
       fall.
   * - P2
     - At ss, -40 C the starving devices cannot saturate at vbp = 0.6 V,
       because the stage's switch has only vring on its gate.
     - blocker
     - Saturation is not asked for. Kp is fitted at vbp and over the pump's
       window at every corner. A replica bias on vring is not built.
     - Model bench Kp figures and range_high_cold.
   * - P3
     - The ten-cycle runs hold about half of CI's CPU budget.
     - major
     - The runs of one N start from one saved start of the ring. No run is
       dropped.
     - tran10's printed CPU seconds and CI's printed CPU time.
   * - P4
     - A phase step from the lock codes is swamped by the codes' own offset.
     - major
     - The difference of a stepped and an unstepped run from one lock state.
       Not built yet.
     - ``agreement_tran`` in ``signoff/pending``.
   * - P5
     - Prescaler counts sampled on ref's falling edge can read one edge off
       in lock.
     - major
     - Prescaler counts serve only the open-loop search (C4).
     - Row relock (met in the CI run of commit e2fa829, model) and logic
       bench case prescaler_sampled_on_transition.

7. Review of the drawn ring
===========================

The drawn ring and the loop on its extraction were read as a designer reads
them: the extraction and the loop's netlist made from it, the ring bench, the
settling runs at each corner and the model bench's relock breakdown. The
figures of the failing cases come from the CI run on commit 65e2748 or from
short runs on its extraction at tt. The figures of the tests come from the
CI run on a fresh clone of commit f44b4c6, on the m-joined extraction, where
the ff lock sits at coarse 50 since the coarse search reaches level 63 (the
run on commit 65ff3e0, at coarse 48, gave the same figures at tt and ss). The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The loop simulated the extraction with each set of parallel fingers
       joined into one device of summed width and ng, which the kit's model
       gives about a quarter less drain capacitance than the same fingers.
       Band 0 ran at 1428 MHz in the ring bench at tt against 1174 MHz for
       the finger-by-finger extraction, so every post-layout loop figure
       came from a ring 22 % too fast.
     - blocker
     - layout/netlist.py joins only identical fingers (same nets, model, w,
       l, junction areas and perimeters), as one instance of the kit's
       device with m set to their count. A finger drawn the other way round
       keeps its junctions with their nets. 1866 fingers become 100
       instances.
     - tests/test_ring_netlist.py: five unequal fingers and their m join
       give the same drain capacitance in an ac run, at the gate off and on,
       and the ng form 20 % less. The blocks bench prints the extracted to
       schematic ratios at band 0 and band 7: 0.98 and 0.99 at tt, 0.97 and
       0.99 at ss, 1.00 and 0.99 at ff. benches/ring.sp at tt, run by hand
       on the finger-by-finger extraction and on its m join, gives
       1174.17 MHz and vring 0.7793 V on both, in 86.6 and 5.0 CPU seconds.
       ``ring_merge`` has left ``signoff/pending``.
   * - D2
     - CI started as a background job inherits an ignored SIGINT, which no
       shell can trap, so tests/test_progress.py failed its interrupt case.
     - major
     - The test gives make the default action for SIGINT before it starts,
       as a terminal would. ``make lock`` stops its bench on SIGTERM as well
       as on an interrupt, with its log follower in the background so that
       the trap runs at once.
     - tests/test_progress.py: interrupt to the process group, SIGTERM to
       the group and to make alone, and a case started with SIGINT ignored
       in the test's own process. The test file passes under
       ``trap "" INT``.
   * - D3
     - The settling run at ss stopped at cycle 224 because its code had
       settled, with the phase error at 162 ps and falling, so lock_corners
       read 0 cycles.
     - major
     - The stop rule reads the phase as well as the code. The run stops
       once the code has settled and every ref edge of a 16-cycle window
       finds fb within 100 ps, after four more windows that show the lock
       held, and never later than 480 cycles. The model bench prints the
       tracking stage's time to clear half an LSB at every corner
       (``track_clear_n20_cycles``, 296 cycles at every corner, since the
       raise after 128 decisions of one sign sets it) and the cycle after
       which the phase stays within 100 ps (``track_held_n20_cycles``: 0,
       284 and 216 at tt, ss and ff). The tracking step stays at 1/4096 LSB
       (doc/attempts/lock_corners.rst).
     - Rows lock_typical and lock_corners: 191, 133 and 180 cycles within
       100 ps at the end at tt, ss and ff, with the runs stopped by the rule
       at cycles 320, 368 and 352. tests/test_settle.py runs the stop rule
       in ngspice on ideal edges: window boundaries, an early fb, the 100 ps
       limit and the cap.
   * - D4
     - Relock on the ng-joined extraction read 26.9 us at tt, 15.6 us of it a
       bang-bang slew from a preset that knows only the sign.
     - major
     - The open-loop search with a verify count and the fast vint switch
       (C4).
     - Row relock, printed with vint wait, search, acquisition and
       confirming count at every corner: 0.28, 1.20, 4.40 and 1.32 us at tt,
       0.28, 1.20, 5.84 and 1.32 us at ss, 0.28, 1.20, 5.40 and 1.32 us at
       ff. The model bench walks all 72 ordered N steps at every corner and
       every step locks, 8.17, 8.74 and 7.92 us on average (model bench runs
       by hand on commit 1629c41, model).
   * - D5
     - On a fresh clone ``make lock`` stopped at once, because only .ci/run
       wrote the ring's netlist, and plot_lock.py then ended in a traceback.
     - major
     - Every make target that simulates the loop depends on
       build/ring/ring.spice, which is drawn, extracted and joined when
       missing or older than its sources. plot_lock.py and plot_noise.py
       print one line for a missing or garbled input.
     - tests/test_make.py runs make's dry run of every loop target in an
       empty folder and finds the layout, extraction and netlist steps
       before the simulation, and feeds plot_lock.py seven broken inputs.
       The README's two commands were run on a fresh clone (section 2 of
       the README).
   * - D6
     - One pump setting for every corner spreads the loop's bandwidth 2.3
       times: on the m join the reference ratio at N = 12 reads 23.4, 45.1
       and 19.9 at tt, ss and ff, and jitter at ss 15.5 ps.
     - blocker
     - The pump setting chosen from a loop gain the logic measures at cold
       start (Q1 to Q4), over settings of 12 to 39 fingers of 2.5 uA.
     - Rows rur_n12, rur_n20 and jitter at every corner, in the CI run of
       commit e2fa829: 26.9, 35.8 and 26.5 at N = 12, 29.7, 33.8 and 25.5 at
       N = 20, and jitter 9.46, 10.51 and 8.90 ps at tt, ss and ff. The model
       bench prints the ratio, margin and chosen setting at every N from 12
       to 20.

The review's lesser points were answered as follows. layout/well.py traces
the drawn well's nets with KLayout's extractor and finds the n-well ring and
nBuLay on vint and the p-well on vring, and tests/test_well.py makes it fail
on three broken copies. The kit's KLayout LVS deck leaves the nBuLay terminal
on a net of its own because it connects nBuLay to no other layer and takes
the isolbox's recognition layer out of its n-tap diffusion (the ring
floorplan, section 3). The ripple TIE's line is fitted to the TIE's mean over
each whole ripple period, which reads a square phase modulation of plus and
minus 7 ps at 500 MHz as 14.00 ps, where the line through every edge read
15.24 ps (tests/test_tie.py). pm_window and rur_window describe acquisition
with the pump's full window on vp, and bear on relock, not on the locked
rows.

8. Review of the corner-following gain
======================================

The plan's change for D6 was read by a reviewer who had no part in it, with
the specification and the plan alone. It found no fault in the m join, since
the kit passes m to its device as a multiplier of current, charge and noise.
The kit draws mismatch once for each instance, so a mismatch run of the ring
must use the unjoined fingers. No such run is made: the mismatch rows are the
pump's and the DAC's, which are schematics. Every finding below waits on the
corner-following gain, which is now built: the logic measures the loop's gain
once at cold start and chooses the pump setting from it, N and the band at
every N write.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The coarse level found at start-up follows the supply and
       temperature as much as the corner, so a tt part at 1.14 V reads like
       ss and would lock near a ratio of 14 with ss's setting.
     - blocker
     - The pump setting comes from a measured loop gain, and the coarse level
       is only a first guess.
     - Logic bench case pump_choice_supply_temperature on the model bench's
       fits at tt, 1.14 V and tt, 125 C (``benches/extra.toml``, fits made
       before the coarse sinks were widened): the logic
       counts 93 and 46 there against 99 at tt, and its choice gives ratios
       of 22.8 and 24.9 at 1.14 V and 55.0 and 50.3 at 125 C (N = 12 and
       20), where the ring's gain falls to that of ss and the top setting is
       reached. The model bench at those crossings gives jitter of 8.71 and
       14.69 ps at N = 20.
   * - Q2
     - Two 8-cycle prescaler counts resolve Kp to about 21 %, against the
       20 % between a ratio of 25 and the limit.
     - major
     - One measurement at cold start, two 32-cycle prescaler counts with the
       pump forced up and down at setting 3, so vp steps symmetrically about
       vbp through Rp and vbp's own impedance. The count D is stored and read
       at every N write.
     - The model's error of the gain inferred from D against the loop's gain
       at the lock point, model bench in the CI run of commit e7ba187: 17.8,
       0.3 and 16.7 % at N = 12 and 17.0, 3.0 and 11.9 % at N = 20 at tt, ss
       and ff (``kp_gain`` in ``signoff/pending``). Logic bench case
       pump_choice_corners on the fits.
   * - Q3
     - At ss the setting for a ratio of 25 needs Icp Rp near 0.29 V, which
       runs the pump's window past the up source's range.
     - blocker
     - Icp Rp capped near 0.2 V at every setting (186, 175 and 197 mV at the
       top setting at tt, ss and ff), accepting a ratio of 34 to 39 at ss.
     - pump_mismatch_corners read at settings 0, 3, 4 and 7 at every corner,
       pfd_dead_zone with the pump at both end settings. At ss, -40 C the
       pump and PFD figures come from runs outside the sign-off (``pump_cold``
       in ``signoff/pending``), and correction_sign is read at the chosen
       settings only (``sign_settings``).
   * - Q4
     - Kp changes about five times across a window of plus and minus
       0.29 V, which halves the up-side hold range.
     - major
     - Q3's cap. A flatter Kp(vp) (a replica bias for vbp) is not built.
     - The model prints the up-side hold range from the fitted Kp(vp) curve
       at every N and corner, at least 19 times the 0.5 % residual after the
       preset, and the window's margin and ratio (``kp_window`` in
       ``signoff/pending``).

9. Findings after release
=========================

Each finding below was met after the reviews above, in a case that no row
of the sign-off judges.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - ff, 1.26 V, 125 C: band 7 at the slowest codes runs at 526 MHz.
     - blocker
     - Coarse sinks 1.6 times wider.
     - range_low_hot and band_overlap_hot, ``benches/extra.toml``.
   * - A2
     - A carry in lock moves the fine code by 15 LSB for a coarse step of
       about 38; clk_out leaves 0.1 % with the gate open.
     - minor
     - Carry and relock correction take 38.
     - Logic bench carry_at_dac_ratio.
   * - A3
     - After a 20 us supply ramp, with rst_n released at the top, the first
       search runs on vbp or vbn up to 38 % off.
     - major
     - rst_n held low 300 us after 1.14 V.
     - ``make power-up``.
   * - A4
     - ff, 125 C: fast mode lifts vint 40 fine LSB, the logic took off 6;
       acquisition slips, the band steps.
     - blocker
     - Lift measured at cold start; release moves the code by it.
     - cold_start_hot, cold_start_slips_hot, relock_states,
       ``benches/extra.toml``.
   * - A5
     - Datasheet section 7 gave the IP about 14.8 mW from a logic estimate
       no current run supports.
     - minor
     - Present figures; the estimate's unexplained swing and unmeasured
       power in lock stated.
     - Flow bench; logic_power in the pending list.
   * - A6
     - ss: relock after a cold start near 25 C and warming took 11.5 us. The
       fast buffer's idle sink leaked into vint in tracking, tenfold from 25
       to 125 C.
     - major
     - Buffer output switched off vcl in tracking.
     - relock_warmed, ``benches/extra.toml``.
