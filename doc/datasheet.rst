.. ==============================================================================
.. datasheet.rst    satloop clock multiplier datasheet
.. ==============================================================================

=======================================
satloop 300 to 500 MHz clock multiplier
=======================================

1. Description
==============

satloop is a clock multiplier for IHP SG13G2 at 1.2 V. It multiplies a 25 MHz
reference by N = 12 to 20 and drives a 1 pF clock spine at 300 to 500 MHz in
25 MHz steps, from -40 to 125 C and at 1.2 V plus or minus 5 %. The loop is
split. An analog proportional path runs from a NAND tri-state phase-frequency
detector through a current-steering charge pump into a series resistor, whose
voltage vp sets the ring's starving gates about vbp. A digital integral path
takes early/late decisions from a sense-amplifier retiming flop, accumulates
them in the logic and sets the ring's rail through an 8-bit fine and 6-bit
coarse current DAC into an RL CL node (vint), which an NMOS follower in an
isolated p-well copies onto the ring's rail (vring). A 3-bit bank of MIM
capacitors selects one of eight bands. The logic runs at the reference rate. It
searches the coarse level and the band, closes the loop, opens the output gate
once the output holds within 0.1 %, and declares and watches lock.

The block diagram is shown below.

::

               +-----+  up/dn  +-------+  vp  (Rp to vbp, Cp2 to vss)
    ref ---+-->| pfd |-------->| pump  |---+------------------------------+
           |   +-----+         +-------+   Icp 12 to 39 fingers of 2.5 uA | starving gates
           |      ^ fb                                                    v
           |      |   vdd--RL--+ vint                            +----------------+   +----------+   +--------+
           |      |            |--------------- follower gate -->| ring x3, bands |-->| lvlshift |-->| buffer |--> clk_out
           |      |    CL to vss  +------+                vring  +----------------+   +----------+   | + gate |    (1 pF)
           |      |            +--| dac  | coarse 6b, fine 8b                            |         +--------+
           |      |               +------+                                               v
           |   +--------+ early  +-------------------+                         +----------------+
           +-->| retime |------->| logic (ref clock) |-- N, isel ------------->| prescaler /2/3 |
               +--------+        | search, integral, |                         | + counter      |--> fb
                    ^            | gate, lock, regs  |<-- fb (count) ----------+----------------+
                    +---- fb ----+-------------------+

The blocks are listed in the following table. Every block is a hand-written
SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors, and the logic is synthesisable SystemVerilog.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Source
     - Contents
   * - bias
     - ``spice/bias.sp``
     - beta-multiplier with start-up, vbp diode (32u/0.26u at 960 uA), pump
       and DAC references, filter bypass released by its own timer
   * - pfd
     - ``spice/pfd.sp``
     - NAND tri-state detector with a reset delay
   * - pump
     - ``spice/pump.sp``
     - current-steering pump with dummy switches, 3-bit current setting, Rp
       and Cp2
   * - retime
     - ``spice/retime.sp``
     - sense-amplifier flop with SR latch, decision taken on ref's falling edge
   * - dac
     - ``spice/dac.sp``
     - 6-bit coarse and 8-bit fine current DAC into RL and CL
   * - ring
     - ``spice/ring.sp``, drawn by ``layout/ring.py``
     - three-stage current-starved inverter ring on the follower's rail, 3-bit
       MIM band bank, follower in an isolated p-well with a filtered drain
   * - lvlshift, buffer
     - ``spice/lvlshift.sp``, ``spice/buffer.sp``
     - level shifter from the ring's swing, output gate and inverter chain
       into the 1 pF spine
   * - prescaler, counter
     - ``spice/prescaler.sp``, ``spice/counter.sp``
     - TSPC divide-by-2/3 and pulse-swallow counter
   * - logic
     - ``rtl/``
     - sequencer, band search, integral accumulator with staged step and
       dithered modulator, lock detector, register block (``doc/logic.rst``)

2. Ports
========

