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

2. Analysis
===========

The integral zero sits at Ki / (Kp Icp R) and the crossover near
Kp Icp R / (2 pi N), so their ratio grows with the square of the proportional
gain. The crossover at N = 20 on the fast corner, which the ratio row caps at
1.19 MHz, is about 3.8 times the one at N = 12 on the slow corner's slower
band (Kp 0.20 GHz/V, Icp 38 uA). The integral gain must therefore fall by
about four before any pump meets 45 degrees at both ends. A tracking step of
1/4096 LSB does this and gives at least 58 degrees at every corner and N with
the pump as built. The row is reachable once the logic tracks at that step,
so it is not out of reach.
