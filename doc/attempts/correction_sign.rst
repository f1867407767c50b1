.. ==============================================================================
.. correction_sign.rst    Attempts at the detector and pump balance point
.. ==============================================================================

==================================
Detector and pump balance point
==================================

1. Balance point and threshold
==============================

The ten-cycle runs at plus and minus 20 ps count a wrong sign when the
detector and pump, or the retiming flop, balance far from zero offset. The
balance point is the offset of fb against ref that leaves zero net charge on
vp, from the charges at plus and minus 20 ps. The flop's threshold is the
offset at which its decision turns from early to late.

Rows marked "charge runs" come from the pfd testbench's netlist and charge
measurement, run at 0 and plus and minus 20 ps only. Rows marked "pfd bench"
come from ``signoff sim signoff/satloop.toml pfd`` at each corner. Rows marked
"short runs" come from the 20 ps runs of the tran10 bench, run alone with the
bench's own functions and the codes the bench finds at the corner. Rows marked
"pin deck" come from the pfd testbench's circuit with ref driven as in tran10
(200 ohm source, 100 ps ramp) and fb and fbb by a 3u/1.5u inverter with an edge
of about 120 ps at ss, offsets read at the pins. The short runs and the pin
deck were run from scratch scripts that are not kept. All figures are
schematic.

2. Attempt 1: detector pull-up trims
====================================

The up side's upb pull-up and the down side's pull-ups were trimmed to bring
the balance point to zero. The balance points of each trim are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Detector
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

3. Attempt 2: retiming flop data inverter
=========================================

The retiming flop's threshold must follow the balance point. The offsets
between the two for each width of the flop's first data inverter (PMOS, with
the NMOS at half) are listed in the following table (pfd bench).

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
   * - 0.5 um, with the last detector of attempt 1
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
late, so 0.5 um was kept for the result below.

With the last detector of attempt 1 and the 0.5 um data inverter, the pfd
testbench gives the figures in the following table (one run at each corner).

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

The balance point at the pins is therefore about 27 ps early. Attempts 1 and
2 together moved the balance at the pins from about 33 ps late to about 27 ps
early, past zero, while they cut the retiming threshold's margin at tt from
15 ps to 3 ps, so neither netlist holds the row. The detector and flop went
back to their first sizes (upb pull-up 1.1 um, flop data inverter 1.5 um).

4. Attempt 3: equal pin loads on the retiming flop
==================================================

Before this attempt ref drove the flop's clock directly (the tail NMOS and
the four precharge PMOS), while fb and fbb each met one 1.5u/0.75u inverter.
ref therefore carried about 3.25 um more NMOS gate than fb, and its slow edge
reached the latch as it came. The flop now has a clock buffer of two
inverters. The first is the same 1.5u/0.75u inverter that fb and fbb meet, so
the three pins carry equal loads, and the second (4u/2u) drives the tail and
precharge. The detector is unchanged.

A clock buffer as long as the data path puts the threshold at the latch's own
decision delay, well over 60 ps late at ss. Each data path therefore gets
two more inverters (1u/0.5u), and their length was trimmed on the pin deck.
The thresholds at the pins are listed in the following table (pin deck, the
bracket between the last offset read early and the first read late).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Retiming flop
     - tt
     - ss
     - ff
   * - As found, no clock buffer
     - -1.4 to 13.7 ps
     - 15.5 to 20.5 ps
     - not run
   * - Clock buffer, data path as found
     - not run
     - over 61.6 ps
     - not run
   * - Clock buffer, two more data inverters, l = 0.13 um
     - not run
     - 31.6 to 41.6 ps
     - not run
   * - Clock buffer, four more data inverters, l = 0.13 um
     - -45.1 to -30.2 ps
     - -63.4 to -48.5 ps
     - not run
   * - Clock buffer, two more data inverters, l = 0.25 um
     - not run
     - under -38.5 ps
     - not run
   * - Clock buffer, two more data inverters, l = 0.18 um (attempt 3)
     - 0.9 to 10.9 ps
     - 1.6 to 11.6 ps
     - 0.3 to 15.4 ps