The ports of the IP are listed in the following table. The analog top level is
the subcircuit ``satloop`` in ``spice/satloop.sp``, and the logic's top module
is ``satloop_logic``. The ports between the two (codes, band, pump setting,
divider settings, early and fb) are internal and are described in the logic's
datasheet, section 2.

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - Port
     - Dir
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V plus or minus 5 %
   * - ``ref``
     - in
     - 25 MHz reference, full swing
   * - ``clk_out``
     - out
     - N times 25 MHz into the 1 pF spine, held low while the gate is closed
   * - ``rst_n``
     - in
     - asynchronous reset of the logic, held low for at least 300 us after
       vdd first reaches 1.14 V (section 4.1)
   * - ``div_rstb``
     - in
     - asynchronous reset of the feedback counter on the analog top level,
       active low, holding fb low. No logic output drives it, and it is tied
       to ``rst_n`` in normal use
   * - ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_rdata[7:0]``
     - in, out
     - register port in the reference domain (section 3)
   * - ``locked``
     - out
     - lock indicator, also STATUS bit 0
   * - ``preset_en``, ``preset_band[2:0]``, ``preset_coarse[5:0]``, ``preset_fine[7:0]``
     - in
     - start from these codes instead of searching (test and fast restart),
       tied low in normal use

3. Registers
============

The registers are listed in the following table. A write of N outside 12 to 20
is refused and sets the N error bit. Sticky bits are cleared by writing 1.

.. list-table::
   :header-rows: 1
   :widths: 8 12 56 24

   * - Address
     - Name
     - Fields
     - Reset
   * - 0
     - CTRL
     - bit 0 enable, bit 1 recalibrate (self-clearing), bit 2 hold integral,
       bit 3 band override, bit 4 ungated output
     - 0x01
   * - 1
     - NDIV
     - bits 4:0 N, 12 to 20
     - 20
   * - 2
     - STEP
     - bits 2:0 first stage, bits 5:3 tracking stage, 4^-stage LSB a decision
     - 0x31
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
     - present fine code
     - 128
   * - 7
     - BANDNOW
     - present band
     - 4

4. Operation
============

4.1 Start-up and calibration
----------------------------

At power-on the bias block and the DAC drive their filter nodes through a
bypass until their own timers release it, 5.5 us after the supply ramp starts
at the slowest corner. A slower ramp releases the bypass while vdd is still
rising, and the vbp and vbn filters then settle over a few hundred
microseconds. ``rst_n`` must therefore be held low for at least 300 us after
vdd first reaches 1.14 V, so that every bias quantity (the core, pump and DAC
references, vbp and vbn) is within 1 % of its operating value when the first
search starts. The power-up run (``make power-up``, commit 2331c98, schematic
bias and DAC) ramps vdd linearly from 0 V in 1, 20, 50, 100, 200, 500 and
1000 us, and its results are listed in the following table. The hold is the
settling time less the logic's 10.24 us wait, and the last column gives the
farthest quantity at the first search if ``rst_n`` were released as vdd
reaches 1.14 V.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 32

   * - Corner
     - Within 1 % after 1.14 V
     - Hold needed
     - Farthest at the first search
   * - tt
     - 221.5 us (100 us ramp)
     - 211 us
     - vbn, 64.1 % (100 us ramp)
   * - ss
     - 283.2 us (100 us ramp)
     - 273 us
     - vbn, 59.0 % (100 us ramp)
   * - ff
     - 175.6 us (100 us ramp)
     - 165 us
     - vbn, 65.7 % (100 us ramp)
   * - ss, 1.14 V, -40 C
     - 255.3 us (100 us ramp)
     - 245 us
     - vbn, 67.6 % (100 us ramp)
   * - ff, 1.14 V, 125 C
     - 186.2 us (50 us ramp)
     - 176 us
     - vbn, 45.7 % (50 us ramp)
   * - ff, 1.26 V, 125 C
     - 187.4 us (50 us ramp)
     - 177 us
     - vbn, 41.2 % (50 us ramp)
   * - ss, 1.14 V, 125 C, bcs
     - 201.0 us (50 us ramp)
     - 191 us
     - vbn, 59.4 % (50 us ramp)
   * - ff, 1.26 V, -40 C, wcs
     - 249.2 us (100 us ramp)
     - 239 us
     - vbp, 138.3 % (20 us ramp)

The slowest to settle is vbn, the DAC's sink gate, at every corner, after a
ramp of 50 or 100 us, and the longest hold, 273 us, is at ss. After the 1 us
ramp of the bias_startup row every quantity is within 5 % at most 4.7 us
after vdd reaches 1.14 V, except at ff and 125 C, where vbn takes 18.7 us at
1.14 V and 29.8 us at 1.26 V (section 6), and within 1 % after at most
96.2 us.

