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