This trim tracks within a few picoseconds over the three corners, where
the flop as found moved by about 12 ps from tt to ss. The pin deck's charge
balance (about 13 ps late at ss) does not agree with the short runs (below),
so it was used for the flop only.

The 20 ps short runs before and after this attempt are listed in the
following table (short runs). The vp step is the bench's charge figure, and a
wrong sign is marked.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Run
     - ss, as found
     - ss, attempt 3
     - tt, attempt 3
   * - N = 12, fb late
     - 20.7 ps, 0.281 mV, late
     - 22.0 ps, 0.305 mV, late
     - 22.2 ps, 0.029 mV, late
   * - N = 12, fb early
     - -20.3 ps, 0.032 mV (wrong), early
     - -19.0 ps, 0.041 mV (wrong), early
     - -18.7 ps, -0.291 mV, early
   * - N = 20, fb late
     - 21.3 ps, 0.256 mV, early (wrong)
     - 22.8 ps, 0.284 mV, late
     - 21.9 ps, 0.196 mV, late
   * - N = 20, fb early
     - -19.4 ps, -0.138 mV, early
     - -17.9 ps, -0.129 mV, early
     - -19.5 ps, -0.368 mV, early

At ff after this attempt the runs reached 21.7 and -20.7 ps at N = 12 (0.322
and -0.193 mV) and 22.2 and -20.3 ps at N = 20 (0.524 and -0.207 mV), every
sign right. At tt as found every sign was right, with 0.026 mV at N = 12 and
fb 20.8 ps late.

The flop's wrong decision at ss is gone, and the one wrong sign left is the
pump's first step at N = 12 and ss. At N = 12 the pump runs at isel 0, and
the balance points found from the two N = 12 runs are about 25 ps early at
ss and 18 ps late at tt (short runs, attempt 3). That spread of 44 ps exceeds
the 40 ps between the two runs, so no detector trim alone can put both
corners inside it. At N = 20 (isel 4) the balance lies within about 8 ps of
zero at both corners.

The pfd testbench before and after this attempt gives the figures in the
following table (pfd bench, one run at each corner). Its balance point
moved earlier because ref no longer carries the flop's clock load, and the
threshold followed it. The as-found figures at tt and ff are those of the
earlier runs recorded above, and those at ss come from a run repeated before
this attempt.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Reset pulse, as found
     - 203.6 ps
     - 271.9 ps
     - 159.0 ps
   * - Reset pulse, attempt 3
     - 207.3 ps
     - 277.6 ps
     - 161.3 ps
   * - Balance point, as found
     - 27.3 ps
     - 56.0 ps
     - 17.3 ps
   * - Balance point, attempt 3
     - 10.4 ps
     - 32.5 ps
     - 4.0 ps
   * - Retiming threshold, attempt 3
     - 27.6 ps
     - 40.3 ps
     - 21.1 ps
   * - Threshold from balance, as found
     - 1.6 ps
     - 10.9 ps
     - 4.7 ps
   * - Threshold from balance, attempt 3
     - 17.2 ps
     - 7.8 ps
     - 17.2 ps
   * - Dead zone errors, attempt 3
     - 0
     - 0
     - 0

The three pfd rows stay met, with 2.8 ps left on retime_threshold at tt and
ff. The pfd testbench drives fb and ref through equal sharp buffers, where
the flop's threshold lies later than at the pins of the ten-cycle runs.

5. Result
=========

With attempt 3's flop, ``signoff sim signoff/satloop.toml tran10 --corner ss``
counts one wrong sign (sign_errors 1, count_errors 0, power 2.68 mW, 1943
CPU seconds). Its 20 ps runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Offset reached
     - vp step
     - Decision
   * - N = 12, fb late
     - 22.0 ps
     - 0.305 mV
     - late
   * - N = 12, fb early
     - -19.0 ps
     - 0.041 mV (wrong)
     - early
   * - N = 20, fb late
     - 22.6 ps
     - 0.282 mV
     - late
   * - N = 20, fb early
     - -18.1 ps
     - -0.131 mV
     - early