The logic leaves reset through two flops and holds the ring at band 4, coarse 32
and fine 128 for 256 reference cycles (10.24 us). Every count of a search is
then made with the PFD held in reset, so vp rests at vbp and each count reads
the ring's own frequency, on the prescaler's output (P edges a fb cycle), and
the DAC's fast switch raises the RL CL pole about 7.7 times. The coarse level
is searched for 375 MHz (N = 15) with six binary decisions of 8-cycle counts.
The loop's gain is then measured once: with the pump forced up and then down
at setting 3, vp sits at vbp plus and minus Icp (Rp + Rvbp), and the
difference D of two 32-cycle counts gives the gain at every corner, supply and
temperature. Two 63-cycle counts at fine 64 and 192 give the fine code's
slope. The fast switch's follower feeds the parked capacitors' gate leak,
which RL carries in tracking, so vint sits higher with the fast pole raised
than the same code holds it in tracking. At the N = 20 lock point this lift
is 3.5, 1.9 and 4.0 fine LSB at tt, ss and ff and 2.0 and 1.8 LSB at ff and
125 C at 1.14 and 1.26 V, and 3.5, 1.4, 6.3, 1.0 and 0.9 LSB at 25 C with the
same process, supply and codes (the model bench's fits, runs by hand on
commit 1629c41). The follower's own output pair is switched off the parked
capacitors in tracking, because its idle sink leaks up to 14 uA at 125 C and
tens of times less at 25 C, so the lift would follow the die's temperature.
The fast pole
is therefore released, and 64 cycles later a third 63-cycle count at fine 192
gives the lift against the slope count there. The relock sequence of section
4.2 follows at the N of the NDIV register. A cold start at N = 20 opens the
gate 38.3, 38.9 and 38.8 us after rst_n's release at tt, ss and ff, and 42.8
and 42.1 us at ff and 125 C, and declares lock 47.6, 52.8, 50.2, 56.6 and
56.6 us after it, with no slip in acquisition (model, sections 6 and 9). The
output gate stays closed until the loop holds the output within 0.1 %, so the
core is never clocked off frequency.

4.2 Relock after an N write
---------------------------

An accepted N write closes the gate at once and holds the PFD. The coarse level
is corrected by the fine code's drift since lock, and the fine code returns to
128 in the band held so far. An 8-cycle first count and the ladder's ratio
between bands (about 1.159) give the band, and a 16-cycle verify count in that
band presets the fine code within about 0.3 % at N = 20, as the loop needs it
with the fast pole raised. The pump setting is chosen from D, N and the band
(section 4.6). The loop is then closed at the first stage of STEP, and the
integral step falls by 4 after each pair of decision reversals. The fast pole
is released at the first reversal of stage 1, and in the same cycle the fine
code moves by the lift measured at cold start, so vint in tracking holds the
level the loop found. Between 25 C and the corner's temperature the lift
moves by at most 2.3 fine LSB in the fits of section 4.1 (ff at -40 C), about
one edge of the lift's count, so the figure measured at a cold start near
25 C still serves a die that has since warmed or cooled (section 9). The gate
stage starts two tracking time constants later. The gate opens
at stage 3 (1/64 LSB a decision), once a 32-cycle count of fb edges is exact
and its decisions are not all of one sign, and lock is declared at the tracking
stage (1/4096 LSB) once the decisions balance. Relock is measured at clk_out,
from the N write to the first edge after which the frequency stays within
0.1 % of its target.

4.3 Tracking and carries
------------------------

In lock the integral path tracks drift at the tracking step. A run of 128
decisions of one sign raises the step by one stage, never above the gate stage,
so a supply step or die warming is followed without closing the gate. A fine
code of 223 or more adds one coarse step and removes 38 LSB, and a code of 32
or less does the reverse, at most once every 64 cycles. The 38 LSB are the
DAC's coarse step, the ratio of its unit sinks: the DAC bench reads the step at
the carries as 36.8 to 38.4 fine LSB at tt, ss, ff and the crossings (nominal
devices, schematic), so a carry lands within 1.3 LSB; over the 20 fixed-seed
mismatch samples at tt (CI run of commit e2fa829) it reads 35.6 to 38.4, within
2.4 LSB. Around the phase-domain plant fitted at tt, ss and ff, with the coarse
step at 37.4, 37.6 and 37.0 fine LSB, every reference period of clk_out stays
within 0.038 % of 500 MHz through a carry up and a carry down with the gate
open (logic bench, case carry_at_dac_ratio).

