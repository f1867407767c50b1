.. ==============================================================================
.. logic.rst    Loop logic datasheet
.. ==============================================================================

==========
Loop logic
==========

1. Design
=========

The logic is synthesisable SystemVerilog in ``rtl/``, clocked by the 25 MHz
reference. It searches the coarse level and the band, closes the integral path,
opens the output gate, declares and watches lock, and holds the register block.
The top module is ``satloop_logic``. ``satloop_cosim`` wraps it in one input
and one output vector for d_cosim.

The modules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - ``satloop_logic``
     - reset and preset synchronisers, preset multiplexer, instances
   * - ``registers``
     - register block and sticky status bits
   * - ``fb_counter``
     - 4-bit Gray counters on fb's rising and falling edges, sampled on ref's
       falling edge, with the edge counts of each reference cycle
   * - ``decision``
     - early/late capture on ref's falling edge and retiming
   * - ``integral``
     - accumulator (8 integer and 12 fraction bits) with staged step, raise,
       carry and clamp
   * - ``sigma_delta``
     - dithered first-order modulator for the fine code
   * - ``sequencer``
     - state machine, counts, gate, lock and loss of lock, pump and divider
       settings
   * - ``pump_setting``
     - pump current setting by N and band, one table

Everything runs on ref's rising edge except the fb counters, which run in the
fb domain, and the flops that sample them and the decision on ref's falling
edge. In lock fb's rising edge sits on ref's rising edge, so the falling edge
samples the rising-edge count and the SR latch half a period from any locked
fb edge.

2. Ports
========

The ports of ``satloop_logic`` are listed in the following table. All are in
the ref domain except ``fb``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Description
   * - ``ref_clk``
     - in
     - 25 MHz reference
   * - ``rst_n``
     - in
     - asynchronous reset, released to the sequencer through two flops
   * - ``early``
     - in
     - retiming flop's decision, 1 when fb leads, captured on ref's falling edge
   * - ``fb``
     - in
     - feedback clock from the divider
   * - ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - register write port
   * - ``reg_rdata[7:0]``
     - out
     - register read data, combinational from ``reg_addr``
   * - ``preset_en``, ``preset_band[2:0]``, ``preset_coarse[5:0]``, ``preset_fine[7:0]``
     - in
     - start from these codes instead of searching, static while used
   * - ``fine[7:0]``, ``coarse[5:0]``, ``band[2:0]``
     - out
     - fine code (modulator output), coarse level and band
   * - ``isel[2:0]``, ``p[3:0]``, ``s``
     - out
     - pump current setting from the table at N and the band (section 4.6),
       divider P = N / 2 and S = N mod 2
   * - ``gate_en``
     - out
     - output gate enable, a single flop
   * - ``locked``
     - out
     - lock indicator
   * - ``stage[2:0]``
     - out
     - present integral step stage

The d_cosim wrapper maps the inputs to ``in_vector[33:0]`` (ref, rst_n, early,
fb, reg_we, reg_addr, reg_wdata, preset_en, preset_band, preset_coarse,
preset_fine from bit 0 up) and the outputs to ``out_vector[29:0]`` (fine,
coarse, band, isel, p, s, gate_en, locked, stage from bit 0 up). The read data
has no place in the vector.

The logic has no input for the bias start-up. The bias block and the DAC
release their filter bypass by their own timers, and the sequencer waits a
fixed count from reset instead (section 4.1).

3. Registers
============

The registers and their reset values are listed in the following table. A
write of N outside 12 to 20 is refused, N keeps its value and the N error bit
is set. Sticky bits are cleared by writing 1 to them. The register block leaves
reset with ``rst_n`` itself, so a write in the first cycles after release is
kept.

