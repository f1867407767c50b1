.. ==============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ==============================================================================

===============
Design failures
===============

1. Blocks
=========

Each failure below was met in a block's own testbench at the typical corner
unless a corner is named. The fix is in the netlist as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Cause
     - Fix
   * - ring
     - A wide device drawn as one finger (w = 45 to 135 um, ng = 1) simulated a
       ring at 211 MHz instead of 988 MHz.
     - Every wide device is split into fingers of about 5 um.
   * - ring
     - A PMOS sized at 30 um against a 12 um pull-down slowed the ring by 1.6
       times, and speed was not monotonic in its width.
     - The unstarved PMOS is sized against the starved pull-down.
   * - ring
     - A 135 um starving device gave Kp of only 0.1 GHz/V, because the
       unstarved rise then set the period.
     - The starving device is 22 um (Kp 0.55 GHz/V at tt).
   * - ring
     - A 400 um follower left vring at 0.61 V at tt and band 0 reached only
       483 MHz at ss.
     - The follower is 14400 um wide in 1440 fingers, so vring is 0.81 V at
       ss and 125 C with vint = vdd.
   * - pfd
     - The reset pulse was 550 to 1100 ps, from long-L delay inverters and high
       fan-out on the clear line.
     - The gates of the reset loop are upsized and the clear is driven through
       one square of rppd. An inverter chain could not hold 150 to 300 ps at
       every corner, so the resistor replaces it.
   * - pump
     - 3.7 % systematic up/down mismatch: the cascode bias put the reference
       cascode in triode.
     - A weak cascode bias diode and stronger sink fingers. Mismatch is 2.0 %
       at tt and at most 2.6 % over corners.
   * - pump
     - The down cascode neared triode at ss behind a 2 um NMOS switch.
     - Switches widened to NMOS 4 um and PMOS 6 um.
   * - pump
     - Random mismatch sigma of 0.9 % from a 12 um2 NMOS reference.
     - Sink fingers of 2u/8u, so sigma is 0.36 to 0.42 %.
   * - bias
     - The supply ratio of the reference current was 1.038, from DIBL between
       the forcing device and the output sinks.
     - A diode-connected PMOS replica on the forcing drain. The ratio is 0.995
       to 1.004.
   * - bias
     - A 100 kohm gate-filter resistor set the reference current noise.
     - 10 kohm with 26 pF, and a divider of 1/4.
   * - bias
     - A filter capacitor returned to vdd held the core PMOS gate up during
       the supply ramp, and start-up reached 33 %.
     - The capacitor returns to vss. Start-up reaches 99.6 % or more at every
       corner.
   * - dac
     - The fine binary bits went through three inverters, so their switches
       were inverted (DNL of +34 and -2 LSB).
     - Input inverter, switch driver and dump driver in that order.
   * - dac
     - The operating point did not converge by plain Newton iteration on the
       PSP netlist and took 180 iterations a code.
     - Benches of the DAC set ``.option noopiter``, which goes straight to
       gmin stepping.
   * - retime
     - The decision threshold was +43 ps, because the StrongARM decides about
       40 ps after its clock edge.
     - A two-inverter buffer on inp and inn, the first one widened as a trim.
       The threshold is -8.6 ps at tt and within 10.2 ps over corners.
   * - lvlshift
     - A resistor fed back from the inverter output to its gate moved the bias
       90 mV off the trip point, for a duty cycle of 47 to 55 %.
     - A trip-point replica sets the bias through a long transmission gate.
   * - buffer
     - A clock gate with a weak keeper left the latch midway at ff when en rose
       30 ps before the clock, for a pulse 38 % of a period wide.
     - A full-strength keeper clocked by the input.
   * - counter
     - Keepers clocked on the wrong phase floated while they should have held,
       so the first fb period after reset measured 19.1 clock cycles.
     - Clock phases of every keeper swapped.

2. Loop
=======