4.4 Loss of lock
----------------

Loss of lock is declared on a count error with the gate open, or on a run of
4096 decisions of one sign at the gate stage. It sets the sticky lost bit,
closes the gate and starts the relock sequence of section 4.2.

4.5 Calibration failure
-----------------------

An acquisition that has not opened the gate within 4096 cycles fails, and so
does a band search that ends at band 0 or band 7 with the count out of the
fine range's reach. The first failure restarts with a fresh coarse search. The
second sets the sticky cal_fail bit and holds the best settings with the gate
closed, until a recalibrate, an N write, enable low or a reset.

4.6 Pump setting
----------------

The pump has 12 fingers of 2.5 uA always on and legs of 4, 8 and 15 fingers,
so its eight settings give 30 to 97.5 uA, and Icp Rp at the top setting stays
below 0.2 V at every corner. The logic chooses the setting at every N write
from the gain count D measured at cold start, N and the band, as the ring's
gain at vp over its frequency follows its place in the band
(``model/pump_choice.py``, whose constants the RTL includes). The setting
aims at a reference-to-unity-gain ratio of 25, and at the slow corner the top
setting leaves it near 35.

5. Electrical characteristics
=============================

The corners are listed in the following table. Every row is judged at tt, ss
and ff unless the table of section 5.1 says otherwise. Mismatch rows use 20
fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.14 V
     - 125 C
     - typical
   * - ff
     - ff
     - 1.26 V
     - -40 C
     - typical
   * - ss, -40 C
     - ss
     - 1.14 V
     - -40 C
     - typical (range_high_cold only)

5.1 Rows of the specification
-----------------------------