.. list-table::
   :header-rows: 1
   :widths: 8 12 50 30

   * - Address
     - Name
     - Fields
     - Reset
   * - 0
     - CTRL
     - bit 0 enable, bit 1 recalibrate (self-clearing, reads 0), bit 2 hold
       integral, bit 3 band override, bit 4 ungated output
     - 0x01
   * - 1
     - NDIV
     - bits 4:0 N
     - 20
   * - 2
     - STEP
     - bits 2:0 first stage, bits 5:3 last (tracking) stage
     - 0x31 (first 1, last 6)
   * - 3
     - BAND
     - bits 2:0 band used with override
     - 4
   * - 4
     - COARSE
     - write: coarse level used with override, read: present coarse level
     - 32
   * - 5
     - STATUS
     - bit 0 locked, bit 1 lost (sticky), bit 2 cal_fail (sticky), bit 3 busy,
       bit 4 N error (sticky)
     - 0
   * - 6
     - CODE
     - present fine code (accumulator integer part)
     - 128
   * - 7
     - BANDNOW
     - present band
     - 4

Stage s steps the accumulator by 4^-s LSB a decision. First stages above 3 are
taken as 3, last stages above 6 as 6, and a last stage below the first as the
first.

4. Operation
============

4.1 Sequence
------------

At reset release with enable set, the sequencer first waits for the bias to
settle. The bias block and the DAC bypass their vbp and vbn filters from
power-on until their own timers release the bypass, which the block benches
show by 5.5 us at the slowest corner (ss at -40 C). The logic has no port for
that release, so the sequencer holds in COLD for 256 reference cycles
(10.24 us) from reset release, the parameter ``BIAS_WAIT``. Note that this
assumes ``rst_n`` is not released before the supply is up. Only the first
search waits. A recalibration, a restart after a failure and every relock
start at once, and a start from presets never waits.

The sequencer then searches the coarse level for
the centre of the range: band 4, fine 128 and N = 15 on the divider, six binary
decisions from coarse 32 down, each after a 60-cycle wait. It then runs the
relock sequence, which also follows every accepted N write and every loss of
lock. The coarse level is corrected by the fine code's drift (15 fine LSB to a
coarse step), the fine code is reset to 128, and the band bits are searched
from band 4 down. The drift is the code's move since lock was first declared
after the last search, which carries leave unchanged. The code's offset from
128 only tells where the target sat in its band and is not counted, so the
coarse level stays where the coarse search put it while the ring does not
drift. Without a lock since the last search the coarse level is kept. The first band count ends 60 cycles after the
correction, which is three RL CL time constants at a 200 kHz pole. The result
is counted once more when the search never counted it (band 0 after three slow
decisions, for example), and the band whose count came closest is kept. The
loop is then closed at the first stage of STEP with the fine code preset from
that count.

The states are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - State
     - Action
     - Next
   * - IDLE
     - enable low, codes held, gate closed
     - COLD when enabled, CLOSE with presets, SETTLE with band override
   * - COLD
     - band 4, coarse 32, N = 15 on the divider, held until ``BIAS_WAIT``
       cycles have passed since reset
     - SETTLE
   * - SETTLE
     - wait (60 cycles in the coarse search, 44 before the first band count,
       10 between counts or 3 after a fast trial), band 0 on the output for
       the last 6 cycles unless the previous trial was fast
     - COUNT, or CLOSE with band override
   * - COUNT
     - count both fb edges over 16 or 32 cycles, decisions in the second half
     - DECIDE
   * - DECIDE
     - keep or clear the bit under test, set the next trial, keep the closest
       band
     - SETTLE, RELOCK after the coarse search, CLOSE when the band is found
   * - RELOCK
     - coarse drift correction, fine 128, trial band 4
     - SETTLE
   * - CLOSE
     - load the fine start code at the first stage
     - ACQUIRE
   * - ACQUIRE
     - loop closed, gate closed, time-out running
     - TRACK when the gate opens, CLOSE after a slip
   * - TRACK
     - gate open, lock declared, loss of lock armed
     - RELOCK on loss of lock
   * - FAIL
     - cal_fail, gate closed, best settings held
     - left by recalibrate, N write, enable low or reset

Recalibrate starts at COLD and an N write at RELOCK from any state, except that
an N write during the cold coarse search lets that search finish. Every one of
these entries, and a loss of lock, closes the gate in the same cycle.

4.2 Counts
----------

