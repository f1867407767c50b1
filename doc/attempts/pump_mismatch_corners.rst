.. ==============================================================================
.. pump_mismatch_corners.rst    Attempts at pump mismatch over the window
.. ==============================================================================

=====================================
Pump mismatch over the loop window
=====================================

1. Attempts
===========

The row takes the worst up/down mismatch at isel 0 and isel 4 while vp is
swept over vbp plus and minus Icp Rp, with the pump on its own bias block. Icp
per isel, Rp (4.82 kohm) and Cp2 (6.8 pF) are held at the values the loop
sizing needs. Every figure is from the schematic. The first row comes from
``signoff sim signoff/satloop.toml pump --corner C --samples 0``. The others
come from the same pump deck, run by hand from that command's header with only
the pump netlist changed, and read about 0.7 % above it at tt.

The attempts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - tt
     - ss (isel 0 in brackets)
     - ff
   * - Pump as sized for the loop (mirror PMOS fingers 6u/4u, up switch
       6u/0.13u)
     - 21.6 %
     - 236 % (28.9 %)
     - 3.8 %
   * - Mirror PMOS fingers 12u/2u, up switch and its dummy 24u/0.13u
     - 8.2 %
     - 327 % (11.1 %)
     - not run
   * - Mirror PMOS fingers 24u/1u, up switch and its dummy 48u/0.13u
     - 7.8 %
     - 431 % (8.1 %)
     - not run
   * - Rp 3.13 kohm (Icp Rp 236 mV at isel 4 at tt), pump as sized,
       with the loop tracking at 1/4096 LSB
     - 3.4 % (1.9 %)
     - not run
     - not run
   * - vbp near 0.6 V (0.579, 0.637, 0.563 V at tt, ss, ff), Rp 1.47 kohm,
       window 114, 107 and 121 mV at isel 4 (commit 5fd4b2b,
       ``signoff sim signoff/satloop.toml pump --corner C --samples 0``)
     - 1.12 % (0.95 %)
     - 1.37 % (1.15 %)
     - 1.24 % (1.04 %)
   * - As above, with Rp 1.89 kohm (window 135 mV at isel 4 at ss)
     - not run
     - 1.55 % (1.23 %)
     - not run

Over the 20 fixed-seed mismatch samples at tt the pump as first sized read
16.9 to 29.2 % (``signoff sim signoff/satloop.toml pump --corner tt``), so the
pump_mismatch row missed for the same cause. With the last attempt the 20
samples read 0.49 to 2.04 % (the sample decks of that command, run one at a
time).

2. Limit at the slow corner
===========================

At ss (1.14 V, 125 C) vbp is 0.809 V, Icp at isel 4 is 63 to 64 uA and Rp is
5.40 kohm, so the window runs from 0.468 V to 1.151 V. Its top lies above vdd,
where no up source can deliver current, and the mismatch at ss grows with every
gain in up current because the window is scaled by Icp itself.

With vp swept from 0.2 V to 1.1 V at isel 4, the down sink holds within 5 % of
the up source from about 0.35 V. The up source stays within 5 % up to 0.88 V
as sized, and up to about 0.97 V with 24u/1u fingers.
The usable span is therefore 0.53 V and 0.62 V, against the 0.68 V that
2 Icp Rp needs. Moving vbp alone (to about 0.66 V at ss) would not close the
row either, so Icp Rp at isel 4 must come down or the pump must gain about
0.1 V of range at both ends.

3. Window in the middle of the rail
===================================

The last attempt meets the row at every corner. vbp sits near 0.6 V, and Kp
is about 3.4 times higher, so the loop needs less than half the former Rp and
the window at isel 4 is about 0.11 V either side of vbp. At ss it spans
0.530 to 0.744 V, inside the 0.35 to 0.88 V where both sources hold within
5 %.
