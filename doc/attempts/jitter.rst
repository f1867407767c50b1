.. ==============================================================================
.. jitter.rst    Attempts at the integrated jitter at the slow corner
.. ==============================================================================

==================
Attempts: jitter
==================

1. Attempts
===========

The row holds the integrated jitter at 500 MHz, 10 kHz to 12.5 MHz, to the
specification's 15 ps rms at ss (12 ps at every corner for the stretch row).
Every figure below is a model estimate printed by
``signoff sim signoff/satloop.toml blocks --corner ss``. It combines the ring's
impulse sensitivity function and the .noise of the schematic blocks, shaped by
the loop fitted in the same run. The bang-bang gain is taken at the timing
error that the noise itself gives at the flop, so every line moves when any
source changes. The line "vint" holds the DAC and RL CL devices and the
modulator at its worst held fraction.

The attempts are listed in the following table, in ps rms.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Change
     - Total
     - Ring
     - Pump, Rp, vbp
     - vint
     - Modulator
     - Flop error
   * - None (the merged fit and jitter estimate)
     - 24.9
     - 9.5
     - 16.2
     - 16.2
     - 5.0
     - 24.6
   * - 1. vbp mirror gate filtered by 250 kohm and two NMOS capacitors
       (pole below 30 kHz), DAC reference mirror 32u/8u instead of 8u/2u
     - 18.5
     - 11.3
     - 8.0
     - 12.0
     - 6.3
     - 17.5
   * - 2. As 1, with the DAC's sink gate filter at four MOS capacitors (pole
       near 25 kHz) and the modulator dithered by one whole LSB
     - 15.6
     - 11.5
     - 8.1
     - 6.4
     - 2.8
     - 15.6
   * - 3. As 2, with four NMOS capacitors on the vbp mirror gate (pole near
       15 kHz) and eight on the DAC's sink gate filter (pole near 13 kHz)
     - 15.4
     - 11.6
     - 7.9
     - 5.9
     - 2.8
     - 15.4
   * - 4. As 3, in the merged design: the loop tracking at 1/4096 LSB, Rp
       3.13 kohm so the pump keeps its window at tt, and the floorplanned
       ring
     - 23.2
     - 17.0
     - 6.5
     - 14.3
     - 2.5
     - 24.5
   * - 5. vbp near 0.6 V from an 18u/0.26u diode at 480 uA (gate area
       4.7 um^2), Rp 1.64 kohm and Cp2 8.5 pF at ss, ring wire loads with
       the MIM via stacks (commit 5fd4b2b)
     - 16.3
     - 11.7
     - 8.0
     - 7.9
     - 1.7
     - not printed
   * - 6. As 5, with the vbp diode at 36u/0.26u and 960 uA (twice the
       area at the same density) and Rp 2.11 kohm at ss, and the follower
       split into 24 devices (commit of this attempt)
     - 21.4
     - 19.2
     - 6.2
     - 7.1
     - 1.6
     - not printed
   * - 7. RL 0.9 kohm, CL about 600 pF from eight MOS capacitors, every
       DAC sink at twice its current (model bench, commit 8ccb03c)
     - 15.3
     - 11.9
     - 6.1
     - 7.4
     - 1.7
     - not printed
   * - 8. As 7, with the DAC's sink gate filter in two stages, 100 kohm
       onto the eight MOS capacitors and 300 kohm onto 117 pF of MIM
       capacitors (model bench, commit 9706910)
     - 13.6
     - 11.6
     - 6.0
     - 3.9
     - 1.7
     - not printed

The modulator's white floor is 2.6 ps in attempts 2 and 3, and its worst held
fraction (49/1024) gives 2.8 ps. Before the dither was widened the worst held
fraction (1013/1024) gave 6.3 ps against a 1.8 ps floor.

The same netlist as attempt 3 gives 11.9 ps at tt (ring 8.2, pump 6.5,
vint 5.3, modulator 3.3, flop error 11.9) and 13.8 ps at ff (ring 9.3,
pump 5.5, vint 8.1, modulator 5.1, flop error 13.7), against 22.0 ps and
23.6 ps before the changes (``signoff sim signoff/satloop.toml blocks`` at
each corner). At ff the modulator's white floor is 4.7 ps, because the fine
LSB is largest there.

2. Remaining sources
====================

The row is still missed by 0.4 ps after three attempts, and the best figure is
15.4 ps at ss (attempt 3). The ring line is now the largest. It must fall from
11.6 ps to about 11.0 ps for the row to be met with every other line as it is,
and to about 6.4 ps for the stretch row's 12 ps. Flicker of the ring's
unstarved minimum-length PMOS sets most of it, so a longer PMOS sized again
against the starved fall and the range rows is the fix.