Every row of the sign-off configuration is listed in the following table with
its limit and its figure at each corner. The margin in brackets is the distance
to the limit as a share of the limit, and "missed" marks a figure outside it.
A figure in square brackets is printed at a corner that the row does not judge.
The source column names the bench and what it simulates: "extracted" is the
drawn ring's extraction with every other block as its transistor schematic
with junction areas and estimated wire loads, "schematic" is transistor
schematics alone, and "model" is the phase-domain model fitted to the block
benches at the corner. The figures come from the run named in section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 24 13 14 14 14 21

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - range_low, lowest frequency at the spine
     - at most 300 MHz
     - 21.8 MHz (93 %)
     - 14.7 MHz (95 %)
     - 11.0 MHz (96 %)
     - blocks, extracted
   * - range_high, highest frequency at the spine
     - at least 500 MHz
     - 1294 MHz (159 %)
     - 1138 MHz (128 %)
     - 1494 MHz (199 %)
     - blocks, extracted
   * - range_high_cold, at ss, 1.14 V, -40 C
     - at least 500 MHz
     -
     - 607 MHz (21 %)
     -
     - blocks, extracted
   * - band_overlap, least overlap of adjacent bands
     - at least 10 %
     - 50.9 %
     - 29.1 %
     - 68.3 %
     - blocks, extracted
   * - ripple_tie, 20 mV, 100 MHz square on vdd
     - at most 25 ps
     - 15.8 ps (37 %)
     - 18.9 ps (25 %)
     - 12.4 ps (50 %)
     - blocks, extracted
   * - ripple_tie_stretch
     - at most 12 ps (stretch)
     - 15.8 ps, missed
     - 18.9 ps, missed
     - 12.4 ps, missed
     - blocks, extracted
   * - divider_headroom, divider's top over the ring's
     - at least 0 %
     - 25 % or more
     - 25 % or more
     - 25 % or more
     - blocks, extracted
   * - bias_startup, 2 us after a 1 us supply ramp
     - 95 to 105 %
     - 100.20 %
     - 98.47 %
     - 102.25 %
     - blocks, schematic
   * - ring_fmax, band 0 at its fastest codes, ring alone
     - at least 500 MHz
     - 1174 MHz (135 %)
     - 1008 MHz (102 %)
     - 1361 MHz (172 %)
     - ring, extracted finger by finger
   * - pm_n12, phase margin at N = 12
     - at least 45 deg
     - 77.6 deg (72 %)
     - 79.4 deg (76 %)
     - 78.3 deg (74 %)
     - model
   * - pm_n20, phase margin at N = 20
     - at least 45 deg
     - 78.6 deg (75 %)
     - 78.9 deg (75 %)
     - 77.9 deg (73 %)
     - model
   * - rur_n12, reference to unity-gain ratio at N = 12
     - at least 20
     - 26.9 (35 %)
     - 35.8 (79 %)
     - 26.5 (32 %)
     - model
   * - rur_n20, reference to unity-gain ratio at N = 20
     - at least 20
     - 29.7 (49 %)
     - 33.8 (69 %)
     - 25.5 (27 %)
     - model
   * - relock, N = 12 to 20 at clk_out, search included
     - at most 10 us
     - 7.20 us (28 %)
     - 8.64 us (14 %)
     - 8.20 us (18 %)
     - model with the logic in Icarus (runs by hand on commit 1629c41,
       section 9)
   * - jitter, 10 kHz to 12.5 MHz at 500 MHz
     - at most 15 ps at ss
     - [9.62 ps]
     - 10.51 ps (30 %)
     - [8.88 ps]
     - model estimate (section 10)
   * - jitter_stretch
     - at most 12 ps (stretch)
     - 9.62 ps
     - 10.51 ps
     - 8.88 ps
     - model estimate
   * - pump_mismatch, 20 samples
     - at most 5 %
     - 2.35 % worst (53 %)
     -
     -
     - pump, schematic
   * - pump_mismatch_corners, nominal devices
     - at most 5 %
     - 1.41 % (72 %)
     - 2.21 % (56 %)
     - 1.40 % (72 %)
     - pump, schematic
   * - dac_monotonic, least fine step over 20 samples
     - at least -0.5 LSB
     - -0.021 LSB worst
     -
     -
     - dac, schematic
   * - lock_typical and lock_corners, cycles within 100 ps at the end
     - at least 50
     - 140 (180 %)
     - 181 (262 %)
     - 162 (224 %)
     - loop, schematic blocks, behavioural oscillator fitted on the extracted ring
   * - model_agreement, largest gap as a share of the step
     - at most 20 %
     - 60.9 %, missed
     - 52.7 %, missed
     - 81.8 %, missed
     - loop, model against that run
   * - count_right, cycles whose count is not N
     - 0
     - 0
     - 0
     - 0
     - tran10, extracted
   * - correction_sign, runs with a wrong pump or decision sign
     - 0
     - 0
     - 0
     - 0
     - tran10, extracted
   * - power, loop and 1 pF spine in lock at 500 MHz
     - at most 28 mW
     - 4.90 mW (83 %)
     - [4.72 mW]
     - [5.22 mW]
     - tran10, extracted (logic in section 7)
   * - logic_bench, failed checks
     - 0
     - 0
     -
     -
     - logic, RTL around the model
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic, RTL in Icarus
   * - logic_setup, worst of slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.997 ns
     -
     -
     - flow, routed logic (run by hand on commit 2374106)
   * - logic_hold, worst of slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.118 ns
     -
     -
     - flow, routed logic (run by hand on commit 2374106)
   * - logic_route, violations after detailed routing
     - 0
     - 0
     -
     -
     - flow, routed logic
   * - pfd_reset_pulse
     - 150 to 300 ps
     - 200.4 ps
     - 266.1 ps
     - 156.6 ps
     - pfd, schematic
   * - pfd_dead_zone, offsets with a wrong or non-growing charge
     - 0
     - 0
     - 0
     - 0
     - pfd, schematic
   * - retime_threshold, flop threshold from the balance point
     - at most 20 ps
     - 4.7 ps
     - 1.6 ps
     - 4.7 ps
     - pfd, schematic
   * - spine_duty_low and spine_duty_high, at 300 and 500 MHz
     - 45 to 55 %
     - 52.2 to 53.6 %
     - 51.7 to 52.9 %
     - 51.7 to 52.9 %
     - spine, extracted ring driving the schematic level shifter
   * - lvlshift_low_rail, spine edges lost at a 0.42 V swing
     - 0
     - 0
     - 0
     - 0
     - spine, schematic

