.. ==============================================================================
.. lock_corners.rst    Attempts at lock on the extracted ring at every corner
.. ==============================================================================

======================================
Attempts: lock at every corner
======================================

1. The row
==========

Rows lock_typical and lock_corners count the cycles at the end of the
settling run (the ``loop`` bench) whose timing error lies within 100 ps, and
need at least 50. The run starts at N = 20 with the fine code 5 LSB above the
lock estimate and fb 2 ns late, with the STEP register's reset stages (1 to 6).
On the extraction with its fingers joined into ng devices, the run at ss
stopped at cycle 224 because its code had settled, with the error at 162 ps and
falling about 2 ps a cycle, and the row read 0 (CI run on commit 65e2748).

2. Attempts
===========

Every figure below comes from ``signoff sim signoff/satloop.toml loop`` and
``signoff sim signoff/satloop.toml model`` at the corner named, one corner at a
time, on the extraction with its identical fingers joined by m. The lock
figures are from the settling run (schematic blocks, behavioural oscillator
fitted on the extracted ring), the others from the model fitted in the same
run. The CI run on a fresh clone of commit 65ff3e0 printed attempt 1's figures
again. The attempts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - tt
     - ss
     - ff
   * - 1. Stop rule reads the phase as well as the code, then holds four
       windows; cap 480 cycles; tracking step 1/4096 LSB (kept)
     - 191 cycles, stopped at 320
     - 133 cycles, stopped at 368
     - 179 cycles, stopped at 304
   * - 2. As 1, with the STEP register's last stage at 5 (1/1024 LSB)
     - same run as 1
     - same run as 1
     - same run as 1

In both attempts the logic's stage reaches 3 (1/64 LSB), the gate stage, at
cycles 141, 169 and 136 and 4 at cycles 271, 324 and 250 (tt, ss, ff), and
never reaches 5 before the run stops. The last stage therefore leaves the
settling run unchanged to the last digit, and what clears the acquisition's
last half LSB in the run is the gate stage. The tracking stage acts later: the
model bench prints its time to bring a half-LSB offset to 1/e of itself, 296
cycles at stage 6 and 177 at stage 5 at every corner, because the raise after
128 decisions of one sign sets it.

Attempt 2 changes the model's rows, which take the integral path at the
tracking step. It is compared with attempt 1 in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss
     - ff
   * - pm_n20, attempt 1 and 2
     - 77.3 and 76.7 deg
     - 80.4 and 48.4 deg
     - 75.9 and 75.6 deg
   * - rur_n12, attempt 1 and 2
     - 23.4 and 24.2
     - 45.1 and 54.9
     - 19.9 and 20.5
   * - jitter, attempt 1 and 2 (model estimate)
     - 8.75 and 7.78 ps
     - 15.5 and 14.2 ps
     - 7.67 and 6.86 ps
   * - crossover over the integral zero at N = 20
     - 13.8 and 3.2
     - 5.6 and 1.0
     - 16.9 and 4.0

At ss the larger step brings the integral zero onto the crossover, which
lowers the margin at N = 20 to 48.4 degrees, 7.6 % above the limit, while the
jitter row gains 1.3 ps. The step stays at 1/4096 LSB. The ss loop is narrow
because one pump setting serves every corner, and the tracking step is to be
judged again once the pump setting follows the corner.