Most of the pump line's 7.9 ps is flicker of the vbp diode XMvbp2
(2u/0.26u at 120 uA), whose gate area is only 0.52 um^2. In the same .noise
data without that device the line is about 40 % of its value. The diode keeps
the starving devices' length so that vp tracks them, and a larger diode at
the same current density draws more current and lowers Rvbp, which moves the
pm and rur rows. It must therefore be sized together with the ring's starving
devices.

3. Side effects
===============

The vbp mirror gate filter slows vbp after power-up. The following figures
were read from the bias testbench's start-up case (1 us supply ramp) at ss and
125 C, run from a scratch deck on the netlist of attempt 3.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Before
     - Attempt 3
   * - vbp at 3 us, share of its operating value
     - 101.4 %
     - 120.9 %
   * - vbp at 40 us and 60 us
     - not run
     - 104.0 %, 101.2 %
   * - Pump reference current at 3 us (bias_startup)
     - 99.63 %
     - 99.70 %
   * - vbp output resistance at 10 Hz
     - 1.493 kohm
     - 1.479 kohm

The start-up sequence must therefore not begin its band search until about
60 us after the supply ramp. vbp's output resistance is almost unchanged, and
the fitted Cvbp stays at 69.6 pF, so over the three attempts the pm rows moved
by less than 0.6 degree and the rur rows by less than 0.3 (pm_n12
-36.3 degrees, pm_n20 -13.1 degrees, rur_n12 51.6, rur_n20 50.0 in
attempt 3). The pm rows were
already missed before these changes, because the fitted loop tracks at 1/256
LSB. The DAC filter's gate leakage drops 3.6 mV across its 100 kohm resistor
at ss and 125 C, and the fine LSB at N = 20 moved from 0.1161 % to 0.1156 %.

Attempt 4 was the design before the operating point was moved. The finer tracking step and the lower
Rp both narrow the loop, so less of the ring's and the vint node's noise is
taken out, and the estimate at ss rose from 15.4 to 23.2 ps. The two were not
separated at ss. At tt the finer step alone gave 14.4 ps with the higher Rp,
and both together give 15.0 ps (blocks bench at tt). The higher Rp that gave attempt 3 leaves the pump
no headroom at the top of its own window at tt (21.6 % mismatch), a row that
was met before, so the lower Rp is kept until vbp and the pump's range are
planned again (pump_mismatch_corners attempts).

4. Operating point near 0.6 V
=============================

Attempt 5 raises Kp at the lock points about 3.4 times, and the loop at ss,
N = 20 crosses over at about 0.6 MHz (ratio 41.8), so the ring and vint lines
fall to 11.7 and 7.9 ps. The same netlist gives 12.4 ps at tt (ring 8.0, pump
6.1, vint 7.1, modulator 2.0). The .noise data at vp (ss, pump off) show the
vbp diode's flicker as the largest source from 100 kHz to 1 MHz
(2.4e-8 V/rtHz at 100 kHz, against 9e-9 from the core mirror) and Rp as the
largest above 2 MHz. A diode of four times the area at the same length and
current density would roughly halve its share, at about 1.4 mW more, and
leave the estimate near 15.2 ps, so the ring line must also come down. A
longer diode (0.39 or 0.52 um) was rejected because its vbp moves the wrong
way with temperature: at 0.52 um and the same tt level, vbp rises 31 mV at
ss and falls 26 mV at ss and -40 C, which lowers Kp at ss and band 0 at the
cold crossing (op runs of the bias block, schematic).

Attempt 6 lowers the pump and vint lines as intended, and at tt it gives
10.3 ps (ring 7.0, pump 4.5, vint 6.0, modulator 1.9). Its ring line at ss is
not a measurement of the ring. In two of the 24 operating points of the
ring's .noise deck the split follower solved to a false operating point
(vring -0.32 V, 103 mA through the sensed node), where the follower as one
device gives vring 0.68 V from the same deck and forced voltages. Those two
points raise the ring's phase noise at 1 MHz from -101.4 to -93.4 dBc/Hz.
The deck must hold vring and the follower's drain near their transient values
before the figure at ss can be read again. With the ring line of attempt 5
the other lines of attempt 6 give about 15.1 ps, before the wider loop at ss
takes its share of the ring line.

The design as merged keeps attempt 6's diode density at 32u/0.26u and 960 uA,
with vbp about 15 mV above attempt 6 at tt because the vbp filter now uses
MIM capacitors that do not leak, and the ring's .noise deck now holds vring
at its transient level and checks every point's rail. The CI run on a fresh
clone of commit 30dd9c4 gives 15.5 ps at ss (ring 11.7, vint 8.2, pump
6.1 ps), 11.0 ps at tt and 10.4 ps at ff, a model estimate from sensitivities
and device noise. This is not counted as an attempt. The vint node (RL, CL
and the DAC sinks), which the design as merged leaves as it was, is the next
lever.

