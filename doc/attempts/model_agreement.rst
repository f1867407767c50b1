.. ==============================================================================
.. model_agreement.rst    Attempts at the model agreement of the settling run
.. ==============================================================================

==========================
Attempts: model agreement
==========================

1. Runs
=======

The row compares the settling run of the ``loop`` bench (schematic PFD, pump,
bias, retiming flop and DAC, behavioural oscillator and dividers, logic in
d_cosim) with ``model.loop.settle`` started from the same state. Every
transistor trajectory below comes from one run of
``signoff sim signoff/satloop.toml loop --corner ss`` (schematic) on the
netlist and logic as merged. The deck does not depend on the model, so a
change to the model leaves the transistor trajectory as it is. Each attempt was
therefore judged by running the bench's own loop code again over that run's
saved logs and waveforms, with ngspice not run a second time.

The run is summarised in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Transistors
     - Model
   * - Initial error (fb late)
     - 2009 ps
     - 2009 ps
   * - Kp, Kint (ring runs at the lock code)
     - 170.0 MHz/V, 1897.6 MHz/V
     - same
   * - Pump at isel 4, up and down (vp held at vbp)
     - 63.2 uA, 64.4 uA
     - 63.9 uA both
   * - Rp, Cp2, Rvbp, Cvbp
     - 3.50 kohm, 7.45 pF, 1.48 kohm, 69.6 pF
     - same
   * - Fine LSB at the output, vint pole
     - 0.554 MHz, 266 kHz
     - same
   * - Preset above the lock code
     - 4.65 LSB
     - 4.65 LSB
   * - Cycles run, settled at
     - 320, 320
     -
   * - Largest gap
     - 419 ps at cycle 82 (20.9 %)
     -

2. Where the runs part
======================

The phase is the integral of the behavioural ring's frequency, so the gained
cycles of the run can be split exactly into a proportional share
(Kp times the integral of vp less vbp) and an integral share (the frequency
set by vint). The same split of the model shows which path parts first. Both
shares are summed from cycle 0 and given in ps of fb in the following table,
as transistors less model. A negative share leaves fb later in the
transistor run.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Cycle
     - Transistors
     - Model
     - Gap
     - Proportional share
     - Integral share
   * - 4
     - 2184 ps
     - 2154 ps
     - 30 ps
     - -36 ps
     - 0 ps
   * - 13
     - 2055 ps
     - 1921 ps
     - 134 ps
     - -93 ps
     - -49 ps
   * - 25
     - 1508 ps
     - 1289 ps
     - 219 ps
     - -10 ps
     - -217 ps
   * - 49
     - -467 ps
     - -671 ps
     - 203 ps
     - 451 ps
     - -660 ps
   * - 82
     - -814 ps
     - -395 ps
     - -419 ps
     - 318 ps
     - 92 ps
   * - 200
     - 315 ps
     - 416 ps
     - -101 ps
     - -837 ps
     - 930 ps

Three causes were found.

The integral path of the model started two edges early. The model took a
decision at every edge from cycle 0 on. The logic loads its accumulator at
edge 3 (its stage output leaves 0 at 130 ns), after the reset and preset
synchronisers and the CLOSE state, and its first step uses the decision of
edge 2. The model's code thus ran two steps (0.5 LSB) ahead of the logic's for
the whole first descent, and by cycle 25 that alone had put the transistor
error 217 ps behind. The proportional path then worked against the larger
error, and the integral path crossed zero later and went further, so the
first undershoot reached -1378 ps at cycle 64 against -1219 ps in the model.
The largest gap sits in its recovery, at cycle 82.

The pump delivers less charge in a pulse than its DC current gives. During
the first 2 ns up pulse vp rises at 7.8 mV/ns, against 8.3 mV/ns from the up
current of the DC fit over Cp2 less the current through Rp. vp itself
follows the model within 0.3 mV over the first 20 cycles (9.69 mV against
9.81 mV at cycle 10, sampled at ref's edge), but the proportional share per
cycle is about 5 % low while the error is 2 ns, which gives the -93 ps at
cycle 13. The up and down currents differ by 2 %.

The retiming flop decides about 30 ps away from the measured zero. The
reduction to stage 3 came at edge 179, so the logic saw a reversal between
the decisions of edges 176 and 177, where the errors were -43.4 ps and
-22.5 ps. An error of -22.5 ps was therefore read as late. The model decides
at zero, so near the crossings the logic can take one step more than the
model, and the tail from cycle 180 on carries a gap near -90 ps. The pending
row correction_sign records the flop's offsets at ss from the tran10 bench.

The down pulse is placed differently as well. With fb early, the PFD drives
the pump from fb's edge up to ref's, so the pulse ends at the edge where the
error is sampled. The model starts every pulse at ref's edge. This only moves
each pulse by its own width inside the cycle.

3. Attempts
===========

Each attempt changes the model alone and keeps the definition of the figure,
the 20 % limit and the comparison as they were. The tests in
``tests/test_response.py``, in which a factor of 2 in Kp, Icp, Rp or the DAC
LSB must fail the row, pass with the kept model, and they now also run the
settling model itself with its staged step and a first decision two edges in.
The attempts are listed in
the following table, with the figure at ss from the replay of the run of
section 1.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Attempt
     - ss
     - Kept
   * - None (the model as merged)
     - 20.9 %
     -
   * - 1. The model takes its first decision at the edge where the run's own
       logic does, found from the stage output: the edge before the one that
       loads the accumulator
     - 14.1 %
     - yes
   * - 2. Attempt 1, and a down pulse that ends at ref's edge instead of
       starting there, with the next error found by iteration
     - 14.0 %
     - no, within 0.1 point of attempt 1
   * - 3. Attempt 1, and the up and down currents at isel 4 each taken from
       the small-signal run, in place of their fitted mean
     - 14.6 %
     - no, worse than attempt 1

Attempts 2 and 3 were tried on a copy of the model and are not in the
repository. With attempt 1 the largest gap at ss is 283 ps at cycle 80,
still in the recovery from the first undershoot. Its proportional share is
the pulse charge of section 2, and its integral share is the one extra step
that the flop's offset allows at the first crossing.

The kept model was then run by the loop bench at every corner, as given in
the following table (loop bench, schematic). At ss the bench printed the
14.08 % of the replay. Before the change the same
figure read 7.5 % at tt and 17.2 % at ff. The first decision falls on the
same edge at every corner, because the logic counts reference edges alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - model_agreement
     - 6.3 %
     - 14.1 %
     - 11.5 %
   * - First decision of the logic (edge)
     - 2
     - 2
     - 2
   * - Bench CPU seconds
     - 1302
     - 1536
     - 1491