The counts and their resolution are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Count
     - Window
     - Resolution
   * - first two band decisions
     - 16 cycles, both edges
     - 1 edge in 32, 3.1 %
   * - coarse decisions, third band decision, final count
     - 32 cycles, both edges
     - 1 edge in 64, 1.6 %
   * - gate confirmation, lock, loss of lock
     - 32 cycles, rising edges
     - exact count of 32 required

The proportional path holds a band within its hold range (about 25 % of the
output frequency) in phase, so the count of a held band is exact and carries
no frequency. The decisions then give the sign, but only while the held phase
is under half a period, which is under half the hold range. To make a held
count readable, band 0 is driven for the 6 cycles before each count. It runs
faster than any target, so the phase starts between 0 and 1 period, and the
count then includes the pull-in to the trial band's held phase. A fast trial
leaves the phase there already, so the count after it starts without band 0.
With the count error c (edges less twice the window), c of 0 or more is fast,
-2 or less is slow, and -1 is decided by the majority of the decisions in the
window's second half, which are right there.

The fine code is preset from the closest band's count. A band that slipped
during its count gets 128 plus 12 LSB per edge of error (32-cycle scale),
accurate to one edge, 1.6 %. A held band is known only by its sign and starts
at 128 plus or minus 24 LSB, about 3 %, towards it.

4.3 Acquisition and gate
------------------------

The integral step is reduced by 4 after each pair of decision reversals. The
two reversals of a pair lie on either side of the code the loop needs, by about
the step times the loop's lag, so the reductions into stages 1 and 2 restart
the code from their midpoint. The reduction into the gate stage keeps the code,
because the jump would still be settling when the gate opens (it moved single
clk_out cycles by 0.14 % at ss in the logic bench). While the gate is closed, a
run of 128 decisions of one sign raises the step by one stage, down to stage 0,
which shortens a long walk from a held band or a slow first stage. The gate opens once the stage has reached the gate stage (3, the
``GATE_STAGE`` parameter, 1/64 LSB a decision) after two reversals and a
32-cycle count of rising edges that starts there is exact. ``gate_en`` is one
flop, so it changes once and synchronously. The ungated bit holds it high.

A band held beyond half the hold range gives decisions of the wrong sign, and
the code walks away until cycles slip. A monitor window with a count error in
ACQUIRE (after the first window) therefore steps the band one place towards the
slip's sign and closes the loop again at fine 128. At an end band, with presets
or with band override, the fine code jumps instead, first to 64 or 192 and then
to 1 or 253. A further slip is a failure.

4.4 Lock and loss of lock
-------------------------

Lock is declared at the tracking stage once a 32-cycle rising count is exact and
the decisions balance over the last two windows (32 plus or minus 16 early
decisions of 64, with a reversal). Balance is judged over two windows because
the limit cycle of a noiseless loop at the tracking step can last a whole
window.

Once the gate is open, a run of 128 decisions of one sign raises the step by one
stage, never above the gate stage. Loss of lock is declared on a count error
with the gate open, or, once locked, on a run of 4096 decisions of one sign at
the gate stage (64 LSB, about 8 %). The run limit is long because the
proportional path still holds the phase through such a walk, and a slip shows
sooner as a count error. Loss of lock sets the lost bit, closes the gate and
starts the relock sequence.

4.5 Carries
-----------

With the loop closed, a fine code of 223 or more adds one coarse step and
removes 15 LSB from the accumulator, and a code of 32 or less does the reverse,
at most once every 64 cycles. The coarse step follows the accumulator by one
cycle, because the fine code reaches the DAC through the modulator's register.
The accumulator is clamped to codes 1 to 253, so the modulator's carry of -1 to
+2 never clips and its mean stays on the code.

4.6 Pump setting
----------------

The pump current is Icp_unit (6 + isel), with isel from 0 to 4 (Icp_unit is
about 7.5 uA at tt). The setting is read from the table in ``rtl/pump_setting.sv``
at the N in use and the band in use, and registered with the divider settings.
During the coarse search the row of N = 15 is used, and the PFD is held in
reset then. The model, the plant and the fit read the same table.

