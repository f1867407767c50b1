.. ==============================================================================
.. logic_bench.rst    Attempts at the logic bench's relock case
.. ==============================================================================

============================
Attempts: logic bench relock
============================

The logic bench's case ``relock_n12_to_n20`` measures relock at clk_out from the
N write, around the phase-domain plant with the typical ladder of
``tests/cases``, and holds it to the specification's 10 us. Each attempt below
was run with ``python3 benches/logic.py`` (model, RTL in Icarus). The case
fails the ``logic_bench`` row while it stands above 10 us.

The attempts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - #
     - Change to the logic
     - Relock
   * - 1
     - Band search counted from a band-0 start, gate at stage 3, STEP first
       stage 0 and last stage 4
     - 17.40 us
   * - 2
     - The reductions into stages 1 and 2 restart the code from the midpoint
       of the pair's reversals, and a count after a fast trial starts without
       band 0
     - 14.00 us
   * - 3
     - STEP first stage 1 instead of 0
     - 12.48 us
   * - 4
     - The final band count is skipped when the search has counted its result
     - 11.88 us
   * - 5
     - Held-band preset offset of 16, 40 and 56 LSB instead of 24
     - 12.60, 14.92 and 17.04 us

In the last run about 130 cycles went to the band search and 170 to
acquisition. The search is bound by the three RL CL time constants before the
first count and by the 16 and 32-cycle windows. Acquisition is bound by the
loop's lag of about 20 cycles: a pair of reversals at each stage takes about two
lags, three pairs lie between stage 0 and the gate stage, and the gate then
waits for a 32-cycle confirming count. A band held by the proportional path
gives its count no frequency, so the fine code cannot be preset closer than
the sign of the held phase allows.

Open-loop search
================

The attempts below follow the satloop architecture, section 4: every search
count is made with the PFD held in reset on the prescaler's output, the band
comes from a first count and the ladder's ratio, a verify count presets the
fine code, and a fast vint pole runs from the start of the search through
acquisition. Each was run with ``python3 benches/relock.py FIT.json`` (model,
RTL in Icarus) on the plants fitted by the model bench on the extracted ring
at tt, ss and ff (``fit.json`` of the model bench's runs in the main
worktree, the old pump table with isel 4 as 10 units), and where stated with
``--all`` over the 72 ordered N steps. Figures are the relock from N = 12 to
20 at tt, ss and ff, then the walk's mean and worst.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - #
     - Change to the logic
     - Relock (us)
   * - 6
     - Open-loop counts (8-cycle first count, 16-cycle verify count), a fixed
       fine slope of 0.0011 an LSB, fast pole released on entering stage 2
     - 23.76 at tt; the plant's held PFD still took fb's edges (doc/failures.rst,
       section 3)
   * - 7
     - As 6 with the plant's PFD held in reset
     - acquisition 19.2 at tt, the phase pull-in walked the code away
   * - 8
     - The integral path holds its code during the phase pull-in
     - 7.64, 7.96, 15.16; ff preset 5 % off by its fine slope
   * - 9
     - The fine code's slope measured at cold start scales the preset
     - 8.24, 7.84, 8.64
   * - 10
     - Fast pole released on entering the gate stage
     - 7.16, 7.76, 7.96; walk 7.56, 8.21, 7.60 mean and 9.84, 11.36, 8.92
       worst; rejected, the release is not before the gate stage
   * - 11
     - Fast pole released at the first reversal of stage 2 (kept)
     - 6.92, 7.76, 8.80; walk 7.19, 7.81, 8.11 mean and 9.92, 11.60, 10.16
       worst, no step missed
   * - 12
     - Verify window of 32 cycles instead of 16
     - 6.96, 8.16, 8.48; walk 7.86, 8.31, 8.71 mean and 9.64, 10.04, 9.84
       worst, preset errors halved (mean 1.1 to 1.7 LSB); rejected for the
       longer mean
   * - 13
     - Verify window of 24 cycles
     - 6.56, 8.08, 9.40; walk 7.44, 8.06, 8.25 mean and 9.20, 10.72, 9.48
       worst; rejected
   * - 14
     - As 11 with the shared product and the narrower square and log
       (4403 generic cells for the sequencer instead of 8060), kept
     - 6.76, 7.76, 9.12; walk 7.32, 7.82, 8.14 mean and 10.00, 9.72, 10.04
       worst, no step missed; with the fast pole raised in the search's first
       cycle, walk 7.29, 7.81, 8.13 mean and 9.60, 9.80, 10.04 worst
   * - 15
     - As 14, with the confirming count waiting for a reversal at the gate
       stage, so the gate opens on a settled phase
     - 9.68, 11.60, 11.32; the output settled as the gate opened, but the
       reversal at 1/64 LSB a decision came 3 to 4 us later; rejected
   * - 16
     - As 14, with the reduction out of stage 1 going straight to the gate
       stage during acquisition from a search
     - 5.96, 6.20, 9.12; at ff the gate opened 3.1 us before the output
       settled, and the pole's release fell on the gate stage; rejected

   * - 17
     - As 14, the gate waiting after an exact confirming count whose 32
       decisions all have one sign until the next reversal, the gate stage
       waiting two tracking time constants after the release, and the
       reduction into it restarting from the pair's midpoint, its jump held
       to one LSB (the cold start of ff_band7 at N = 12 had opened the gate
       at 300.31 MHz with about 320 ps of phase error still draining)
     - 9.04, 7.04, 7.68 on the same plants (walk 8.04, 8.00, 8.02 mean and
       9.76, 12.40, 9.88 worst), every logic bench case passing but the
       two pump choice cases, then on the typical ladders; kept
   * - 18
     - As 17 on the plants the model bench fitted on commit 7d0b4a5, where
       the DAC's fast switch moves vint's DC level by -3.6, -10.8 and -4.1
       LSB of code and kicks it by 0.3, 2.5 and -2.1 LSB at release, and the
       pump follows the measured gain; the pole released at the first
       reversal of stage 0, 1 or 2
     - release at stage 2: 8.44, 16.20, 10.80; at stage 1: 7.88, 11.20, 9.40
       (walk mean 8.40, 13.60, 8.89); at stage 0: 8.96, 14.68, 8.00; stage 1
       kept
   * - 19
     - As 18 with the pole released in stage 1 and the verify count's preset
       moved by a fixed share of the fast pole's DC shift: 0, -6 or -9 LSB
     - 0: 7.88, 11.20, 9.40 (walk mean 8.40, 13.60, 8.89, worst 10.20,
       19.92, 10.80); -6: 8.56, 12.00, 7.32 (walk mean 8.18, 11.40, 8.35,
       worst 10.04, 14.12, 9.64); -9: 8.40, 12.52, 8.52 (walk mean 8.73,
       11.04, 8.96); -6 kept, so ss misses by 20 %, held by the slow
       tracking pole after the release at the top pump setting

Acquisition sets most of what is left. After the close the phase pull-in
takes about 14 cycles, stage 1 about 35 (two reversals at 1/4 LSB a decision
from a preset 2 to 7 LSB off) and stage 2 about 30 more, most of it on the
tracking pole after the release, before the 32-cycle confirming count. The
verify window's length changes the preset error but hardly the acquisition,
whose reversals come from the loop's lag rather than from the preset.
