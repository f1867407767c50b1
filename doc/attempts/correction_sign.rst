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

7. Where the net charge comes from
==================================

Sections 7 to 10 start from the design of attempt 4 (commit 4c224bc). The figures of this section are schematic and come from scratch
decks built from the pfd testbench's run deck at ss, one thread each. The
decks are not kept.

With 0 V sources in series with the drains of XMSU and XMSD, the up switch
delivers 16.57 fC and the down switch 19.56 fC at zero offset, a net of
-2.98 fC (the testbench reads -2.91 fC). The split is listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 58 42

   * - Part
     - Net charge at ss
   * - Pump alone, identical ideal pulses on up, upb, dn and dnb (60 ps
       edges), 150, 270 and 400 ps wide
     - -0.49, -0.69 and -0.79 fC
   * - Pump and the detector's output stages, identical pulses on qu and qd,
       150, 270 and 400 ps wide
     - 0.70, 0.00 and -0.35 fC
   * - Detector and pump, equal 100 ps linear ramps at the ref and fb pins
     - -0.05 fC (balance 0.6 ps at the pins)
   * - Detector and pump, fb ramp 150 ps and ref ramp 100 ps at the pins
     - 0.68 fC (balance -7.7 ps at the pins)
   * - pfd testbench, zero offset at the sources
     - -2.91 fC

At the switch gates the widths between the crossings of up and upb and of
dn and dnb are equal (298.7 and 299.3 ps), and with identical inputs the
output stages and the pump leave under 0.7 fC at every width. The up and
down currents in the reset overlap, injection and feedthrough therefore hold
a small part only. During the overlap both switches carry more than their
DC current (about 75 uA up and 85 to 96 uA down against 63.8 and 64.4 uA).
The down switch works as a source follower at vp near 0.65 V, and its source
node, which carries the cascode drains, most likely recovers from the
handover through it. The upb skew of the output stage cancels that at 270 ps.

The largest part is the timing at the detector's inputs. In the pfd
testbench ref also drives the retiming flop's clock (tail, four precharge
devices and 3 fF) where fb meets one 1.5u/0.75u inverter, so with equal
sources ref crosses mid-supply 17.8 ps after fb at the pins and with a
slower edge. A 50 ps longer ramp fires the detector's flop 8 ps later at ss,
as a gate switching near 0.75 V would. qd rises 31.7 ps before qu and falls
7.6 ps after it, which at 64 uA gives about -2.5 fC of the -2.9 fC. With equal ramps at the pins the
detector and pump balance within 10 ps at every corner, as listed in the
following table (equal 100 ps ramps, balance read at the pins, a positive
balance meaning that fb must lag).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
   * - Net charge at zero offset
     - -0.59 fC
     - -0.05 fC
     - -0.19 fC
     - -0.86 fC
   * - Balance point at the pins
     - 5.5 ps
     - 0.6 ps
     - 1.5 ps
     - 9.7 ps

8. Sign of the balance point in the two benches
===============================================

Both benches count an offset as positive when fb lags ref. The pfd
testbench's balance at ss (33.5 ps, or 15.7 ps at its pins) asks fb to lag,
while the ten-cycle runs at ss give an up step with fb 20 ps early, which
puts their balance on the early side. The two are of opposite sign, and the
testbench's balance does not predict the loop's. In the loop fb comes from
the counter with an edge of about 85 ps (20 to 80 %, ss) and ref from the
200 ohm source with 62 ps, the opposite of the testbench, where ref is the
slower edge. At tt the testbench's 29.7 ps would have given a down step with
fb 20 ps late in the ten-cycle runs, and none did.

