.. ==============================================================================
.. design_review.rst    Design review findings and their coverage
.. ==============================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases by hand
from the kit's model files and ran no simulation. The table below lists each fault
they could show, with its fix and the test or run that covers it. "Not built yet"
names the part of the design that will carry the test, and the item stands in
``signoff/pending``.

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
     - Not built yet (band search in the sequencer, logic bench with the ss
       ladder at N = 20 and the ff ladder at N = 12).
   * - R2
     - In lock fb's edge sits on ref's rising edge, so a count or decision
       sampled there reads 31 to 33 and the lock flag flaps.
     - blocker
     - The decision is captured on ref's falling edge (built in
       ``rtl/decision.sv``). The fb count will use the same edge.
     - Logic bench ``tests/rtl/tb_integral.sv`` captures on the falling edge
       and fails when capture moves to the rising edge. The count and the
       plus or minus 3 ps jitter case are not built yet.
   * - R3
     - After the worst search result no acquisition step satisfies both
       loss-of-lock tests, so the loop restarts forever.
     - blocker
     - Loss of lock is armed only after lock, acquisition has a 512-cycle
       time-out, the accumulator is clamped (built) and tracking carries into
       the coarse level.
     - Clamping is in the logic bench (2000 one-sign decisions each way).
       Loss of lock, time-out and carries are not built yet.
   * - R4
     - N = 20, +30 MHz residual: a 1 MHz step overshoots 13 MHz through the
       RL CL lag, lock is declared, and the tracking step cannot clear it.
     - blocker
     - The step is reduced by 4 after each pair of decision reversals (built
       in ``rtl/integral.sv``). Lock is declared only at the tracking step.
     - Logic bench checks the step sequence. Model relock with a +30 MHz
       residual is not built yet.
   * - R5
     - N = 20, 54 MHz residual: a short fb pulse sampled at ref's edge gives
       the wrong early/late sign during pull-in.
     - blocker
     - fb has a 50 % duty cycle, and the pump current is set by N so the hold
       range is twice the worst residual.
     - ``tran10`` starts the transistor loop with fb 15 ns early and 15 ns
       late at N = 12 and N = 20 and counts wrong signs (none at tt, ss and
       ff). The model sweep of the residual is not built yet.
   * - R6
     - A beta-multiplier current through rppd into RL moves vint at a fixed
       code by 1.5 to 2.2 times over corners.
     - blocker
     - The DAC sinks from vint, tied to vdd by RL, with a reference current
       set by a filtered fraction of vdd across rppd. The coarse level
       absorbs the ring's spread.
     - ``blocks`` prints vint and vring at the coarse and fine end codes at
       every corner. The ss -40 C crossing is run by ``make crossing``.
   * - R7
     - At ss and 125 C a 3-stage ring at vring 0.44 V runs near 200 to
       320 MHz.
     - blocker
     - Code 0 gives vint = vdd and the follower is wide.
     - ``blocks`` prints band 0 at its fastest codes (f_max_mhz, row
       range_high) at every corner and at the crossing. It reaches 1105 MHz
       at ss and 125 C, but only 470 MHz at the ss, 1.14 V, -40 C crossing,
       so the case stays open there (``doc/failures.rst``).
   * - R8
     - Icp Rp and the DAC span carry the 1/(mobility x R) spread, so the
       crossover reaches 1.29 MHz at ss and the fine range fails.
     - major
     - Ratiometric references for pump and DAC (built in ``spice/bias.sp``).
     - Bias bench prints the supply ratio of the reference. The fitted model
       rows rur_n12 and rur_n20 are not built yet.
   * - R9
     - The worst residual needs code 247.5 while the loss-of-lock guard
       fires at 248.
     - major
     - Fine range at least 1.32 and carries in tracking.
     - Not built yet (model relock sweep over midpoint targets).
   * - R10
     - The vint node's noise is 12 to 29 ps against 15 ps with CL = 100 pF.
     - major
     - CL near 300 pF, RL near 1.8 kohm, degenerated sinks and a dithered
       modulator (built).
     - Logic bench holds the modulator mean for fractions 1/64, 1/2 and
       1007/1024. The jitter breakdown is not built yet.
   * - R11
     - A transistor lock run cannot show lock in 5 us nor fit 30 minutes.
     - blocker for the lock rows
     - Presets within 2 LSB, a run step near 1/50 LSB, a timing run first,
       and a 10-cycle transistor run at every corner.
     - Timing run (``make timing-run``, 305 CPU seconds for 200 ns), which
       put the whole transistor run at about 102 CPU minutes, so the
       ``loop`` settling run uses a behavioural oscillator and dividers;
       ``tran10`` runs the transistors alone at every corner.
   * - R12
     - The core sees up to 630 MHz during the band search.
     - minor
     - A glitch-free gate in the buffer holds clk_out low until lock (built in
       ``spice/buffer.sp``).
     - Buffer bench counts runt pulses with the enable moved across the
       clock. The relock measurement at the spine is not built yet.

2. Second review
================

A second reading of the plan gave three more cases, listed below with the rule
that the design takes from each. All three hold for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Locked at N = 20, a 10 mV supply step makes the ring about 1 % fast.
       The integral path needs about 300 decisions of one sign at the
       tracking step, and the 64-decision rule restarts a good loop. A carry
       that lands 2 LSB off does the same.
     - major
     - A long run of one sign raises the integral step instead of restarting.
       Loss of lock is declared on count errors, or when the run persists at
       the largest step.
     - Not built yet (loss-of-lock logic, logic bench with a supply step and
       a carry case).
   * - S2
     - The coarse level held across N writes lets die warming put 300 MHz out
       of reach after a cold start at N = 20, ending in cal_fail.
     - major
     - The coarse level is searched for the centre of the range (near
       N = 15), corrected at each N write by the drift that the band and fine
       code show, and searched again before cal_fail is set.
     - The command bench already sets the coarse level for the range centre.
       The sequencer rule is not built yet.
   * - S3
     - Relock measured at the ring passes at 7.1 us while clk_out stays gated
       until about 12.6 us.
     - major
     - Relock is measured at clk_out from the N write. The fine code is preset
       from the final count, and the gate opens at the first step stage that
       keeps the frequency within 0.1 %.
     - Not built yet (model relock, row relock).