The whole tran10 bench was not run at tt and ff after this attempt, so those
corners rest on the short runs above.

Attempt 3 is not kept. With its flop, ``signoff sim signoff/satloop.toml loop
--corner ss`` (schematic, 1633 CPU seconds) settled with the timing error
near -92 ps and only 5 cycles within 100 ps at the end, where the flop as
found gives 58, so lock_corners failed at ss. The bang-bang path settles
where the flop's threshold lies, so the flop's threshold in the loop bench
most likely moved with the clock buffer, which was not measured further. The
design keeps the detector and
flop as found, with two wrong signs at ss (tran10 at ss, schematic), and the
row stays missed after three recorded attempts. Its best figure on a
netlist that holds every other row is 2 at ss. Closing it needs a smaller
corner spread of the pump's balance point at isel 0 together with a flop
threshold that tracks the pins, which no trim of the detector or flop tried
here gives.

6. Attempt 4: data delay in the retiming flop
=============================================

This attempt starts from the repaired pump (vbp near 0.6 V, Rp 1.47 kohm,
Cp2 7.8 pF) with the detector and flop as found. On that pump the pfd
testbench puts the flop's threshold 10.9 ps after the balance point at ss,
against 1.6 ps at tt. With the flop as found, a fb edge 21.3 ps late at
N = 20 and ss was read early (section 4, short runs).

Each of the flop's second data inverters (XM26, XM27 and XM30, XM31) was
widened from 2u/1u to 3u/1.5u. Their gates load ia and ib, so the first data
inverters, which the pins drive, switch later, and the latch sees its data
later. The delay grows most at ss. The pins, the clock devices and the latch
are unchanged, so the balance point stays within 0.3 ps at every corner.

Other changes were tried first on a sweep deck built from the pfd testbench's
run deck, with the balance point from the charges at 0 and plus and minus
20 ps and the threshold bisected to 0.6 ps. For the pair asymmetry the
threshold was taken against the balance point as found. The threshold's
distance from the balance point for each change is listed in the following
table (sweep deck, ss, except where tt is given). The sweep deck was a scratch
deck and is not kept.

.. list-table::
   :header-rows: 1
   :widths: 58 21 21

   * - Change
     - Threshold from balance
     - Balance point
   * - None
     - 10.9 ps
     - 32.8 ps
   * - XM3 2.4u to 3.2u with XM2 at 2u (pair asymmetry)
     - 9.7 to 7.8 ps
     - not run
   * - Both pair devices 3u
     - 9.7 ps
     - 32.6 ps
   * - Cross-coupled NMOS 0.5u
     - 9.7 ps
     - 32.8 ps
   * - Cross-coupled NMOS 2u
     - 14.1 ps
     - 32.7 ps
   * - Tail 6u
     - -2.8 ps (tt -9.1 ps)
     - 46.5 ps (tt 40.0 ps)
   * - Tail 8u
     - -14.1 ps
     - 60.5 ps
   * - Second data inverters 1u/0.5u
     - 22.8 ps
     - 32.5 ps
   * - XM26 1u only
     - 10.9 ps
     - 32.6 ps
   * - XM31 2u only
     - 10.3 ps
     - 32.8 ps
   * - Second data inverters 3u/1.5u (kept)
     - 1.6 ps (tt -5.9 ps)
     - 33.0 ps (tt 29.8 ps)
   * - Second data inverters 4u/2u
     - -7.2 ps
     - 33.2 ps

The pair asymmetry and the cross-coupled devices move the threshold by a few
picoseconds at most. A wider tail adds its gate to ref, which moves the
balance point about as far as the offset changes, while the threshold itself
hardly moves, so it would not change the decision in the loop.