The ring's Kp grows with its frequency, so a setting that rises with N would
leave N = 12 with the least gain. Each entry is instead the largest setting up
to 4 that keeps a reference-to-unity-gain ratio of at least 22 and a phase
margin of at least 60 degrees at every fitted corner whose band reaches that N.
The ratio keeps a tenth above the specification's 20 for the spread between
the fit and the transistor loop. Kp at each N and band is taken from
ln Kp = c0 + c1 ln f + c2 ln(f / f_band), fitted over the lock points, where
f_band is the band's frequency at fine code 128. A band that no corner reaches
at an N takes the entry of the nearest band that does. Settings above 4 are
not used, because the pump bench checks the window and mismatch at 0 and 4
only. ``python3 -m model.loop FIT.json ...`` prints the rows.

The table was sized on two sets of fitted corners from the blocks bench (tt,
ss and ff, schematic), both kept in ``tests/cases``. The first
(``fit_first_*.json``, commit 9d98eb3) is the first build, with vbp near
0.8 V and Rp about 3.1 kohm. The second (``fit_vbp_*.json``, commit 5fd4b2b)
has vbp near 0.6 V and Rp about 1.5 kohm. The fits and the model's figures at
setting 4 over the bands that lock each N from 12 to 20 are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt first
     - ss first
     - ff first
     - tt vbp
     - ss vbp
     - ff vbp
   * - Kp at N = 12 (MHz/V)
     - 146 to 167
     - 98 to 112
     - 136
     - 494 to 573
     - 361
     - 374 to 432
   * - Kp at N = 20 (MHz/V)
     - 225 to 259
     - 171 to 193
     - 220 to 245
     - 777 to 910
     - 553 to 643
     - 630 to 716
   * - c1, c2 of the Kp fit
     - 0.98, 0.93
     - 0.99, 0.90
     - 0.98, 0.89
     - 0.99, 1.31
     - 1.01, 1.20
     - 1.01, 1.17
   * - Rp, Rvbp (kohm)
     - 3.13, 1.29
     - 3.50, 1.48
     - 2.80, 1.01
     - 1.47, 0.22
     - 1.64, 0.26
     - 1.32, 0.17
   * - worst ratio
     - 37.1
     - 54.7
     - 39.1
     - 26.0
     - 41.8
     - 32.6
   * - worst margin (degrees)
     - 70.7
     - 69.7
     - 73.5
     - 77.6
     - 80.6
     - 80.2
   * - crossover over integral zero
     - 5.4 to 6.7
     - 3.1 to 3.9
     - 4.1 to 5.0
     - 10.4 to 15.5
     - 6.5 to 10.3
     - 5.7 to 6.9

Kp grows almost exactly with f (c1 near 1), so the crossover is nearly flat
over N, and both sets allow setting 4 at every N and band. The table holds 4
throughout. On the first build this raises the margin at N = 12 and ss from
42.9 degrees (setting 0) to 70.9 degrees (70.85 in the blocks bench at ss), and
the crossover over the integral zero there from 1.2 to 3.5. On the second set
the plan's ratio of 8 is reached at tt, in part at ss (6.5 to 10.3) and not at
ff (5.7 to 6.9), where a setting above 4 would be needed. Its Kp at vbp was
fitted with the pump window of the old setting, which was narrower at N = 12.
The lowest ratio to the reference, 26.0 at tt and N = 18 on the second set, is
the one that a higher Kp would bring down first, and the sizing then lowers the
entries of the bands that lock an N high in their range (c2 above 1).

On the first build's fitted tt plant the cold start at N = 12 now acquires in
band 5 and locks at fine 199. With setting 0, 2 or 3 at N = 12 the loop slipped
to band 6 and locked near fine 90 (traced at setting 2). The coarse correction
at the write of N = 20 is then 5 steps up instead of 3 down, and the relock to
N = 20 took 17.5 us instead of 13.0 us (model, RTL in Icarus,
``benches/relock.py``). The fitted ss and ff plants gave 13.8 and 28.5 us, as
before. On the second set the relock took 21.4 us at tt and 17.5 us at ff
(21.4 and 23.6 us with the old setting), and at ss the loop did not lock after
the step with either setting.

4.7 Time-out and calibration failure
------------------------------------