The ten-cycle bench reads the step of vp - vbp at single instants, 0.2 ns
before the first edge and 1 ns after the last, with the trend from 2 ns
earlier. vp carries the ring's ripple, about 0.3 mV peak to peak at three
times the ring frequency at ss, at 40 ps and at 2 ps steps alike, where a
20 ps pulse gives 0.17 to 0.19 mV. The ripple is locked to fb, so it adds
about the same error to every run of one N. Averaged over one ring period at
the same instants, the waveforms of a tran10 run at ss on this netlist give
the figures in the following table (schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Offset reached
     - vp step, bench
     - vp step, averaged
   * - N = 12, fb early 20 ps
     - -20.3 ps
     - 0.260 mV (wrong)
     - -0.027 mV
   * - N = 12, fb late 20 ps
     - 20.7 ps
     - 0.653 mV
     - 0.310 mV
   * - N = 12, fb early 100 ps
     - -98.5 ps
     - -0.449 mV
     - -0.713 mV
   * - N = 12, fb late 100 ps
     - 99.9 ps
     - 1.521 mV
     - 0.991 mV
   * - N = 20, fb early 20 ps
     - -20.3 ps
     - 0.126 mV (wrong)
     - -0.029 mV
   * - N = 20, fb late 20 ps
     - 20.7 ps
     - 0.501 mV
     - 0.322 mV
   * - N = 20, fb early 100 ps
     - -98.5 ps
     - -0.750 mV
     - -0.750 mV
   * - N = 20, fb late 100 ps
     - 99.9 ps
     - 1.115 mV
     - 1.024 mV

Averaged, every sign is right, and the balance at the pins is about 17 ps
early at both N. The bench's error is about +0.16 mV at N = 20 and +0.30 mV
at N = 12, the charge of 17 and 33 ps of offset. The two N = 20 runs of 20 ps
repeated at a 2 ps step (copies of that run's decks) landed at 7.6 and
-32.4 ps and give an averaged balance of about 9 ps early, so the bench's
40 ps step moves the balance by some 8 ps as well. At N = 12 no detector or
pump can give a right sign at fb 20 ps early in this bench unless its
balance lies more than about 11 ps late at the pins.

9. Attempt 5: detector input inverters
======================================

The detector's flop fires as a gate switching near 0.75 V would at ss
(section 7), and it loads each pin with 9.5 um of gate. In the loop that load slowed the counter's fb edge to
88.7 ps (20 to 80 %, ss, 40 ps step) against ref's 61.8 ps, and the slower
edge fired the flop later. Each pin of the detector now meets one 1u/1.5u
inverter, which switches near mid-supply, followed by a 2u/3u inverter that
drives the flop's clock. The reset loop and the output stages are unchanged.
In the loop fb's edge became 71.6 ps.

The lighter ref also speeds ref's edge in the pfd testbench, and the
retiming flop, clocked directly by ref, then decided about 27 ps earlier
(balance 40.4 ps and threshold 7.6 ps at ss, 35.1 and 5.4 ps at tt), which
breaks retime_threshold. The flop's second data inverters (XM26, XM27 and
XM30, XM31) therefore went back from 3u/1.5u to 1u/0.5u, which delays the
threshold again.

With equal ramps at the pins the detector still balances 0.6 ps late at ss,
and with fb's ramp 120 ps against ref's 100 ps it balances 4.6 ps early
(pin deck, schematic).

The pfd testbench before and after this attempt gives the figures in the
following table (one run at each corner, schematic). The runs on commit
4c224bc at ff and at ss, -40 C are the bench's own run deck, run on that
commit's netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
   * - Balance point, 4c224bc
     - 29.7 ps
     - 33.5 ps
     - 18.3 ps
     - 41.3 ps
   * - Balance point, attempt 5
     - 33.9 ps
     - 39.0 ps
     - 21.4 ps
     - 46.5 ps
   * - Retiming threshold, 4c224bc
     - 25.0 ps
     - 35.1 ps
     - 16.7 ps
     - 36.6 ps
   * - Retiming threshold, attempt 5
     - 23.0 ps
     - 28.0 ps
     - 16.7 ps
     - 32.5 ps
   * - Threshold from balance, attempt 5
     - -10.9 ps
     - -10.9 ps
     - -4.7 ps
     - -14.1 ps
   * - Reset pulse, 4c224bc
     - 204.0 ps
     - 272.9 ps
     - 159.3 ps
     - 260.6 ps
   * - Reset pulse, attempt 5
     - 203.3 ps
     - 272.0 ps
     - 158.7 ps
     - 259.8 ps
   * - Dead zone errors, attempt 5
     - 0
     - 0
     - 0
     - 0

The testbench's balance moved later, not towards zero, because its ref still
carries the retiming flop's clock and is the slower edge there. The
testbench's balance is not the target (section 8).

``signoff sim signoff/satloop.toml tran10 --corner ss`` on commit d6a18b8
(schematic, 1119 CPU seconds) counts two wrong signs (sign_errors 2,
count_errors 0, power 4.02 mW). Its offset runs are listed in the following
table, with the step averaged over one ring period as in section 8.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Offset reached
     - vp step
     - Decision
     - vp step, averaged
   * - N = 12, fb late 100 ps
     - 103.1 ps
     - 1.514 mV
     - late
     - 1.000 mV
   * - N = 12, fb early 100 ps
     - -96.7 ps
     - -0.420 mV
     - early
     - -0.718 mV
   * - N = 12, fb late 20 ps
     - 24.0 ps
     - 0.675 mV
     - late
     - 0.310 mV
   * - N = 12, fb early 20 ps
     - -17.1 ps
     - 0.249 mV (wrong)
     - early
     - -0.051 mV
   * - N = 20, fb late 100 ps
     - 103.1 ps
     - 1.110 mV
     - late
     - 1.032 mV
   * - N = 20, fb early 100 ps
     - -96.7 ps
     - -0.765 mV
     - early
     - -0.767 mV
   * - N = 20, fb late 20 ps
     - 24.0 ps
     - 0.483 mV
     - late
     - 0.321 mV
   * - N = 20, fb early 20 ps
     - -17.0 ps
     - 0.097 mV (wrong)
     - early
     - -0.062 mV

Every decision is right. Averaged, the balance at the pins lies 11.3 ps
early at N = 12 and 10.4 ps early at N = 20, against about 17 ps before. The
two N = 20 runs of 20 ps at a 2 ps step (copies of the bench's decks) give
6.0 ps early, against 9.3 ps before. The bench's reading still adds about
0.16 and 0.30 mV, so both early runs read up, and the row is not met at ss.

``signoff sim signoff/satloop.toml tran10 --corner tt`` on commit d6a18b8
(schematic, 1097 CPU seconds) then counts two wrong signs, where the CI run
on commit 30dd9c4, whose netlist is that of 4c224bc, counted none
(sign_errors 2, count_errors 0, power 4.10 mW). The
20 ps runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Offset reached
     - vp step
     - Decision
     - vp step, averaged
   * - N = 12, fb late 20 ps
     - 22.5 ps
     - -0.113 mV (wrong)
     - late
     - 0.118 mV
   * - N = 12, fb early 20 ps
     - -19.5 ps
     - -0.602 mV
     - early
     - -0.322 mV
   * - N = 20, fb late 20 ps
     - 24.8 ps
     - -0.002 mV (wrong)
     - late
     - 0.192 mV
   * - N = 20, fb early 20 ps
     - -17.1 ps
     - -0.547 mV
     - early
     - -0.286 mV

At tt the bench's reading errs the other way, by -0.19 to -0.28 mV, and the
averaged balance lies 11.2 ps (N = 12) and 8.0 ps (N = 20) late. With the
offsets the bench reaches, the row reads 0 at tt only while the balance lies
below about 0 ps there, and 0 at ss only while it lies more than about 14 ps
late there (N = 12). No detector or pump meets both while the bench reads
the ring's ripple. Attempt 5 is not kept, because it loses the row at tt.

10. Attempt 6: equal pin loads on the retiming flop
===================================================

Attempt 5 shows that a slow pin edge delays the detector, and that the loop
and the pfd testbench give ref and fb edges of opposite order. The retiming
flop, clocked directly by ref, reacts to a slow ref the other way, most
likely because its tail device starts to conduct below mid-supply. Short runs from copies of the
ten-cycle decks (N = 20, ss, 40 ps step, ref moved) put the flop's threshold
in the loop between 10.6 and 15.9 ps late, while the pump balances about
17 ps early there. The pfd testbench puts the same two within 2 ps.

This attempt starts again from the detector and flop of commit 4c224bc and
gives the flop the input structure of attempt 3 on the present pump. clk,
inp and inn each meet one 1.5u/0.75u inverter, so ref and fb carry equal
loads. A 4u/2u inverter drives the tail and the precharge devices, and each
data path gets two more 1u/0.5u inverters after its 3u/1.5u inverter. The
length of these two sets the threshold. Its effect at ss is listed in the
following table (the pfd testbench's run deck on copies of the netlist,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Length of the added data inverters
     - Retiming threshold
     - Balance point
   * - 0.13 um
     - 86.9 ps
     - 10.3 ps
   * - 0.18 um
     - 65.0 ps
     - 10.3 ps
   * - 0.25 um
     - 30.7 ps
     - 10.3 ps
   * - 0.28 um (kept)
     - 11.9 ps
     - 10.3 ps
   * - 0.30 um
     - -0.6 ps
     - 10.3 ps
   * - 0.35 um
     - -35.0 ps
     - 10.3 ps

The threshold moves about 6.5 ps for each 10 nm, so the trim is steep. With
0.28 um ``signoff sim signoff/satloop.toml pfd`` gives the figures in the
following table (commit f806dce, one run at each corner, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
   * - Balance point
     - 12.3 ps
     - 10.3 ps
     - 6.1 ps
     - 19.2 ps
   * - Retiming threshold
     - 4.5 ps
     - 11.9 ps
     - 4.5 ps
     - 36.4 ps
   * - Threshold from balance
     - -7.8 ps
     - 1.6 ps
     - -1.6 ps
     - 17.2 ps
   * - Reset pulse
     - 207.9 ps
     - 278.8 ps
     - 162.1 ps
     - 264.7 ps
   * - Dead zone errors
     - 0
     - 0
     - 0
     - 0

With equal loads on ref and fb the testbench's balance point falls from
29.7 to 12.3 ps at tt, 33.5 to 10.3 ps at ss, 18.3 to 6.1 ps at ff and 41.3
to 19.2 ps at ss, -40 C, close to the balance with equal edges (section 7).

In the loop the short runs (N = 20, ss, 40 ps step) read fb 14.0 ps early
as late and 19.1 ps early as early, so the flop's threshold there moved to
about 16 ps early, next to the pump's balance. The pump's steps in the short
runs are those of commit 4c224bc within 0.03 mV.

``signoff sim signoff/satloop.toml tran10`` on commit f806dce gives the
figures in the following table (schematic, one run at each corner). The
averaged step is taken as in section 8.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Offset reached
     - vp step
     - Decision
     - vp step, averaged
   * - ss, N = 12, fb late 20 ps
     - 21.9 ps
     - 0.676 mV
     - late
     - 0.329 mV
   * - ss, N = 12, fb early 20 ps
     - -19.1 ps
     - 0.279 mV (wrong)
     - early
     - -0.008 mV
   * - ss, N = 20, fb late 20 ps
     - 21.9 ps
     - 0.519 mV
     - late
     - 0.341 mV
   * - ss, N = 20, fb early 20 ps
     - -19.1 ps
     - 0.135 mV (wrong)
     - early
     - -0.022 mV
   * - tt, N = 12, fb late 20 ps
     - 21.5 ps
     - 0.070 mV
     - late
     - 0.284 mV
   * - tt, N = 12, fb early 20 ps
     - -19.6 ps
     - -0.456 mV
     - early
     - -0.193 mV
   * - tt, N = 20, fb late 20 ps
     - 21.4 ps
     - 0.073 mV
     - late
     - 0.285 mV
   * - tt, N = 20, fb early 20 ps
     - -20.2 ps
     - -0.482 mV
     - early
     - -0.232 mV

At ss the run counts two wrong signs (sign_errors 2, count_errors 0, power
4.02 mW, 1124 CPU seconds), the same two pump steps as before. At tt it
counts none (sign_errors 0, count_errors 0, power 4.10 mW, 1290 CPU
seconds). Every decision is right at both corners, and every 100 ps and
15 ns run reads right. Averaged, the balance lies about 18 ps early at ss and
2 to 3 ps early at tt.

11. Result of attempts 5 and 6
==============================

With this flop ``signoff sim signoff/satloop.toml loop --corner ss``
(commit f806dce, schematic, 878 CPU seconds in the settling run) settles
with the timing error near -115 ps and no cycle within 100 ps at the end, so
lock_corners and lock_typical fail at ss (model_agreement 8.8 %). Attempt 3
failed the same way. The loop bench's settling point most likely follows
the flop's threshold as that bench's own edges place it, which was not
measured further.
Attempt 6 is therefore not kept either.

The loop bench on attempt 5 (commit d6a18b8, 1055 CPU seconds) gave 76
cycles within 100 ps, a final timing error of -34.3 ps and a model agreement
of 8.0 %, and the pump bench at ss gave pump_mismatch 2.54 % and
pump_mismatch_corners 1.71 %, so attempt 5 held those rows and was dropped
for the tt count alone.

The design keeps the detector and flop of commit 4c224bc.

With the bench's reading as it stood then, three attempts on the present
operating point (4, 5 and 6) left correction_sign missed at ss with two
wrong signs, its best figure on a netlist that holds every other row. In each the wrong signs are the pump's
first step with fb 20 ps early, read by the bench as up, while the step
averaged over one ring period is down and every decision is right. The
averaged balance at the pins lies within 20 ps of zero at tt, ss and ff in
every run here, and the row cannot be met at ss and tt together until the
ten-cycle bench reads the pump step clear of the ring's ripple (section 8).
The 2 ps runs also show that the bench's 40 ps step moves the balance by
some 8 ps.

12. The repaired reading
========================

The ten-cycle bench now averages vp - vbp over one ring period (T_REF / N)
at each of its three readings, so the ring's ripple no longer enters the
step (commit 9791f16, with known-answer tests of a step under a ripple twice
its size). The netlists were not changed for this. The 20 ps runs read with
it are listed in the following table (vp step in mV, schematic). The ss
figures are the CI run on commit 30dd9c4, read again from its own
waveforms. The tt figures are ``signoff sim signoff/satloop.toml tran10
--corner tt`` on commit 9791f16, and the ff figures of attempt 5 are the
same bench at ff on attempt 5's detector and flop with the repaired reading.
The ss figures of attempt 5 are its run of section 9, averaged over one
ring period by a scratch script whose windows differ a little from the
bench's (on the CI waveforms at ss, N = 12, fb early 20 ps, it gives
-0.027 mV where the bench now gives -0.007 mV).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Attempt 4, ss
     - Attempt 4, tt
     - Attempt 5, ss
     - Attempt 5, ff
   * - N = 12, fb early 20 ps
     - -0.007
     - -0.152
     - -0.051
     - -0.187
   * - N = 12, fb late 20 ps
     - 0.330
     - 0.250
     - 0.310
     - 0.094
   * - N = 20, fb early 20 ps
     - -0.021
     - -0.141
     - -0.062
     - -0.310
   * - N = 20, fb late 20 ps
     - 0.330
     - 0.268
     - 0.321
     - 0.069
   * - Wrong signs, bench
     - 0
     - 0
     - not run with it
     - 0

With the repaired reading the design as merged (attempt 4) reads no wrong
sign at ss and tt, and correction_sign is met there. The margin at ss is
small. A straight line through the 20 ps runs puts the balance at the pins
19.4 ps early at N = 12 and 17.8 ps early at N = 20 at ss, against 5.4 and
7.2 ps early at tt. Attempt 5 narrows the ss figure to about 11 ps early but
moves the balance 10 to 14 ps late at ff, so its worst corner is only about
5 ps better, and its loop bench was run at ss alone. The design keeps
attempt 4. The tran10 bench on attempt 4 with the repaired reading was not
run at ff before the CI run of this change, and the pfd testbench's
balance and threshold, which are not those of the loop (section 8), were
left as they are.

With the DAC's two-stage gate filter of jitter attempt 8 merged (commit
780fb76), ``signoff sim signoff/satloop.toml tran10`` at ss and at ff
(schematic) reads no wrong sign. With fb 20 ps early the step is -0.010 and
-0.026 mV at ss and -0.304 and -0.314 mV at ff (N = 12 and 20), and with fb
20 ps late 0.327 and 0.340 mV at ss and 0.320 and 0.341 mV at ff. The ss
margin is as small as before.