The failures below were met when the blocks were first put together.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Run
     - Cause
     - Fix
   * - oscillator bench
     - With the DAC, bias, pump and counter in every frequency run, a point
       took 2.4 minutes at tt.
     - vint and vbp are found at their operating points, and the ring path
       runs with them held (5 minutes for the whole blocks bench at tt).
   * - whole loop
     - The whole transistor loop runs at about 1.1 to 2.8 CPU seconds a
       simulated nanosecond, so a 6 us settling run would take hours a corner.
     - The settling run uses a behavioural oscillator and dividers fitted at
       the corner, and the whole run stays a make target.
   * - settling run
     - When the loop closed, the modulator's output register still held the
       reset code for one reference cycle, a step of 37 fine LSB that moved
       vint by 1.3 mV and gave a 650 ps overshoot.
     - The logic holds the preset on its outputs until the modulator carries
       the loaded code. The logic testbench checks the handover from a preset
       of 200.
   * - tran10
     - fb's first edge was placed by an estimate of N ring cycles after the
       divider's reset, but the counter's first edge comes about 34 ns sooner,
       so ref met fb with the wrong offset and two runs reported a wrong sign.
     - A short run with ref held low finds fb's first edge for each N, and ref
       is placed against it. The reached offset is measured and must exceed
       5 ns.
   * - crossing ss, 1.14 V, -40 C
     - The follower needs 0.44 V of Vgs at -40 C on the slow corner, so vring
       is 0.698 V with vint = vdd and band 0 at its fastest codes reaches
       470 MHz at the spine, short of 500 MHz and of the 550 MHz budget. This
       is the failing case of design review R7 at the cold crossing (blocks
       bench through ``make crossing``).
     - The follower sits in an isolated p-well tied to vring, and the starving
       devices are 44 um wide (section 3 below).
   * - settling run, ff
     - With plain trapezoidal integration the fast corner's settling run
       stopped at 71 ns with a time step too small.
     - The settling run uses damped trapezoidal integration (xmu = 0.45),
       which passes the same point.
   * - model fit, rur_n20
     - The first-cut pump (Rp 4.36 kohm, Cp2 7.1 pF, 6 uA unit) was sized at
       typical with Kp from the N = 20 code alone and a stiff vbp. Fitted at
       the corner with vbp's own 1.34 kohm and 72 pF behind Rp and Kp taken
       at both bands that can lock N = 20, the ratio was 19.2 at tt and 15.8
       at ff (blocks bench, first-cut ring).
     - Rp, Cp2 and the pump unit are sized against the three fitted corners
       by ``make sizing-corners``. With the floorplanned ring, whose Kp is
       about half the first cut's, Rp is 4.82 kohm, Cp2 6.8 pF and the unit
       7.5 uA (four fingers in the reference diode). The ratio at N = 20 is
       28.4 at tt, 46.9 at ss and 22.9 at ff (fit run of the blocks bench on
       the final netlist).
   * - model fit, pm_n12
     - At the accumulator's tracking step (1/1024 LSB) and a 3 ps timing
       error at the flop, the integral path's zero lies near the crossover at
       N = 12, where Kp and Icp are lowest. The margin is 43.1 degrees at tt
       and 6.7 degrees at ss for the slower band (fit run of the blocks bench
       on the final netlist). No choice of Rp, Cp2 and pump unit that keeps
       the ratio at ff reaches 45 degrees there (model).
     - Not fixed in the pump. With tracking at 1/4096 LSB (stage 6, which
       needs 12 fraction bits in the accumulator) the same fits give at least
       62 degrees at every corner and N (model). See the attempts record.
   * - dac, fine range and LSB
     - The fine LSB at 500 MHz was 0.184 % at tt and 0.229 % at ff, above
       0.17 %, while the fine range at ss was 1.42. One full scale cannot meet
       both budgets, because the fine gain spreads by about 1.6 between ss
       and ff and the budgets allow 1.52. The floorplanned ring raised the
       fine gain by about a quarter at every corner.
     - Fine sources and the inverse of their resistor lengths are scaled to
       0.68 of the first cut. The range at ss is kept at 1.32 (at 0.65 it
       was 1.308), and the LSB is 0.151 % at tt and 0.190 % at ff, so the
       LSB at ff stays above 0.17 %.