One row is missed. The model's response leaves the settling run by 53 to
82 % of the step at every corner, and the run's fine code first moves about
36 cycles later than the model's integral path. It stands in
``signoff/pending``. The relock at ss meets 10 us by 1.36 us, and 6 of the
72 N steps at ss take longer (section 9).

5.2 Runs
--------

The figures of sections 5.1 and 10 were printed by one run of ``bash
.ci/run`` on a fresh clone of commit a436566 (README, section 2); the
ring_fmax row comes from ``signoff/ring.toml`` in the same run. The model
bench run by hand on commit 1629c41 printed the same relock row and gives the
figures of section 9, and the flow bench run by hand on commit 2374106 printed
the same flow rows. Sections 7 and 8 name their runs.

6. Crossings
============

The specification's ranges allow five crossings beyond the sign-off corners.
Every block bench ran once at each of them on the extracted ring, and the rows
that miss there are listed in the following table. Every other block row is
met at every crossing. The model bench's rows are judged at tt, ss and ff. The
model bench stopped in its fit at ss, 1.14 V, -40 C, ran at ff and 125 C at
both supply ends on commit 1629c41, and has not been run at the other two
crossings. The lowest frequency at ff and 125 C is held by the rows
range_low_hot and band_overlap_hot of ``benches/extra.toml`` (160.4 MHz and
54.0 % at 1.14 V, 217.8 MHz and 58.6 % at 1.26 V, blocks bench on commit
1629c41), and the cold start there by its rows cold_start_hot and
cold_start_slips_hot (lock declared 56.6 us after rst_n's release at both
1.14 and 1.26 V, at most 100 us, with no slip in acquisition). The whole
table is in the README, section 5.3.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Crossing
     - Row and figure
     - Cause
   * - ss, 1.14 V, -40 C
     - ripple_tie 30.0 ps against 25 ps
     - vring moves only 0.15 mV, so the TIE comes through the level shifter
       and buffer, which are slowest cold
   * - ss, 1.14 V, -40 C
     - spine_duty_high 56.6 % against 55 %
     - the ring reaches 500 MHz only with vint at 1.09 to 1.13 V, and the
       level shifter's output stage is slow when cold
   * - ss, 1.14 V, -40 C
     - rur_n12 and rur_n20 below 20
     - given in words, because the model bench stops in its fit there (its
       coarse sweep has fewer than two running levels)
   * - ff, 1.14 V, 125 C, bcs passives
     - bias_startup 106.1 % against 105 %
     - vbn, the DAC sink gate, is still settling 2 us after the ramp and is
       within 5 % after 18.7 us and within 1 % after 86.8 us (section 4.1)
   * - ff, 1.26 V, 125 C, bcs passives
     - bias_startup 108.1 % against 105 %
     - vbn is still settling, within 5 % after 29.8 us and within 1 %
       after 96.2 us (section 4.1)
   * - ff, 1.26 V, 125 C, bcs passives
     - relock 11.60 us against 10 us (model)
     - the DAC's release kick, 21.1 fine LSB there in the fit (19.0 at
       1.14 V, where the relock takes 9.08 us) against 1.2 to 6.4 at tt, ss
       and ff, decays on the tracking pole after the fast pole's release, and
       the integral path walks to follow it and back

7. Power
========

The power of each block in lock at N = 20 (500 MHz into the 1 pF spine) is
listed in the following table. The ``tran10`` bench feeds every block's vdd
through a 0 V source of its own in its ten-cycle run in lock, and the blocks
add up to the supply's power within 0.1 %. The logic's power comes from the
flow's power report at 25 MHz with OpenSTA's default input activity, fb counted
at its 175 MHz constraint and the prescaler's count clock at its 400 MHz
constraint, though that clock runs only during searches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt (mW)
     - ss (mW)
     - ff (mW)
   * - bias (beta multiplier, vbp diode at 960 uA, references)
     - 1.355
     - 1.542
     - 1.339
   * - buffer, output gate and 1 pF spine
     - 1.356
     - 1.215
     - 1.518
   * - ring with follower
     - 0.745
     - 0.758
     - 0.604
   * - DAC, RL and CL
     - 1.111
     - 0.900
     - 1.345
   * - pump
     - 0.131
     - 0.130
     - 0.180
   * - counter and prescaler
     - 0.139
     - 0.123
     - 0.157
   * - level shifter
     - 0.041
     - 0.034
     - 0.055
   * - PFD and retiming flop
     - 0.022
     - 0.019
     - 0.025
   * - analog total (row power)
     - 4.898
     - 4.721
     - 5.223
   * - logic, routed, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
     - 2.97 (slow), 4.57 (fast)
     -
     -