5. The vint node
================

Attempts 7 and 8 work on the DAC and its RL CL load. Every figure in this
section is a model estimate from sensitivities and device noise, printed by
``signoff sim signoff/satloop.toml model`` at the corner named, on the
schematic netlists. The same bench on commit 4c224bc, the design as merged,
gives 15.5 ps at ss (ring 11.7, pump 6.1, vint 8.2, modulator 1.7) and
10.4 ps at ff.

5.1 Attempt 7
-------------

RL is halved to 0.9 kohm, CL is doubled to eight MOS capacitors (about
600 pF) and every coarse and fine sink carries twice its current, so that
vint keeps its step per code and its range. The fitted RL CL pole stays at
265 kHz at ss. The estimate at ss falls only from 15.5 to 15.3 ps (commit
8ccb03c), and the row is still missed.

The .noise data at vint from the model bench's deck, weighted by the
loop's error function in a scratch analysis, show why. RL and the sinks'
degeneration resistors fell as planned, but more than half of what remained
is noise of the sinks' common reference: the DAC's PMOS mirror
(XM1, XM2), the bias block's mirror behind iref and the filter resistor XR2.
A relative error of the reference moves every sink together, and its share
of vint is the same at any RL for the same swing, so attempt 7 leaves it as
it was.

5.2 Attempt 8
-------------

Attempt 8 keeps attempt 7 and filters the sink gate vbn in two stages. The
first stage is the merged one, 100 kohm onto the eight MOS capacitors
(pole near 13 kHz). The second is 300 kohm onto sixteen MIM capacitors of
about 7.3 pF each (pole near 4.5 kHz). The MIM capacitors do not leak, so
the first stage's gate-leakage drop (3.6 mV at ss and 125 C) is the only one
and the code map is that of the merged design within 1.2 mV at tt. The
start-up follower drives both stages until its timer trips, at four times its
merged width.

The lines of the estimate are listed in the following table, in ps rms.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Run (model bench)
     - Total
     - Ring
     - Pump, Rp, vbp
     - vint
     - Modulator
     - Bang-bang
   * - Merged, ss (commit 4c224bc)
     - 15.5
     - 11.7
     - 6.1
     - 8.2
     - 1.7
     - 0.37
   * - Attempt 7, ss (commit 8ccb03c)
     - 15.3
     - 11.9
     - 6.1
     - 7.4
     - 1.7
     - 0.37
   * - Attempt 8, ss (commit 9706910)
     - 13.6
     - 11.6
     - 6.0
     - 3.9
     - 1.7
     - 0.36
   * - Attempt 8, tt (commit 9706910)
     - 9.3
     - 7.2
     - 4.9
     - 3.3
     - 2.0
     - 0.27
   * - Merged, ff (commit 4c224bc)
     - 10.4
     - 5.8
     - 4.3
     - 7.4
     - 2.5
     - 0.28
   * - Attempt 8, ff (commit 9706910)
     - 7.9
     - 5.7
     - 4.1
     - 3.7
     - 2.4
     - 0.25

The row is met at ss by 1.4 ps. The merged design gives 11.0 ps at tt
(CI run on commit 30dd9c4). The stretch row (12 ps) is met at tt and ff
and still missed at ss, where the ring line alone is about 11.6 ps. The
two-stage netlist with the follower at twice its merged width (commit
a9fec05) gave 13.8 ps at ss (ring 11.8, pump 6.0, vint 3.9) on the same
bench. The follower is off in every deck of the estimate, so the 0.2 ps
between the two runs is the spread of the ring line's own measurement.

5.3 Side effects
----------------