3. Ring repair
==============

The failures below were met while the ring was repaired for the cold
crossing and the supply ripple. Cold figures are band 0 at its fastest codes
at ss, 1.14 V, -40 C, with vint held at the code-0 level (1.138 V) and vp at
vbp (0.697 V), in the oscillator bench's ring deck. Ripple figures are from
the ripple run of the blocks bench at tt, at the N = 20 codes.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Run
     - Cause
     - Fix
   * - cold, floorplan loads
     - The floorplan's wire loads replaced the flat 1 fF, and band 0 fell from
       470 to 443 MHz (619 to 583 MHz with the follower's body effect
       removed).
     - The starving devices were found to limit the fall at -40 C, where vp
       sits at 0.70 V. They were widened from 22 to 44 um, which gives
       724 MHz with the isolated follower.
   * - cold, PMOS width
     - The unstarved PMOS widened from 75 to 100 um loaded the ring more than
       it sped the rise, and band 0 fell from 583 to 552 MHz.
     - Not kept.
   * - cold, follower width
     - A follower twice as wide (28800 um) raised vring by 15 mV and band 0
       only from 583 to 623 MHz.
     - Not kept. The starving width is the stronger lever.
   * - cold, no isolation
     - With the follower's bulk on vss, starving devices of 44 and 66 um gave
       only 524 and 557 MHz.
     - The follower's well is isolated and tied to vring.
   * - ripple, isolated well
     - With the nBuLay tied to vdd, the p-well to nBuLay junction (about 10 pF)
       and the follower's drain junction both coupled the supply into vring.
       The rail moved 5.0 mV peak to peak and the TIE was 77 ps.
     - The nBuLay is tied to vint, a quiet node above vring. This left 36 ps
       and 1.85 mV, from the drain junction.
   * - ripple, bleed on vring
     - A 750 ohm bleed from vring to vss, meant to raise the follower's gm,
       gave 40 ps, and it cost 6 % of band 0 at the cold crossing.
     - Not kept.
   * - ripple, drain junction
     - The follower's drain junction (about 5 pF) faced vring once the well
       was isolated.
     - The follower's drain is fed through 52 ohm of rppd with a 200 pF NMOS
       capacitor. The TIE is 14.4 ps and vring moves 0.29 mV, and band 0
       at the cold crossing is 717 MHz.
   * - cold, smaller stages
     - A 22 um starving device with smaller stages (PMOS 40 or 50 um,
       pull-down 30 or 36 um) reached 639 and 629 MHz. With 26 to 28 um
       starving devices it reached 665 to 674 MHz, too little margin for the
       extracted ring.
     - Not kept. The stages stay at 75 and 54 um with 44 um starving devices.
   * - ripple, ss, -40 C
     - The ripple run at ss, 1.14 V, -40 C gave 26.3 ps while vring moved only
       0.30 mV. The TIE holds a square of about 20 ps peak to peak in step
       with the ripple, the delay of the level shifter and buffer on the
       rippled supply, on top of the ring's triangle.
     - Not fixed. The row is judged at tt, ss and ff, where it holds.
   * - crossing ff, 1.14 V, 125 C
     - With 52 ohm in the follower's drain filter, band 0 at its fastest codes
       ran the ring at 2.83 GHz. The level shifter still toggled, but the
       buffer no longer drove the spine, so the blocks bench stopped at its
       first point. At ss with bcs passives the spine gave a few erratic
       edges, which read as 108 MHz.
     - The filter resistor is about 200 ohm. Its drop at the fastest codes
       holds band 0 at 1942 MHz there, while band 0 at ss, -40 C falls only
       from 717 to 681 MHz.