An acquisition that has not opened the gate within 4096 cycles fails. The limit
is derived for the slowest legal STEP setting (first stage 3) at the slowest
corner. A held band can leave up to one band step, about 15 %, which is 140 LSB
at the lowest-gain LSB of 0.108 %. Raised every 128 decisions, the step walks
42 LSB at stages 3 to 1 and the rest at stage 0 in about 480 cycles. Three
reversal pairs of about two lags each (60 cycles at a 200 kHz RL CL pole) and
the 32-cycle confirming count bring this to about 700 cycles, so 4096 leaves a
margin of almost 6. A search that ends at band 0 more than 8 edges slow, or at band 7
more than 8 edges fast, fails as well, and so does a slip that neither a band
step nor a fine jump can answer.

The first failure restarts from a fresh coarse search (or reloads the presets,
or the override codes). The second sets cal_fail and enters FAIL with the gate
closed. The best settings are held there: the closest band, and the fine code at
the end that the last count pointed to (1 when slow, 253 when fast), or where it
stood at a time-out. A gate opening clears the failure count.

4.8 Presets
-----------

While ``preset_en`` is high, ``band``, ``coarse`` and ``fine`` show the preset
codes from reset on, so the DAC sees them from the first instant of a run. The
sequencer skips both searches, loads the preset fine code and closes the loop at
the first stage of STEP. The preset stays on the outputs until the modulator
carries the loaded code, so the handover leaves no step. Every later entry to a
search reloads the presets.

5. Parameters
=============

The parameters of the sequencer are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter
     - Value
     - Meaning
   * - ``GATE_STAGE``
     - 3
     - stage at which the gate may open and above which a run never raises the
       step once the gate is open
   * - ``SETTLE_CYCLES``
     - 60
     - wait of each coarse decision, and end of the first band count
   * - ``TIMEOUT``
     - 4096
     - cycles of acquisition before a failure
   * - ``RUN_LIMIT``
     - 128
     - decisions of one sign that raise the step
   * - ``LOSS_RUN``
     - 4096
     - decisions of one sign at the gate stage that declare loss of lock
   * - ``FINE_PER_EDGE``
     - 12
     - fine LSB per count edge for the preset
   * - ``REACH_EDGES``
     - 8
     - count error at an end band beyond which the fine range cannot reach
   * - ``HELD_OFFSET``
     - 24
     - preset offset of a held band, in fine LSB

6. Physical implementation
==========================

The logic is placed and routed by the PDK's stock OpenROAD flow
(OpenROAD-flow-scripts on the ihp-sg13g2 platform) from the same ``rtl/`` files
that the testbenches read. Yosys reads them through ``read_slang`` with
``satloop_logic`` as the top, so the d_cosim wrapper is not built. The core is
square at 30 % utilisation, 20 um inside the die, which leaves room for the
power ring on TopMetal1 and TopMetal2. Timing is repaired at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners of the PDK's standard cells with
a 0.1 ns hold margin. The configuration is ``flow/config.mk``, the constraints
are ``flow/constraint.sdc`` and ``flow/run.sh`` runs the flow (``make flow``).

6.1 Constraints
---------------

The clocks and port constraints are listed in the following table. Delays are
counted from ref's rising edge at the port. A 5 % derate applies early and late,
inputs are driven by ``sg13g2_buf_4`` and every output carries 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 26 44

   * - Ports or paths
     - Constraint
     - Reason
   * - ``ref_clk``
     - clock, 40 ns
     - 25 MHz reference
   * - ``fb``
     - clock, 5.714 ns
     - the 3-bit edge counts hold up to seven edges a reference cycle
       (175 MHz), above the ring's fastest band over the smallest N
   * - fb to ref
     - 5.14 ns without clock latency, no hold check
     - the Gray counts are sampled on ref's falling edge, so their bits must
       land within one fb period of each other
   * - ref to fb
     - false path
     - the counters leave reset asynchronously to fb, and one Gray step changes
       one bit, so a release on an fb edge gives the old or the new count
   * - ``rst_n``
     - 10 ns without clock latency, no hold check
     - asynchronous, released to the sequencer through two flops
   * - ``early``
     - input, 0 to 0.5 ns
     - the retiming flop is clocked by ref at the port and settles within
       500 ps; it is captured on ref's falling edge
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``, ``preset_*``
     - input, 0 to 16 ns
     - bus master on ref's rising edge, 40 % of the period
   * - ``reg_rdata``, ``locked``, ``stage``
     - output, 0 to 16 ns
     - the same master
   * - ``fine``, ``coarse``, ``band``, ``isel``, ``p``, ``s``, ``gate_en``
     - output, 0 to 20 ns
     - the analog blocks have no clock from the logic, and their codes must
       settle before ref's falling edge, where the decision and the fb counts
       are sampled