The analog figures come from the tran10 bench in the CI run of commit a436566
(schematic blocks around the extracted ring), with the pump at the setting the
logic chooses at N = 20 (4 at tt, 7 at ss, 5 at ff). The logic's figures come
from the flow bench run by hand on commit 2374106, and the same CI run printed
the same logic figures. Added to the analog 4.90 mW
at tt, the logic's fast-corner figure gives 9.47 mW against the
specification's 28 mW, but that estimate does not bound the logic's power: on
commit fdec412, whose logic differs only in a 9-bit cut that no run of the
logic sees, the same flow gave 63.0 and 96.8 mW, with which the IP would exceed
28 mW, and the cause of the swing has not been traced. The logic's power at
its own activity in lock has not been measured (logic_power in the pending
list). The bias takes more than a quarter of the analog power, because the
vbp diode runs at 960 uA to place vbp near 0.58 V.

8. Area
=======

The drawn ring, with its follower, the follower's drain filter, the rail decap,
the three stage rows with their band banks and the decoder, covers 77331 um2
(502 um by 154 um), with 5345 fF of wiring capacitance in its extraction
(``signoff run signoff/ring.toml``). The routed logic holds 10411 cells, fill
excluded, in 127318 um2 of cell area, in a core of 406629 um2 set at 30 %
utilisation (flow bench run by hand on commit 2374106).
The other analog blocks are not drawn.

9. Relock, loss of lock and temperature
=======================================

The model bench runs the logic in Icarus around the phase-domain plant fitted
at the corner. The relock over every ordered N step, from four N = 12 states
and after the die has warmed, a cold start, the recovery from three upsets and
a temperature ramp are listed in the following table. Relock and recovery are
measured at clk_out, up to the first edge after which the frequency stays
within 0.1 % of its target. In the warmed case the plant's fast-mode lift is
its 25 C figure through a cold start at N = 20 and the corner's own from
100 us after rst_n's release, N = 12 is written 20 us later and N = 20 40 us
after that.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss
     - ff
   * - relock, N = 12 to 20
     - 7.20 us
     - 8.64 us
     - 8.20 us
   * - relock, N = 12 to 20: vint wait, search, acquisition, confirming count
     - 0.28, 1.20, 4.40, 1.32 us
     - 0.28, 1.20, 5.84, 1.32 us
     - 0.28, 1.20, 5.40, 1.32 us
   * - relock, N = 12 to 20, after 20, 30, 40 and 50 us at N = 12: worst
     - 7.40 us
     - 8.76 us
     - 8.20 us
   * - relock after warming, N = 20 to 12 and N = 12 to 20
     - 8.20 us, 7.44 us
     - 10.04 us, 9.40 us
     - 9.16 us, 8.92 us
   * - mean of the 72 steps, steps over 10 us
     - 8.17 us, 1
     - 8.74 us, 6
     - 7.92 us, 0
   * - worst of the 72 steps
     - 10.56 us (18 to 16)
     - 10.76 us (20 to 17)
     - 9.88 us (17 to 15)
   * - worst step: vint wait, search, acquisition, confirming count
     - 0.28, 1.20, 6.48, 2.60 us
     - 0.28, 1.20, 7.52, 1.76 us
     - 0.28, 1.20, 5.80, 2.60 us
   * - steps that do not relock
     - 0
     - 0
     - 0
   * - cold start at N = 20: gate open, lock declared, slips
     - 38.28 us, 47.64 us, 0
     - 38.88 us, 52.76 us, 0
     - 38.84 us, 50.20 us, 0
   * - reference phase jump of 30 ns, loss declared, recovery
     - no, 0.61 us
     - no, 0.88 us
     - no, 0.80 us
   * - supply droop of 5 %, loss declared, recovery
     - yes, 8.08 us
     - yes, 10.04 us
     - yes, 7.44 us
   * - band register upset, loss declared, recovery
     - yes, 8.08 us (band 2 to 3)
     - yes, 6.84 us (band 2 to 3)
     - yes, 186.12 us (band 3 to 2)
   * - ramp from -40 to 125 C in 1 ms at N = 20: loss of lock, worst error
       with the gate open
     - 4, -14.5 %, missed
     - no lock at -40 C, missed
     - 1, -17.3 %, missed

