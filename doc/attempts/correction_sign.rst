.. ==============================================================================
.. correction_sign.rst    Attempts at the detector and pump balance point
.. ==============================================================================

==================================
Detector and pump balance point
==================================

1. Attempts
===========

The ten-cycle runs at plus and minus 20 ps count a wrong sign when the
detector and pump balance far from zero offset. The balance point is the
offset of fb against ref that leaves zero net charge on vp, from the charges
at plus and minus 20 ps. Rows marked "charge runs" come from the pfd
testbench's netlist and charge measurement, run at 0 and plus and minus 20 ps
only. Rows marked "pfd bench" come from
``signoff sim signoff/satloop.toml pfd`` at each corner. All are schematic
figures.

The balance points of each attempt are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - tt
     - ss
     - ff
   * - upb pull-up 1.1 um, as found (pfd bench)
     - 27.3 ps
     - 55.4 ps
     - 17.3 ps
   * - upb pull-up 0.6 um (charge runs)
     - 13.0 ps
     - 35.0 ps
     - 6.8 ps
   * - upb pull-up 0.4 um (charge runs)
     - 2.2 ps
     - 20.9 ps
     - -1.1 ps
   * - upb pull-up 0.4 um, dn pull-up 1.5 um (charge runs)
     - -16.9 ps
     - -7.9 ps
     - -13.2 ps
   * - upb pull-up 0.4 um, dn side's first NMOS 0.3 um (charge runs)
     - -10.5 ps
     - -6.7 ps
     - -8.6 ps
   * - upb pull-up 0.6 um, dn pull-up 1.3 um, flop data buffer 0.5 um
       (pfd bench), reset pulse 146.2 ps at ff
     - -5.4 ps
     - 6.2 ps
     - -4.3 ps
   * - The same with dn pull-up 1.2 um and two squares in the reset
       (pfd bench)
     - -6.7 ps
     - 4.6 ps
     - -5.2 ps

A weaker upb pull-up moves every corner by a similar amount, so it cannot
close ss without taking tt and ff past zero. A weaker dn pull-up moves ss
about one and a half times as far as tt, which matches the spread of the
error.

The retiming flop's threshold must then follow the balance point. The
offsets between the two for each width of the flop's first data inverter
(PMOS, with the NMOS at half) are listed in the following table (pfd bench).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - First data inverter
     - tt
     - ss
     - ff
   * - 1.5 um, as found, with the detector as found
     - 4.7 ps
     - 10.9 ps
     - 4.7 ps
   * - 0.5 um, last attempt
     - 17.2 ps
     - 10.9 ps
     - 10.9 ps
   * - 0.35 um
     - 1.6 ps
     - 17.2 ps
     - 1.6 ps
   * - 0.4 um
     - 7.8 ps
     - 7.8 ps
     - 4.7 ps

At 0.4 um the ten-cycle short run at N = 12 and tt read fb 21.5 ps early as
late, so the last attempt used 0.5 um.

2. Result
=========

With the detector and flop as built the pfd testbench gives the figures in
the following table (schematic, one run at each corner).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Balance point
     - -6.7 ps
     - 4.6 ps
     - -5.2 ps
   * - Retiming threshold
     - 10.5 ps
     - 15.5 ps
     - 5.7 ps
   * - Reset pulse
     - 197.3 ps
     - 260.0 ps
     - 156.4 ps
   * - Net charge, fb 20 ps early
     - -1.40 fC
     - -2.13 fC
     - -1.76 fC
   * - Net charge, equal edges
     - 0.73 fC
     - -0.40 fC
     - 0.66 fC
   * - Net charge, fb 20 ps late
     - 2.94 fC
     - 1.36 fC
     - 3.25 fC

The ten-cycle runs measure the offset at the pins, where ref crosses
mid-supply 16.5 ps (tt) to 22.8 ps (ss) after fb for equal source edges. The
short runs at N = 12 and tt on this netlist, with mid-range codes and the
first pump pulse only, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Offset reached
     - vp step
     - Decision
     - Sign
   * - 19.6 ps late
     - 0.45 mV up
     - late
     - right
   * - 21.5 ps early
     - 0.05 mV up
     - early
     - wrong

The balance point at the pins is therefore about 27 ps early, and the row
stays missed.

The design keeps the detector and flop as they were before these attempts
(upb pull-up 1.1 um, flop data inverter 1.5 um). The last attempt moved the
balance at the pins from about 33 ps late to about 27 ps early, past zero,
while it cut the retiming threshold's margin at tt from 15 ps to 3 ps, so
neither netlist holds the row. The next attempt is equal loads on ref and fb
at the pins (a clock buffer inside the retiming flop), then a trim between
the two sizes with the ten-cycle short runs as the judge.
