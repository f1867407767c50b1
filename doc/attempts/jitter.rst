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