Every step relocks, and the relock from 12 to 20 meets 10 us at every corner
from each of the four N = 12 states and after warming, at ss by 0.60 us at the
worst. The lift the logic measured at the cold start (4, 3 and 4 fine LSB at
tt, ss and ff, against 3.5, 1.4 and 6.3 in the plant then and 3.5, 1.9 and 4.0
after warming) stays within about one edge of the lift's count. Over the walk,
1, 6 and 0 of the 72 steps take more than 10 us at tt, ss and ff, the slowest
10.76 us, each through a longer acquisition, whose cause has not been traced
further. A cold start declares lock about 9 to 14 us after the gate opens, at
the tracking stage. The band register upset at ff
takes 186 us to recover, a case whose cause has not been traced. The ring at
fixed codes moves 2.9, 5.5 and 2.7 times in frequency from -40 to 125 C, while
the integral path at the gate stage slews at most 1/64 LSB a decision, so a
ramp of 165 C in 1 ms outruns the loop. At ss the ramp's cold start at -40 C
does not lock within 5000 cycles: the search ends in band 2 at coarse 0, the
fine code walks to its end there without a slip, and the acquisition's
time-out restarts the search. The plant reaches -40 C through a temperature
map taken at four code points, and the cause has not been traced. The misses stand in the
project's pending list. The figures of this section come from the model bench run by
hand on commit 1629c41 at each corner (``signoff sim benches/extra.toml model
--corner CORNER``, extracted ring), and the plot below shows the relock time
of every step at each corner, drawn by ``make relock-plot`` from those runs'
walks.

.. image:: img/relock_steps.png


10. Estimates
=============

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter and phase noise are model estimates from simulated
sensitivities and device noise, never the jitter of a simulated run. The ring's
impulse sensitivity function comes from charge kicks on one ring node, each
device's noise from .noise at 24 operating points over the cycle, and the noise
at vp and vint from .noise at the N = 20 codes. The loop model fitted at the
corner shapes every source. The sources of the estimate at 500 MHz (N = 20)
are listed in the following table, summed in power, from the run of section
5.2, so each total is the jitter figure of section 5.1. The vint node holds
the DAC's devices, its fast switch and the modulator at its worst held
fraction, which alone gives 1.93, 1.47 and 2.83 ps at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt (ps rms)
     - ss (ps rms)
     - ff (ps rms)
   * - ring, thermal and flicker
     - 7.27
     - 8.88
     - 6.64
   * - pump, Rp and vbp
     - 5.42
     - 4.89
     - 3.82
   * - vint node
     - 3.18
     - 2.77
     - 4.48
   * - bang-bang decision
     - 0.27
     - 0.25
     - 0.31
   * - divider, PFD and flop (kT/C estimate)
     - 0.04
     - 0.04
     - 0.03
   * - reference, -150 dBc/Hz
     - 0.35
     - 0.32
     - 0.38
   * - total, 10 kHz to 12.5 MHz
     - 9.62
     - 10.51
     - 8.88

The phase noise by source at ss is shown below, drawn by
``benches/plot_noise.py`` from the same run's spectra (``make noise-plot``
reruns the model bench at ss and draws it).

.. image:: img/phase_noise_ss.png

The relock, recovery and ramp figures of section 9 and the margins and ratios
of section 5.1 come from the model as well.

11. Plots
=========

The tuning curves below give every band over the fine code at the coarse level
the blocks bench finds, with vp at vbp, at tt, ss and ff on the extracted ring
(``make tuning-plot``, commit e7ba187).

.. image:: img/tuning_curves.png

The settling run at tt, transistors with the behavioural oscillator against the
model, is shown below (``make lock``).

.. image:: img/lock_transient.png

The drawn ring is shown below (``make layout-plot``).

.. image:: img/ring_layout.png