The register block leaves reset with ``rst_n`` itself. Its flops see their
reset value at D while no write is made, so their release needs only the bound
above. Synthesis finds no latch.

6.2 Results
-----------

The figures of the routed logic are listed in the following table. They were
printed by the flow bench in the CI run on a fresh clone of commit f44b4c6,
which runs ``benches/flow.py`` with the flow on two cores. The bench times the routed
layout in OpenROAD at one corner at a time, with the flow's extracted
parasitics, propagated clocks and the 5 % derate, and runs the detailed
router's rule check on the final layout.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow
     - fast
   * - Worst setup slack
     - 1.768 ns
     - 3.063 ns
   * - Worst hold slack
     - 0.287 ns
     - 0.122 ns
   * - Power at 25 MHz
     - 1.64 mW
     - 2.51 mW
   * - Rule violations after detailed routing
     - 0
     -
   * - Cells, fill excluded
     - 3911
     -
   * - Cell area
     - 55332 um2
     -
   * - Core area
     - 165602 um2
     -

The bench keeps each corner's worst paths in its run folder (``sta_slow.log``
and ``sta_fast.log``). The power comes from the flow's final report, with
OpenSTA's default activity on the inputs and both clocks at their constrained
rates. fb is counted at 175 MHz, so the figure lies above the power in lock.
The flow's KLayout DRC and LVS targets are not run, and its ``make lvs`` fails
as installed.

7. Verification
===============

The testbenches and checks are listed in the following table, with the figures
of their last run. ``tests/test_rtl.py`` runs the first six.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Test
     - Contents
     - Result
   * - ``tests/rtl/tb_integral.sv``
     - integral path and modulator alone: sign, step reduction, clamp, raise,
       carry, hold, convergence, modulator mean
     - 0 failures
   * - ``tests/rtl/tb_pump_setting.sv``
     - pump setting table: every N and band read back against the model's
       reading of the table, and a patterned table that catches a swapped
       index or row order
     - 0 errors
   * - ``tests/rtl/tb_loop.sv``
     - whole logic around a behavioural loop of its own (hold range 25 %, RL
       CL lag 13 cycles): cold start, relock to N = 12, 17 and 20, refused N,
       coarse level held over relocks, drift with carries, supply step, loss
       of lock, cal_fail, recalibrate, band override, ungated output, enable,
       presets, the pump setting after each relock
     - 0 failures, gated output within 0.022 %, relock 11.8 to 20.2 us
   * - ``tests/rtl/tb_reset.sv``
     - 8 rounds from fixed seeds, the first from power-up and the rest after
       random register writes and fb rates, every output bit checked 1 ns after
       every ref edge from reset on
     - 0 unknown output bits in 24060 cycles
   * - Verilator lint
     - ``satloop_cosim`` with ``-Wall``, wrapper first
     - no warning
   * - Yosys synthesis
     - ``read_slang``, ``synth``, no latch
     - 2967 cells, 347 flops (generic gates)
   * - logic bench
     - the project's cocotb cases around the phase-domain plant
     - 24 cases, 1 miss (below)

The logic bench's run on the plant with the typical, slow and fast ladders of
``tests/cases`` (``python3 benches/logic.py``, model, commit 4af2ef1) gave one
miss. The relock from N = 12 to 20 at clk_out took 13.3 us against the
specification's 10 us. About 130 cycles go to the vint wait and the band
search (three counts here) and 205 to acquisition and the confirming count.
The held band leaves a residual of several percent that the preset cannot
see, and the walk down to the gate stage 3 takes several reversal pairs of
about two lags each, before the 32-cycle confirming count.