The rows that the DAC touches are compared in the following table. The
merged figures are those of the CI run on commit 30dd9c4, which has the
same netlists as 4c224bc, except the fine LSB and the ff margins, which are
from the model bench on commit 4c224bc. Attempt 8 is commit 9706910.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row or figure
     - Merged
     - Attempt 7
     - Attempt 8
   * - range_low at ss
     - 67.1 MHz
     - 67.2 MHz
     - 67.2 MHz
   * - range_high at ss
     - 1005 MHz
     - 1005 MHz
     - 1005 MHz
   * - range_high_cold (ss, 1.14 V, -40 C)
     - 540 MHz
     - not run
     - 540 MHz
   * - band_overlap at ss
     - 36.3 %
     - 35.8 %
     - 35.8 %
   * - ripple_tie at ss
     - 19.0 ps
     - 18.7 ps
     - 19.1 ps
   * - ripple_tie at ss and -40 C (missed before)
     - 30.3 ps
     - not run
     - 30.2 ps
   * - bias_startup at ss
     - 97.87 %
     - 97.70 %
     - 98.45 %
   * - bias_startup at ss and -40 C
     - 97.19 %
     - not run
     - 99.20 %
   * - range_low, band_overlap, ripple_tie at tt
     - 61.0 MHz, 53.2 %, 15.7 ps
     - not run
     - 61.7 MHz, 52.6 %, 15.3 ps
   * - bias_startup at tt
     - 99.70 %
     - not run
     - 100.20 % (vbp, vbn 99.84 %)
   * - dac_monotonic at tt, 20 samples
     - -0.087 LSB
     - -0.024 LSB
     - -0.024 LSB
   * - pm_n12, pm_n20 at ss
     - 80.5, 80.2 deg
     - 80.5, 80.2 deg
     - 80.5, 80.2 deg
   * - rur_n12, rur_n20 at ss
     - 42.2, 40.8
     - 42.1, 40.8
     - 42.1, 40.8
   * - pm_n12, pm_n20 at tt
     - 75.4, 76.3 deg
     - not run
     - 75.4, 76.3 deg
   * - rur_n12, rur_n20 at tt
     - 22.5, 24.1
     - not run
     - 22.5, 24.1
   * - pm_n12, pm_n20 at ff
     - 76.3, 76.5 deg
     - not run
     - 76.2, 76.5 deg
   * - rur_n12, rur_n20 at ff
     - 22.1, 22.4
     - not run
     - 22.0, 22.4
   * - relock at ss, tt, ff (missed)
     - 24.0, 22.0, 14.6 us
     - 22.1 us at ss
     - 24.2, 14.0, 21.1 us
   * - fine LSB at N = 20, ss
     - 0.0907 %
     - 0.0902 %
     - 0.0901 %
   * - lock_corners at ss (loop bench)
     - 83 cycles
     - not run
     - 86 cycles
   * - model_agreement at ss (loop bench)
     - 7.5 %
     - not run
     - 8.2 %

The DAC draws about 0.25 mA more from the supply, from an operating point of
the bias, the pump at rest and the DAC at ss and 125 C (1.72 mA merged,
1.97 mA attempt 7, the start-up follower being off in operation). The power
row was not run (tran10 bench). The relock row, missed in every version,
moves with the lock codes, which shift by a few fine codes because the
doubled sinks' fine LSB is 0.6 to 1.7 % smaller than the merged one. It
falls from 22.0 to 14.0 us at tt and rises from 14.6 to 21.1 us at ff.

5.4 Steps rejected within attempt 8
-----------------------------------

The sink gate filter was widened three other ways before the two-stage
filter, each run on the schematic.

* Sixteen MOS capacitors on the one stage (pole near 6.5 kHz, run on
  commit 8ccb03c with that change and not committed) gave 14.1 ps at ss (ring 11.7, pump 6.0, vint 5.1), but the start-up follower could not
  charge 240 pF in time. vbn stood at 90.2 % of its operating value 2 us
  after the ramp (bias_startup at ss, at least 95 %).
* A 400 kohm resistor onto the eight MOS capacitors (commit b5d7c20) gave
  13.9 ps at ss (ring 11.7, pump 6.0, vint 4.5), 9.6 ps at tt and 7.4 ps
  at ff. The capacitors' gate leakage then drops 13.6 mV across the resistor
  at ss and 125 C and 19 mV at tt, which narrows the code map by 3 to 6 %.
  At ff the ladder moved so that bands 3 and 4 bracket 500 MHz, the N = 20
  lock points went to bands of higher Kp, and rur_n12 and rur_n20 fell to
  18.5 and 16.5 (22.1 and 22.4 merged, at least 20).
* A 400 kohm resistor onto sixteen MIM capacitors (commit a0b48cf) removes
  the drop, which widens the code map by 2 to 3 % against the merged one. At
  ff the coarse level fell from 48 to 44, band 2 rose above 500 MHz and
  rur_n12 and rur_n20 fell to 18.9 and 19.5.

The ff margins therefore depend on the code map to within a percent or so,
because the merged ladder puts band 2 at 494 MHz, just below N = 20. The
two-stage filter keeps the map, and with it the lock bands and rur at ff.
The first two-stage version kept the follower at twice its merged width and
gave bias_startup 95.9 % at ss (commit a9fec05). A scratch copy of the
bias testbench's start-up case (bias and DAC, schematic) then put vbn 2 us
after the ramp at 98.5 %, 99.2 %, 99.8 % and 102.2 % of its operating value
at ss and 125 C, ss and -40 C, tt and ff with the follower at four times its
merged width, against 97.9 %, 97.2 %, 99.7 % and 102.0 % for the merged
design, so the wider follower was kept.
