.. ==============================================================================
.. pm_n12.rst    Attempts at the phase margin at N = 12
.. ==============================================================================

=========================
Phase margin at N = 12
=========================

1. Attempts
===========

The row takes the worst margin over the Kp values of both bands that can lock
300 MHz, with the integral path linearised at a 3 ps timing error and the
accumulator's tracking step. Every figure below is from the model fitted by the
blocks bench (``signoff sim signoff/satloop.toml blocks`` at the corner named,
or the same fit run alone at ss and ff on the same netlist).

The attempts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - tt
     - ss
     - ff
   * - First-cut pump (Rp 4.36 kohm, Cp2 7.1 pF, 6 uA unit), step 1/1024
     - 61.0 deg
     - 33.3 deg
     - 62.8 deg
   * - Pump sized against the corners for step 1/4096 (Rp 1.94 kohm,
       Cp2 11.1 pF, 7.5 uA unit), fine DAC at 0.82, step 1/1024
     - 38.0 deg
     - 11.7 deg
     - 57.2 deg
   * - Grid search of Rp, Cp2 and pump unit at step 1/1024 for the widest
       worst-case margin with the ratio kept at 21 (first-cut fits with the
       fine gain scaled by 0.8)
     - 45.4 deg
     - 18.2 deg
     - 50.4 deg
   * - Floorplanned ring, pump resized (Rp 4.82 kohm, Cp2 6.8 pF, 7.5 uA
       unit), fine DAC at 0.65, step 1/1024
     - 30.0 deg
     - 8.8 deg
     - 53.1 deg
   * - The same with the fine DAC at 0.68, as built
     - 43.1 deg
     - 6.7 deg
     - 50.5 deg
   * - Tracking at stage 6 (12 fraction bits, STEP last stage reset 6),
       pump and fine DAC as built, step 1/4096
     - 70.0 deg
     - 63.7 deg
     - 70.1 deg
   * - Tracking at stage 6 and Rp 3.13 kohm, so the pump keeps its own
       window at tt (blocks bench)
     - 64.4 deg
     - 42.9 deg
     - 55.8 deg
   * - vbp near 0.6 V (18u/0.26u diode at 480 uA), Kp about 3.4 times
       higher, Rp 1.47 kohm and Cp2 7.8 pF sized against the fitted
       corners (commit 5fd4b2b, blocks bench)
     - 80.7 deg
     - 76.8 deg
     - 68.1 deg
   * - As above, with the vbp diode at 36u/0.26u and 960 uA (Rvbp 110 ohm
       at tt, under a tenth of Rp) and Rp 1.89 kohm (blocks bench at tt
       and ss, the same fit run alone at ff)
     - 80.5 deg
     - 80.1 deg
     - 77.6 deg

2. Analysis
===========

The integral zero sits at Ki / (Kp Icp R) and the crossover near
Kp Icp R / (2 pi N), so their ratio grows with the square of the proportional
gain. The crossover at N = 20 on the fast corner, which the ratio row caps at
1.19 MHz, is about 3.8 times the one at N = 12 on the slow corner's slower
band (Kp 0.20 GHz/V, Icp 38 uA, first-cut ring). The integral gain must
therefore fall by about four before any pump meets 45 degrees at both ends.
A tracking step of 1/4096 LSB does this. At a tracking stage of 4 (1/256 LSB)
the margin at N = 20 falls to 1.6 degrees at tt as well (blocks bench at
tt).

The logic now tracks at stage 6. The figures of the last attempt at both N are
given in the following table (model). The typical corner is from
``signoff sim signoff/satloop.toml blocks --corner tt`` with the new logic,
and ss and ff are from the fit runs of the final netlist. Every margin is
above 45 degrees and every ratio above 20.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - pm_n12
     - pm_n20
     - rur_n12
     - rur_n20
   * - tt
     - 70.0 deg
     - 66.3 deg
     - 53.2
     - 29.5
   * - ss
     - 63.7 deg
     - 68.7 deg
     - 74.4
     - 40.8
   * - ff
     - 70.1 deg
     - 63.0 deg
     - 34.7
     - 22.1

3. Operating point near 0.6 V
=============================

The last two attempts move vbp to about 0.6 V, which raises Kp at the lock
points 3.2 to 3.6 times, and size Rp and Cp2 again against the three fitted
corners (``python3 -m model.sizing`` on each corner's fit.json). The worst
ratio is now at tt, N = 20 (22.6), and the margins at N = 12 are 77.6 to
80.5 degrees. The rows are read at the Kp that each lock point has at vbp.
Over the pump's full window, vbp plus and minus Icp Rp, Kp varies 3 to 6
times, because the ring's frequency bends over from the starving device's
range into the switch's. Taken over that window the margin at N = 12 on ff
falls to 32 degrees and the ratio at N = 20 to between 8 and 17, figures the
fit prints as pm_window_n12_deg and rur_window_n20 beside the rows.