The pfd testbench before and after this attempt gives the figures in the
following table (``signoff sim signoff/satloop.toml pfd``, one run at each
corner, schematic). A negative threshold from balance means the threshold
lies before the balance point. The bench bisects the threshold to 3.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
   * - Balance point, as found
     - 29.6 ps
     - 32.8 ps
     - 18.4 ps
     - 41.0 ps
   * - Balance point, attempt 4
     - 29.8 ps
     - 33.0 ps
     - 18.5 ps
     - 41.1 ps
   * - Retiming threshold, as found
     - 31.2 ps
     - 43.7 ps
     - 23.1 ps
     - 48.8 ps
   * - Retiming threshold, attempt 4
     - 25.1 ps
     - 34.6 ps
     - 17.0 ps
     - 36.4 ps
   * - Threshold from balance, as found
     - 1.6 ps
     - 10.9 ps
     - 4.7 ps
     - 7.8 ps
   * - Threshold from balance, attempt 4
     - -4.7 ps
     - 1.6 ps
     - -1.6 ps
     - -4.7 ps
   * - Reset pulse, attempt 4
     - 204.0 ps
     - 273.0 ps
     - 159.2 ps
     - 260.6 ps
   * - Dead zone errors, attempt 4
     - 0
     - 0
     - 0
     - 0

The threshold moved 9.1 ps earlier at ss, 6.1 ps at tt and ff and 12.3 ps at
ss, -40 C. The retime_threshold row holds with at least 15 ps to spare at
every corner.

With this flop, ``signoff sim signoff/satloop.toml tran10 --corner ss``
(schematic, 1280 CPU seconds) counts two wrong signs (sign_errors 2,
count_errors 0, power 3.31 mW). Its offset runs are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Offset reached
     - vp step
     - Decision
   * - N = 12, fb late 100 ps
     - 99.9 ps
     - 1.113 mV
     - late
   * - N = 12, fb early 100 ps
     - -98.6 ps
     - -0.142 mV
     - early
   * - N = 12, fb late 20 ps
     - 20.7 ps
     - 0.526 mV
     - late
   * - N = 12, fb early 20 ps
     - -20.3 ps
     - 0.279 mV (wrong)
     - early
   * - N = 20, fb late 100 ps
     - 100.2 ps
     - 1.116 mV
     - late
   * - N = 20, fb early 100 ps
     - -98.5 ps
     - -0.736 mV
     - early
   * - N = 20, fb late 20 ps
     - 21.0 ps
     - 0.514 mV
     - late
   * - N = 20, fb early 20 ps
     - -19.9 ps
     - 0.131 mV (wrong)
     - early

Every decision of the flop is right, including the run at N = 20 with fb
21 ps late, which the flop as found read early. Both wrong signs are the
pump's first step with fb 20 ps early, at N = 12 (isel 0) and at N = 20
(isel 4). A straight line through the two 20 ps runs puts the pump's balance
at the pins about 34 ps early at N = 20 and further still at N = 12, where
the step at 100 ps early is only -0.14 mV. The flop changes no pin load, and
the pfd testbench's balance point moved by under 0.3 ps, so these charges
come from the detector and the repaired pump. With the pump before its
repair and the flop as found, the same two runs at N = 20 put the balance at
the pins about 5 ps early (section 4, ss, as found). The row stays missed at
ss. Closing it now needs the pump's balance
point at the pins brought back within 20 ps at ss, and the flop's threshold
will then have to follow it, which the pfd testbench's row checks. The
tran10 bench was not run at tt or ff with this flop.

Attempt 3's flop lost the lock count at ss, so the loop bench was run once
with this flop (``signoff sim signoff/satloop.toml loop --corner ss``,
schematic, 985 CPU seconds). It gives 82 cycles within 100 ps (lock_corners
met), a final timing error of -78.4 ps and a model agreement of 7.4 %. The
loop bench was not run at tt or ff, nor on the repaired pump with the flop as
found.
